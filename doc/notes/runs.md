# Run times

These come from the clean-clone run of .ci/run on 8 cores after the OTA's settling changes, with
the drawn core extracted in every bench and the channel benches on merged fingers, KLU and 2 us of
power-up. The whole run took 74.5 minutes (494 minutes of CPU). The integrator configuration took
about 6 minutes and the channel configuration's spec check 4124 s (69 minutes), against 3723 s in
the run before these changes. Each time below runs from the creation of the bench's run folder to
its last file, so it includes waiting for a core. Signoff keeps about eight simulations running at
once, and the channel benches start several ngspice runs of their own.

| Bench | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| ota_step on the extracted core | 6 | 6 | 6 | 6 | 6 |
| ota_step, each of 8 mismatch samples at tt | 5 to 9 | | | | |
| ota_loop, ota_reset, colsrc, comparator, startup | at most 1 | at most 1 | at most 1 | at most 1 | at most 1 |
| ramp, each of 8 mismatch samples at tt | 2 to 3 | | | | |
| span | 4 | 6 | 6 | 6 | 6 |
| slots | 3 | 3 | 3 | 5 | 5 |
| sampling | 13 | 8 | 7 | 8 | 8 |
| channel (trim search, aim conversion, boundary conversion) | 35 | 24 | 33 | 56 | 34 |
| channel_tt (trim search, aim conversion, six conversions) | 45 | | | | |

Times are in minutes. The channel benches started 8 to 12 minutes into the spec check, once the
first block benches had freed their cores, and channel at ff_cold, with its two conversions in a
row, ended last. The cheaper conversion did not shorten the run, because its end is set by that one
chain and by the cores that the block benches hold while it starts. Starting the channel benches
first, or one conversion a bench, are the next places to save time.

## One conversion at tt

We timed single conversions at tt with the drawn core extracted, the other blocks as schematics
and trim 64. A1 and B1 are the aim and boundary conversions of `signoff sim signoff/kahcds.toml
channel --corner tt` before the changes below. A2, A3 and B2 rerun their decks with the same
charges (6.548 fC and 6.690 fC). Each is one ngspice run on one thread, on a machine shared with
other runs (load average 5 to 12), so the times hold to about 10 %. A1 and A2 ran side by side.

| Run | Netlist | Power-up | Solver | Time (s) | Points accepted / rejected | Matrix load (s) | Factor (s) | Code | Swing (mV) |
|---|---|---|---|---|---|---|---|---|---|
| A1 | as extracted | 3 us | Sparse | 1320 | 26778 / 7024 | 1165 | 90 | 1008 | 247.248 |
| A2 | fingers merged | 3 us | Sparse | 1005 | 26757 / 6988 | 888 | 65 | 1007 | 247.038 |
| A3 | fingers merged | 2 us | KLU | 965 | 26607 / 6994 | 879 | 34 | 1006 | 246.941 |
| B1 | as extracted | 3 us | Sparse | 851 | 18488 / 3869 | 746 | 60 | 1030 | 252.248 |
| B2 | fingers merged | 2 us | KLU | 770 | 18501 / 3862 | 687 | 25 | 1030 | 252.244 |

The conversion decks now run as in A3 and B2, which saves 27 % against A1. B2 ran while the machine
was busier than during B1, so its gain reads smaller.

- Evaluating the transistors takes 88 to 91 % of the time. The extraction lists each finger as a
  device of its own (225 in the OTA, 66 in the integrator network). Fingers that share every net
  and every parameter are merged into one device with m, which PSP scales exactly, leaving 50 and
  40. The drivers' 300 transistors are now the largest group.
- KLU halves the factor time of Sparse 1.3, which ngspice picks by default here.
- Time points fall where the channel switches. In A2 the 3 us of power-up took 813 of 26757 points
  (3 %), the two integration slots 38 % and the RAMP slot 47 %, at 9.5 points per ns while the
  comparator fires every period. After the trip the slot drops to 2.7 per ns (B1), so a
  conversion that trips early costs about two thirds of one that trips late. Shortening the
  power-up to 2 us saved 150 points (A2 against A3).
