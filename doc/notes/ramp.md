# Ramp generator

## Design

The ramp current is 254 + t PMOS units of about 0.62 nA (t the 7-bit trim code), which gives
I = I0 (0.8 + 0.4 t/127) with 0.4 I0/127 per unit. ib (5 uA) enters a stacked NMOS diode of 65
units. Its upper device sets the cascode gate for every copy. Each trim cell (254 fixed units, then
64 down to 1) always conducts and a PMOS pair steers it either to the summing node or to vss, so no
cell ever switches off. The bit complements come from local inverters.

The reference is 512 units (0.3/8 um) under a 0.3/0.3 um cascode, loaded by four NMOS input units
(1/4 um, like those of the input diode). A symmetric OTA with a PMOS pair (6/1.5 um) compares nk,
the gate of the input units, with ngin and drives gp, the gate of every unit, until the reference
carries four input units' 308 nA. gp is the OTA's only high-impedance node, so its capacitance is
the dominant pole. A separate branch of 1 uA puts vcp, the gate of every cascode and the OTA's tail
bias, one PMOS diode (2/1 um) below vdd. The units keep 0.16 to 0.27 V of Vsd at the corners.

The bit units are 0.6/16 um, four times the area of the reference and fixed units, so that each bit
stays within half a step across mismatch. The fixed cell and the reference only set I0 and keep the
small unit, which halves gp's capacitance. Every bit unit is a separate device, and the reference
and fixed units use m (see Trim across mismatch).

The summing node feeds an NMOS stacked diode (0.3/8 um under 4/1 um), and its cascoded 1:1 copy sinks
the ramp current. run and its local complement steer that sink between out and a dummy node held by
a PMOS diode near 0.8 V. out carries a 36.46 x 36.46 um cap_cmim (2.00 pF) and a transmission gate
to vramp that rst closes.

I0 is about 199 nA, for a slope of 0.977 mV per 10 ns at t = 64 on the 2.00 pF capacitor and the
comparator's input once its auto-zero has opened (about 37 fF, from an AC run of the comparator).
The OTA's systematic offset (nk sits 2 to 3 mV above ngin) puts the reference 5 to 9 % above the
input unit's current, and the input diode went from 63 to 65 units to bring t = 64 back to
0.978 mV per count at tt. The ramp draws 6.4 uA of its own at tt (7.7 uW), for the OTA (1.5 uA
tail, 1.5 uA in each output branch), the cascode branch and the 308 nA reference.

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
40 fF on out. The ss_cold, ff_cold and ff_hot columns were taken with the reference and fixed units drawn
with m, which is the same circuit without mismatch. Slopes are in mV per 10 ns count over the 128 counts that start 20 ns after run rises.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| slope_t0_mv_per_count | 0.785 | 0.708 | 0.712 | 0.876 | 0.891 |
| slope_t64_mv_per_count | 0.978 | 0.915 | 0.913 | 1.035 | 1.070 |
| slope_t127_mv_per_count | 1.168 | 1.118 | 1.110 | 1.191 | 1.246 |
| span_ratio | 1.487 | 1.578 | 1.560 | 1.359 | 1.398 |
| nonlin_pct at t = 64 | 0.007 | 0.010 | 0.008 | 0.027 | 0.024 |
| pedestal_mv | 0.110 | 0.062 | 0.068 | 0.181 | 0.279 |
| ramp_vdd_ua (own, ib excluded) | 6.44 | 6.07 | 6.27 | 6.63 | 6.77 |
| bit_error_steps, no mismatch | 0.018 | 0.057 | 0.012 | 0.018 | 0.019 |
| least_step, no mismatch | 0.996 | 0.982 | 0.978 | 0.998 | 0.944 |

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
auto-zero open. The row asks for the two slopes to agree within 0.1 %. The figures are from
`signoff sim signoff/kahcds.toml startup --corner C`, schematic, with the OTA powered from the bias
block.

| Corner | slope_2us | slope_20us | slope_error_pct |
|---|---|---|---|
| tt | 0.98391 | 0.98406 | 0.016 |
| ss_cold | 0.91874 | 0.91860 | 0.016 |
| ss_hot | 0.91700 | 0.91691 | 0.010 |
| ff_cold | 1.0431 | 1.0430 | 0.002 |
| ff_hot | 1.0796 | 1.0796 | 0.0001 |

gp falls from vdd at the OTA's 3 uA of slew, undershoots by 27 mV near 1.2 us at ss_hot, the
slowest corner, and is within 0.1 mV of its final level by 1.8 us. vcp settles in 0.3 us.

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

The channel benches can now power up for 2 us instead of 25 us.

## Noise

