# Integrator core layout

The capacitor and switch network of the integrator, `integrator_network`, is drawn by one KLayout
script, `layout/integrator.py`, from the kit's PCells (sg13_lv_nmos, sg13_lv_pmos, cap_cmim, ptap1,
ntap1). `make layout` writes `build/layout/integrator_network.gds`, and `make layout-png` draws
`doc/integrator_layout.png`. The OTA is a second cell of the same script, not drawn yet.

## Floorplan

The block is 118.9 um by 111.8 um (13,287 um²). From the bottom up:

- the gate pins of the row switches, on Metal2;
- the NMOS row, one column for each switch, inside a ring of substrate ties;
- a channel of 18 Metal3 buses at 0.9 um pitch, one for each net that joins a switch to a plate or
  to a port, with an empty track on either side of vg;
- the PMOS row, inside an n-well with a ring of n-well ties, with their gate pins above it;
- the flip group, Cf's eight switches, right under Cf's two columns;
- the capacitor array, 10 by 6 units with its ring of dummies, and Cx alone to its right.

Each PMOS of a transmission gate in the rows sits directly above its NMOS, so the two reach the
channel on the same Metal2 lines from either side. The row columns run left to right as Cy, Cs_A,
Cs_B, Cr, the reset switch and Cx, centred under the array. Switch sizes are the schematic's, in one
table at the top of the script. Fingers are at most 2 um wide, so the widest switch (8 um) has four.

### Flip group

f_t, Cf's top plate, moves from out to vg at the flip, so every fF on it besides Cf's own brings
about 0.1 V times that capacitance onto vg. Its wiring is therefore kept out of the channel. The
switches on f_t and f_b (mc1n, mc0, mc1t, mcun, mc0on in a substrate ring; mcup, mc0op, mc1p in an
n-well ring) sit under Cf's columns with their tops aligned. The f_t drains meet on one 13 um Metal2
bar inside the rings, and one via stack takes it to Cf's foot. Cf's two TopMetal2 lines join over its
lowest units and drop once, in the gap between its columns, so f_t crosses no dummy plate. In the
two-finger switches on f_t (mc0on, mc0op), f_t takes the middle diffusion, which halves its junction.

The f_b drains rise to a Metal3 bar above the rings, where Cf's bottom-plate lanes end. The sources
fall to three Metal3 bars below the rings. vu0 has no other load and is labelled on its bar, while out
and vg drop on Metal4 to their buses. The substrate ring takes vss from a Metal4 drop at its corner,
and the n-well ring is strapped to the row's n-well ring on Metal1.

## Capacitor array

The unit is a 9.075 um square cap_cmim. A 1 MHz AC run of the kit's model at tt gives 124.99 fF
for it, 250.13 fF for the former 12.86 um square and 4.10 fF for Cx (1.6 um square), so two units
hold Cs_A, Cs_B and Cr within 0.1 %. The schematic lists every unit as its own instance.

| Capacitor | Units | Value |
|---|---|---|
| Cs_A, Cs_B, Cr | 2 each | 250 fF |
| Cf | 8 | 1.00 pF |
| Cy | 16 | 2.00 pF |
| Cx | one 1.6 um device | 4.1 fF |

The interior is 8 columns by 4 rows, top row first:

    Y Y Y F F Y Y D
    Y B Y F F A Y R
    R Y A F F Y B Y
    D Y Y F F Y Y Y

Every capacitor is point-symmetric about the array's centre, so a linear gradient in either
direction cancels in each of them. Cf fills the two centre columns alone. The other columns each
hold Cy and one unit of Cs_A, Cs_B or Cr. The two inner dummies (D) take the places that 30 units
leave free in 32. A ring of dummy units surrounds the interior. Every dummy has both plates on vss,
so LVS drops them.

Top plates (PLUS) are routed on TopMetal2, one 2 um line for each capacitor over each column,
with a TopVia2 on each unit. The lines drop to Metal4 below the array. Bottom plates reach Metal4
lanes under the array through Via4. Each column has two vss lanes, one on each side of the first
bottom-plate lane. Cf's columns have f_b as their only lane, and no vss lane runs under Cf's units.
The lower dummy there has a short lane of its own, and the upper one takes vss from the next
column's dummy over Metal5. Cf's line keeps to the array's centre line, where its only neighbour is the other Cf line.
Dummies reach vss through a TopMetal2 line in each dummy column and a TopMetal1 strap along the top
and bottom rows. The bottom strap is split under Cf's drop. The two inner dummies are strapped to
the row beside them.

## Guard rings and pins

The NMOS rows are ringed by ptap1 bars and the PMOS rows by ntap1 bars, each 1 um wide. The side
bars stop 0.4 um short of the others and Metal1 closes the corners. The substrate rings are tied to
vss, and the n-well rings to vdd.

| Port | Layer | Where |
|---|---|---|
| col, vz, vrefp, vrefn, vcm, out, vg, vss | Metal3 | left end of their bus |
| vu0 | Metal3 | left end of its bar in the flip group |
| vdd | Metal1 | left bar of the row's n-well ring |
| row NMOS gates | Metal2 | bottom edge, y = 0.65 um |
| row PMOS gates | Metal2 | above the n-well ring, y = 34.45 um |
| flip group gates (c0, c1, cu, c0o, cu_b, c0o_b, c1_b) | Metal2 | below the flip group, y = 35.2 um |

