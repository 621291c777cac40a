# Channel top level, drivers and sequencer

The channel (`circuits/channel.sp`) joins the bias, column source, integrator, comparator, ramp and
drivers, and runs the SystemVerilog sequencer in Icarus through ngspice's d_cosim. The sequencer's
outputs reach the analog blocks only through the drivers in `circuits/phases.sp`. Its bridges are the
only ideal elements in the channel, and they meet the drivers' input gates.

## Drivers

Every switch group has one logic control from the sequencer, registered on the 100 MHz clock, so
all controls change at clock edges. The driver of each group is a four-stage delay line with taps
at about 0.8 ns and 1.5 ns (tt) and one or two gates:

| Output class | Closes | Opens | Used for |
|---|---|---|---|
| e (early) | full tap, about 1.5 ns | at the edge, about 0.2 ns | right plates, the reset short |
| l (late) | full tap, about 1.6 ns | half tap, about 0.9 ns | left plates, transmission gates, Cf |
| ne, nl | the same for the complement | | the second switch of a pair |

Right plates therefore open before left plates move (bottom-plate sampling), and no switch closes
before every switch sharing its edge has opened. The figures come from a transient of one gate at
tt with 10 fF loads.

## Sequencer

`rtl/sequencer.sv` runs one conversion on `start`. The slot lengths and the events inside RESET,
TRANSFER and ALIGN are in `rtl/kahcds_pkg.sv`. The comparator fires at the end of each transfer
phase and is read on the falling clock edge, so a decision can steer the very next clock period.
ALIGN needs this: an upward step samples vrefp one period after its decision.

| Slot | Clocks | Events (clocks into the slot) |
|---|---|---|
| RESET | 12 | pixel reset 0 to 4, Cf reset 0 to 4, Cy charged from out 0 to 8, ramp reset released at 8, auto-zero released at 9, Cx step from 10 |
| RST_INT | 64 | Cs_A samples odd cycles, Cs_B even cycles, each transfers in phi2 of the next cycle |
| TRANSFER | 12 | transfer 16 at 2, pixel transfer pulse 1 to 5, flip at 4, Cy on vg 4 to 10 with its far plate at vcm from 5 until the next RESET |
| SIG_INT | 64 | as RST_INT, counting down |
| ALIGN | 12 | transfer 16 at 2, step up or down at 6, step down at 10, Cx step from 8 |
| RAMP | 132 | comparator clocked every period until it trips |
| DONE | 2 | code latched |

The code counter and the comparator's RAMP clock each pass through a latch-based clock gate, so
they see the 100 MHz clock only in periods where they count or fire.

## Slot margin

The slots bench runs the integrator on the bench column through every settling event of the
schedule in one deck, and reads how long each event takes to come within a quarter of an LSB of
its final level. The final level is not the one at the end of the slot. Each window's switches are
held 60 ns past its end (the events after it move by as much), and the level just before they change
is the final one, so a slot still moving when its switches change reads longer than its length and
its margin negative. RAMP must hold 128 counts for the largest residue, the Cx step after ALIGN and
one count more. The Cx step is read as the ramp sees it, from before x_r goes to vg until 30 ns after
x_l is back on vrefn. By then x1e has opened at the start of RAMP and x_l has returned one period
later, so neither x1e's channel charge nor x_l's wiring to vg is left on the residue.

The table is from `signoff sim signoff/kahcds.toml slots --corner C` with the drawn core extracted,
each window's settling time against its length in ns.

| Window | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| reset, 40 | 45.59 | 56.73 | 58.64 | 35.90 | 40.45 |
| transfer, 20 | 15.42 | 27.34 | 21.02 | 12.02 | 12.31 |
| column, 90 | 85.07 | 88.77 | 105.57 | 70.57 | 87.77 |
| flip, 60 | 41.23 | 51.92 | 54.74 | 34.23 | 39.51 |
| flip_release, 20 | 6.53 | 13.65 | 10.33 | 5.66 | 6.75 |
| align, 20 | 14.27 | 15.63 | 16.08 | 11.93 | 11.90 |
| RAMP needs (counts of 132) | 131.1 | 131.0 | 131.0 | 131.2 | 131.2 |
| margin_ns | -5.588 | -16.728 | -18.635 | 4.100 | -0.454 |

Three windows miss:
- reset: out carries Cy's 2 pF through yu after c0o closes, and is still 0.9 mV from its final level
  at ss_cold when yu opens (time constant about 12 ns). Cy then holds a u0 that is off by about that
  much at every conversion, which lands as an offset that D_off measures.
- transfer: the first transfer of the reset level (125 mV at out) overshoots by 157 mV and rings at
  ss_cold, and is 1.5 mV from its final level when its switches open. This is the transfer loop's
  margin (see the integrator note).
