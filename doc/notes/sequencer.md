# Sequencer start-up calibration

## Design

After rst_n the sequencer trims the ramp and measures the channel's offset before it takes its first
start. It runs calibration conversions back to back, each of them a RESET slot as in a
conversion, five more Cx steps with the conversion's Cx timing, one phase of Cr's right plate on the
virtual ground and a ramp of 180 counts. In B, Cr's left plate goes to vrefp in that phase, so B
carries one reference step more than A. In A it stays on vrefn, so A and B see the same switch
charge. The code counter clears at slot 0 and counts only in the ramp, so it holds the fine count
D2 at the end.

The trim search tries bits 6 to 0. A trial is the kept code with the bit under test set, and it runs
16 pairs of A then B. The bit is kept when the sum of B - A is at least 2048. t* is the kept code
at the end, and unless it is 127 the sequencer runs 64 pairs at t* and then 64 at t* + 1, and keeps
the code whose sum lies nearer 8192 (t* on a tie). It then runs 16 ordinary conversions with the
transfer pulse held low, so the signal half sees the reset level, and stores D_off as the sum of
their raw counts plus 8, shifted right by 4 and saturated to -128 to 127. From then on each code is
D - D_off saturated to 0 to 2047, ready is high and start launches conversions.

With test_trim high at reset no calibration runs. trim and D_off follow trim_in and doff_in while
the sequencer is idle, and ready rises one clock after reset. The transistor benches use this mode
with fixed levels on the pins (tst and doff7 to doff0 of the channel). The conversion's switch
timing is unchanged. With trim 64 and D_off 0, `signoff sim signoff/kahcds.toml channel --corner tt`
on the extracted core read 1006 for the aim conversion and 1030 (fine count 6) for the boundary
conversion, code_error_lsb 4.757, as it did before the calibration was added.

| Slot of a calibration conversion | clk | What happens |
|---|---|---|
| RESET | 12 | as in a conversion: Cf reset, Cy precharge, auto-zero released at 9, first Cx step from 10 |
| CAL_CX | 34 | five Cx steps, one every 6 clk (right plate 4 clk, left plate 4 clk one later, one idle) |
| CAL_REF | 2 | Cr's right plate on vg, its left plate on vrefp in B only |
| CAL_RAMP | 180 | comparator clocked each period until it trips |
| CAL_DONE | 2 | auto-zero and ramp reset, then the counts are taken |
| total | 230 | 2.30 us |

The first CAL_CX step continues the rhythm of RESET's Cx step, and CAL_REF ends one period before
the ramp starts, as the last reference step of ALIGN does. The slot lengths and event positions
are in the package's START-UP CALIBRATION section.

| Port | Dir | Note |
|---|---|---|
| test_trim | in | high at reset: trim and D_off from the pins, no calibration |
| trim_in[6:0] | in | trim in test mode |
| doff_in[7:0] | in | D_off in test mode, two's complement |
| trim[6:0] | out | the trim register, which drives the ramp (the trial during the search) |
| ready | out | high once the calibration has finished, start is ignored before it |

| Register | Bits | Job |
|---|---|---|
| phase | 2 | BOOT, SEARCH, OFFSET, READY |
| trim | 7 | trial code, then the result |
| kept | 7 | kept code of the search |
| probe | 7 | the bit under trial, zero in the final comparison |
| upper | 1 | final comparison at t* + 1 |
| reference | 1 | B of a pair |
| pairs | 6 | pairs run at the trial |
| accumulator | 18 | sum of B - A at a trial, then 8 plus the sum of the offset conversions' raw counts |
| lower_sum | 18 | t*'s sum in the final comparison |
| offsets | 4 | offset conversions run |
| d_off | 8 | D_off, signed |

These registers change once a calibration conversion, so they share one latch-based clock gate,
and the code register has a gate of its own. The search and the offset measurement share the
accumulator and its adder, and the nearer of the two final sums L and S to the target T is found
from the signs of L - S and L + S - 2T, whose product is at most zero when L lies no farther
from T than S. The code counter keeps its gate and still holds D in the calibration. The
conversion's code now takes the counter's next value, so a fire that is still low at the 132nd
count adds its count before the code is latched.

