# Run times

These come from the clean-clone run of .ci/run on 8 cores, with the drawn core extracted in every
bench. The whole run took 67 minutes. The integrator configuration (DRC, LVS, extraction, ota_step
at five corners and the layout fault) took about 7 minutes, and the channel configuration's spec
check 3723 s (62 minutes). In the channel configuration signoff keeps about eight simulations
running at once, and the channel benches start several ngspice runs of their own, so the times
below include waiting for a core.

| Bench | Time at each corner |
|---|---|
| ota_step on the extracted core | about 5 min (2 to 3 min alone) |
| ota_loop, ota_reset, comparator, colsrc, startup | under 1 min |
| noise | about 2 min |
| span | about 4 min |
| slots | about 6 min |
| one channel conversion (3 us of power-up, then 3 us) | 12 to 30 min |
| channel (trim search, aim conversion, boundary conversion) | about 60 min |
| channel_tt (trim search, aim conversion, six conversions) | about 60 min |

One conversion takes about 22 minutes of one core at tt with the drawn core extracted, against about
8 minutes with the schematic core and 13 to 15 minutes for the first channel's 28 us transients.
The extracted OTA is drawn finger by finger with its wiring capacitance, which roughly triples the
matrix, so the shorter power-up did not bring CI under the 30 minutes it aims at. The two
conversions in a row of the channel benches set the run's length. Aiming from a block figure in
place of the aim conversion, or a channel bench that reuses one trim search for both channel rows,
are the next places to save time.