- Every waveform of A2 and A3 agrees within a few microvolts up to the pixel's transfer pulse, so the
  blocks have settled when the conversion starts 2.2 us after power-up. The bench pixel's transfer
  then leaves the settled column 0.1 to 0.2 mV apart between runs that differ only in their time
  steps (A1 to A2 0.21 mV, 0.86 LSB), and the code follows the column. From A2 to A3 the residue at
  the start of RAMP moved 0.48 mV (0.49 ramp counts) for 0.40 LSB of swing, so the channel's own
  response moved 0.09 LSB. B1 and B2 read the same code with swings 4 uV apart, and the power from
  their supply charges is 379.78 uW in both.

## Channel benches at tt

C1 is `signoff sim signoff/kahcds.toml channel --corner tt` before the changes above, and T2 is
`signoff sim signoff/kahcds.toml channel_tt --corner tt` after them, both with the drawn core
extracted. T2 ran with KAHCDS_WORKERS=2, so it kept two ngspice runs going where it keeps six in
CI. The load average was 4 to 6 during T2's cases.

| Run | Pixel and trim search | Aim conversion | Cases | Whole bench |
|---|---|---|---|---|
| C1, channel | 2.5 min | 22.0 min (A1, code 1008) | boundary 14.2 min (B1, code 1030) | 38.8 min |
| T2, channel_tt | 2.5 min | 15.8 min (code 1006) | six, two at a time, 10.4 to 16.6 min each, 42 min in all | 60.8 min |

T2's aim conversion had A1's charge and read A3's code. Its boundary pair read 1031 and 1019
(coarse counts 8 and 7) with no second aim, and code_error_lsb was 5.39. The bench took 97 minutes
of CPU. The channel bench after the changes was not run whole, and its parts (A3 and B2) add up to
about 31 minutes at tt. The clean-clone run at the top of this note is the first CI run with them.


## Benches on the model

The model bench runs thirteen short block decks and the model. At tt with two ngspice runs at a time
it took 6.3 minutes (run M3 of the block benches note), of which ota_step took 4.2, so with six it
is set by ota_step. The channel bench now runs the same block decks in place of the trim search and
one conversion aimed by the model. Run C2 of the channel note took 11.5 minutes at tt with two runs
at a time, 4 for the block decks and 7.3 for the conversion, whose fine count of 2 trips early.

## First run with the model and the calibration logic

The clean-clone .ci/run of e52865a took 111 minutes on 8 cores: the integrator configuration about
6 minutes, the channel configuration's spec check 5591 s and its three faults 772 s (the Cr unit
fault reruns the model bench at five corners). Signoff ran about eight benches at once and each
command bench up to six ngspice runs of its own, so the load average stood near 30 for most of the
spec check. The model bench, the span bench and both channel benches each run the model's 13 block
decks, which is the largest share added by this change.

## Loop bench by two injections, comparator on the step bench, held slots

These benches grew, so we timed them before the next clean-clone run. The step bench capped its
time step at 10 ps, so each of its two 300 ns transients took some 30,000 points. With the
comparator on out one run took 498 s of CPU at tt, against 426 s with the held capacitor (one run
each on the extracted core, with other runs beside them). CI runs this deck about 47 times: five
corners and eight mismatch samples in the channel configuration, five in the integrator
configuration, and the block decks of the model bench (five corners and eight samples), the span
bench, both channel benches and the fault that reruns the model bench. With the cap at 50 ps a run
takes 148 s at tt, 123 s at ss_hot and 126 s at ss_cold. The settling moves by 0.05 ns at tt
(14.25 against 14.20 ns), by 0.04 ns at ss_hot (16.80 against 16.75 ns) and not at ss_cold, and the
flip's gain error by 0.004 % at most at those three corners, so the deck now runs with the 50 ps
cap. The fast corners were not compared before the change; in the clean-clone run of b6a3112 they
read a flip gain error of 0.26 % at ff_cold and 0.32 % at ff_hot, against 0.25 and 0.27 % with the
10 ps cap (integrator note), and settling of 12.55 and 14.65 ns against 12.51 and 14.62. The flip
gain error moves most where the Cf switches' charge moves fastest, and it stays inside 0.5 %.

The loop bench's twelve pairs of AC runs take about two minutes of a corner's CPU, and the model's
copy of the deck leaves them out. The slots deck runs 980 ns in place of 620 ns with its holds.

## One block set a corner, shorter steps, and a failed landing

