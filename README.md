# kahcds

kahcds is a self-calibrating 11-bit column ADC for a low-noise scientific CMOS image sensor on IHP
SG13G2, at 1.2 V on the kit's sg13_lv MOS. Each column converts the difference between the reset and
signal levels of its pixel in 2.98 us.

The first stage is a first-order incremental ADC built on a switched-capacitor integrator. It does the
correlated double sampling inside its own integration: for 16 cycles of 25 MHz it integrates the reset
level, the feedback capacitor Cf is then flipped so that the reset charge changes sign, and for 16 more
cycles it integrates the signal level. The comparator's decisions give the coarse code in steps of
128. A single-slope ramp, counted at 100 MHz, then reads the integrator's residue to 7 bits. The ramp's
128-count span is trimmed to one reference step of the integrator, so the two stages meet without
gaps.

```
            +-----------------------------------------------------------------+
 pixel      |  colsrc          integrator                comparator           |
 column ----+--[20 uA]--+--[Cs_A/Cs_B]--+--[Cf flip, Cy]--+--[Cc]-[preamp]-[SA]--+--> q
 line       |           |               |  OTA (VCM 0.35) |   [Cc]              |   |
            |   vz -----+   Cr, Cx -----+                 |    |                |   |
            |                                     ramp ---+----+  (2 pF, trim)  |   |
            |   bias (IREF 5 uA)     phases (non-overlap, drivers)  <-----------+-- sequencer
            +-----------------------------------------------------------------+   (SystemVerilog,
                                                                                   d_cosim)
```

The integrator core (`ota` and `integrator_network`) is drawn by one KLayout script from the kit's
PCells (`layout/integrator.py`, picture in `doc/integrator_layout.png`). Every bench of the channel
simulates it extracted, with the other blocks as schematics.

## Results

Every figure below comes from one run, the clean-clone .ci/run of commit b8ce673, that is
`signoff run` of both configurations at the five corners. The integrator core (`ota`,
`integrator_network`) is the drawn layout extracted in every bench, and the source column names
what the figure depends on. The model rows come from the model bench, which runs the model on
parameters that its block decks measure on transistors at the same corner. Worst is the worst of
the five corners, or of the 8 mismatch samples at tt where a row has them.