c1 drives mc1t and mc1n. Their pins are joined on Metal3 and c1 is labelled once.

## Results

These figures come from `signoff run signoff/integrator.toml --only drc,lvs,pex` on the extracted
layout.

| Check | Result |
|---|---|
| DRC, the kit's deck on one thread | 0 errors |
| LVS | matched, 39 switches and the capacitors, dummies dropped |
| integrator_network.area_um2 | 13,287 |
| integrator_network.wiring_fF | 496 |
| planted fault (one Cr unit typed as Cs_B) | LVS fails, Cs_B 375 fF and Cr 125 fF |

Wiring capacitance per net is the sum of the coupling capacitors on that net in
`build/extracted/integrator_network.spice`, written by `signoff extract`. In fF, before and after
the flip group:

| Net | Channel routing | Flip group | to its own plate pair | to vss |
|---|---|---|---|---|
| f_t | 38.4 | 22.7 | 7.2 | 8.4 |
| f_b | 57.6 | 34.3 | 7.2 | 19.5 |
| vg | 22.0 | 16.1 | | 5.3 |
| out | 28.2 | 22.1 | | 4.0 |
| vu0 | 5.3 | 2.2 | | 0.4 |
| y_r, y_l | 100.2, 133.6 | 96.1, 139.8 | 16.1 | 34.8, 85.6 |

Besides Cf's own plate, f_t now carries 15.5 fF, against 29.5 fF. About 12 fF of it lies in the array
itself: the fringe of the TopMetal1 plates of Cf's units to the Cy and Cs_A plates beside them
(4.5 fF), to the dummies above and below (2.1 fF) and to the substrate through the gaps. The five
switches with their bar and foot carry about 3.5 fF. f_t to f_b, 7.2 fF, is 0.72 % of Cf, close to
Cy's 0.80 %, so the Cy to Cf ratio keeps its match.

`signoff sim signoff/kahcds.toml ota_step --corner tt`, with the OTA still a schematic:

| Figure | Schematic network | Channel routing | Flip group |
|---|---|---|---|
| step_mv | 127.58 | 126.51 | 126.35 |
| settle_ns | 30.94 | 33.10 | 32.63 |
| flip_offset_mv | +0.82 | −5.05 | −1.24 |
| flip_gain_error_pct | 0.22 | 0.52 | −0.27 |
| flip_error_pct | +1.12 | −5.06 | −1.64 |

The schematic column is the earlier run on the schematic network with its estimated wire loads.
The flip error still misses the specification's ±0.5 %. Part of what remains is not f_t's wiring.
With the vss lanes still under Cf's columns, f_b carried 15 fF more to vss and the same bench gave
−0.73 mV and −1.00 %, with 0.2 fF more on f_t. That capacitance takes a share of mc0's charge when
it opens, so the flip error also depends on the switch charge balance at the bottom plate.

## Failures met

- Via4 off the 5 nm grid and of the wrong width (V4.a, offgrid). Centres at half a plate fell
  between grid points. Every coordinate is now snapped to 5 nm, and vias are drawn about a snapped
  centre.
- pSD.b at the ring corners. The tap bars' pSD came within 0.24 um. The side bars now stop 0.4 um
  short of the others.
- M2.c1 at the ring's vss via. The stub began at the via's centre. It now starts 0.15 um below.
- LVS refused the schematic while it held the cparasitic wire loads ("ideal elements"). LVS was
  checked in a scratch copy without them until the layout matched, and the loads were then removed.
- x_r shorted to y_l. Cx was first placed below the array, on top of the array's Metal4 lanes, and
  its Via4 landed on one. Cx now sits beside the array.
- The first routing took every plate on Metal4 lanes under the array and reached 625 fF of wiring.
  Lanes of different capacitors ran side by side for 100 um. Moving the top plates to TopMetal2 and
  giving Cf columns of its own brought f_t to 29 fF besides Cf.
- NBL.b between the flip group's n-well ring and the row's. The ntap1 bars' nBuLay came 1.0 um
  apart. The flip group sits 0.5 um higher.
- M4.b in the channel, and Cx drawn in the middle of the block. A later loop reused the list of
  column origins, so Cx took the position of the last gate pins. The origins have their own name.
- Cf surrounded by f_b. A Metal5 sheet under Cf's block, TopMetal1 shields tied to f_b in widened
  gaps beside it and its dummies on f_b turned f_t's fringe into f_t to f_b, and f_t besides Cf
  fell to 6.9 fF. f_t to f_b rose to 22 fF, 2.2 % of Cf against Cy's 0.8 %, and the flip offset
  went to −7.6 mV, because the flip relies on the Cy to Cf ratio. It was taken out. A wider gap
  beside Cf alone only moved f_t's fringe from the Cy plates to the substrate.

## Open

- The flip error at tt is −1.6 % on the extracted network, outside ±0.5 %. The fringe of Cf's units
  to their neighbours sets most of what remains on f_t. The bottom plate's switch charge is the
  schematic's to balance.
- The OTA is not drawn. Its function in the script draws cell `ota` with ports inp, inn, out, ib,
  vdd and vss labelled on metal, and is added to the script's cell list. Its layout entry then
  replaces `layout = ""` in `signoff/integrator.toml`. The free area left of the switch rows
  (x below 35 um, y below 34 um) lies next to the left ends of the vg bus (46.3, 10.55) and the out
  bus (40.0, 19.55).
