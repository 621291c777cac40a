# Block benches for the model

The model takes its parameters from short block decks run at the corner and seed that signoff gives
a command bench, with the drawn core extracted and the other blocks as schematics. `kahcds/blocks.py`
builds the decks and runs them side by side, at most KAHCDS_WORKERS at once (6 in CI). The decks
that others depend on (the capacitors and the pixel's levels) run first, and the rest start longest
first. The model bench writes the figures as `model_parameters.json` in its run folder, and the
channel bench runs the same decks for itself, since benches share no results. A deck that fails, or
a figure that cannot be read, stops the bench.

## Decks

| Deck | Circuit | Reads | Parameters |
|---|---|---|---|
| reference_step | integrator through its drivers, with comparator and ramp | an idle Cr transfer, a subtracting one and a Cx step, each read in phi1, 69 ns after its switch opened | reference_step_v, cx_step_v |
| ramp_slopes | eight ramps, each with its own bias and a comparator on it | the fall from 110 to 1390 ns over 128 counts at trims 0, 1, 2, 4, 8, 16, 32 and 64, and the level at the auto-zero release | ramp_slope_v, ramp_pedestal_v |
| ota_step | the ota_step deck bench | flip gain and offset from two flips, and the step still missing 16 ns into the transfer | flip_gain_error, flip_offset_v, settling_error |
| ota_loop | the ota_loop deck bench without its loop-gain section | open-loop DC gain at 0.30, 0.55 and 0.80 V, the least kept | ota_dc_gain_db |
| comparator_trip | the comparator deck bench | trip of the ramp test after auto-zero (trip_v = -trip_mv) | comparator_trip_v |
| pixel_levels, sampling_high, sampling_low | the bench pixel with its 20 um follower on the column source, integrator, drivers, comparator and ramp | u over transfers 5 to 8 of 8 cycles at column levels 0.80 and 0.65 V, read in phi1 | input_gain |
| capacitors, transfer, flip, hold, comparator | the .noise decks of the noise bench | capacitances, and the sampled noise of the transfer, the flip, the hold and the preamplifier | comparator_noise_v, transfer_noise_v, reset_noise_v |

The deck benches (ota_step, ota_loop, comparator) are read from their files under `benches/`, with
the corner's header and cells in place of their own includes, so a change to one reaches the model.
The model needs no margins, so its ota_loop deck leaves out the sections headed LOOP GAIN and HOLD
LOOP, whose 24 pairs of AC runs take about three minutes of a corner's CPU.
The sampling decks are those of the sampling bench with 8 cycles in place of 10.

The reference step is read in phi1, where the comparator and the ramp read u, as the difference
between a subtracting Cr transfer and an idle one. Each level is read 69 ns after its switch opened:
the integrator's loop with Cf alone on vg keeps 12.7 degrees at ss_cold, and out still rings by
up to 0.5 mV 30 ns after a switch opens, while the calibration's ramp reads the step 100 ns to
1.4 us later. Cr's right plate switches in both, so the
difference is what one decision moves, and it is also what the calibration's B - A measures. The
input gain is the change of u per transfer against the settled column, over 0.5 V, divided by that
reference step, so it holds Cs/Cr and the column's recovery after each kick. The first two transfers
of a half see no kick of their own capacitor, while the model applies the figure to all 16, which
can put its codes about 1 LSB low at mid-scale.

The ramp pedestal is the ramp's level at the auto-zero release less the straight ramp taken back to
the run edge, where the first decision falls. It is negative at tt because the ramp leaves its start
about one count late. It is the same at every trim within 1 uV, and the model takes trim 64's.

The noise terms come from the noise bench's .noise decks run here, referred to u once an event:

- comparator_noise_v: the preamplifier's output noise over its gain, with the integrator's hold
  noise through the preamplifier's response in quadrature.
- transfer_noise_v: kT(Cs + Cr)/Cf^2 of the sampling phase, with the OTA's sampled charge noise of
  Cs and Cr times Cs/Cf.
- reset_noise_v: Cy's precharge kT Cy/Cf^2, the comparator's auto-zero 2kT/Cc, and the charge Cy
  takes when it leaves after the flip, once a conversion.

The ramp's current noise and the column source's noise are not model parameters and stay in the
noise bench alone. The noise bench builds its decks and reads their spectra through the same
functions, and its run at tt after that change (`signoff sim signoff/kahcds.toml noise --corner tt
--samples 0`, run N1) gave 193.83 uV, as before.

The settling error is 1.5e-4 at tt and enters the model on top of steps that are read after the
transfer has ended, so it is counted twice there, which moves no code.

## Figures at tt

Run M3 is `signoff sim signoff/kahcds.toml model --corner tt --samples 0` with KAHCDS_WORKERS=2,
the drawn core extracted and the other blocks as schematics. All figures below are from M3, at seed 0
(the nominal run, which draws no mismatch).

| Parameter | Value |
|---|---|
| reference_step_v | 125.169 mV |
| cx_step_v | 2.051 mV (2.10 counts) |
| ramp_slope_v | 793.548, 796.599, 799.648, 805.751, 817.958, 842.363, 891.191, 988.881 uV |
| ramp_pedestal_v | -0.752 mV |
| ota_dc_gain_db | 67.21 |
| flip_gain_error | +0.121 % |
| flip_offset_v | -2.571 mV |
| input_gain | 0.99169 |
| comparator_trip_v | -0.337 mV |
| comparator_noise_v | 272.0 uV |
| transfer_noise_v | 101.0 uV |
| reset_noise_v | 275.9 uV |
| settling_error | 1.46e-4 |

On the model, from the same run: trim 61, D_off 4, DNL 0.288 LSB, INL 0.437 LSB, no missing codes,
span error 0.18 % (the model's best trim is 60 at -0.13 %), and input noise of 5.28, 2.85, 1.76 and
1.12 electrons at 4, 8, 16 and 32 cycles a half. The channel bench's own block decks (run C2 of the
channel note, fingers merged) gave the same trim and D_off and a reference step of 125.170 mV.

## Run times

Times of M3's decks, from each deck's file to its log's last write, with two decks at a time on a
machine shared with other runs.

| Deck | Seconds |
|---|---|
| ota_step | 254 |
| sampling_high, sampling_low | 116, 90 |
| reference_step | 109 |
| ramp_slopes | 77 |
| comparator_trip, ota_loop | 23, 11 |
| transfer, flip, hold, comparator, capacitors, pixel_levels | 1 to 5 each |

The whole bench took 6.3 minutes with two workers and about 12 minutes of one core. With six
workers its wall time is set by ota_step, a little over 4 minutes.

## Planted fault

`tests/faults/integrator_cr_unit.patch` draws one of Cr's two unit cells as a dummy, so the drawn Cr
and the reference step are half their size. The trim's 20 % cannot slow the ramp that far at any
corner, so the calibration ends at trim 0 with the span far above the reference step and the row
dnl fails. Run F1 is the model bench at tt on a patched copy of the tree after `make layout`
(`signoff sim signoff/kahcds.toml model --corner tt --samples 0`, one ngspice run at a time). It
read trim 0, D_off 127 (saturated), DNL 330 LSB, 1396 missing codes and a span error of 62.3 %.

## Problems met

- The reference step deck read each level 19 ns after the switch before it had opened, while the
  loop with Cf alone on vg (12.7 degrees at ss_cold) still rang. At ss_cold that gave 126.07 mV,
  against 125.145 mV read 69 ns after each switch (ss_cold, extracted core, the deck alone), so the
  calibration on the model trimmed the ramp to a step 0.74 % too large and the span bench, which
  held the span against the same figure, passed. At tt the two reads agree within 0.01 % (125.167
  and 125.171 mV). The deck now reads 69 ns after each switch. The sampling deck still reads u 19 ns into
  phi1, which at ss_cold lies in the same ringing, and the input gain is that change of u divided by
  the reference step. With the step read settled, the model's code at ss_cold moved 7 LSB up, and
  the channel bench there finds it 21 LSB off the transistors against 14 before (clean-clone runs
  of b8ce673 and b6a3112); open.
- The three .noise decks of the integrator (transfer, flip, hold) take their circuit from the loop
  bench, and with it the comparator on out, auto-zero released. Its preamplifier gates then float
  on Cc, with only the off switches' leakage to set them. In a clean-clone run of the channel
  configuration the flip deck found no operating point at mismatch samples 2 and 7 (true gmin and
  source stepping failed, then 'timestep too small' at the bias node), and ngspice went on
  stepping until the model bench's time-out, so the bench gave no figures and the spec check
  failed. The decks now take the held comparator of the comparator's own noise deck, whose
  auto-zero switches are noiseless 1 TOhm resistors. Rerun by hand on those two samples' netlists,
  the flip deck finds its operating point at once (flip noise 885 and 865 uV at its output); at tt
  the three totals move by under 0.07 %.
- The channel_tt run T3 (channel note) finds the model's input gain about 0.9 % low and its
  offset 4 counts high against the transistors, from codes near 10 and 2020. Near mid-scale the
  two errors cancel, which is where the channel bench's single case sits. The short sampling run,
  the flip offset and the ramp pedestal are the figures to check first. Open.

- The reference step read at the end of phi2 was 126.67 mV at tt, 1.2 % above the 125.17 mV that a
  decision moves u in phi1. When Cr's right plate leaves the virtual ground, u rises by 1.3 to
  2.6 mV, and an idle transfer moves u by its own -0.16 mV, which every transfer carries whatever
  the decision. With the phi2 reading the input gain came out 0.979, 2.1 % low. The deck now reads both kinds of transfer in phi1 and takes their difference. The span
  bench and the old trim search used the phi2 reading, so their trims and span errors from before
  this change are about 1.2 % off, and the span bench's figures need a new run.
- The sampling deck read u 1 ns before the end of phi2. It now reads u 19 ns into phi1, which
  moves the input slope by 0.13 % at tt. The sampling bench shares the deck, and the sampling note's
  figures are from before this change.
- The ramp deck ran 8.9 minutes with a 0.1 ns step and 1.2 minutes with 1 ns. The slopes agree
  within 7 nV a count (0.2 % of one trim step of 3.05 uV), since the ramps run straight between the
  two readings.
- The ramp deck drew one ramp with its own bias for each trim code. Without mismatch that is the
  same circuit eight times, but a mismatch sample gives each instance its own draw, so the bit
  weights came from eight different ramps. In the first clean-clone run of the model bench, sample 1
  read slopes of 724, 783, 871, 736, 709, 812, 882 and 879 uV a count at trims 0 to 64 (not
  monotonic), and the calibration on them ended at trim 92 with a DNL of 1.73 LSB; sample 2 ended
  at trim 127 with a span error of 51 %. The deck now runs one ramp and changes its trim between
  runs (alterparam and reset keep the sample's draw). Rerun by hand on sample 1's netlists, the same
  ramp read 724.0, 726.9, 729.6, 735.5, 746.7, 769.1, 814.4 and 906.3 uV a count.
