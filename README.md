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

RESULTS_TABLE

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
