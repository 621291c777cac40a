# Channel model

The model (`model/`, Python with numpy and scipy) runs one conversion cycle by cycle on the
integrator output w = u - u0, vectorised over many inputs. It follows the sequencer's order of
decisions and steps, and the start-up calibration follows the sequencer's integer rules, so that the
sequencer's bench can compare its registers with the model bit for bit. Slot lengths, cycle counts
and calibration constants are read from the sequencer's package and never typed again.

## Conversion

Each step acts on w as follows:

- Reset: w starts at the reset noise, then one Cx step takes cx from it.
- Transfer: before it the comparator decides d = (w + trip + noise >= 0). The transfer then gives
  w <- w (1 - 0.5/A) + (1 - e_s)(g_in gR (v_col - VZ)/0.5 - gR d) + noise, with A the OTA's DC
  gain, e_s the settling error and g_in the input gain.
- Reference steps of Cr alone (ALIGN and the calibration pairs): the same without the column term,
  and the leak is Cr/(Cf A) = 0.25/A because Cs is off the virtual ground.
- Flip: w <- -(1 + e) w + v_flip.
- Ramp: at fire k the comparator says 1 once w + trip + noise >= -(k s + p). The fine count D2 is the
  number of fires before the first 1, at most the ramp's length.

A conversion takes 16 transfers of the reset level (each decision adds 128 to the count), the flip,
16 transfers of the signal level (each decision takes 128 off), ALIGN's two decisions and the
second Cx step, then the ramp. D = 128 (Nr - Ns) + D2 wraps like the 13-bit signed counter, and the
code is D - D_off saturated to 0 to 2047. The ramp slope at a trim code is the code-0 slope plus the
measured weight of each set bit, s(t) = s0 + sum(s_k - s0). Every noise term is drawn only when a
numpy Generator is given. Without one the channel is noise-free.

An ideal channel reads code k for 2048 dV/0.5 V in (k - 1, k], so its code error against 4096 dV
lies between 0 and 1 LSB.

## Calibration

The trim search keeps bit 6 down to bit 0 while the sum of B - A over 16 pairs is at least 128 times
the pairs. It then measures t* and t* + 1 with 64 pairs each and keeps the one whose sum is nearer
128 times 64, t* on a tie. The search ends at t* when t* is 127. D_off is (sum of 16 raw counts + 8)
arithmetically shifted right by 4 and saturated to -128 to 127. The counts come from conversions
whose signal half sees the reset level.

A calibration conversion resets, takes 1 + 5 Cx steps, switches Cr's right plate onto the virtual
ground (with its left plate on vrefp for B only), and counts a 180-count ramp. Both A and B see the
charge, noise and leak of Cr's right plate.

## Interface

| Call | Returns |
|---|---|
| `parameters.load(path)`, `from_dict(d)`, `dump(params, path)` | a frozen `Parameters`, or `ParameterError` on a missing file, a missing or unknown key, a value that is not a finite number, a negative noise or a non-positive step |
| `Channel(params, trim, d_off=0, rng=None)` | a channel at one trim and D_off |
| `.convert(v_reset, v_signal, vz, cycles=16)` | raw D and code arrays |
| `.auto_zero(shape=1)`, `.cx_step(w)`, `.transfer(w, v_col, vz, subtract, add=False)`, `.flip(w)`, `.decide(w)` | w after one switch event, or the decisions; `v_col=None` is a step of Cr alone |
| `.ramp_count(w, limit)`, `.calibration_count(with_reference, n)` | fine counts |
| `calibration.TrimSearch()` | `.trim`, `.pairs`, `.record(sum)`, `.done`, `.result`, `.kept` (t*), `.history` |
| `calibration.calibrate(params, rng)` | (trim, D_off) |
| `calibration.search_trim`, `measure_offset`, `offset_register` | the two halves of `calibrate` and the D_off register |
| `calibration.best_trim(params)`, `span_error_pct(params, trim)` | the trim nearest zero span error, 100 (128 s(t)/gR - 1) |
| `linearity.linearity(params, trim, d_off)` | DNL, INL (LSB, codes 1 to 2046) and missing codes |
| `linearity.code_error`, `worst_code_error` | code - 4096 dV for given inputs |
| `noise.noise_table(params, trim)` | input-referred rms noise in uV and electrons for 4, 8, 16 and 32 cycles |

