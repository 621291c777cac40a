# Ramp generator

## Design

The ramp current is 254 + t PMOS units of about 0.62 nA (t the 7-bit trim code), which gives
I = I0 (0.8 + 0.4 t/127) with 0.4 I0/127 per unit. ib (5 uA) enters a stacked NMOS diode of 65
units. Its upper device sets the cascode gate for every copy. Each trim cell (254 fixed units, then
64 down to 1) always conducts and a PMOS pair steers it either to the summing node or to vss, so no
cell ever switches off. The bit complements come from local inverters.

The reference is 128 units (0.3/8 um) under a 0.3/0.3 um cascode, loaded by one NMOS input unit
(1/4 um, like those of the input diode). A symmetric OTA with a PMOS pair compares that unit's gate,
nk, with ngin and drives gp, the gate of every unit, until the reference carries one input unit's
77 nA. gp is the OTA's only high-impedance node, so its 5 pF is the dominant pole. A separate branch
of 1 uA puts vcp, the gate of every cascode and the OTA's tail bias, one PMOS diode (2/1 um) below
vdd. The units keep 0.16 to 0.27 V of Vsd at the corners.

The bit units are 0.6/16 um, four times the area of the reference and fixed units, so that each bit
stays within half a step across mismatch. The fixed cell and the reference only set I0 and keep the
small unit, which halves gp's capacitance.

The summing node feeds an NMOS stacked diode (1/4 um under 4/1 um), and its cascoded 1:1 copy sinks
the ramp current. run and its local complement steer that sink between out and a dummy node held by
a PMOS diode near 0.8 V. out carries a 36.46 x 36.46 um cap_cmim (2.00 pF) and a transmission gate
to vramp that rst closes.

I0 is about 199 nA, for a slope of 0.977 mV per 10 ns at t = 64 on the 2.00 pF capacitor and the
comparator's input once its auto-zero has opened (about 37 fF, from an AC run of the comparator).
The OTA's systematic offset (nk sits 2 to 3 mV above ngin) puts the reference 5 to 9 % above the
input unit's current, and the input diode went from 63 to 65 units to bring t = 64 back to
0.981 mV per count at tt. The ramp now draws 6.2 uA of its own at tt (7.4 uW) against 0.36 uA before, for the
OTA (1.5 uA tail, 1.5 uA in each output branch) and the cascode branch.

## Ports

| Port | Kind | Note |
|---|---|---|
| out | analog out | resets to vramp, then falls about 130 mV in 1.32 us |
| vramp | reference in | 0.85 V, loaded only while rst is high |
| rst | logic in | high closes the reset gate |
| run | logic in | high steers the current into out |
| t6 ... t0 | logic in, static | trim code, t6 the MSB, higher code gives a faster ramp |
| ib | bias in | 5 uA from bias.ib_ramp, about 0.45 V at tt |
| vdd, vss | supply | |

rst and run must not be high together. run may rise once rst has been low for a few ns.

## Results

All figures are from the schematic, from `signoff sim signoff/kahcds.toml ramp --corner C` with
40 fF on out. Slopes are in mV per 10 ns count over the 128 counts that start 20 ns after run rises.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| slope_t0_mv_per_count | 0.788 | 0.708 | 0.714 | 0.880 | 0.899 |
| slope_t64_mv_per_count | 0.981 | 0.914 | 0.915 | 1.039 | 1.078 |
| slope_t127_mv_per_count | 1.171 | 1.117 | 1.113 | 1.195 | 1.255 |
| span_ratio | 1.486 | 1.578 | 1.559 | 1.359 | 1.396 |
| nonlin_pct at t = 64 | 0.009 | 0.008 | 0.008 | 0.037 | 0.022 |
| pedestal_mv | 0.110 | 0.064 | 0.068 | 0.184 | 0.286 |
| ramp_vdd_ua (own, ib excluded) | 6.19 | 5.83 | 6.03 | 6.38 | 6.52 |
| bit_error_steps, no mismatch | 0.029 | 0.007 | 0.017 | 0.026 | 0.020 |
| least_step, no mismatch | 0.981 | 0.995 | 0.962 | 0.990 | 0.940 |

