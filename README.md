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

Every figure below comes from one run, the clean-clone .ci/run of commit 1ff2663 (74.5 minutes),
that is `signoff run` of both configurations at the five corners. The integrator core (`ota`, `integrator_network`) is the
drawn layout extracted in every bench. The source column names what the figure depends on: the
extracted core (with the other blocks as schematics) or the schematic of a block that is not drawn.
Worst is the worst of the five corners, or of the 8 mismatch samples at tt where a row has them.
The OTA's schematic figures before its last change are in the integrator note.

| Row | Limit | tt | Worst | Source | Status |
|---|---|---|---|---|---|
| OTA settling to 0.05 % (ota_step) | 16 ns | 14.58 | 15.30 ss_cold | extracted core | met |
| Transfer-loop phase margin (ota_loop) | 60 deg | 76.5 | 62.1 ss_cold | extracted core | met |
| Reset-loop phase margin (ota_reset) | 60 deg | 103.7 | 98.1 ff_cold | extracted core | met |
| OTA DC gain, worst of 0.30, 0.55, 0.80 V (ota_loop) | 66 dB | 67.2 | 61.5 ss_hot | extracted core | pending |
| Flip error at w = -91 mV (ota_step) | 0.5 % | -2.69 | -5.67 ff_hot | extracted core | pending |
| Flip gain error, two flips (ota_step) | 0.5 % | 0.12 | 0.26 ff_hot | extracted core | met |
| Flip gain error, 8 mismatch samples (ota_step) | 0.5 % | 0.11 to 0.13 | | extracted core | met |
| OTA offset, 8 mismatch samples (ota_step) | reported | -1.7 to 3.7 mV | | extracted core | reported |
| OTA current with its bias (ota_step) | plan 110 uA | 207 | | extracted core | listed |
| OTA current at 2 us against 20 us from power-up (startup) | 1 % | 0 | 0.0007 ff_hot | extracted core | met |
| Conversion time (slots) | 3000 ns | 2980 | 2980 | sequencer | met |
| Least slot margin after settling (slots) | 0 ns | 4.58 | 0.157 ss_cold | extracted core | met |
| Ramp span against one reference step, trimmed (span) | 0.39 % | 0.072 | 0.128 ss_cold | extracted core | met |
| Ramp span untrimmed, trim 64 (span) | reported | 0.072 | 9.11 ff_hot | extracted core | reported |
| Input-referred noise, estimate (noise) | 200 uV | 193.8 | 219.5 ff_hot | extracted core | pending |
| Ramp slope at 2 us against 20 us (startup) | 0.1 % | 0.016 | 0.016 tt | schematic | met |
| Ramp trim bits, 8 mismatch samples (ramp) | 0.5 step | 0.08 to 0.34 | | schematic | met |
| Ramp trim least step, 8 mismatch samples (ramp) | above 0 | 0.46 to 0.92 | | schematic | met |
| Input gain error, 20 um follower (sampling) | reported | 0.88 | 1.20 ss_hot | extracted core | reported |
| Comparator trip, 8 mismatch samples (comparator) | reported | -6.5 to 9.2 mV | | schematic | reported |
| Preamplifier auto-zero phase margin (comparator) | 60 deg | 94.6 | 91.2 ss_cold | schematic | met |
| Column source current (colsrc) | 19 to 21 uA | 20.08 | 20.23 ff_hot | schematic | met |
| Column source at col = 0.30 V (colsrc) | 19 uA | 19.99 | 19.94 ss_hot | schematic | met |
| Channel power (channel) | 400 uW | 379.7 | | extracted core | met |
| Conversions across the range, reset level 30 mV off (channel_tt) | 16 LSB | 5.97 | | extracted core | met |
| One conversion near a coarse boundary (channel) | 8 LSB | 4.76, code 1030 | 12.9 ss_hot, code 1029 | extracted core | pending |

The boundary conversion read 0.3 to 1.4 LSB off at ss_cold, ff_cold and ff_hot. At ss_hot the
channel's offset, from the flip and the OTA, puts it 12.9 LSB below the settled swing, which the
offset calibration (D_off) is meant to remove. DRC and LVS pass on both drawn cells, the integrator
configuration ends in SIGNOFF PASS, and the planted layout fault (a Cr unit wired as Cs_B) fails
LVS. The crossed corners are in the crossed corners note.

The model rows (DNL, missing codes, span across mismatch, model agreement), the sequencer's start-up
calibration, bench, reset test and flow, and the 40 MHz stretch are not built yet. They stand in
`signoff/pending` with every row above that is not met, each with its best figure and its reason.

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
