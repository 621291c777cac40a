# kahcds column ADC datasheet

kahcds converts one pixel column of a scientific CMOS image sensor to 11 bits in 2.98 us. It is
built on IHP SG13G2 with the kit's 1.2 V sg13_lv MOS and cap_cmim capacitors, and it draws
380 uW at the typical corner with its ramp generator and column source.

The channel takes the pixel's reset and signal levels straight from the column line, with no
sample-and-hold. A switched-capacitor integrator, run as a first-order incremental ADC, integrates
the reset level for 16 cycles of 25 MHz, flips its feedback capacitor so that the reset charge
changes sign, and integrates the signal level for 16 more cycles. Correlated double sampling
therefore happens inside the integration. The comparator's decisions give the coarse code in steps
of 128 LSB. A single-slope ramp, counted at 100 MHz, then reads the residue to 7 bits. At start-up
the sequencer trims the ramp's slope to one reference step of the integrator and measures the
channel's offset, so that the two stages meet without gaps and the code starts at zero.

One LSB is 244 uV at the column, over an input range of 0.5 V below the reset level.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| col | analog in | 0.35 to 0.85 V | column line, driven by the pixel's source follower |
| vz | reference | reset level - 0.5 V | column offset, set for each sensor within 30 mV |
| vrefp, vrefn | reference | 0.85 V, 0.35 V | reference step (0.5 V) |
| vcm | reference | 0.35 V | integrator virtual ground |
| vu0 | reference | 0.55 V | integrator reset level |
| vramp | reference | 0.85 V | ramp start level |
| iref | bias | 5 uA into the pin | every bias of the channel mirrors it |
| clk | logic in | 100 MHz | the only clock |
| rst_n | logic in | | asynchronous reset, low active; calibration starts when it rises |
| start | logic in | one clock high | starts a conversion once ready is high |
| tst | logic in | low in operation | test mode: trim and D_off taken from tr6..tr0 and doff7..doff0, no calibration |
| tr6..tr0, doff7..doff0 | logic in | | trim and D_off (two's complement) in test mode |
| px_rst, px_tx | logic out | | pixel reset and transfer pulses |
| code10..code0 | logic out | | conversion result, valid from done |
| done | logic out | | high for the last two clocks of a conversion |
| vdd, vss | supply | 1.2 V | 1.08 to 1.32 V |

The sequencer also gives ready (calibration finished) and the trim in use at its own ports; the
channel netlist leaves them inside.

## Timing

A conversion is 298 periods of clk, started by start at a rising edge.

| Slot | clk | What happens |
|---|---|---|
| RESET | 12 | pixel reset pulse, integrator reset, Cy precharge, comparator auto-zero, first Cx step |
| RST_INT | 64 | 16 cycles on the reset level |
| TRANSFER | 12 | last reset transfer, pixel transfer pulse, Cf flip, one decision |
| SIG_INT | 64 | 16 cycles on the signal level |
| ALIGN | 12 | last signal transfer, two decisions with their reference steps, second Cx step |
| RAMP | 132 | ramp and count until the comparator trips |
| DONE | 2 | code latched, done high |

```
clk      _|~|_|~|_|~|_|~|_ ... 100 MHz ....................................................
start    _|~~~|_____________________________________________________________________________
slot       | RESET | RST_INT        | TRANSFER | SIG_INT        | ALIGN | RAMP        | DONE |
px_rst   __|~~~~|__________________________________________________________________________  4 clk
px_tx    ____________________________|~~~~|________________________________________________  clk 1 to 5 of TRANSFER
done     ____________________________________________________________________________|~~~~|
code     ==== previous code =========================================================X new ==
```

The column must settle after each input capacitor's kick within one cycle of 40 ns. The channel's
gain error grows with the column's time constant (see the input gain curve). With the bench
pixel's 20 um follower on 2 pF of column line (about 12 ns) it is 0.31 to 1.25 % across the corners.

## Start-up calibration

After rst_n rises with tst low, the sequencer runs 480 calibration conversions of 2.3 us to trim
the ramp, then 16 conversions without the transfer pulse to measure D_off, and raises ready
1.152 ms after reset. A calibration conversion puts a fixed charge of about 10 counts on the
integrator and counts the ramp to the comparator's trip without (A) and with (B) one reference
step, each over 180 counts. The trim bits are found MSB first, keeping a bit while the mean of B - A
over 16 pairs is at least 128, and the last kept code and the one above it are compared over 64
pairs each. D_off is the rounded mean raw code of the 16 offset conversions, and each code is then
D - D_off, saturated to 0 to 2047.

## Operating conditions

| Quantity | Range |
|---|---|
| supply vdd | 1.08 to 1.32 V |
| temperature | -20 to 85 C |
| pixel supply (bench) | 3.0 to 3.6 V |
| column reset level against vz + 0.5 V | within 30 mV |
| iref | 5 uA |
| column line | 2 pF, source follower with a time constant of 12 ns or less under the kick |

## Results

The figures below come from one run, the clean-clone .ci/run of commit b8ce673, with the drawn
integrator core extracted in every transistor bench and the comparator, ramp, bias, column source
and drivers as schematics. Model figures come from the model bench, whose block decks measure its
parameters on transistors at the same corner. The step and loop benches load out with the
comparator, auto-zero released, as every integration transfer does; the loop's margin is the least
of six output levels from 0.30 to 0.80 V with Cf unflipped and flipped, from a series voltage and a
shunt current injected in turn; and each slot is judged against the level its circuit reaches with
its switches held 60 ns longer.

| Quantity | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Source |
|---|---|---|---|---|---|---|---|
| OTA settling to 0.05 %, comparator on out (ns) | 16 | 14.25 | 12.57 | 16.80 | 12.55 | 14.65 | extracted |
| Transfer-loop phase margin, 0.30 to 0.80 V (deg) | 60 | 56.1 | 39.7 | 52.7 | 57.8 | 60.5 | extracted |
| Hold-loop phase margin, Cf alone on vg (deg) | 60 | 27.8 | 12.7 | 22.3 | 32.0 | 35.5 | extracted |
| Reset-loop phase margin (deg) | 60 | 103.7 | 115.5 | 113.8 | 98.1 | 98.8 | extracted |
| OTA DC gain (dB) | 66 | 67.2 | 66.5 | 61.5 | 69.9 | 64.2 | extracted |
| Flip error (%) | 0.5 | -3.19 | -2.79 | -4.64 | -4.26 | -5.84 | extracted |
| Flip gain error (%) | 0.5 | 0.19 | -0.18 | -0.01 | 0.26 | 0.32 | extracted |
| Conversion time (ns) | 3000 | 2980 | 2980 | 2980 | 2980 | 2980 | sequencer |
| Least slot margin (ns) | 0 | -5.59 | -16.73 | -18.64 | 4.10 | -0.45 | extracted |
| Span after calibration against ALIGN's steps, 8 seeds (%) | 0.39 | 0.187 | 0.242 | 0.187 | 0.181 | 0.185 | extracted |
| Span after calibration against the calibration's step (%) | 0.39 | 0.183 | 0.247 | 0.203 | 0.182 | 0.185 | extracted |
| Trims over 8 noise seeds, code nearest ALIGN's steps | | 60 to 61, 60 | 80 to 81, 81 | 81 to 82, 82 | 36 to 37, 36 | 26 to 27, 26 | extracted, model |
| Span at trim 64 against ALIGN's steps (%) |  | 1.12 | 5.58 | 5.71 | 7.14 | 10.92 | extracted |
| Input-referred noise, estimate (uV) | 200 | 209.7 | 182.9 | 218.8 | 202.5 | 238.1 | extracted |
| Input gain error, 20 um follower (%) |  | 0.88 | 0.31 | 1.25 | 0.56 | 0.84 | extracted |
| Ramp slope at 2 us against 20 us (%) | 0.1 | 0.0161 | 0.0156 | 0.0103 | 0.0019 | 0.0003 | schematic |
| Column source current (uA) | 19 to 21 | 20.08 | 20.06 | 20.09 | 20.08 | 20.23 | schematic |
| Channel power with ramp and column source (uW) | 400 at tt | 379.7 | 315.3 | 339.8 | 424.0 | 457.0 | extracted |
| Boundary conversion against the settled swing (LSB) | 8 | 9.06 | 3.32 | 17.07 | 6.93 | 7.42 | extracted |
| Transistor code against the model (LSB) | 2 | 0 | 21 | 5 | 2 | 1 | extracted, model |
| Trim and D_off reached on the model | | 61, 5 | 81, 4 | 81, 5 | 36, 6 | 26, 8 | model |
| Histogram DNL after calibration (LSB) | 0.5 | 0.26 | 0.19 | 0.19 | 0.09 | 0.15 | model |
| Missing codes after calibration | 0 | 0 | 0 | 0 | 0 | 0 | model |

| Quantity | Limit | Across 8 mismatch samples at tt | Source |
|---|---|---|---|
| Span after calibration (%) | 0.39 | 0.008 to 0.215 | model |
| Histogram DNL after calibration (LSB) | 0.5 | 0.05 to 0.30 | model |
| Flip gain error (%) | 0.5 | 0.17 to 0.19 | extracted |
| OTA offset (mV) | | -1.7 to 3.7 | extracted |
| Comparator trip after auto-zero (mV) | | -6.5 to 9.2 | schematic |
| Ramp trim bit error (steps) | 0.5 | 0.08 to 0.34 | schematic |

Several conversions at tt (channel_tt), across a coarse boundary and near both ends with the reset
level 30 mV off, read at most 9.28 LSB from their settled swing. The noise estimate adds .noise of
the blocks and the kT/C of the extracted capacitors. The model's noise, which leaves out the ramp's
current noise and the column source, is 1.96 electrons (196 uV) at tt.

The sequencer logic (1807 standard cells) is routed by the stock OpenROAD flow with no routing or
antenna violation and no negative slack at the slow and fast corners with a 5 % derate (setup 0 ns
where a clock gate's latch borrows time, hold 0.075 ns). The flow reports 766 uW at the slow corner
and 1180 uW at the fast one at its default switching activity, which clocks every register at
100 MHz.

## Known limits

- The transfer loop keeps less than 60 degrees of phase margin at four corners (39.7 at ss_cold,
  where Cf's top-plate switch passes 9 to 10 kOhm in mid-range), a reference step settles in
  16.8 ns at ss_hot, and the reset window, the first reset-level transfer and the bench column
  settle late at four corners (slot margin down to -18.6 ns at ss_hot).
- With Cf alone on vg, in phi1 and the RAMP slot, the loop keeps 12.7 degrees of phase margin at
  ss_cold and 35.5 at best (ff_hot); at ss_cold out rings for some 40 ns after a switch opens, so
  the comparator's decisions there read a moving output.
- The boundary conversion misses its 8 LSB at tt and ss_hot once the model's D_off is subtracted.
  The transistors' raw codes sit near their settled swing at both ends of the range and 4 to 5 LSB
  below it near mid-scale, and the model follows neither this dip nor the ends. At ss_cold the
  model's code is 21 LSB off the transistors' near the boundary; its input gain is read from u
  while the integrator still rings.
- The OTA's DC gain is under 66 dB at ss_hot and ff_hot, and the flip's offset gives a flip error
  of -2.8 to -5.8 %. The offset is removed by D_off, the gain error of the flip is within 0.32 %.
- The noise estimate is over 200 uV at tt, ss_hot, ff_cold and ff_hot.
- A real pixel with a 1 um follower on 1.6 fF gives 4.1 % of input gain error at tt. The channel
  needs a column time constant of about 12 ns under the input capacitors' kick.
- The start-up calibration relies on the comparator's own noise to dither B - A; without noise its
  search resolves only about 2.5 trim steps.
- The sequencer's power at the flow's default activity is several times the 100 uW planned for the
  logic.
- The 40 MHz integration clock is not built.

## Curves

The curves below are drawn by `make datasheet` (the generator is `doc/plots.py`) from the output of
one signoff run of the channel configuration, that of the clean-clone .ci/run of commit b8ce673.

![Transfer error and linearity](datasheet/transfer_linearity.png)

Transfer error against the ideal 2048 dV / 0.5 V and histogram DNL and INL, from the model at tt
with the parameters that the model bench's block decks measured on transistors, at the trim and
D_off that the calibration reaches on the model. Noise is off, so the curve is the static
linearity.

![Noise against cycle count](datasheet/noise_cycles.png)

Input-referred noise in electrons at 100 uV per electron against the number of cycles in each half,
from the model at tt. The channel runs 16 cycles.

![OTA step](datasheet/ota_step.png)

The integrator's output for one reference step on the extracted core at tt (ota_step), with the
comparator on out and the 0.05 % band of the settling row.

![Input gain error against the follower](datasheet/input_gain.png)

The channel's input gain error against the width of the pixel's source follower on a 1.6 fF
diffusion at tt, from the sampling bench on the extracted core. The column's time constant grows as
the follower narrows.

![Drawn integrator core](integrator_layout.png)

The drawn integrator core (OTA and capacitor network) from its KLayout script.
