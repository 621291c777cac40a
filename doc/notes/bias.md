# Bias generator and column source

## Design

IREF (5 uA from the pin) enters a low-voltage cascode diode made of four column-source units, each
2/4 um under a 4/2 um cascode at 1.25 uA. Its gate is vbn, passed through a small rppd feed resistor
so that the column's kick does not reach the diode. One cascoded unit copy feeds a cascoded PMOS
diode (4/1 um under 4/0.5 um), and 8, 4 and 4 PMOS units with cascodes source ib_ota, ib_cmp and
ib_ramp.

Both cascode gates come from one uncascoded NMOS unit. It feeds the PMOS cascode diode (1/2 um),
and a copy of that diode feeds the NMOS cascode diode (0.5/4 um) that sets vbc. Neither bias needs a
cascode gate to conduct, so the cascoded mirrors have no all-off state. The first cut used an
uncascoded copy for the PMOS reference, and its Vds of 0.6 V against the diode's 0.2 V raised every
output by 36 % (6.81 uA for 5 uA), because this kit's long devices keep a gds/Id of 0.3 to 0.8 per
volt in weak inversion. With the copy cascoded the outputs are within 0.7 %.

colsrc is 16 units of the input diode (same L) under 16 cascode units. vbc leaves its bottom
device about 0.21 V of Vds at tt. Units of 1/4 um would give more output resistance, but they need
more headroom, and 2/4 um under 4/2 um was the best of the sizes tried that still holds 0.30 V at
ss, 1.08 V, -20 C.

## Ports

| Block | Port | Direction | Level at tt |
|---|---|---|---|
| bias | iref | 5 uA in | 0.327 V |
| bias | ib_ota | 10 uA out | into an NMOS diode, compliant to 0.75 V at ss_cold |
| bias | ib_cmp | 5 uA out | same |
| bias | ib_ramp | 5 uA out | 0.46 V into the ramp's stacked diode |
| bias | vbn | gate of the column source | 0.327 V |
| bias | vbc | cascode gate of the column source | 0.478 V |
| bias | vdd, vss | supply | |
| colsrc | col, vbn, vbc, vss | 20 uA sink | |

## Results

All figures are from the schematic, run with `signoff sim signoff/kahcds.toml colsrc --corner C`.
The bench loads ib_ota, ib_cmp and ib_ramp with NMOS diodes.

| Figure | tt | ss_cold |
|---|---|---|
| current_ua at col = 0.6 V | 20.08 | 20.06 |
| current_030_ua at col = 0.30 V | 19.99 | 19.98 |
| rout_mohm at col = 0.6 V | 4.10 | 4.05 |
| ib_ota_ua | 10.07 | 10.04 |
| ib_cmp_ua, ib_ramp_ua | 5.04 | 5.02 |
| bias_own_ua (from vdd, less IREF and outputs) | 4.13 | 4.03 |

A separate sweep in the run folder (deck comp_ssc.sp) held ib_ota at 0.5 to 0.75 V at ss_cold and
found 10.03 to 10.02 uA. The bench takes about 2.4 s at tt. ss_hot and the ff corners were not run
for colsrc. Mismatch was not simulated.