The clean-clone run of ac488cf failed after 113 minutes. In a rerun of the channel configuration's
spec check on the same commit, the flip's .noise deck of the model bench found no operating point at
mismatch samples 2 and 7 and stepped on until the bench's time-out (block benches note). The same
rerun showed how close the short benches run to their time-outs while some 40 ngspice runs share the
8 cores at the start of the spec check: slots took 10 to 12 minutes of its 15 and span up to 13.6
of its 15 (14.9 in the run before it).

The 13 block decks of one set take about 12 minutes of a core at tt. We ran the set of the model
bench's tt folder from that run, all 13 at once on the 8 cores, and read each deck's CPU time:

| Deck | CPU seconds | Time points |
|---|---|---|
| reference_step | 169 | 5562 |
| sampling_high, sampling_low | 151, 139 | 2763 |
| ota_step | 106 | 12495 in two runs |
| ramp_slopes | 78 | 1467 for each of 8 codes |
| comparator_trip | 41 | |
| ota_loop, transfer, hold, flip | 15, 9, 9, 7 | |
| pixel_levels, comparator, capacitors | 1 to 2 | |

CI ran 29 sets: 13 in the model bench (five corners, eight samples), five each in the span and
channel benches, one in channel_tt and five in the fault that reruns the model bench. The model,
span and channel benches at one corner and seed take the same set, so the first of them to reach it
now runs it in a folder beside the benches' own, under a lock, and the others wait and read its
figures; the folder's name holds a digest of the corner's header and netlist, the seed and every
source the decks are built from. That leaves 18 sets. The model bench takes merged fingers as the
channel bench does, except at the mismatch samples, whose netlist is never merged.

ngspice takes the print step as its largest step where none is given, so the ramp and reference
step decks ran at 1 ns and 0.05 ns throughout. The ramp runs straight, and with steps of up to 5 ns
it takes 359 points a code in place of 1467 and 39 CPU seconds in place of 78; the slopes agree
within 10 ppm and the pedestal within 0.3 uV. The reference step with steps of up to 0.25 ns takes
86 CPU seconds in place of 169, and its step moves by 2 uV (125.167 against 125.169 mV), the Cx step
by 1.9 uV. The sampling deck with 2 ns took 132 seconds in place of 151 and moved u by 0.04 %, so it
keeps its steps. The slots deck takes 318 CPU seconds at ss_hot; with steps of up to 0.5 ns it took
126, but the transfer's settling read 25.26 ns against 21.02 and ALIGN's 19.33 against 16.08, so it
keeps its 0.1 ns.

In the same rerun the flow bench also ran out of its 20 minutes: synthesis to global routing took
7 minutes, and detailed routing on its two threads was still in its second optimisation pass 13
minutes later, with the channel benches' conversions beside it (and, for a few minutes, one more
model bench run by hand, which took the load average to 63). The whole spec check took 98.7 minutes
and 662 minutes of CPU.

Slots, span, model and flow now have 30 minutes a run. Span and model run a block set or wait for
one, the slots run starts among the block sets' decks, each bench keeping up to six going, and the
flow routes among the conversions.

## Clean-clone run of b6a3112

The clean-clone .ci/run of b6a3112, with the shared block sets, the shorter steps and the held
comparator, took 82.3 minutes on 8 cores and 607 minutes of CPU: pytest and the layout a minute,
the integrator configuration about 2 minutes, the channel configuration's spec check 4390 s (73.2
minutes, against 98.7 in the rerun of ac488cf) and its three faults 438 s. Both configurations
ended SIGNOFF OPEN with every failing item on the pending list. Minutes of each command bench, from
its run folder's first file to its log's last write:

