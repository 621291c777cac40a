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

## Results

All figures are from the schematic with estimated wire loads, none from a layout. They come from one
`signoff run signoff/kahcds.toml` of the first channel at the five corners of the specification
(tt, ss_cold, ss_hot, ff_cold, ff_hot). In that run the channel benches stopped on a parsing fault of
their power figure after every conversion had finished, so their codes and power were read from the
run's ngspice logs. The fault is fixed, and CI runs the benches whole.

| Row | Limit | tt | Worst corner | Status |
|---|---|---|---|---|
| OTA settling to 0.05 % (ota_step) | 16 ns | 12.5 ns | 21.0 ns, ss_cold | pending |
| Transfer-loop phase margin (ota_loop) | 60 deg | 71.7 deg | 65.3 deg, ss_cold | met |
| Reset-loop phase margin (ota_reset) | 60 deg | 67.0 deg | 56.6 deg, ss_cold | pending |
| Preamplifier auto-zero phase margin (comparator) | 60 deg | 94.6 deg | 91.2 deg, ss_cold | met |
| Conversion time (slots) | 3000 ns | 2980 ns | 2980 ns | met |
| Least slot margin after settling (slots) | 0 ns | 1.77 ns | 0.25 ns, ss_hot | met |
| Ramp span against one reference step, trimmed (span) | 0.39 % | 0.013 % | 0.158 %, ff_cold | met |
| Ramp span untrimmed, trim 64 (span) | reported | 0.62 % | 16.1 %, ff_hot | reported |
| Input-referred noise, estimate (noise) | 200 uV | 166 uV | 190 uV, ff_hot | met |
| Channel power (channel) | 400 uW | 317 uW | | met |
| Conversions across the range, reset level 30 mV off (channel_tt) | 16 LSB | 9.1 LSB | | met |
| One conversion near a coarse boundary (channel) | 8 LSB | 9.2 LSB | 14.0 LSB, ss_hot | pending |
| Column source current (colsrc) | 19 to 21 uA | 20.08 uA | 20.23 uA, ff_hot | met |
| Column source at col = 0.30 V (colsrc) | 19 uA | 19.99 uA | 19.94 uA, ss_hot | met |

The model rows (DNL, missing codes, span across mismatch, model agreement), the sequencer's bench,
reset test and flow, the layout of the integrator and the 40 MHz stretch are not built yet. They
stand in `signoff/pending` with the rows above that are not met.

## Use

The tools the project needs are ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13, Python 3
with numpy, scipy and pytest, and `signoff`, the sign-off command of this machine. A configuration is
signed off only when the last line of `signoff run` reads SIGNOFF PASS. SIGNOFF OPEN means that every
failing item is on the list in `signoff/pending`, which CI prints.

One transistor conversion at tt, with the ramp trim found on transistors first, prints its code:

    make convert

The tests (pytest, then `signoff run` on every configuration in `signoff/`):

    make test

## Contents

| Folder | What it holds |
|---|---|
| circuits | one SPICE subcircuit a block, and the channel top level |
| rtl | the sequencer and its d_cosim wrapper |
| benches | ngspice decks and command benches, the bench pixel |
| kahcds | measurement code and deck builders used by the benches |
| signoff | the locked limits, the configuration and the pending list |
| doc | the design review table and design notes |
| tests | pytest tests, test cases and planted faults |
