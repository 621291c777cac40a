# Integrator core layout

The integrator core is two cells, the capacitor and switch network `integrator_network` and the OTA
`ota`. Both are drawn by one KLayout script, `layout/integrator.py`, from the kit's PCells
(sg13_lv_nmos, sg13_lv_pmos, cap_cmim, ptap1, ntap1). `make layout` writes
`build/layout/integrator_network.gds` and `build/layout/ota.gds`, and `make layout-png` draws both
side by side in `doc/integrator_layout.png`. Device sizes are the schematics', in tables at the top
of each part of the script.

## Network floorplan

The network is 118.7 um by 111.8 um (13,265 um²). From the bottom up:

- the gate pins of the row switches, on Metal2;
- the NMOS row, one column for each switch, inside a ring of substrate ties;
- a channel of 18 Metal3 buses at 0.9 um pitch, with an empty track on either side of vg;
- the PMOS row, inside an n-well with a ring of n-well ties, with their gate pins above it;
- the flip group, Cf's switches, right under Cf's two columns;
- the capacitor array, 10 by 6 units with its ring of dummies, and Cx alone to its right.

Each PMOS of a transmission gate in the rows sits above its NMOS, so the two reach the channel on
the same Metal2 lines. The row columns run left to right as Cy, Cs_A, Cs_B, Cr, the reset switch and
Cx, centred under the array. Fingers are at most 2 um wide.

### Flip group

f_t moves from out to vg at the flip, so every fF on it besides Cf's own brings about 0.1 V times
that capacitance onto vg. Its wiring is kept out of the channel. The switches on f_t and f_b (mc1n,
mc0, mc1d, mc1t, mcun, mc0on in a substrate ring; mcup, mc0op, mc1p in an n-well ring) sit under Cf's
columns with their tops aligned. The f_t drains meet on one 13 um Metal2 bar inside the rings, and
one via stack takes it to Cf's foot. Cf's two TopMetal2 lines join over its lowest units and drop
once, in the gap between its columns, so f_t crosses no dummy plate. The switches on f_t from 2 um
up (mc0on, mc1t, mc0op) have two fingers with f_t on the middle diffusion, which halves its junction.

The f_b drains rise to a Metal3 bar above the rings, where Cf's bottom-plate lanes end. The sources
fall to three Metal3 bars below the rings. vu0 has no other load and is labelled on its bar, while out
and vg drop on Metal4 to their buses. mc1d has vg on both sides, and its drains meet its source strap
beside them.

### Capacitor array