The noise estimate holds out at 0.78 V at t = 64 and reads the current's spectrum in .noise. Its
figure, term_ramp_uv, integrates the whole spectrum through the ramp's window, sin(pi f T)/(pi f),
and a note gives the density at 1 MHz taken as white over the 1.32 us ramp. Both are in uV at the
input, from `signoff sim signoff/kahcds.toml noise --corner C`, ramp on its schematic, drawn core
extracted. The last column is the bench's total against the 200 uV of the noise row.

| Corner | term_ramp_uv | white at 1 MHz | density at 1 MHz, fA per root hertz | current, nA | input_uv |
|---|---|---|---|---|---|
| tt | 70.1 | 59.0 | 582 | 201.6 | 204.7 |
| ss_cold | 66.0 | 56.0 | 607 | 206.6 | 177.6 |
| ss_hot | 63.7 | 50.0 | 543 | 206.3 | 212.4 |
| ff_cold | 75.8 | 66.5 | 592 | 193.3 | 198.9 |
| ff_hot | 74.5 | 60.2 | 536 | 200.2 | 233.1 |

The window figure is the one to design to. The loop's bandwidth now sits below 1 MHz, so the
spectrum falls through 1 MHz (673 fA at 316 kHz, 534 fA at 1.26 MHz at tt), and the density there
reads 12 to 21 % low. Below 100 kHz the OTA's flicker noise lifts it to 1.17 pA at 10 kHz.

The budget for the ramp is 25 uV, and the DAC's own units and the output mirror already exceed it.
With gp held by a noiseless source in a scratch run, the current carried 455 fA at 1 MHz (46.1 uV,
47.0 uV in the window), 300 fA from the fixed cell, 171 fA from the bit cells and 295 fA from the
mirror. A unit in weak inversion carries full shot noise, and for one such source of I0 the figure
is sqrt(q dV / C)/4 = 25 uV for the 130 mV ramp on 2 pF, the budget itself. The mirror's two
devices carry the same current, and the kit's gate-current noise adds about 30 % to each device.

Per device at 100 kHz, tt, the design carries 725 fA, of which the OTA gives 443 fA (mostly the
pair's and the output stage's thermal noise), the fixed cell 309, the reference units 267, the
mirror 240, the bias block's ib 210, the input units 187 and the bit cells 153. The loop puts the
reference's and the input units' noise on the DAC times I0/Iref, and the OTA's noise times
gm/I of the input units times I0.

Attempts, all at tt unless named, from the noise bench's ramp deck in scratch runs:

| Change | term_ramp_uv | window | Start-up | Result |
|---|---|---|---|---|
| gate amplifier, 128 reference units, one input unit, 4/1 um pair | 100.2 | 96.2 | met | replaced |
| 512 reference units and four input units | 65.4 | 76.1 | | kept |
| same with 6/1.5 um pair and 0.3/8 um mirror | 59.0 | 70.1 | met, all corners | design |
| mirror 0.3/16 um | 52.0 | 68.0 | | sum at 0.81 V at ss_cold leaves the DAC cascodes 0.11 V |
| input units 0.3/8 or 0.5/8 um (lower gm/I) | 63.9, 63.8 | 61.1, 63.2 | ss 0.20 to 0.38 % | loop gain up, gp rings at 2 MHz |
| same with 8/2 um pair | 58.0 | 59.2 | ss_hot 0.18 % | the slower nk pole makes the loop ring on |
| 1024 reference units, eight input units | 48.2 | 65.2 | ss 2.2 to 6.0 % | gp too slow to settle by 2 us |

The reference current went from 77 to 308 nA, which halved the reference's share, and the larger
gp capacitance lowered the loop's crossover, which also took its peaking near 1 MHz away. Lower
gm/I in the input units would cut the OTA's share by a third but needs a weaker OTA, whose slew
then misses the 2 us start. Below the floor above, a lower figure needs a larger ramp current on a
larger capacitor, or DAC units that carry less than shot noise, neither of which this block can
do alone.

We split the window figure by device with the per-device output of .noise, in scratch runs of the
noise bench's ramp deck at tt (design, 70.1 uV in the window):

| Source | uV in the window |
|---|---|
| fixed cell xp_uf | 29.9 |
| reference units xp_ru | 25.6 |
| OTA pair xp_a1, xp_a2 | 21.3, 21.1 |
| output mirror xn_su, xn_ou | 16.5, 16.9 |
| OTA PMOS output mirror xp_m2, xp_o2 | 14.0, 14.3 |
| OTA NMOS loads xn_d1, xn_d2 | 13.2, 12.9 |
| OTA output NMOS xn_o1, xn_m2 | 9.5, 9.2 |
| input units xn_k1 to xn_k4 | 9.0 each |

