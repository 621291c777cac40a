# Ramp generator

## Design

The ramp current is 254 + t PMOS units of 0.62 nA (t the 7-bit trim code), which gives
I = I0 (0.8 + 0.4 t/127) with 0.4 I0/127 per unit. ib (5 uA) enters a stacked NMOS diode of 63
units. Its upper device sets the cascode gate for every copy, so one cascoded copy gives 79 nA into
a stacked PMOS diode of 128 DAC units (0.3/8 um under 1/1 um). Each trim cell (254 fixed units, then
64 down to 1) always conducts and a PMOS pair steers it either to the summing node or to vss, so no
cell ever switches off. The bit complements come from local inverters.

The summing node feeds an NMOS stacked diode (1/4 um under 4/1 um), and its cascoded 1:1 copy sinks
the ramp current. run and its local complement steer that sink between out and a dummy node held by
a PMOS diode near 0.8 V. out carries a 36.46 x 36.46 um cap_cmim (2.00 pF) and a transmission gate
to vramp that rst closes.

I0 is about 196 nA, for a slope of 0.977 mV per 10 ns at t = 64 on the 2.00 pF capacitor and the
comparator's input once its auto-zero has opened (about 37 fF, from an AC run of the comparator).
The first cut assumed the comparator's whole 300 fF coupling capacitor on out and was sized for
2.30 pF. In the channel that ramp ran 13 % fast at t = 64, so the span bench at tt found trim 27 and
an untrimmed error of 13.1 %, which leaves little of the trim's 20 % for the corners. The input diode
went from 56 to 63 units, and the ramp bench now loads out with 40 fF. It then gave 0.9796 mV per
count at t = 64 (tt).

## Ports

| Port | Kind | Note |
|---|---|---|
| out | analog out | resets to vramp, then falls about 130 mV in 1.32 us |
| vramp | reference in | 0.85 V, loaded only while rst is high |
| rst | logic in | high closes the reset gate |
| run | logic in | high steers the current into out |
| t6 ... t0 | logic in, static | trim code, t6 the MSB, higher code gives a faster ramp |
| ib | bias in | 5 uA from bias.ib_ramp, about 0.46 V at tt |
| vdd, vss | supply | |

rst and run must not be high together. run may rise once rst has been low for a few ns.

## Results

All figures are from the schematic. The table comes from `signoff sim signoff/kahcds.toml ramp
--corner C`, which then ran bias and ramp with 300 fF on out (before the change of I0 above). Slopes are in mV per 10 ns count over the
128 counts that start 20 ns after run rises.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| slope_t0_mv_per_count | 0.781 | 0.703 | 0.890 |
| slope_t64_mv_per_count | 0.977 | 0.880 | 1.112 |
| slope_t127_mv_per_count | 1.170 | 1.054 | 1.330 |
| span_ratio | 1.498 | 1.499 | 1.495 |
| nonlin_pct at t = 64 | 0.008 | 0.008 | 0.017 |
| pedestal_mv | 0.097 | 0.060 | 0.235 |
| ramp_vdd_ua (own, ib excluded) | 0.36 | 0.35 | 0.38 |

The ideal slope at t = 64 (0.977) lies inside the trim range at all three corners. A static sweep
at tt in the run folder (dnl_tt.sp, out held at 0.8 V) gave 0.706 nA per code and major
transitions of 1.001 to 1.003 LSB, with no mismatch. A reset check at ss_cold (rst_ssc.sp) brought
out from 0.712 V back to within 9 uV of vramp in 40 ns. The bench takes about 25 s at tt.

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

## Not done

Mismatch was not simulated. The units run in weak inversion, so monotonicity and the half-step
limit on each bit are still open for silicon. ff_cold and ss_hot were run for the NMOS version of
the DAC but not for the PMOS one.

## Start-up from zero

A transient from all nodes at zero (`uic`, bias and ramp alone, tt, run low) shows the DAC reference
taking 18.7 us to bring the summing node within 1 % of its final level. The cascode diode node vcp
carries the gates of every cascode in the DAC, several picofarads, and only the 79 nA reference pulls
it to its operating point. A conversion started 1.6 us after power-up ran its ramp at about 3 % of
the right slope and read no trip. The channel benches therefore power up for 25 us before the first
conversion. A start-up aid or a stronger cascode bias for vcp is open work.