The unit is a 9.075 um square cap_cmim, 124.99 fF at tt by the kit's model, so two units hold Cs_A,
Cs_B and Cr within 0.1 %. Cx is one 1.4 um device (3.16 fF by the kit's model). Its wiring adds
0.98 fF between x_l and x_r in the netlist of `signoff extract signoff/kahcds.toml
integrator_network`, so the drawn Cx is 4.1 fF.

| Capacitor | Units | Value |
|---|---|---|
| Cs_A, Cs_B, Cr | 2 each | 250 fF |
| Cf | 8 | 1.00 pF |
| Cy | 16 | 2.00 pF |

The interior is 8 columns by 4 rows, top row first:

    Y Y Y F F Y Y D
    Y B Y F F A Y R
    R Y A F F Y B Y
    D Y Y F F Y Y Y

Every capacitor is point-symmetric about the array's centre. Cf fills the two centre columns alone,
and the other columns each hold Cy and one unit of Cs_A, Cs_B or Cr. A ring of dummy units, with both
plates on vss, surrounds the interior.

Top plates are routed on TopMetal2, one 2 um line for each capacitor over each column, and drop to
Metal4 below the array. Bottom plates reach Metal4 lanes under the array. Each column has two vss
lanes, one on each side of the first bottom-plate lane. Cy takes the first line and that inner lane,
which keeps its own plate coupling at 0.69 % of its value, as Cf's is. Cf's columns have f_b as their
only lane, and no vss lane runs under Cf's units. Dummies reach vss through the dummy columns' lines
and TopMetal1 straps along the top and bottom rows.

## OTA floorplan

The OTA is 125.6 um by 81.5 um (10,236 um²). It is drawn in five bands of devices with channels of
Metal3 tracks between them. A device rises into the channel above on Metal2 and falls into the one
below on Metal4, so stubs from either side never cross. Tracks of one net in two channels are joined
by Metal4 risers. From the bottom up:

| Band | Left | Right |
|---|---|---|
| 1 | sinks xmna, xmnb, first half | bias NMOS on ib |
| 2 | sinks, second half | input pair xm1, xm2 |
| 3 | booster A, cascodes xmca, xmcb, booster B | tail xmt, PMOS bias, fold reference, its capacitor xcf |
| 4 | loads of booster A, xm9, xm10, loads of booster B | PMOS cascode booster |
| 5 | mirror xm7, xm8 | |

The fold nodes fa and fb are tracks in the two channels beside the second band, where the sinks, the
pair and the cascode sources meet. out is only the cascodes' drains and one track.

### Matching

Matched devices share one diffusion with a dummy finger at each end, whose gate, drain and source
are on the source net, so LVS drops it. Two fingers surround each unit's drain. The cascodes xmca,
xmcb, xm9 and xm10 have their sources on fa, fb, pa and pb and are drawn without the end dummies,
because the extractor adds a whole net's diffusion once more to a dummy whose drain and source are
that net (see Failures met).

| Devices | Fingers | Order |
|---|---|---|
| xm1, xm2 | 24 of 8 um each | ABBA six times in one row |
| xmna, xmnb | 18 of 5 um each | ABBAABBAA over BBAABBAAB, point-symmetric |
| xm7, xm8 | 4 of 8 um each | ABBA |
| xaa1, xaa2 and xab1, xab2 | 4 of 1 um each | ABBA, the two boosters mirror each other about the cascodes |
| xpp1, xpp2 | 4 of 0.5 um each | ABBA |
| xpp3, xpp4 | 4 of 4 um each | ABBA |
| xaa3, xaa4 and xab3, xab4 | 2 of 0.35 um each | AB |
| xmca, xmcb | 8 of 6 um each | side by side in one ring, between the two boosters, no dummies |
| xm9, xm10 | 4 and 8 of 6 um | side by side, each in its own well, no dummies |

The second sink row is shifted by one finger, so its drains pass between those of the first. The
single bias devices keep the schematic's finger width, so xmpd stays one finger of the tail and xmb0
two fingers of the sinks, and the mirrors keep their ratios.

### Guard rings and wells

Every group has its own ring, 1 um ptap1 bars around NMOS and ntap1 bars in an n-well around PMOS.
The pair's well is tied to tail, xm10's to pb, and the others to vdd.

## Pins

| Cell | Port | Layer | Where |
|---|---|---|---|
| network | col, vz, vrefp, vrefn, vcm, out, vg, vss | Metal3 | left end of their bus |
| network | vu0 | Metal3 | left end of its bar in the flip group |
| network | vdd | Metal1 | left bar of the row's n-well ring |
| network | row NMOS gates | Metal2 | bottom edge, y = 0.65 um |
| network | row PMOS gates | Metal2 | above the n-well ring, y = 34.45 um |
| network | c0, c1, cu, c0o, cu_b, c0o_b, c1_b | Metal2 | below the flip group, y = 35.2 um |
| ota | inp, inn, out, ib, vdd, vss | Metal3 | left end of their lowest track |

## Results

`signoff run signoff/integrator.toml` with the OTA as now:

| Check | integrator_network | ota |
|---|---|---|
| DRC, the kit's deck on one thread | 0 errors | 0 errors |
| LVS | matched | matched |
| area_um2 | 13,265 | 10,236 |
| wiring_fF | 508 | 471 |

The same run gives ota_settling_drawn 12.96 to 15.30 ns over the five corners (15.30 at ss_cold).
Its spec check failed only on the row's pending entry, which was then removed, and
`signoff run signoff/integrator.toml --only lock,spec` passes.

The planted fault (one Cr unit typed as Cs_B) fails LVS with Cs_B at 375 fF and Cr at 125 fF.

Wiring capacitance of a net is the sum of the coupling capacitors on it in the netlists that
`signoff extract` writes to `build/extracted/`. In fF:

| Net | Channel routing | Now | to its own plate pair | to vss |
|---|---|---|---|---|
| f_t | 38.4 | 22.6 | 7.2 | 8.5 |
| f_b | 57.6 | 35.5 | 7.2 | 19.9 |
| vg | 22.0 | 18.2 | | 6.0 |
| out | 28.2 | 25.0 | | 4.5 |
| y_r | 100.2 | 100.3 | 13.8 | 37.4 |

Besides Cf's own plate, f_t carries 15.5 fF, against 29.5 fF with the switches in the rows. About
12 fF of it is in the array: the fringe of Cf's TopMetal1 plates to the Cy and Cs_A plates beside them,
to the dummies above and below and to the substrate through the gaps. The switches with their bar and
foot carry about 3.5 fF.

In the OTA, fa and fb carry 51 and 49 fF, of which 19 fF is the input pair's own drain to source
strips and most of the rest the sinks' and the tracks'. mg carries 16 fF, out 13 fF and fr 39 fF
(the extracted OTA of run final_loop at ss_cold).

Simulations of an earlier OTA and network, on the extracted core (both cells extracted) against the
schematic OTA with the extracted network:

| Figure | Corner | Extracted core | Schematic OTA |
|---|---|---|---|
| ota_step settle_ns | tt | 35.7 | 34.0 |
| ota_step flip_offset_mv | tt | −2.92 | −2.74 |
| ota_step flip_error_pct | tt | −3.05 | −2.87 |
| ota_step flip_gain_error_pct | tt | 0.13 | 0.13 |
| ota_step settle_ns | ss_cold | 36.8 | 35.3 |
| ota_step flip_offset_mv | ss_cold | −3.03 | −2.39 |
| ota_step flip_error_pct | ss_cold | −3.36 | −2.72 |
| ota_step flip_gain_error_pct | ss_cold | −0.14 | −0.19 |
| ota_loop pm_deg | tt | 72.6 | 76.4 |
| ota_loop dc_gain_db | tt | 67.6 | 67.1 |
| ota_loop pm_deg | ss_cold | 58.8 | 61.8 |
| ota_loop dc_gain_db | ss_cold | 67.8 | 67.4 |

The layout costs 3 to 4 degrees of phase margin. Taking every wiring capacitor off fa and fb in the
extracted netlist gave back 2.2 of the 3.0 degrees at ss_cold, and taking them off mg, ga, gb and gp
another 0.4. The present OTA's figures on the extracted core are in Integrator and OTA, under
Results.

## Failures met

- Via4 off the 5 nm grid (V4.a, offgrid). Every coordinate is now snapped to 5 nm, and vias are
  drawn about a snapped centre.
- pSD.b at the ring corners. The side bars of a ring stop 0.4 um short of the others.
- LVS refused the schematic while it held cparasitic wire loads ("ideal elements"). They were removed
  once the layout matched.
- x_r shorted to y_l when Cx sat below the array on its Metal4 lanes. Cx sits beside the array.
- The first routing put every plate on Metal4 lanes under the array, 625 fF of wiring. Top plates on
  TopMetal2 and Cf's own columns brought f_t to 29 fF besides Cf.
- NBL.b between the flip group's n-well ring and the row's. The ntap1 bars' nBuLay came 1.0 um
  apart, and the flip group sits 0.5 um higher.
- TM1.a at Cx once it shrank to 1.4 um. The cell's own TopMetal1 is 1.26 um wide whatever the
  device's size, and the strap to the top plate left a sliver of it uncovered. The strap now covers
  the cell's TopMetal1 to its top edge.
- Cx drawn in the middle of the block. A later loop reused the list of column origins. The origins
  have their own name now.
- The network's layout changed from run to run. The order of two capacitors in a column came from a
  set, so their lines swapped with Python's hash seed. They are sorted by name now.
- Cf surrounded by f_b. A Metal5 sheet under Cf's block, TopMetal1 shields tied to f_b and its dummies
  on f_b brought f_t besides Cf to 6.9 fF, but f_t to f_b rose to 2.2 % of Cf against Cy's 0.8 %,
  and the flip offset went to −7.6 mV because the flip relies on the Cy to Cf ratio. It was taken out.
- Rings of the OTA's right column overlapped the left column's, and tail shorted to vss. Groups with
  different rings are now 4.4 um further apart, and each band is placed left to right in one pass.
- In the OTA, a ring tie fell on a track of its own channel and left a Via3 and Metal4 too small
  (V3.a, M4.d). Ties sit on the side bar at mid-height.
- The first OTA drawing split the bias devices into 2.5 um fingers. xmpd then no longer matched one
  finger of the tail, and the supply current at tt rose from 209 to 240 uA. The single devices keep
  the schematic's finger count.
- Extra junction on the fold nodes. Magic gave a dummy finger whose drain and source are one net
  the whole diffusion of that net once more, besides what each finger already carried. With the
  cascodes' dummies on fa and fb, each fold node had 62.6 um² of NMOS junction against 28.0 um²
  drawn, some 40 fF more, and pb had 62 um² against 17 um². The cascodes xmca, xmcb, xm9 and
  xm10 are drawn without dummies now, which moved the phase margin at ss_cold from 58.5 to 60.0
  degrees (ota_loop on the extracted core). The tail's lump stays: without the pair's dummies
  the margin moved by 0.01 degrees.
- fa and fb on adjacent tracks coupled 15 fF to each other. They are now apart, and the input pair
  sits next to the sinks, which brought the phase margin at ss_cold from 59.1 to 60.1 degrees on the
  OTA as it then was.

## Open

- The flip error misses ±0.5 % on the extracted core. Most of what remains on f_t is the fringe of
  Cf's units to their neighbours.
- The phase margin at ss_cold (62.1 degrees) and the settling (15.30 ns at ss_cold at worst) now
  meet their rows on the extracted core, with the changes recorded in Integrator and OTA, under
  Failures and open items. The pair's and the sinks' own strip capacitance on the fold nodes,
  which the schematic does not model, still costs about 2 degrees at ss_cold.