| Bench | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| slots | 11.4 | 10.8 | 9.7 | 11.2 | 13.5 |
| span (runs the corner's block set) | 4.2 | 4.7 | 4.4 | 5.4 | 8.5 |
| model, each of 8 mismatch samples | 7.4 to 10.3 | | | | |
| model at the five corners (reads the set) | under 0.1 | under 0.1 | under 0.1 | under 0.1 | under 0.1 |
| channel | 20.0 | 46.3 | 36.7 | 50.2 | 19.8 |
| channel_tt | 31.3 | | | | |
| sampling | 15.8 | 9.6 | 9.2 | 9.9 | 9.6 |
| flow (no corner) | 23.5 | | | | |

The channel benches started 21 minutes into the spec check, against 38 in the rerun of ac488cf, and
channel at ff_cold, with its second aim, ended last. The flow ran 23.5 minutes, beyond the 20 it
had before.

## Clean-clone run of b8ce673

The clean-clone .ci/run of b8ce673 took 79.8 minutes on 8 cores and 593 minutes of CPU, with exit
0: the integrator configuration about 2 minutes, the channel configuration's spec check 4227 s and
its three faults 416 s. Both configurations ended SIGNOFF OPEN with every failing item on the
pending list. The landing before it, of 0ed786e, passed CI in 4465 s.

Three benches cost more than in the run of b6a3112. Measured alone on the extracted core at one
corner:

| Deck | CPU seconds | Runs in CI |
|---|---|---|
| ota_loop, with the hold loop's 12 pairs of AC runs | 188 at ss_cold (the whole bench) | 5 |
| ALIGN's steps (span bench) | 204 to 209 | 5 |
| reference_step, read 69 ns after each switch | 93 to 97, against 86 | 18 |

The span bench's ramp runs at 2 to 3 codes, one more than before where the seeds reach two trims, and was not timed alone; its search on the model at 8 seeds takes 0.3 s (typical parameter set). Minutes of each command
bench, from its run folder's first file to its last write:

| Bench | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| ota_loop (deck bench) | 4.1 | 4.5 | 3.9 | 5.8 | 4.3 |
| slots | 7.3 | 8.3 | 7.2 | 11.0 | 11.1 |
| span (runs the corner's block set) | 10.6 | 12.4 | 12.7 | 15.2 | 14.5 |
| model, each of 8 mismatch samples | 5.5 to 8.2 | | | | |
| channel | 19.2 | 41.7 | 33.0 | 44.9 | 18.8 |
| channel_tt | 28.3 | | | | |
| sampling | 14.4 | 8.4 | 7.8 | 9.0 | 8.8 |
| flow (no corner) | 20.5 | | | | |

The channel benches started 25 minutes into the spec check, 4 minutes later than in the run of
b6a3112, behind the longer span benches, and channel at ff_cold ended last. The span bench took up
to 15.2 of its 30 minutes.

A second clean-clone .ci/run, of 26befe1, which differs from b8ce673 only in the docs, the pending
rows' text and one comment, took 79.3 minutes on 8 cores and 591 minutes of CPU, with exit 0: spec
check 4194 s, faults 420 s, and a values.csv equal to that of b8ce673 row for row.

## Clean-clone run of 2279202

The landing of 510baca passed CI in 5480 s (91.3 minutes). The clean-clone .ci/run of 2279202,
which differs from 510baca only in one paragraph of the integrator note, took 82.2 minutes on
8 cores and 605 minutes of CPU, with exit 0: the channel configuration's spec check 4291 s and its
three faults 495 s, the integrator configuration's spec check 121 s. Both configurations ended
SIGNOFF OPEN with every failing item on the pending list. No bench, circuit or model changed
between this run and the run of b8ce673 (79.8 minutes).

## Clean-clone run of 484c875

The landing of 041a83d passed CI in 4772 s (79.5 minutes). The clean-clone .ci/run of 484c875,
which differs from 2279202 only in the integrator note, the design review's table and the text of
one pending row, took 42.8 minutes on 8 cores and 315 minutes of CPU, with exit 0: the channel
configuration's spec check 2258 s and its three faults 242 s, the integrator configuration's spec
check 56 s. Both configurations ended SIGNOFF OPEN with every failing item on the pending list. The
benches were those of the run of 2279202 (82.2 minutes, 605 minutes of CPU), so the halving is the
machine's: this one, an AMD EPYC with 8 cores, ran every part in about half the CPU time. The
figures of a run therefore hold for the machine that made it, and the landings' 79.5 and
91.3 minutes, and the 111 minutes of the run of e52865a, remain the ones to plan by.

The clean-clone .ci/run of b4a48fd, which changes only the integrator note's text and one pending
row's, took 41.5 minutes on the same machine and 310 minutes of CPU, with exit 0: the channel
configuration's spec check 2196 s and its three faults 232 s, the integrator configuration's spec
check 52 s, both configurations SIGNOFF OPEN with every failing item on the pending list.

