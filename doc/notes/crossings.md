# Crossed corners

The locked corners pair slow MOS with slow passives and a low supply, and fast MOS with fast
passives and a high supply. We ran each block's shortest bench once, outside CI, at three crossings
that the specification's ranges allow, with the drawn core extracted and every other block as
schematic. The run was `signoff run` on a configuration of the blocks' benches and rows with these
corners in place of the locked ones (kept under build/, not committed), before the last change to
the ramp's reference units (m in place of separate devices, the same circuit without mismatch).

| Corner | MOS | Supply | Temperature | Passives | vpix |
|---|---|---|---|---|---|
| ff_low_hot | ff | 1.08 V | 85 C | bcs | 3.0 V |
| ss_fast_passives | ss | 1.08 V | -20 C | bcs | 3.0 V |
| ff_slow_passives | ff | 1.32 V | 85 C | wcs | 3.6 V |

## Results

| Row | Limit | ff_low_hot | ss_fast_passives | ff_slow_passives |
|---|---|---|---|---|
| ota_step.settle_ns | at most 16 ns | 19.24 | 15.85 | 16.42 |
| ota_loop.pm_deg | at least 60 deg | see below | 56.21 | see below |
| ota_loop.dc_gain_db | at least 66 dB | 62.76 | 67.83 | 63.93 |
| ota_step.flip_error_pct | +-0.5 % | -4.15 | -1.44 | -4.64 |
| ota_step.flip_gain_error_pct | +-0.5 % | 0.26 | -0.33 | 0.19 |
| ota_reset.pm_deg | at least 60 deg | met | met | 99.7 at the worst |
| comparator.pm_deg | at least 60 deg | met | met | 93.5 at the worst |
| colsrc.current_ua | 19 to 21 uA | 20.21 | 20.06 | 20.23 |
| colsrc.current_030_ua | at least 19 uA | 20.09 | 19.97 | 20.10 |
| startup.slope_error_pct | at most 0.1 % | 0.0013 | 0.016 | 0.0013 |
| ramp.bit_error_steps | at most 0.5 | 0.015 | 0.063 | 0.019 |
| ramp.least_step | above 0 | 0.975 | 0.978 | 0.940 |

The transfer loop's phase margin was 56.2 degrees at ss_fast_passives and 60 degrees or more at
the two others (76.3 at the best). The ramp's ideal slope of 0.977 mV per count stays inside the
trim range at all three (0.733 to 1.025 at ff_slow_passives, 0.861 to 1.359 at ss_fast_passives).
The sampling bench did not finish within its 15 minutes at these corners, so the input gain was
not measured there.

## What failed

- Settling of the extracted OTA: 19.2 ns at ff_low_hot, the worst case of all corners, and
  16.4 ns at ff_slow_passives. At 85 C and 1.08 V the fast process does not help the slow booster
  doublet and the drawn fold nodes.
- Phase margin at ss_fast_passives: 56.2 degrees, 2.6 degrees below ss_cold, because the smaller
  capacitors raise the feedback factor and the loop's crossover.
- DC gain and flip error miss as they do at the hot locked corners.

None of these is a new failure mode. Each is the same miss as at the locked corners, one step
further, so we keep them on the pending list under crossed_corners with these figures rather than
as rows of a configuration of their own, and mend them with the OTA.

## Second run, with the OTA brought under its rows

We ran the same configuration again after the OTA's settling and margin were met on the extracted
core (end dummies off the cascode groups, the faster PMOS cascode booster, the capacitor on `fr`,
the 0.2 um mirror) and after its bias was made to start from zero. The startup bench now also
powers up the OTA. `signoff run` of that configuration gave:

| Row | Limit | ff_low_hot | ss_fast_passives | ff_slow_passives |
|---|---|---|---|---|
| ota_step.settle_ns | at most 16 ns | 13.16 | 12.49 | 15.86 |
| ota_loop.pm_deg | at least 60 deg | 75.95 | 60.48 | 79.52 |
| ota_loop.dc_gain_db | at least 66 dB | 61.43 | 66.45 | 64.16 |
| ota_step.flip_error_pct | +-0.5 % | -4.03 | -1.17 | -4.51 |
| startup.ota_current_error_pct | at most 1 % | 0 | 0 | 0 |

Every other row held as in the first run (reset-loop margin at least 100.5 deg, comparator margin at
least 93.5 deg, column current 19.98 to 20.23 uA, ramp start-up at most 0.016 %, trim bits within
0.063 step and monotonic). Settling and the transfer loop's margin now hold at the crossings, the
margin with 0.5 deg to spare at ss with fast passives. What still fails there is what fails at the
locked corners: the DC gain at hot corners (61.4 dB at ff_low_hot against 61.5 dB at ss_hot) and
the flip error, whose offset goes to the offset calibration.

## Each crossing of supply and temperature, with the comparator on out

The step and loop benches now carry the comparator on out, and the loop bench takes the margin by
two injections across the output range (integrator note). We ran both once, outside CI, at the
eight crossings of 1.08 and 1.32 V with -20 and 85 C that the locked corners leave out, with
passives typical for typical MOS, wcs for slow and bcs for fast, on a configuration of the two
benches kept under build/ and not committed (`signoff sim build/crossings.toml ota_loop`, then
`ota_step --samples 0`, drawn core extracted).

| Crossing | ota_loop.pm_deg | at | ota_step.settle_ns | flip_gain_error_pct | dc_gain_db |
|---|---|---|---|---|---|
| tt, 1.08 V, -20 C | 48.01 | unflipped, 0.65 V | 14.17 | -0.03 | 67.1 |
| tt, 1.08 V, 85 C | 57.34 | unflipped, 0.65 V | 16.01 | 0.14 | 61.4 |
| tt, 1.32 V, -20 C | 56.07 | unflipped, 0.80 V | 13.04 | 0.20 | 69.8 |
| tt, 1.32 V, 85 C | 60.34 | unflipped, 0.80 V | 14.92 | 0.22 | 64.5 |
| ss, 1.32 V, -20 C | 52.04 | unflipped, 0.80 V | 13.75 | 0.14 | 69.7 |
| ss, 1.32 V, 85 C | 58.97 | unflipped, 0.80 V | 15.50 | 0.16 | 64.8 |
| ff, 1.08 V, -20 C | 53.50 | unflipped, 0.65 V | 13.34 | 0.19 | 67.6 |
| ff, 1.08 V, 85 C | 59.26 | unflipped, 0.65 V | 15.30 | 0.28 | 61.4 |

The margin misses at seven of the eight, in mid-range at 1.08 V and at the top of the range at
1.32 V, as at the locked corners, and the step misses at typical MOS, 1.08 V and 85 C by 0.01 ns.
The flip's gain holds everywhere, and the DC gain misses at 85 C as at the hot locked corners.