## Run times

From the package's slot lengths, confirmed by the RTL in Icarus (sequencer bench), the search takes
480 calibration conversions (1.104 ms) and the offset 16 conversions (47.7 us). ready rises
1.152 ms after reset. The search's length is set by the 64 pairs at each of t* and t* + 1,
which take 0.59 ms.

## Verification

The reset test (benches/reset.py) starts rst_n unknown, drives it low for four clocks with known
inputs, releases it and checks each output for x or z just after each of the next 8 rising and
falling clock edges, with test_trim low and high. rst_n must fall from unknown, since the
registers on gated clocks see no clock edge while reset is held.

The sequencer bench (benches/sequencer.py, cocotb on Icarus) answers the comparator from the model.
It follows the switch events (auto-zero release, each Cx step, each transfer phase with Cr's left
plate, the flip, the ramp start) with the steps of model.channel.Channel, and in RAMP it counts the
fires from the model and raises cmp_q with one timer. It checks:

- that each trial trim, the number of pairs at each trial, A before B, and the final trim equal
  model.calibration.TrimSearch fed with the sums of B - A that the bench itself answered
- that D_off equals the rounded mean of the raw counts of the 16 offset conversions, and with noise
  off that trim and D_off equal model.calibration.calibrate
- that no transfer pulse goes out and done stays low before ready, and that a start pulse during
  the search is ignored
- the structure of each conversion (Cx steps, Cr phases, column transfers, flips)
- eight conversions at the calibrated trim and D_off (codes 3 and 2044, raw 1019 and 1029 across
  the coarse step at 1024, codes 12 and 2030 with the reset level 30 mV high and low) against
  Channel.convert with noise off, code and raw count alike
- searches whose t* ends in binary 00 (t* = 44) and 11 (t* = 43), with gR set from the model so
  that the noise-free search ends there
- a flip offset of 5.5 LSB, which D_off takes (-6 against 0 without it) and after which the codes
  match those of the offset-free channel within one count
- test_trim: trim and D_off from the pins, ready at once, no conversion before start, and eight
  conversions as above at trim 70 and D_off 3
- 20 mismatch draws with noise on (bit weights within half a step, gR across trims 4 to 123,
  comparator trip and flip offset 2 mV rms), reporting each calibrated trim against
  model.calibration.best_trim, and a draw more than one code away is listed as a miss

Any other difference is a failure. In the run of `signoff sim signoff/kahcds.toml sequencer
--corner tt` (RTL against the model's typical parameters) all checks held, 19 of the 20 draws
reached best_trim and one ended a code above it, the span errors lay within -0.114 to +0.215 %,
and the bench took 200 s. With the planted search fault (a bit kept only when its sum exceeds
2048) applied to a copy of the tree, the same bench counted 2894 failures, mostly trial trims that
left the model's search.

The bench does not check the switch timing inside a slot beyond the order of events, the analog
settling of the calibration slots, or a calibration on transistors. It does not
exercise a reset during the calibration or test_trim changing after reset. Its model takes ALIGN's
second Cx step after the second reference step, while the sequencer moves Cx's left plate one
period before it. The leak makes the two differ by about cx/4A at the residue (0.1 uV), and no
code of the bench moved.

## Failures and open points

- The conversion's code register was loaded on the same edge as the last fine count, so a residue
  that did not trip read 131 counts, not 132. The code now takes the counter's next value. An
  equivalence run of the RTL against the previous sequencer over 200 conversions with random
  comparator answers showed identical controls, and codes that differ only in that case.
- With noise off, B - A is the same integer in every pair, so the search resolves one count in
  128 (0.78 %, about 2.5 trim steps). The two noise-free ending cases stop 2 codes above
  best_trim for this reason. The 16 and 64 pair sums rely on the decision noise to resolve below
  one count, and at the model's 0.2 mV rms all draws ended within one code. A quieter comparator
  would need dither.
- The 64 pairs at t* and t* + 1 make the calibration 1.15 ms, against the 0.6 ms that the plan
  states for the search and the offset.