| Row | Limit | tt | Worst | Source | Status |
|---|---|---|---|---|---|
| OTA settling to 0.05 %, comparator on out (ota_step) | 16 ns | 14.25 | 16.80 ss_hot | extracted core | pending |
| Transfer-loop phase margin, two injections, 0.30 to 0.80 V (ota_loop) | 60 deg | 56.07 | 39.67 ss_cold | extracted core | pending |
| Hold-loop phase margin, Cf alone on vg, 0.30 to 0.80 V (ota_loop) | 60 deg | 27.77 | 12.72 ss_cold | extracted core | pending |
| Reset-loop phase margin (ota_reset) | 60 deg | 103.7 | 98.1 ff_cold | extracted core | met |
| OTA DC gain, worst of 0.30, 0.55, 0.80 V (ota_loop) | 66 dB | 67.2 | 61.5 ss_hot | extracted core | pending |
| Flip error at w = -91 mV (ota_step) | 0.5 % | -3.19 | -5.84 ff_hot | extracted core | pending |
| Flip gain error, two flips (ota_step) | 0.5 % | 0.19 | 0.32 ff_hot | extracted core | met |
| Flip gain error, 8 mismatch samples (ota_step) | 0.5 % | 0.17 to 0.19 | | extracted core | met |
| OTA current at 2 us against 20 us from power-up (startup) | 1 % | 0 | 0.0007 ff_hot | extracted core | met |
| Conversion time (slots) | 3000 ns | 2980 | 2980 | sequencer | met |
| Least slot margin, each window against its held level (slots) | 0 ns | -5.59 | -18.64 ss_hot | extracted core | pending |
| Ramp span against ALIGN's four reference steps, trims of 8 noise seeds (span) | 0.39 % | 0.187 | 0.242 ss_cold | extracted core | met |
| Ramp span against the calibration's own step, 8 seeds (span) | 0.39 % | 0.183 | 0.247 ss_cold | extracted core | met |
| Calibration trim from the code nearest ALIGN's steps, 8 seeds (span) | reported | 1 | 1 | extracted core and model | reported |
| Ramp slope from the calibration's A trip against decisions 1 to 129 (span) | reported | 0.033 | 0.074 ff_hot | schematic ramp | reported |
| Ramp span untrimmed, trim 64, against ALIGN's steps (span) | reported | 1.12 | 10.92 ff_hot | extracted core | reported |
| Input-referred noise, estimate (noise) | 200 uV | 209.7 | 238.1 ff_hot | extracted core | pending |
| Ramp slope at 2 us against 20 us (startup) | 0.1 % | 0.016 | 0.016 tt | schematic | met |
| Ramp trim bits, 8 mismatch samples (ramp) | 0.5 step | 0.08 to 0.34 | | schematic | met |
| Ramp trim least step, 8 mismatch samples (ramp) | above 0 | 0.46 to 0.92 | | schematic | met |
| Input gain error, 20 um follower (sampling) | reported | 0.88 | 1.25 ss_hot | extracted core | reported |
| Comparator trip, 8 mismatch samples (comparator) | reported | -6.5 to 9.2 mV | | schematic | reported |
| Preamplifier auto-zero phase margin (comparator) | 60 deg | 94.6 | 91.2 ss_cold | schematic | met |
| Column source current (colsrc) | 19 to 21 uA | 20.08 | 20.23 ff_hot | schematic | met |
| Column source at col = 0.30 V (colsrc) | 19 uA | 19.99 | 19.94 ss_hot | schematic | met |
| Channel power, transistors (channel) | 400 uW | 379.7 | | extracted core | met |
| Sequencer power, stock flow at its default activity (flow) | plan 100 uW | | 766 slow, 1180 fast | flow report | listed |
| Conversions across the range, reset level 30 mV off (channel_tt) | 16 LSB | 9.28 | | extracted core | met |
| One conversion near a coarse boundary (channel) | 8 LSB | 9.06 | 17.07 ss_hot | extracted core | pending |
| Transistor code against the model's (channel) | 2 LSB | 0 | 21 ss_cold | extracted core and model | pending |
| Histogram DNL after calibration (model) | 0.5 LSB | 0.26 | 0.26 tt | model | met |
| Missing codes after calibration (model) | 0 | 0 | 0 | model | met |
| Span after calibration, 8 mismatch samples (model) | 0.39 % | 0.008 to 0.215 | | model | met |
| Sequencer against the model (sequencer) | 0 failures | 0 | | RTL in Icarus | met |
| Outputs unknown after reset (reset) | 0 | 0 | | RTL in Icarus | met |
| Routing and antenna violations (flow) | 0 | 0 | | stock flow | met |
| Worst setup and hold slack, slow and fast, 5 % derate (flow) | 0 ns | 0.000, 0.075 | | stock flow | met |

The step and loop benches load out with the comparator cell as every integration transfer does,
auto-zero released, and the loop bench takes the loop gain from a series voltage and a shunt
current injected in turn at the cut between the network's virtual ground and the OTA input, at six
output levels from 0.30 to 0.80 V with Cf unflipped and flipped. The transfer loop misses 60
degrees at four corners, least at ss_cold in mid-range, where Cf's top-plate switch c0o passes 9
to 10 kOhm; the step settles in 16.8 ns at ss_hot; and the slots bench, which judges each window
against the level its circuit reaches with its switches held 60 ns longer, finds the reset window,
the first reset-level transfer and the bench column late at four corners. These rows stand in the
pending list with the integrator note's three attempts. At the eight crossings of 1.08 and 1.32 V
with -20 and 85 C the transfer loop keeps 48.0 to 60.3 degrees and the step settles in 13.0 to
16.0 ns (crossed corners note). With Cf alone on vg, in phi1 and the RAMP slot, the loop keeps
12.7 degrees at ss_cold and 35.5 at best (ff_hot), and at ss_cold out rings for some 40 ns after a
switch opens.