The OTA gives 42.6 uV of it in quadrature, the DAC, mirror, reference and input units about 49 uV.
With the other terms of the noise bench at 192.3 uV at tt (`signoff sim signoff/kahcds.toml noise
--corner tt`, drawn core extracted), the row at tt needs the ramp below about 55 uV, so the OTA's
share has to fall to about a half. At ff_hot the other terms alone give 220.9 uV. Further attempts,
noise from the same scratch runs at tt, start-up from the start-up deck in scratch runs:

| Change | Window (uV) | I0 (nA) | slope_error_pct | Result |
|---|---|---|---|---|
| design | 70.1 | 201.6 | 0.0001 to 0.016, every corner | kept |
| input diode, input units and cascode branch at 1/16 um, for lower gm/I at the same ratio | 64.2 | 199.1 | 1.93 at ss_hot | gp slews later and rings |
| the same three degenerated with rhigh, 130 kOhm under the input units, 8 and 40 kOhm under the others | 60.6 | 200.8 | 0.77 tt, 2.64 ss_cold, 0.017 ss_hot, 0.026 ff_cold, 0.028 ff_hot | loop gain doubled, gp rings near 1.7 MHz |
| the same at 60, 260 and 500 kOhm | 63.0, 61.5, 55.4 | 204.0, 197.9, 196.1 | 21.9 at ss_hot at 500 kOhm | the loop oscillates at 500 kOhm |
| 130 kOhm with the OTA's gain at 1 (xn_o1, xn_m2 m=1) | 59.2 | 199.7 | 1.31 at ss_hot | half the slew, gp arrives late |
| 130 kOhm with 1 or 2 pF of MIM on gp | | | 1.48 and 0.74 at ss_hot | rings all the same |
| 130 kOhm with 80 kOhm and 2 pF in series from gp to vdd, a zero near 1 MHz | | | 0.84 at ss_hot | rings all the same |
| 130 kOhm bypassed by 4 or 2 pF of MIM, so the loop keeps its old gain near crossover | 64.7, 62.8 | 200.8 | 4.06 and 2.19 at ss_hot | the source node charges slowly at start-up |
| 130 kOhm with the pair degenerated by 45 kOhm a side, half the OTA's gm at the same slew | 63.4 | 204.0 | 0.41 tt, 1.48 ss_cold, 0.61 ss_hot | gp 1 mV short at 2 us at tt |
| the same at 90 kOhm a side | 68.5 | 207.0 | | the resistors' noise takes the gain back |
| pair 12/3 um | 69.2 | 201.7 | | |
| OTA loads and output NMOS at 1/8 um | 68.8 | 199.3 | | |
| both | 67.8 | 199.3 | 0.66 ss_hot, 0.31 ss_cold, 0.41 tt | the slower nk and d poles cost the start |
| fixed cell and reference units at 0.3/4 um, half as many | 71.2 | 203.4 | | |

Every change that lowers gm/I of the input units raises the loop gain by the same factor, and gp
then rings past the 2 us start. Slowing the loop with capacitance or a weaker output stage costs the
slew instead. A zero on gp did not damp the ring, and a bypassed degeneration slows the start. The
ramp stays as it was.