The linearity sweep is a slow ramp of 64 inputs per LSB from 48 LSB below zero to 48 LSB above full
scale, with the noise off and the reset level 0.5 V above VZ, so it gives the static linearity. When
no trim is given, the trim and D_off come from `calibrate` with the noise of the file's seed, since a
noise-free search has nothing to dither B - A. The noise figure converts 8192 inputs that step evenly
through one LSB at mid-scale, so the quantization error is uniform and independent of the noise and
1/12 LSB^2 is taken off the variance.

## Left out

- Cs_A and Cs_B match exactly. The input gain carries their mean.
- The closed-loop gain error of a step (1.5/A) is not added, since the measured reference step and
  input gain already hold it. Only the leak of w is modelled.
- The comparator's auto-zero kT/C, the OTA's hold noise, the ramp's current noise and the column
  source's noise have no parameter of their own. They enter only as far as comparator_noise_v and
  reset_noise_v are set to carry them.
- The two Cx steps are equal and carry no noise, the flip adds no noise of its own, and settling is a
  fixed fraction of the step (no slewing).
- The trim law is the sum of the single-bit weights, so any interaction between bits is missing.

## Results

The figures below are from the model. The test figures come from `python3 -m pytest -q
tests/test_model.py`, and the typical channel's from `python3 -m model tests/cases/model_typical.json`
(the typical parameter file, not a transistor run).

| Case | Model figure | Plan |
|---|---|---|
| ideal channel | every code once, DNL and INL below 0.01 LSB, ideal codes at delta -30, 0 and +30 mV | exact |
| leak, worst DNL over delta in 10 mV steps, 50 / 60 / 66 dB | 0.53 / 0.19 / 0.11 LSB | 0.49 / 0.19 / 0.14 |
| leak at 51 dB, codes near full scale | up to 7.5 LSB low (delta +30 mV) | up to 8 |
| flip gain error of 2 % | codes move by 128 e w_R/gR (2.5 LSB at delta 0) | the same |
| span error of +1 % and -1 % at a fixed trim | a gap of 1.28 LSB (one missing code) or an overlap of 1.28 LSB at each coarse boundary | 128 times the error |
| settling error of 0.5 % | a span error of 0.5 %, codes otherwise unmoved | |
| trim search fed exact sums | t* and t* + 1 chosen correctly for t* = 3, 40, 43, 64 | G1 |
| typical channel, 100 noisy start-ups | worst span error 0.23 %, none beyond 0.39 % (seeds 1 to 100) | A2 |
| typical channel | trim 64, D_off -3, DNL 0.10 LSB, INL 0.22 LSB, no missing codes | |
| typical channel, noise against cycles per half | 389 / 243 / 156 / 106 uV (3.9 / 2.4 / 1.6 / 1.1 electrons) at 4 / 8 / 16 / 32 | 153 uV at 16 |

The leak's DNL is a few isolated jumps whose size moves by up to 0.3 LSB with the reset
misplacement, so its worst case depends on the delta values swept. The tests hold the figures at
50, 60 and 66 dB to the plan within 0.05 LSB and the order of all four gains. The typical channel's
calibration, DNL and noise together take under 2 s.

## Failures and open points

- A noise-free calibration lands off the best trim. B - A is then the same integer in every pair,
  so a trial with a true mean of 127.4 can read 128 and keep its bit. The ideal channel's search ends
  at 66 (span error +0.52 %) where 64 is exact. On the typical channel the comparator, transfer and
  reset noise dither the counts, and 87 of 100 start-ups (seeds 1 to 100) reach 64 while the rest end
  at 63 (-0.23 %). With that noise halved or quartered, only about a third reach 64. Open: the
  channel's own noise must stay large enough to dither B - A, or the calibration needs a dither of its
  own.
- D_off is measured with the residue on a code transition, so on a noise-free channel rounding
  decides between two adjacent values, and the codes sit 0 to 1 LSB above 4096 dV.
