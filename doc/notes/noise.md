# Noise estimate

## Method

ngspice devices make no noise in a transient run, so `benches/noise.py` estimates the
input-referred noise of one conversion from `.noise` runs of the blocks and the kT/C of the kit's
capacitors. Quantization is excluded. Each term is referred to the column and the terms add in
quadrature. The bench runs six small decks, two at a time, and takes about 7 s at tt.

| Term | How it is found |
|---|---|
| term_cs_uv | kT/C of the sampling phase over 32 samples and both halves. Cs is the sum of the cap_cmim units between sa_r and sa_l in the network as simulated (extracted once drawn), from a 1 MHz AC run |
| term_cr_uv | the same with Cs^2/Cr, Cr from the units between r_r and r_l |
| term_cy_precharge_uv | kT/Cy left on Cy when it leaves the output, times Cy/Cf, divided by 4 |
| term_flip_uv | noise of the charge Cy takes from the virtual ground when it leaves after the flip, as volts on Cs, divided by 16 |
| term_align_cr_uv | the sampling-phase kT/C of Cr in the two reference steps of ALIGN, not averaged |
| term_align_ota_uv | the transfer term of one transfer, for the two ALIGN steps, not averaged |
| term_comparator_az_uv | sqrt(2kT/Cc)/4, Cc from xcca |
| term_ota_sampled_uv | noise of the charge that Cs and Cr carry away at the end of a transfer, times sqrt(32)/16 |
| term_ota_hold_uv | output noise of the integrator holding its residue, shaped by the preamplifier's response, divided by 4 |
| term_comparator_decision_uv | preamplifier output noise in the decision state over its gain from u, divided by 4 |
| term_ramp_uv | the ramp current's whole spectrum through the ramp's 1.32 us window, sin(pi f T)/(pi f), on C, divided by 4 |
| term_column_source_uv | column source current density at 1 MHz taken as white, on the column conductance with 2 pF, times sqrt(32)/16 |

The transfer deck is the network of `benches/ota_loop.sp`. Its injection source is 0 V, so the
loop is closed for `.noise`. The hold deck is the same network with c1 closed and Cs, Cr, Cx and Cy
off the virtual ground. In both, the bench's servo inductor holds the output at 0.55 V and is open
at every frequency of the sweep. The output carries the comparator with its auto-zero released, as
in every transfer. With the held 300 fF coupling capacitor that the loop bench had before, the
estimate at tt was 193.8 uV. With the comparator's 37 fF the loop is wider, the OTA's sampled term
rises from 127.6 to 146.0 uV, and the estimate is 209.7 uV (`signoff sim signoff/kahcds.toml noise
--corner C` on the extracted core, both).

The comparator's gates float on Cc after auto-zero and have no operating point of their own. The
deck uses a copy of the comparator named `comparator_held`, in which noiseless 1 TOhm resistors
(`noisy=0`) replace the auto-zero switches xsa and xsb. They hold each gate at its drain's DC level
and are open above a few hertz. The copy is cut from the netlist that signoff supplies, so it
follows changes to the cell, and the bench fails if it cannot find xsa and xsb. The clock is low.
The same deck checks the kit's rppd, whose thermal noise in `.noise` is 1.000 times 4kTR at tt.

The ramp and column source decks hold the output node with a voltage source and read its current
through a noiseless CCVS. The ramp runs at trim 64 with out at 0.78 V. Its capacitance comes from
an AC run on the same node and leaves out the comparator's 37 fF, which errs high. The column
deck finds the floating-diffusion level that puts the column at 0.85 V, then reads the
column's conductance with the pixel reset switch open, as it is while the channel samples.

## Departures from the first plan

The first plan took the OTA term from the noise at the OTA input node, times (Cs + Cr)/Cs. At tt
that node carries 217 uV rms, of which 152 uV lies above 1 GHz. That part is the kT/C of the small
capacitance on the virtual ground, far above the loop's bandwidth. When the transfer switches
open, the charge on that capacitance stays on the Cf side and is not an error. The bench
therefore takes the voltage across Cs plus Cr/Cs times the voltage across Cr, through a noiseless
polynomial source. This is the charge that leaves with the two capacitors. Cut at 1 GHz, the node
figure gives 110 uV, close to the 103 uV of the charge over the whole sweep. The plain node figure (153 uV at the input) is printed in a note.
The transfer switches' thermal noise is inside this term, so the kT/C terms of Cs and Cr count the
sampling phase alone. The first estimate counted both phases there as well.

The column source term uses the column's conductance with the floating diffusion floating
(124 uS at tt), not gm of the follower (227 uS). The gate follows the column through Cgs, which
is large against the bench pixel's 1.6 fF, so the column is softer than 1/gm. With 1/gm the term
would be 36.3 uV instead of 49.1 uV.

## Terms added with the Cy precharge

Cy is charged from the integrator output after the Cf reset opens, so the flip takes the Cf reset
noise out again and that term is not counted. Cy's own kT/C, the noise Cy carries away from the
virtual ground after the flip and the two unaveraged reference steps of ALIGN are counted. The flip
deck is the transfer deck with c1, y1e and yc closed.

The ramp's reference is now held by an amplifier inside a loop near 1 MHz, so the ramp's spectrum is
no longer white at 1 MHz. The term takes the whole spectrum through the ramp's window, which is 12 to
21 % above the white figure at 1 MHz.

## Results of the first channel

Schematic, `signoff sim signoff/kahcds.toml noise --corner C`, all figures in uV rms at the column.

| Figure | tt | ss_hot | Budget |
|---|---|---|---|
| term_cs_uv | 64.4 | 67.1 | 70 |
| term_cr_uv | 64.4 | 67.1 | 70 |
| term_ota_sampled_uv | 102.9 | 106.5 | 80 |
| term_ota_hold_uv | 36.7 | 49.4 | 35 |
| term_comparator_az_uv | 41.8 | 43.6 | 45 |
| term_comparator_decision_uv | 48.3 | 54.1 | 50 |
| term_ramp_uv | 42.7 | 37.0 | 25 |
| term_column_source_uv | 49.1 | 52.0 | 15 |
| input_uv | 168.9 | 177.9 | 151, limit 200 |

Both corners meet the 200 uV limit and miss the 120 uV stretch. The estimate exceeds the budget
of 151 uV. The OTA sampled term, the ramp and the column source account for most of the excess.

The white-noise readings at 1 MHz understate the flicker noise of the ramp and of the column
source. The ramp's density is 1.17 pA per root hertz at 10 kHz, 0.42 at 1 MHz and 0.25 at 10 MHz
at tt. Taken over the whole spectrum from 10 kHz through the ramp's own window, sin(pi f T)/(pi f),
the ramp term would be 60.7 uV at tt and 53.2 uV at ss_hot. The column source falls from 9.4 pA
per root hertz at 10 kHz to 4.4 at 1 MHz and 2.4 at 10 MHz. Through the column's pole it would
give 32.4 uV at tt, since the white floor is lower than the 1 MHz figure. Both cross-checks are
printed as notes.

The OTA and comparator terms integrate from 10 kHz. Auto-zero and the flip should remove part of the
flicker noise below about 1 MHz, which these figures keep.

## Not run

ss_cold, ff_cold and ff_hot were not run. Mismatch plays no part in the estimate. No transient
noise was run. The bias block's noise is included in the comparator, ramp and column decks, but
the OTA decks take their 10 uA from an ideal source, as ota_loop does.