The ideal slope at t = 64 (0.977) lies inside the trim range at every corner, at least 10 % from
either end. The bit units and the fixed units differ in width, so their currents track only to
+-10 % across the corners, and the span of the trim (span_ratio) moves from 1.36 at ff_cold to
1.58 at ss_cold. The law stays linear, and the model takes it from the measured bit weights at
each corner. Making the fixed cell 0.6/16 um as well would keep the span but double gp's
capacitance and move I0 instead, by the reference's width against the outputs'.

Earlier checks of the DAC with a diode reference (not repeated): a static sweep at tt with out
held at 0.8 V gave 0.706 nA per code and major transitions of 1.001 to 1.003 LSB, and a reset check
at ss_cold brought out from 0.712 V back to within 9 uV of vramp in 40 ns.

## Problems met

The first DAC used 0.7 nA NMOS units and steered the sum straight through the run switch. At tt,
span_ratio was 1.493 because the run switch entered triode near the end of the ramp and joined the
summing node's cell drains to out. An AC check showed the capacitance on out rising by 15 fF from
0.85 to 0.72 V. A cascode between the two nodes fixed this (1.499).

At ff_hot that DAC failed (span_ratio 1.351, nonlin_pct 0.45). A 0.3/8 um NMOS leaks 1.3 nA at
Vgs = 0 there, more than the unit current, and the reference diode sat at 17 mV. The same PMOS
leaks 12 pA, so the DAC is now PMOS and an NMOS mirror folds it to a sink. The mirror's 1/4 um
devices keep its gate at 0.18 V at ff_hot, and its cascoded output now does the isolating.

With rst low at time zero the operating point failed at ss_cold and out started near 0 V, which
left the first run's slope 1 % low. The bench now resets from the operating point.

## Start-up from zero

benches/startup.sp brings bias, ramp and comparator up from zero. The supply and every reference
rise over 100 ns, the supply through 0.5 Ohm, and all nodes start at 0 V (`uic`). At trim 64 the
ramp runs 132 counts at 2 us, is reset, and runs again at 20 us, loaded by the comparator with its
auto-zero open. The row asks for the two slopes to agree within 0.1 %.

| Corner | slope_2us | slope_20us | slope_error_pct |
|---|---|---|---|
| tt | 0.98715 | 0.98741 | 0.026 |
| ss_cold | 0.91774 | 0.91789 | 0.017 |
| ss_hot | 0.92005 | 0.91953 | 0.056 |
| ff_cold | 1.0471 | 1.0471 | 0.007 |
| ff_hot | 1.0878 | 1.0878 | 0.001 |

gp falls from vdd at the OTA's 3 uA of slew, undershoots by 33 to 42 mV near 1 us and settles in a
ringing of a few cycles. ss_hot is the slowest corner. vcp settles in 0.3 us.

The diode reference it replaces gave 89 to 98 % at every corner, and at ss_cold even its 20 us slope
was 73 % below the settled 0.88. The slow node was gp, not the cascode node vcp. gp fell from vdd at
the 79 nA of the reference diode through about 3 pF of unit gates, 27 mV/us at tt, and then settled
with C/gm = 3 pF / 2.5 uS, about 1.2 us. A unit at 0.62 nA slews its own gate at 0.1 V/us at most,
so no diode of these units starts in 2 us, however many there are. With the cascode gates held by
an ideal source in a scratch run, the reference still took about 10 us at tt, so a separate cascode
branch alone could not meet the row.

Loops tried on gp before the one above (scratch runs, tt and ss_cold):

- A PMOS follower on gp, its gate on the reference's drain node, which also took the 79 nA sink
  and a compensation capacitor. Any undershoot of gp made the reference current grow exponentially,
  the node ran to vdd and came back only at 79 nA over its capacitor, so the 2 us slope was 88 to
  96 % low. With 60 fF in place of 0.2 to 0.5 pF the loop oscillated. Without the sink's cascode,
  the sink's drain sat 0.3 V above the input diode's and I0 rose 19 %.
