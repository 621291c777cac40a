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

Figures name their run. CI is `signoff run` of both configurations in the clean-clone run of
.ci/run on this commit, with the drawn core extracted and the other blocks as schematics. S is
`signoff sim signoff/kahcds.toml BENCH --corner C --schematic --samples 0`, the core as schematic
with no wire loads, from the design runs in the integrator note. B is a `signoff sim` of the block
bench during design, recorded in the block's note. Worst is the worst of the five corners.

| Row | Limit | Schematic tt | Schematic worst | Extracted core tt | Extracted core worst | Status |
|---|---|---|---|---|---|---|
| OTA settling to 0.05 % (ota_step) | 16 ns | 13.0 (S) | 15.1 ss_hot (S) | 15.45 (CI) | 18.78 ss_hot (CI) | pending |
| Transfer-loop phase margin (ota_loop) | 60 deg | 75.7 (S) | 64.2 ss_cold (S) | 72.6 (CI) | 58.8 ss_cold (CI) | pending |
| Reset-loop phase margin (ota_reset) | 60 deg | 103.3 (S) | 97.5 ff_cold (S) | 102.8 (CI) | 96.9 ff_cold (CI) | met |
| OTA DC gain, worst of 0.30, 0.55, 0.80 V (ota_loop) | 66 dB | 67.1 (S) | 62.3 ss_hot (S) | 67.6 (CI) | 62.6 ss_hot (CI) | pending |
| Flip error at w = -91 mV (ota_step) | 0.5 % | 1.65 (S) | 3.76 ss_cold (S) | -3.05 (CI) | -5.81 ff_hot (CI) | pending |
| Flip gain error, two flips (ota_step) | 0.5 % | 0.45 (S) | 0.61 ff_hot (S) | 0.13 (CI) | 0.26 ff_hot (CI) | met |
| OTA current with its bias (ota_step) | plan 110 uA | 209 (S) | 231 ff_hot (S) | 209 (CI) | | listed |
| Conversion time (slots) | 3000 ns | | | 2980 (CI) | 2980 (CI) | met |
| Least slot margin after settling (slots) | 0 ns | | | -2.6 (CI) | -4.35 ff_cold (CI) | pending |
| Ramp span against one reference step, trimmed (span) | 0.39 % | | | 0.083 (CI) | 0.135 ss_cold (CI) | met |
| Ramp span untrimmed, trim 64 (span) | reported | | | 0.083 (CI) | 9.16 ff_hot (CI) | reported |
| Input-referred noise, estimate (noise) | 200 uV | | | 204.5 (CI) | 233.2 ff_hot (CI), ss_cold not measured | pending |
| Ramp slope at 2 us against 20 us (startup) | 0.1 % | 0.016 (CI) | 0.016 ss_cold (CI) | | | met |
| Ramp trim bits, 8 mismatch samples (ramp) | 0.5 step | 0.08 to 0.34 (CI) | | | | met |
| Ramp trim least step, 8 mismatch samples (ramp) | above 0 | 0.46 to 0.92 (CI) | | | | met |
| Input gain error, 20 um follower (sampling) | reported | 0.88 (CI) | 1.15 (CI) | | | reported |
| Comparator trip, 8 mismatch samples (comparator) | reported | -6.5 to 9.2 mV (CI) | | | | reported |
| Preamplifier auto-zero phase margin (comparator) | 60 deg | 94.6 (CI) | 91.2 ss_cold (CI) | | | met |
| Flip gain error, 8 mismatch samples (ota_step) | 0.5 % | | | 0.11 to 0.14 (CI) | | met |
| OTA offset, 8 mismatch samples (ota_step) | reported | | | -0.8 to 2.3 mV (CI) | | reported |
| Column source current (colsrc) | 19 to 21 uA | 20.08 (CI) | 20.23 ff_hot (CI) | | | met |
| Column source at col = 0.30 V (colsrc) | 19 uA | 19.99 (CI) | 19.94 ss_hot (CI) | | | met |
| Channel power (channel) | 400 uW | | | 382.2 (CI) | | met |
| Conversions across the range, reset level 30 mV off (channel_tt) | 16 LSB | | | 5.1 (CI) | | met |
| One conversion near a coarse boundary (channel) | 8 LSB | | | 3.9, code 1031 (CI) | 11.1 ss_hot, ss_cold reads 0 (CI) | pending |

At ss_cold the channel's OTA does not start within the benches'
3 us of power-up (its cascode bias loop rests low), so the conversion there reads code 0; the
operating-point benches do not see it. DRC and LVS pass on both drawn cells, and the planted layout
fault (a Cr unit wired as Cs_B) fails LVS (CI). The crossed corners are in the crossed corners note.

The model rows (DNL, missing codes, span across mismatch, model agreement), the sequencer's start-up
calibration, bench, reset test and flow, and the 40 MHz stretch are not built yet. They stand in
`signoff/pending` with every row above that is not met, each with its best figure and its reason.

## Use

The tools the project needs are ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13, Python 3
with numpy, scipy and pytest, KLayout's Python module (`$PYTHON_EXE`), and `signoff`, the sign-off
command of this machine. A configuration is signed off only when the last line of `signoff run`
reads SIGNOFF PASS. SIGNOFF OPEN means that every failing item is on the list in `signoff/pending`,
which CI prints.

The drawn core is written to `build/layout/` from its script, and its picture is made from the GDS:

    make layout
    make layout-png

One transistor conversion at tt, with the ramp trim found on transistors first, prints its code:

    make convert

The tests (pytest, then `signoff run` on every configuration in `signoff/`):

    make test

`signoff/kahcds.toml` holds every row of the channel at the five corners, with the drawn core
extracted. `signoff/integrator.toml` judges the drawn core alone: DRC, LVS, the extracted netlist,
the settling row and the planted layout fault.

## Contents

| Folder | What it holds |
|---|---|
| circuits | one SPICE subcircuit a block, and the channel top level |
| layout | the KLayout script of the drawn integrator core |
| rtl | the sequencer and its d_cosim wrapper |
| benches | ngspice decks and command benches, the bench pixel |
| kahcds | measurement code and deck builders used by the benches |
| signoff | the locked limits, the configurations and the pending list |
| doc | the design review table, design notes and the layout picture |
| tests | pytest tests, test cases and planted faults |