- column: at ss_hot the bench column is 0.18 mV from its final level after its 90 ns (column_settling
  on the pending list).

## Bench pixel and column

The bench pixel is an sg13_hv_nmos source follower on a 1.6 fF floating diffusion, with a select
switch, 2 pF of column line and bench models for the reset and transfer charge. The diffusion floats
while the channel samples, so it follows the column through the follower's Cgs, and the column's time
constant is 2 pF over a fraction of gm. An AC run of the column (diffusion floating, tt) gave:

| Follower W/L (um) | Column time constant (ns) |
|---|---|
| 0.5 / 0.45 | 32 |
| 1 / 0.45 | 25 |
| 2 / 0.45 | 21 |
| 5 / 0.45 | 17 |
| 10 / 0.45 | 15 |
| 20 / 0.45 | 12 |

The bench uses 20/0.45 um so that the column meets the 13 ns that the sampling schedule assumes.
Its gate then dominates the diffusion, so the bench pixel's conversion gain is well below the
100 uV per electron of a real 1.6 fF diffusion. A real pixel is therefore slower than this bench, and
the column's settling is open work for the architecture.

## Aim of the channel benches

A conversion is aimed by its raw code, not by the settled swing alone. The channel benches first run
the model's block decks at their corner and seed, and the sequencer's calibration on the model gives
the trim and D_off, which the conversions load through the sequencer's test input. The model then
gives each case the settled swing at the middle of its code, and the pixel runs alone at the charge
for that swing to correct its swing per coulomb. The boundary case must read a fine count (raw code
modulo 128) of 2 to 10 in coarse count 8, and in channel_tt the boundary pair must read coarse
counts 8 and 7. A case that misses its window is aimed once more from its own conversion (the
channel's offset against the settled swing, the column's reset level with the input capacitors on
it and the column's swing per coulomb), and the bench fails if it misses again. Every conversion
prints its code, its fine count and the model's code for the same column levels and vz, and
model_error_lsb is the worst difference.

Run C2 (`signoff sim signoff/kahcds.toml channel --corner tt --samples 0`, drawn core extracted,
two ngspice runs at a time) reached trim 61 and D_off 4 on the model. The boundary conversion read
1022 (raw 1026, fine count 2), and the model read 1022 for the same column levels and vz, so
model_error_lsb was 0. The code was 8.64 LSB below the settled swing of 251.622 mV, and the power
was 379.66 uW. The bench took 11.5 minutes, 4 of them for the block decks and 7.3 for the
conversion, which trips early.

Run T3 (`signoff sim signoff/kahcds.toml channel_tt --corner tt --samples 0`, the same settings)
reached the same trim and D_off. Every case landed in its window at the first aim, and
code_error_lsb was 8.899. The model agreed near mid-scale and not at the ends.

| Case | Code | Raw code | Model | Code against the settled swing (LSB) |
|---|---|---|---|---|
| boundary_above | 1022 | 1026 | 1021 | -7.65 |
| boundary_below | 1011 | 1015 | 1011 | -8.90 |
| low_high_reset | 8 | 12 | 12 | -3.84 |
| low_low_reset | 7 | 11 | 11 | -3.83 |
| top_high_reset | 2022 | 2026 | 2008 | -3.88 |
| top_low_reset | 2021 | 2025 | 2007 | -3.12 |

The runs below are from before the model aimed the cases, with a first conversion aimed at code 1030
giving the three figures above.

At tt with the drawn core extracted, the aim conversion read 1008 for a target of 1030, 4.73 LSB
below its settled swing, and the boundary conversion aimed from it read 1030 (fine count 6), 3.21 LSB
below its swing, with a power of 379.78 uW (`signoff sim signoff/kahcds.toml channel --corner tt`,
run C1 of the run notes).

The first aim takes the column's swing per coulomb from the pixel alone with a 0.5 fC probe, which
reads 1.8 % above the channel at tt. A scratch run of the same pixel deck at the aim's own charge
(6.5 fC) came within 0.2 %. The channel reads 3 to 5 LSB below its swing at tt, which would still
leave the first conversion below the boundary window, so the aim conversion stays.

## Span after calibration

The span bench (`benches/span.py`) holds the ramp's 128-count span against the integrator's step
for one reference charge, in the conditions where each is taken:

- The trim comes from the sequencer's search on the model, once for each of 8 noise seeds (the
  corner's seed and the 7 after it); the first is the trim that the channel benches load. Each
  trim reached, and trim 64, gets its slope on transistors from one ramp run, decisions 1 to 129.
- The calibration's step is the block set's reference step: Cf unflipped, from the auto-zero
  level, 6 Cx steps above the level where CAL_REF takes it.
- ALIGN's steps come from one deck of the integrator through its drivers (`align_step_deck`):
  reset, Cf flipped with Cy as TRANSFER flips it, then from the flipped level L0 a step down,
  one up from L0 - gR, one up from L0 and one down from L0 + gR, each after an idle transfer at
  the same level. An upward step samples vrefp in the period before its transfer, as ALIGN does.
  Each transfer has 80 ns of phi1 after it and each level is read 11 ns before the next
  transfer, so that the loop's ringing (integrator note) has died out and an upward step's
  sampling, whose kick through the wiring its transfer takes back, has not begun.

error_pct, the row of the specification, is the largest span error against any of ALIGN's four
steps at any seed's trim; calibration_error_pct is the same against the calibration's step;
trim_off_codes is the largest distance of a seed's trim from the code whose span, by the block
set's bit weights, comes nearest ALIGN's steps; window_pct is the ramp's slope over the 128
decisions from the calibration's A trip (decision 13 at ss_cold) against decisions 1 to 129.

Runs S1 to S5, `signoff sim signoff/kahcds.toml span --corner C` at the five corners, drawn core
extracted:

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| trims over the 8 seeds | 60 to 61 | 80 to 81 | 81 to 82 | 36 to 37 | 26 to 27 |
| code nearest ALIGN's steps | 60 | 81 | 82 | 36 | 26 |
| calibration's step (mV) | 125.17 | 125.14 | 125.11 | 125.22 | 125.18 |
| ALIGN's steps (mV) | 125.17 to 125.19 | 124.98 to 125.14 | 125.03 to 125.08 | 125.22 to 125.24 | 125.18 to 125.22 |
| error_pct | 0.187 | 0.242 | 0.187 | 0.181 | 0.185 |
| calibration_error_pct | 0.183 | 0.247 | 0.203 | 0.182 | 0.185 |
| window_pct | +0.033 | +0.038 | +0.021 | +0.047 | +0.074 |

## Simulation

The channel benches simulate the drawn core from its extraction with the parallel fingers merged.
Fingers that share every net and every parameter become one device with m, and the merged device
takes the mean junction areas and perimeters, which PSP scales back by m. The OTA drops from 225
devices to 50 and the integrator network from 66 to 40. Copies made with m share one mismatch draw,
so a corner whose header draws mismatch keeps the netlist as extracted. The conversion decks use
KLU and power up for 2 us before the sequencer starts.

## Failures and fixes

- In a clone whose path had capitals, every channel bench read a zero swing. ngspice lowercases a
  .model line, so d_cosim looked for the sequencer's vvp at a lowercased path, only warned that
  it could not open it, and ran on with the logic's outputs held. The conversion decks now name
  the vvp from their run folder, and a run fails on d_cosim's "Unable to open input file" and
  "mismatched XSPICE/co-simulator" lines.
- RAMP was 0.3 to 0.4 counts short on the drawn core. The slots bench read a Cx step of 3.3 to 3.4
  counts against the planned 2, so RAMP needed 132.3 counts at tt and 132.4 at ff_cold (margin
  -2.6 ns at tt, -4.35 ns at ff_cold). The bench then read the step at the end of the Cx slot, with
  x1e still closed and x_l still on vrefp. We ran its deck to 640 ns at tt with out sampled at
  every event (scratch runs, tt):

  | Reading of out (mV) | Schematic core | Extracted core |
  |---|---|---|
  | x_r onto vg, before x_l moves | 0.35 | 0.36 |
  | x1e closed, x_l on vrefp (the old reading) | 2.49 | 3.18 |
  | x1e open, x_l back on vrefn | 2.07 | 2.53 |

  The 0.35 mV is the channel and overlap charge of x1e (with x0e's charge on the floating x_r),
  which leaves vg again when x1e opens. x_l couples 0.66 fF to vg in the network extracted for
  these runs, which adds 0.33 mV only while x_l sits on vrefp. Neither reaches the residue the ramp
  reads from its second count on. What is left on the extracted core is Cx with 0.94 fF of wiring between x_l and
  x_r (0.47 mV). Out is flat within 0.02 mV from 570 to 579 ns, so the OTA's settling plays no part,
  and its offset is common to both readings. The bench now reads the step after x_l's return, and
  Cx is 1.4 um (3.16 fF), which with its wiring makes 4.1 fF, a step of 2.1 counts at tt (table
  above). Moving x_l's Metal4 drop 2.5 um away from x_r's took that wiring only from 0.94 to
  0.67 fF (`signoff extract`) and widened the block, so it was not kept. On the schematic core Cx alone gives 1.60 mV, 1.6 counts
  (`signoff sim signoff/kahcds.toml slots --corner tt --schematic`, margin 2.471 ns).
- With the drawn core extracted, one 6.2 us conversion (3 us of power-up) took about 22 minutes of
  one core at tt, against 8 minutes with the schematic core and the first ramp. Merged fingers, KLU
  and 2 us of power-up bring the same conversion to 16 minutes (run notes). The channel benches
  still take two conversions in a row at each corner and set CI's time.
- Runs that differ only in their time steps leave the bench pixel's settled column 0.1 to 0.2 mV
  apart after the transfer pulse (up to 0.86 LSB at tt), and the code follows the column. Every
  other waveform agrees within microvolts up to the transfer. The transfer's charge comes from a
  B source on the floating diffusion, integrated by the simulator. The cause is not isolated and
  stays open.
- d_cosim with Icarus stalled for good as soon as an output bit above bit 6 toggled in a 39-bit
  output vector, even with nothing else in the deck. A 32-bit vector and two vectors of 19 and
  20 bits ran normally. The sequencer's outputs now come in two vectors. Found with a sequencer-only
  deck of sources, bridges and resistors, 30 ns long.
- The first form of the sequencer kept its decode in an `always_comb` block with local variables.
  It simulated correctly in Icarus alone, and we moved the decode into an automatic function while
  chasing the stall above. The function form stays because it reads better.
- ngspice sets trtol to 1 for every deck with an XSPICE device. With that, one conversion took more
  than 13 minutes of a core. The command benches restore trtol 7 through `set xtrtol=7` in their run
  folder's `.spiceinit`, since the bridges put a breakpoint on every logic edge anyway.
- With an operating point, the channel spent minutes in gmin and source stepping at every digital
  event of time zero. The conversion decks start from `uic`, with the start pulse 208 ns later, by
  which time the bias and references have settled.
- The first drivers gave every group all six outputs and an input buffer, 660 transistors in all,
  80 % of the channel. Gates now carry only the outputs they use (about 300 transistors), which
  roughly halved the time of a conversion run.
- The first conversions at tt (5 um follower, transfer pulse ending 50 ns before the end of
  TRANSFER) came out 20 to 60 LSB off the settled swing. The column had not settled at the end of
  RESET (3.7 mV short of its level) or TRANSFER, and the input capacitors' kicks left every sampled
  level from the third sample on about 9 mV below the unkicked column. The follower went to 20 um
  and the transfer pulse now ends 70 ns before the end of TRANSFER.
- The ramp's DAC reference needs about 19 us from power-up (see the ramp note). A conversion
  started 1.6 us after power-up read no trip and gave code 387 for a swing of 75.7 mV.
- One conversion stopped on 'timestep too small' during RAMP, near its trip. The command benches run
  such a deck once more with the strict XSPICE trtol.
- In the first whole run the boundary pair landed at codes 995 and 1000, not across 1024. The charge
  per code came from a run of the pixel alone, whose swing per coulomb was 2 % above the channel's.
  The benches now take the reset level and the swing per coulomb from a channel run up to the end
  of TRANSFER, run beside the trim search.
- In the same run the benches' power figure was lost, because ngspice prints an integral with its
  limits after the value and the figure parser takes only bare `name = value` lines. The deck now
  echoes the two charges on lines of their own.
- With D_off subtracted, the boundary conversion at tt reads 8.64 LSB below its settled swing
  against the row's 8 (run C2). D_off takes out the channel's +4 counts at zero input, which had
  hidden part of a gain error at mid-scale. The input gain is 0.9917 at tt (block benches note),
  8.5 LSB at code 1030. Most of it is the column sitting below its own level after each kick (the
  sampling note), and the rest, about 0.15 %, is Cs against Cr as the decks read them. The model
  reads the same code. Nothing calibrates the gain, and the row stays open at tt.
- In run T3 the model read 4 LSB above the transistors near code 10 and 14 LSB below them near code
  2020, while it agreed within 1 LSB near mid-scale. The transistors' raw code lies within 0.9 LSB
  of the settled swing near both ends and 3.6 to 4.9 LSB below it near mid-scale, so their offset
  is near 0 rather than the model's D_off of 4, and their gain is near 1 rather than the model's
  input gain of 0.9917. The short sampling run that
  gives the input gain and the offsets of the flip and the ramp's pedestal are the suspects. This is
  open, and model_error_lsb of channel_tt is 14.
- The first clean-clone run with the calibration logic (drawn core extracted, the model's trim and
  D_off at each corner) read the boundary conversion 8.64 LSB below its settled swing at tt, 3.32
  at ss_cold, 17.09 at ss_hot, 7.77 at ff_cold and 7.42 at ff_hot, and the model's code for the
  same input 0, 14, 4, 3 and 1 LSB away from the transistors' (channel bench). At ss_cold and ss_hot
  the first conversion, aimed with the model at fine count 2, read raw codes 1017 and 1037, so the
  bench aimed once more from the conversion itself. The model's figures at ss_cold are the first
  to trace (its input gain and flip offset there), and model_agreement is pending with this one
  attempt.