- The OTA without the reference cascode. The units' gate-drain capacitance coupled gp's slewing
  into nk one to one, nk fell to -0.2 V, and gp undershot by 70 mV (ss_cold 0.33 %). The cascode
  keeps nk at 0.1 to 0.3 V.
- The OTA with every unit at 0.6/16 um (gp 12 pF). An AC run of the loop gain, broken at the pair's
  gate, showed a right-half-plane zero near 600 kHz from the units' gate-drain feedthrough and 28 deg
  at 1 MHz. The reference units must stay small, which is why only the bit units grew.
- Gain 2 with a 4/1 um pair and a 2 uA tail gave 0.098 % at ss_hot. A 2/0.5 um pair lowers nk's
  capacitance and gave 0.034 %, but its offset spread I0 by about 10 % rms across mismatch, and two
  of eight samples at tt could not reach the ideal slope even at t = 127. The 4/1 um pair with a
  1.5 uA tail keeps the offset spread at half that and gives 0.056 % at ss_hot.

The channel benches can now power up for about 3 us instead of 25 us.

## Trim across mismatch

The ramp bench also runs the seven single-bit codes and prints each bit's weight in steps of
(slope_127 - slope_0)/127, the worst deviation from 2^k and the least code-to-code step at the
major transitions. The rows ask for every bit within half a step and a positive least step in each
of eight samples at tt.

The kit scales a device's threshold mismatch by 1/sqrt(m W L) but draws one absolute width error
(4 nm rms for the PMOS) for a whole instance, whatever its m. A cell of 64 units drawn with m=64
therefore carries one width error for all 64, 0.7 % of its current for 0.6 um units, where
silicon averages 64 independent ones. The bit units are therefore separate devices, grouped in
binary subcircuits (ramp_units1 to ramp_units64). The reference and the fixed cell keep m. Their
common draws move only I0, which the trim takes out, but they overstate its spread.

| Figure, tt, 8 samples | DAC | bit_error_steps | least_step |
|---|---|---|---|
| diode reference, 0.3/8 um units with m | first cut | 0.23 to 0.71 | -0.37 to 0.91 |
| diode reference, 0.6/16 um units with m | | 0.08 to 0.39 | 0.44 to 0.93 |
| gate amplifier, 0.6/16 um bit units with m | | 0.06 to 0.56 | 0.29 to 0.88 |
| gate amplifier, bit units separate | final | 0.11 to 0.35 | 0.46 to 0.92 |

With 0.3/8 um units (sigma of Vth 1.4 mV, 3.9 % of a unit's current, plus 1.3 % from the common
width draw) three samples broke the half-step rule and two were not monotonic. The MSB carries
sqrt(64) unit errors. Four times the area halves the threshold part.

I0 spreads more than before. Across the same eight samples slope_t64 runs from 0.811 to
1.019 mV per count (9.5 % rms, mean 0.927), against 0.877 to 1.143 (7.8 % rms) for the diode
reference. The OTA pair's offset now adds to the input unit's mismatch against the input diode.
In samples 2 and 7 the slope at t = 127 is 0.970 and 0.967, so the ideal 0.977 lies just outside
the trim range there. A larger input unit (2/8 um in place of 1/4 um) and pair would halve both
terms, at the cost of nk's pole and so of the start-up margin, and the fixed cell and reference
drawn as separate devices would show how much of the spread is the kit's common width draw.

## Not done

- ff_cold and ss_hot were run for the NMOS version of the DAC but not for the PMOS one.
- The span, noise and channel benches have not been run with the gate amplifier. Its 2/0.5 um pair
  adds flicker noise on gp within the loop's 1 MHz, next to the input unit's, and the noise bench
  should show it.
- The ramp's own current grew from 0.36 to 7.5 uA.