We opened the loop at the gate of xp_a1, where nk drives only the pair's gate, and injected a
voltage there (scratch AC runs of the noise bench's ramp deck):

| Loop | Corner | DC gain (dB) | Crossover (MHz) | Phase margin (deg) |
|---|---|---|---|---|
| design | tt | 38.0 | 0.79 | 62 |
| design | ss_cold | 38.3 | 0.79 | 65 |
| design | ss_hot | 37.3 | 0.63 | 65 |
| design | ff_hot | 30.9 | 0.71 | 64 |
| input units degenerated by 130 kOhm | tt | 45.3 | 1.58 | 20 |
| the same with the pair degenerated by 45 kOhm a side | tt | 40.0 | 0.89 | 52 |
| the same at 90 kOhm a side | tt | 36.8 | 0.63 | 64 |

Between 1 and 3 MHz the phase of the design's loop falls by another 90 degrees, so the crossover
cannot rise. A quieter reference therefore needs the OTA's gm lowered without its noise rising,
which a resistor in the pair's sources does not give.

## Trim across mismatch

The ramp bench also runs the seven single-bit codes and prints each bit's weight in steps of
(slope_127 - slope_0)/127, the worst deviation from 2^k and the least code-to-code step at the
major transitions. The rows ask for every bit within half a step and a positive least step in each
of eight samples at tt.

The kit scales a device's threshold mismatch by 1/sqrt(m W L) but draws one absolute width error
(4 nm rms for the PMOS) for a whole instance, whatever its m. A cell of 64 units drawn with m=64
therefore carries one width error for all 64, 0.7 % of its current for 0.6 um units, where
silicon averages 64 independent ones. Every bit unit is therefore a separate device, grouped in
binary subcircuits (ramp_units1 to ramp_units64). We also tried the reference and fixed units as
separate devices (ramp_small1 to ramp_small256). That halved I0's spread, but the 766 more devices
made every run that holds the ramp about five times slower (a ramp sample at tt went from about 50 s
to 4 min), which the channel's conversions cannot afford. Those units keep m. Their common width
draw moves only I0, which the trim takes up, so the spread below overstates silicon's.

| Figure, tt, 8 samples | DAC | bit_error_steps | least_step |
|---|---|---|---|
| diode reference, 0.3/8 um units with m | first cut | 0.23 to 0.71 | -0.37 to 0.91 |
| diode reference, 0.6/16 um units with m | | 0.08 to 0.39 | 0.44 to 0.93 |
| gate amplifier, 0.6/16 um bit units with m | | 0.06 to 0.56 | 0.29 to 0.88 |
| gate amplifier, bit units separate | | 0.11 to 0.35 | 0.46 to 0.92 |
| 512 reference units with m, four input units, 6/1.5 um pair | | 0.08 to 0.34 | 0.46 to 0.92 |
| same, every unit separate (not kept) | | 0.05 to 0.30 | 0.67 to 0.94 |

With 0.3/8 um units (sigma of Vth 1.4 mV, 3.9 % of a unit's current, plus 1.3 % from the common
width draw) three samples broke the half-step rule and two were not monotonic. The MSB carries
sqrt(64) unit errors. Four times the area halves the threshold part.

I0 and so the trim's reach spread as follows (slope in mV per count, tt, eight samples, schematic,
`signoff sim signoff/kahcds.toml ramp --corner tt --samples 8`).

| Design | slope_t64 | rms | least slope_t127 | greatest slope_t0 |
|---|---|---|---|---|
| diode reference | 0.877 to 1.143 | 7.8 % | | |
| gate amplifier, one input unit, 4/1 um pair | 0.811 to 1.019 | 9.5 % | 0.967 | |
| four input units, 6/1.5 um pair, reference with m (final) | 0.827 to 1.083 | 8.5 % | 0.994 | 0.874 |
| same, every unit separate (not kept) | 0.967 to 1.124 | 4.9 % | 1.156 | 0.902 |

| Sample, every unit separate | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| slope_t0 | 0.902 | 0.850 | 0.791 | 0.814 | 0.800 | 0.832 | 0.775 | 0.813 |
| slope_t64 | 1.124 | 1.061 | 0.981 | 1.013 | 0.997 | 1.031 | 0.967 | 1.010 |
| slope_t127 | 1.344 | 1.270 | 1.169 | 1.208 | 1.190 | 1.226 | 1.156 | 1.203 |
| bit_error_steps | 0.068 | 0.178 | 0.133 | 0.099 | 0.047 | 0.298 | 0.108 | 0.098 |
| least_step | 0.859 | 0.747 | 0.674 | 0.890 | 0.945 | 0.869 | 0.915 | 0.913 |

With every unit separate the ideal 0.977 lies inside the trim range in every sample, at least 7.7 %
above slope_t0 and 18 % below slope_t127. With the reference and fixed units on m, as kept, the
least slope_t127 of the eight samples is 0.994, 1.7 % above the ideal. With one input unit, samples 2 and 7 could not reach it even at t = 127.
The reference and fixed cell drawn with m carried one width draw each, 1.3 % of I0 apiece, which
was half of the remaining spread. The pair's offset acts through gm/I of the input units, about
25 per volt, and the load devices' through the same factor, so they are now the largest terms.
Sample 1 sits 10 % above the mean at t = 64, so a ninth sample may come closer to the trim's end.

## Not done

- The noise row: the ramp term is 63.7 to 75.8 uV at the corners, and the bench's total misses
  200 uV at tt (204.7), ss_hot (212.4) and ff_hot (233.1). Only at tt could the ramp alone close
  the row, below about 55 uV. The DAC units and the output mirror alone give 46 uV at tt (see Noise).
- With the ramp bench run at every corner (`signoff sim signoff/kahcds.toml ramp --corner C`), one
  of the eight samples at ss_cold has a bit 0.57 steps off its weight, against 0.5. The worst
  samples elsewhere are 0.34 (tt), 0.31 (ss_hot), 0.41 (ff_cold) and 0.27 steps (ff_hot), and the
  least step stays 0.33 steps or more at every corner.
- The channel benches have not been run with the present reference.