The span bench holds the ramp's 128-count span at the trims that the calibration reaches on the
model over 8 noise seeds against Cr's four steps as ALIGN takes them (Cf flipped, down and up over
ALIGN's output levels) and against the calibration's own step, each read once the ringing has died
out (channel note).

The channel benches load the trim and D_off that the calibration reaches on the model at their
corner, as the sequencer's test input allows. With D_off subtracted the boundary conversion reads
3.3 to 9.1 LSB below its settled swing at four corners and 17.1 LSB at ss_hot, and the model's code
for the same input misses the transistors' by up to 21 LSB at ss_cold, where the model's input gain
is read from u while the integrator still rings. The transistors' raw codes
lie near their settled swing at both ends of the range and 4 to 5 LSB below it near mid-scale, which
neither D_off nor the model follows; this is open in the channel note. The setup slack of 0 is a
clock gate's latch borrowing time. The sequencer's power at the flow's default activity is far above
the plan's 100 uW for the logic and is listed. DRC and LVS pass on both drawn cells; the integrator
configuration ends in SIGNOFF OPEN, its one open row being the step's settling at ss_hot, held on
the schematic until the comparator that loads the step bench is drawn. The planted faults (a column
source slip, a Cr unit wired as Cs_B in the layout, a Cr unit left out of the layout, a trim search
that keeps a bit only where B - A exceeds 128 a pair) are caught. The datasheet (`doc/datasheet.md`) gives the figures
at every corner.

The rows that are not met stand in `signoff/pending`, each with its best figure and its reason,
with the 40 MHz stretch, which is not built.

## Use

The tools the project needs are ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13, the stock
OpenROAD flow (OpenROAD-flow-scripts under `$FLOW_HOME`, with Yosys and OpenROAD), Python 3 with
numpy, scipy, pytest, cocotb and matplotlib, KLayout's Python module (`$PYTHON_EXE`), and `signoff`,
the sign-off command of this machine. A configuration is signed off only when the last line of
`signoff run` reads SIGNOFF PASS. SIGNOFF OPEN means that every failing item is on the list in
`signoff/pending`, which CI prints.

The drawn core is written to `build/layout/` from its script, and its picture is made from the GDS:

    make layout
    make layout-png

One transistor conversion at tt, with the trim and D_off that the calibration reaches on the model
at tt, prints its code:

    make convert

The model prints its figures for a parameter file, such as the one the model bench writes into its
run folder or the typical set in `tests/cases`:

    python3 -m model tests/cases/model_typical.json

The datasheet's curves are drawn from a signoff run of the channel configuration (by default the
last one in `build/signoff/kahcds`):

    make datasheet RUN=build/signoff/kahcds

The tests (pytest, then `signoff run` on every configuration in `signoff/`):

    make test

`signoff/kahcds.toml` holds every row of the channel at the five corners, with the drawn core
extracted, the model bench, the sequencer's cocotb bench, its reset test and its stock-flow run.
`signoff/integrator.toml` judges the drawn core alone: DRC, LVS, the extracted netlist, the
settling row and the planted layout fault.

## Contents

| Folder | What it holds |
|---|---|
| circuits | one SPICE subcircuit a block, and the channel top level |
| layout | the KLayout script of the drawn integrator core |
| rtl | the sequencer and its d_cosim wrapper |
| model | the behavioural model of the channel and its start-up calibration |
| flow | the sequencer's settings for the stock OpenROAD flow |
| benches | ngspice decks, command benches, the bench pixel, the sequencer's cocotb bench and reset test |
| kahcds | measurement code and deck builders used by the benches |
| signoff | the locked limits, the configurations and the pending list |
| doc | the datasheet with its curves and their generator, the design review table, design notes |
| tests | pytest tests, test cases and planted faults |
