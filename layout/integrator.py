import math
import os
import sys

import klayout.db as db

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout")
sys.path += [os.path.join(KIT, "python"), os.path.join(KIT, "python/pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev PCells

# SWITCHES
# name, drain (plate side), gate, source, device, w, l in um, as in the network's schematic
SWITCHES = [  # left to right
    ("myun", "y_l", "yu", "out", "nmos", 8, 0.3),
    ("myup", "y_l", "yu_b", "out", "pmos", 12, 0.13),
    ("mycn", "y_l", "yc", "vcm", "nmos", 8, 0.13),
    ("mycp", "y_l", "yc_b", "vcm", "pmos", 1, 0.13),
    ("my0e", "y_r", "y0e", "vcm", "nmos", 4, 0.13),
    ("my1e", "y_r", "y1e", "vg", "nmos", 4, 0.13),
    ("msan", "sa_l", "sa", "col", "nmos", 1, 0.3),
    ("msap", "sa_l", "sa_b", "col", "pmos", 2, 0.13),
    ("mtan", "sa_l", "ta", "vz", "nmos", 2, 0.13),
    ("mtap", "sa_l", "ta_b", "vz", "pmos", 1, 0.13),
    ("msae", "sa_r", "sae", "vcm", "nmos", 2, 0.13),
    ("mtae", "sa_r", "tae", "vg", "nmos", 2, 0.13),
    ("msbn", "sb_l", "sb", "col", "nmos", 1, 0.3),
    ("msbp", "sb_l", "sb_b", "col", "pmos", 2, 0.13),
    ("mtbn", "sb_l", "tb", "vz", "nmos", 2, 0.13),
    ("mtbp", "sb_l", "tb_b", "vz", "pmos", 1, 0.13),
    ("msbe", "sb_r", "sbe", "vcm", "nmos", 2, 0.13),
    ("mtbe", "sb_r", "tbe", "vg", "nmos", 2, 0.13),
    ("mrpn", "r_l", "rp", "vrefp", "nmos", 1, 0.13),
    ("mrpp", "r_l", "rp_b", "vrefp", "pmos", 6, 0.13),
    ("mrnn", "r_l", "rn", "vrefn", "nmos", 2, 0.13),
    ("mrnp", "r_l", "rn_b", "vrefn", "pmos", 1, 0.13),
    ("mr0e", "r_r", "r0e", "vcm", "nmos", 2, 0.13),
    ("mr1e", "r_r", "r1e", "vg", "nmos", 2, 0.13),
    ("mcre", "out", "cre", "vg", "nmos", 2, 0.13),
    ("mcun", "f_t", "cu", "vu0", "nmos", 0.6, 0.3),
    ("mcup", "f_t", "cu_b", "vu0", "pmos", 0.6, 0.13),
    ("mc0on", "f_t", "c0o", "out", "nmos", 3, 0.3),
    ("mc0op", "f_t", "c0o_b", "out", "pmos", 2, 0.13),
    ("mc1t", "f_t", "c1", "vg", "nmos", 2, 0.13),
    ("mc0", "f_b", "c0", "vg", "nmos", 8, 0.13),
    ("mc1n", "f_b", "c1", "out", "nmos", 4, 0.3),
    ("mc1p", "f_b", "c1_b", "out", "pmos", 8, 0.13),
    ("mc1d", "vg", "c1", "vg", "nmos", 4, 0.13),
    ("mxpn", "x_l", "xp", "vrefp", "nmos", 0.5, 0.13),
    ("mxpp", "x_l", "xp_b", "vrefp", "pmos", 0.5, 0.13),
    ("mxnn", "x_l", "xn", "vrefn", "nmos", 0.5, 0.13),
    ("mxnp", "x_l", "xn_b", "vrefn", "pmos", 0.5, 0.13),
    ("mx0e", "x_r", "x0e", "vcm", "nmos", 0.5, 0.13),
    ("mx1e", "x_r", "x1e", "vg", "nmos", 0.5, 0.13),
]
FINGER = 2.0  # widest finger

# CAPACITORS
UNIT = 9.075  # 125 fF unit, MIM side in um
CAPS = {"A": ("sa_r", "sa_l"), "B": ("sb_r", "sb_l"), "R": ("r_r", "r_l"), "F": ("f_t", "f_b"), "Y": ("y_r", "y_l")}
ARRAY = [  # top row first, inside the ring of dummies; Cf alone in its columns, the others with Cy
    "YYYFFYYD",
    "YBYFFAYR",
    "RYAFFYBY",
    "DYYFFYYY",
]
CX = ("x_r", "x_l", 1.4)  # one small device beside the array, about 1 fF of its wiring adds to it

# CHANNEL, from the nmos row up
BUSES = ["vss", "", "vg", "", "vcm", "sa_r", "sb_r", "r_r", "x_r", "y_r", "vrefn", "vrefp", "out", "y_l", "x_l",
         "r_l", "sb_l", "sa_l", "vz", "col"]
BUS_PITCH = 0.9
PORTS = ["col", "vz", "vrefp", "vrefn", "vcm", "out", "vg", "vss"]  # labelled on their buses

# FLIP GROUP
# Cf's switches sit right under its columns, so that f_t never reaches the channel
FLIP = ["mc1n", "mc0", "mc1d", "mc1t", "mcun", "mc0on", "mcup", "mc0op", "mc1p"]  # left to right
FLIP_BARS = {"out": 4.8, "vg": 5.6, "vu0": 6.4}  # source bars above the pmos row's active
FLIP_Y = 7.0  # flip group's active above the pmos row's
LANE = 0.2  # Metal4 under the array, narrow to keep lanes apart
PLATE = UNIT + 1.2  # Metal5 bottom plate
COLUMN = PLATE + 1.225
ROW = PLATE + 1.2
TOPS = (1.7, 8.55)  # TopMetal2 lines over a column, as far apart as TopVia2 on the top plates allows
BOTTOMS = (5.1, 10.0)  # Metal4 lanes under the plates, the first one kept between supply lanes
SHIELDS = (3.3, 6.9)

LAYERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "v1": (19, 0), "m2": (10, 0),
          "v2": (29, 0), "m3": (30, 0), "v3": (49, 0), "m4": (50, 0), "v4": (66, 0), "m5": (67, 0),
          "tv1": (125, 0), "tm1": (126, 0), "tv2": (133, 0), "tm2": (134, 0), "nwell": (31, 0)}
TEXT = {"m1": (8, 25), "m2": (10, 25), "m3": (30, 25)}


def grid(value):
    return round(value / 0.005) * 0.005


def box(cell, layer, x1, y1, x2, y2):
    x1, y1, x2, y2 = map(grid, (x1, y1, x2, y2))
    cell.shapes(cell.layout().layer(*LAYERS[layer])).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via(cell, layer, x, y, size=0.19):
    x, y = grid(x), grid(y)
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(cell, layer, text, x, y):
    cell.shapes(cell.layout().layer(*TEXT[layer])).insert(db.DText(text, x, y))


def pcell(layout, name, **params):
    return layout.create_cell(name, "SG13_dev", params)


def place(parent, child, x, y, mirror=False):
    trans = db.DTrans(db.DTrans.M0 if mirror else db.DTrans.R0, db.DVector(x, y))
    parent.insert(db.DCellInstArray(child.cell_index(), trans))


def boxes(cell, layer):
    region = db.Region(cell.begin_shapes_rec(cell.layout().layer(*LAYERS[layer]))).merged()
    return sorted((polygon.bbox().to_dtype(cell.layout().dbu) for polygon in region.each()), key=lambda b: b.left)


# SWITCH CELL
# Active from (0, 0) up. Gates are strapped and contacted below the active, the drain strips (even, or odd
# for inner) are joined on Metal1 above it, and the source strips on a Metal2 strap that runs out to reach.
def switch(layout, name, device, w, l, reach, inner=False, finger=FINGER):
    fingers = math.ceil(w / finger - 1e-9)
    height = round(w / fingers, 3)
    cell = layout.create_cell(name)
    place(cell, pcell(layout, device, w=f"{w}u", l=f"{l}u", ng=fingers), 0, 0)
    strips, gates = boxes(cell, "m1"), boxes(cell, "poly")

    # gate
    gate_x = (gates[0].left + gates[-1].right) / 2
    box(cell, "poly", min(gates[0].left, gate_x - 0.15), -0.57, max(gates[-1].right, gate_x + 0.15), -0.18)
    via(cell, "cont", gate_x, -0.38, 0.16)
    box(cell, "m1", gate_x - 0.15, -0.90, gate_x + 0.15, -0.24)
    via(cell, "v1", gate_x, -0.705)
    box(cell, "m2", gate_x - 0.15, -0.85, gate_x + 0.15, -0.56)

    # drain
    drains, sources = (strips[1::2], strips[0::2]) if inner else (strips[0::2], strips[1::2])
    for strip in drains:
        box(cell, "m1", strip.left, height, strip.right, height + 0.62)
    drain_x = drains[0].center().x
    box(cell, "m1", drains[0].left - 0.07, height + 0.30, max(drains[-1].right, drains[0].right + 0.07), height + 0.62)
    via(cell, "v1", drain_x, height + 0.46)
    box(cell, "m2", drain_x - 0.15, height + 0.31, drain_x + 0.15, height + 0.61)

    # source
    middle = height / 2
    for strip in sources:
        x = strip.center().x
        box(cell, "m1", x - 0.145, middle - 0.145, x + 0.145, middle + 0.145)
        via(cell, "v1", x, middle)
    box(cell, "m2", sources[0].center().x - 0.15, middle - 0.15, reach + 0.15, middle + 0.15)
    return cell, {"gate": (gate_x, -0.705), "drain": (drain_x, height + 0.46), "source": (reach, middle)}


def device_width(w, l, finger=FINGER):
    fingers = math.ceil(w / finger - 1e-9)
    return fingers * (l + 0.38) + 0.30


# GUARD RING
# Bars of the kit's tap, 1 um wide. The side bars stop 0.4 um short of the others, which keeps the bars'
# pSD apart by its spacing rule, and Metal1 closes the corners.
def ring(layout, top, tap, x1, y1, x2, y2):
    for (x, y, w, h) in [(x1 - 1, y1 - 1, x2 - x1 + 2, 1), (x1 - 1, y2, x2 - x1 + 2, 1),
                         (x1 - 1, y1 + 0.4, 1, y2 - y1 - 0.8), (x2, y1 + 0.4, 1, y2 - y1 - 0.8)]:
        place(top, pcell(layout, tap, w=f"{w:.3f}u", l=f"{h:.3f}u"), x, y)
    for (a, b, c, d) in [(x1 - 1, y1 - 1, x2 + 1, y1), (x1 - 1, y2, x2 + 1, y2 + 1),
                         (x1 - 1, y1 - 1, x1, y2 + 1), (x2, y1 - 1, x2 + 1, y2 + 1)]:
        box(top, "m1", a + 0.08, b + 0.08, c - 0.08, d - 0.08)


# CAPACITOR ARRAY
def unit_cell(layout):
    cell = layout.create_cell("unit")
    place(cell, pcell(layout, "cmim", w=f"{UNIT}u", l=f"{UNIT}u"), 0.6, 0.6)
    return cell


def array_columns():
    rows = [ARRAY[len(ARRAY) - i] if 0 < i <= len(ARRAY) else "" for i in range(len(ARRAY) + 2)]
    width = len(ARRAY[0]) + 2
    return [[(rows[i][j - 1] if rows[i] and 0 < j < width - 1 else "D") for i in range(len(rows))] for j in range(width)]


def lanes(column, right):
    """Top plates ride TopMetal2 over the column and drop to Metal4 below the array; bottom plates take
    Metal4 lanes under it. Cf's line keeps to the array's centre line, where its only neighbour is its twin.
    Cy comes first elsewhere: with the inner bottom lane, its own plates couple 0.69 % of its value, as Cf's do."""
    kinds = sorted({kind for kind in column if kind != "D"}, key=lambda kind: ((kind == "F") != right, kind != "Y"))
    if len(kinds) > 2:
        raise ValueError(f"column {''.join(column)} holds more than two capacitors")
    nets = [CAPS[kind][0] for kind in kinds] or ["vss"]
    tops = dict(zip(nets, TOPS if right else TOPS[-len(nets):]))
    bottoms = dict(zip([CAPS[kind][1] for kind in kinds], BOTTOMS))
    return tops, bottoms


def foot(top, x, y):
    """TopMetal2 down to a Metal4 lane at (x, y), below the array."""
    box(top, "tm1", x - 0.95, y - 0.95, x + 0.95, y + 0.95)
    via(top, "tv2", x, y, 0.9)
    via(top, "tv1", x, y, 0.42)
    box(top, "m5", x - 0.4, y - 0.4, x + 0.4, y + 0.4)
    via(top, "v4", x, y)


# WIRING
def trunk(top, y, points, half=0.25):
    """A Metal3 bar at y with a stub from each point, Metal2 from the switches and Metal4 from the array."""
    xs = [x for x, _, _ in points]
    box(top, "m3", min(xs) - 0.3, y - half, max(xs) + 0.3, y + half)
    for x, start, layer in points:
        if start != y:
            width = 0.15 if layer == "m2" else LANE / 2
            box(top, layer, x - width, start, x + width, y + (0.15 if start < y else -0.15))
        via(top, "v2" if layer == "m2" else "v3", x, y)
    return min(xs), max(xs)


def clear(x, blocked, span, distance=0.6):
    candidates = [span[0] + 0.05 * k for k in range(round((span[1] - span[0]) / 0.05) + 1)]
    return grid(min((c for c in candidates if all(abs(c - b) >= distance for b in blocked)), key=lambda c: abs(c - x)))


# TOP CELLS
def integrator_network(layout):
    top = layout.create_cell("integrator_network")
    taps = {}  # net: [(x, y, layer)] that reach its bus or bar
    gates = {}  # net: [(x, y)] of its pins

    # columns of switches, a pmos above the nmos that shares its drain and source, centred under the array
    array_x, columns = 2.0, []
    for name, drain, gate, source, device, w, l in SWITCHES:
        if name in FLIP:
            continue
        if device == "nmos":
            columns.append({"n": (name, gate, w, l), "drain": drain, "source": source})
        else:
            column = next(c for c in columns if (c["drain"], c["source"]) == (drain, source) and "p" not in c)
            column["p"] = (name, gate, w, l)
    widths = [max(device_width(*column[k][2:]) for k in "np" if k in column) for column in columns]
    origins = [array_x + j * COLUMN for j in range(len(array_columns()))]
    left = x = (array_x + origins[-1] + COLUMN - sum(widths) - 1.1 * len(widths)) / 2
    for column, widest in zip(columns, widths):
        column["x"], column["reach"] = x, widest + 0.45
        x += widest + 1.1
    right = x - 1.1

    # vertical plan
    def height(names):
        return max(round(w / math.ceil(w / FINGER - 1e-9), 3) for name, *_, w, l in SWITCHES if name in names)
    n_height = height([name for name, *_, device, w, l in SWITCHES if device == "nmos" and name not in FLIP])
    p_height = height([name for name, *_, device, w, l in SWITCHES if device == "pmos" and name not in FLIP])
    f_height = height(FLIP)
    y_n = 3.5
    bus_y = [y_n + n_height + 3.25 + k * BUS_PITCH for k in range(len(BUSES))]
    y_p = bus_y[-1] + 3.25 + p_height
    y_f = y_p + FLIP_Y
    foot_y = y_f + f_height + 2.5
    array_y = foot_y + 2.0

    # switches
    for column in columns:
        for kind, y, mirror in (("n", y_n, False), ("p", y_p, True)):
            if kind not in column:
                continue
            name, gate, w, l = column[kind]
            cell, points = switch(layout, name, "nmos" if kind == "n" else "pmos", w, l, column["reach"])
            place(top, cell, column["x"], y, mirror)
            sign = -1 if mirror else 1
            gx, gy = column["x"] + points["gate"][0], y + sign * points["gate"][1]
            end = 0.5 if kind == "n" else y_p + 3.5
            box(top, "m2", gx - 0.15, gy, gx + 0.15, end)
            gates.setdefault(gate, []).append((gx, end + 0.15 * sign))
            for terminal in ("drain", "source"):
                px, py = points[terminal]
                taps.setdefault(column[terminal], []).append((column["x"] + px, y + sign * py, "m2"))

    # guard rings: substrate ties around the nmos, n-well ties around the pmos
    ring(layout, top, "ptap1", left - 1.0, y_n - 1.5, right + 0.9, y_n + n_height + 1.0)
    taps.setdefault("vss", []).append((left - 1.5, y_n + n_height + 1.35, "m2"))
    via(top, "v1", left - 1.5, y_n + n_height + 1.5)
    ring(layout, top, "ntap1", left - 1.0, y_p - p_height - 1.0, right + 0.9, y_p + 1.5)
    box(top, "nwell", left - 2.24, y_p - p_height - 2.24, right + 2.14, y_p + 2.74)
    label(top, "m1", "vdd", left - 1.5, y_p)

    # capacitor array with its ring of dummies, each column's lines and lanes run down to the buses
    unit = unit_cell(layout)
    grid_columns = array_columns()
    flip_lines, flip_low = [], []
    for j, column in enumerate(grid_columns):
        x0 = origins[j]
        tops, bottoms = lanes(column, 2 * j >= len(grid_columns))
        lines, plates = {net: foot_y for net in tops}, {net: array_y for net in [*bottoms, "vss"]}
        for i, kind in enumerate(column):
            y = array_y + i * ROW
            place(top, unit, x0, y)
            plus, minus = ("vss", "vss") if kind == "D" else CAPS[kind]
            if plus in tops:
                via(top, "tv2", x0 + tops[plus], y + PLATE / 2, 0.9)
                lines[plus] = y + PLATE / 2
            if kind == "D" and "F" in column and i:
                # no supply lane under Cf: its upper dummy takes vss from the next column's over Metal5
                side = -1 if 2 * j < len(grid_columns) else 1
                box(top, "m5", x0 + (-1.3 if side < 0 else PLATE - 0.1), y + PLATE / 2 - 1.0,
                    x0 + (0.1 if side < 0 else PLATE + 1.3), y + PLATE / 2 + 1.0)
                continue
            for dy in (-0.3, 0.3):
                via(top, "v4", x0 + bottoms.get(minus, SHIELDS[0]), y + PLATE / 2 + dy)
            plates[minus] = y + PLATE / 2 + 0.3
        for net, x in tops.items():
            if net == "f_t":
                low = array_y + column.index("F") * ROW + PLATE / 2
                box(top, "tm2", x0 + x - 1.0, low - 1.0, x0 + x + 1.0, lines[net] + 1.0)
                flip_lines.append(x0 + x)
                flip_low.append(low)
                continue
            box(top, "tm2", x0 + x - 1.0, foot_y - 1.0, x0 + x + 1.0, lines[net] + 1.0)
            foot(top, x0 + x, foot_y)
            taps.setdefault(net, []).append((x0 + x, foot_y + 0.3, "m4"))
        plates["shield"] = max(plates.values())
        shields = [("vss", SHIELDS[0])] if "F" in column else [("vss", SHIELDS[0]), ("shield", SHIELDS[1])]
        for net, x in [*bottoms.items(), *shields]:
            taps.setdefault("vss" if net == "shield" else net, []).append((x0 + x, plates[net] + 0.3, "m4"))

    # Cf's two lines join over its lowest units and drop once, in the gap between its columns, straight onto
    # its switches. The drop crosses no dummy plate.
    center = grid(sum(flip_lines) / 2)
    low = min(flip_low)
    box(top, "tm2", min(flip_lines) - 1.0, low - 1.0, max(flip_lines) + 1.0, low + 1.0)
    box(top, "tm2", center - 1.0, foot_y - 1.0, center + 1.0, low + 1.0)
    foot(top, center, foot_y)
    box(top, "m4", center - 0.2, foot_y - 0.2, center + 0.2, foot_y + 0.2)

    # dummies: top plates joined along the outer rows to the dummy columns' lines, inner ones to the row beside
    last = len(grid_columns[0]) - 1
    gap = [origins[j] + 9.545 for j, column in enumerate(grid_columns) if "F" in column][0]
    for i in (0, last):
        y = array_y + i * ROW + PLATE / 2
        box(top, "tm1", array_x + 0.725, y - 1.0, gap, y + 1.0)
        box(top, "tm1", gap + COLUMN - 8.82, y - 1.0, origins[-1] + 9.55, y + 1.0)
    for j, column in enumerate(grid_columns[1:-1], 1):
        for i in [i for i in range(1, last) if column[i] == "D"]:
            x, y = origins[j] + PLATE / 2, array_y + (i if i == 1 else i + 1) * ROW
            box(top, "tm1", x - 1.0, y - ROW + PLATE / 2, x + 1.0, y + PLATE / 2 - 0.1)

    # flip group: nmos and pmos in their own rings under Cf. Tops are aligned, so the f_t drains meet on one
    # short Metal2 bar inside the rings; f_b drains rise to a bar above them and sources drop to bars below.
    # the switches on f_t from 2 um up take two fingers, f_t on the inner drain
    flips = [next(s for s in SWITCHES if s[0] == name) for name in FLIP]
    fingers = {name: w / 2 if drain == "f_t" and w >= 2 else FINGER for name, drain, *_, w, l in flips}
    x, places = 0.0, []
    for k, (name, drain, gate, source, device, w, l) in enumerate(flips):
        if k and device != flips[k - 1][4]:
            x += 4.05  # a substrate ring, a well ring and the space between them
        places.append(x)
        x += device_width(w, l, fingers[name]) + 1.1
    on_top = [x + device_width(w, l, fingers[name]) / 2 for x, (name, drain, *_, w, l) in zip(places, flips)
              if drain == "f_t"]
    shift = center - sum(on_top) / len(on_top)
    spans, sources = {}, {}
    for x, (name, drain, gate, source, device, w, l) in zip(places, flips):
        x = grid(x + shift)
        width = device_width(w, l, fingers[name])
        cell, points = switch(layout, name, device, w, l, width + 0.45, drain == "f_t", fingers[name])
        y = y_f + f_height - (points["drain"][1] - 0.46)
        place(top, cell, x, y)
        gx, gy = x + points["gate"][0], y + points["gate"][1]
        box(top, "m2", gx - 0.15, y_p + 3.95, gx + 0.15, gy)
        gates.setdefault(gate, []).append((gx, y_p + 4.1))
        if drain == source:
            # a charge dummy: its drains meet the source strap beside them
            dx, dy = x + points["drain"][0], y + points["drain"][1]
            box(top, "m2", dx - 0.15, y + points["source"][1] - 0.15, dx + 0.15, dy + 0.15)
            box(top, "m2", dx - 0.15, y + points["source"][1] - 0.15, x + points["source"][0], y + points["source"][1] + 0.15)
        else:
            taps.setdefault(drain, []).append((x + points["drain"][0], y + points["drain"][1], "m2"))
        sources.setdefault(source, []).append((x + points["source"][0], y + points["source"][1], "m2"))
        spans.setdefault(device, [x, x])[1] = x + width
    (n_left, n_right), (p_left, p_right) = spans["nmos"], spans["pmos"]
    ring(layout, top, "ptap1", n_left - 1.0, y_f - 1.5, n_right + 0.9, y_f + f_height + 1.0)
    ring(layout, top, "ntap1", p_left - 1.0, y_f - 1.5, p_right + 0.9, y_f + f_height + 1.0)
    box(top, "nwell", p_left - 2.24, y_p + 2.0, p_right + 2.14, y_f + f_height + 2.24)
    box(top, "m1", p_left - 1.8, y_p + 2.3, p_left - 1.2, y_f - 2.3)

    # f_t: the drains' bar, then one stack up to Cf's foot
    bar_y = y_f + f_height + 0.46
    drains = [x for x, _, _ in taps.pop("f_t")]
    box(top, "m2", min(drains) - 0.15, bar_y - 0.15, max(drains) + 0.15, bar_y + 0.15)
    via(top, "v2", center, bar_y)
    box(top, "m3", center - 0.2, bar_y - 0.2, center + 0.2, bar_y + 0.2)
    via(top, "v3", center, bar_y)
    box(top, "m4", center - 0.15, bar_y - 0.2, center + 0.15, foot_y)

    # f_b above the rings, source bars below them, and out, vg and the substrate ring drop to their buses
    trunk(top, foot_y, taps.pop("f_b"), 0.15)
    lanes_x = [x for points in taps.values() for x, _, layer in points if layer == "m4"]
    corner = (n_left - 1.5, y_f - 2.0)
    x = clear(corner[0], lanes_x, (corner[0] - 2.0, corner[0] + 0.3))
    box(top, "m1", min(x, corner[0]) - 0.2, corner[1] - 0.2, max(x, corner[0]) + 0.2, corner[1] + 0.2)
    for layer, size in (("v1", 0.19), ("m2", 0.4), ("v2", 0.19), ("m3", 0.4), ("v3", 0.19)):
        via(top, layer, x, corner[1], size)
    taps["vss"].append((x, corner[1] + 0.15, "m4"))
    lanes_x.append(x)
    for net, offset in FLIP_BARS.items():
        y = y_p + offset
        span = trunk(top, y, sources[net], 0.15)
        if net in BUSES:
            x = clear(center, lanes_x, span)
            via(top, "v3", x, y)
            taps.setdefault(net, []).append((x, y + 0.15, "m4"))
            lanes_x.append(x)
        else:
            label(top, "m3", net, span[0], y)

    # gates with two devices meet on Metal3 beside their pins
    for gate, pins in gates.items():
        if len(pins) > 1:
            xs = [x for x, _ in pins]
            box(top, "m3", min(xs) - 0.25, pins[0][1] - 0.25, max(xs) + 0.25, pins[0][1] + 0.25)
            for x, y in pins:
                via(top, "v2", x, y)
        label(top, "m2", gate, *pins[0])

    # Cx beside the array, clear of its lanes
    plus, minus, side = CX
    cx_x, cx_y = origins[-1] + COLUMN + 1.0, y_p - 1.0
    cap = top.layout().create_cell("cx")
    place(cap, pcell(layout, "cmim", w=f"{side}u", l=f"{side}u"), 0.6, 0.6)
    place(top, cap, cx_x, cx_y)
    pad = cx_y - 0.85
    top_x, bottom_x = cx_x + 0.6 + side / 2, cx_x + 0.6 + side + 0.4
    box(top, "m5", top_x - 0.4, pad - 0.4, top_x + 0.4, pad + 0.4)
    via(top, "tv1", top_x, pad, 0.42)
    via(top, "v4", top_x, pad)
    box(top, "tm1", top_x - 0.82, pad - 0.63, top_x + 0.82, cx_y + 0.6 + side / 2 + 0.63)  # over the cell's 1.26 um plate
    via(top, "v4", bottom_x, cx_y + 0.6 + side / 2)
    taps.setdefault(plus, []).append((top_x, pad + 0.3, "m4"))
    taps.setdefault(minus, []).append((bottom_x, cx_y + 0.6 + side / 2 + 0.3, "m4"))

    # buses: Metal3 across the channel, stubs on Metal2 from the rows and Metal4 from the array
    for net, y in zip(BUSES, bus_y):
        if not net:
            continue
        start, _ = trunk(top, y, taps[net], 0.15 if net == "vg" else 0.25)
        if net in PORTS:
            label(top, "m3", net, start, y)
    return top


# OTA
# Matched devices share one diffusion: a dummy finger at each end, then two fingers around each unit's
# drain. The letters give the order of the units; a group is device, l, finger width, source net, its
# devices as (name, gate, drain) and that order.
OTA_GROUPS = {
    "pair": ("pmos", 0.2, 8.0, "tail", {"A": ("xm1", "inp", "fa"), "B": ("xm2", "inn", "fb")},
             "ABBAABBAABBAABBAABBAABBA"),
    "sink_low": ("nmos", 1.0, 5.0, "vss", {"A": ("xmna", "ib", "fa"), "B": ("xmnb", "ib", "fb")}, "ABBAABBAA"),
    "sink_high": ("nmos", 1.0, 5.0, "vss", {"A": ("xmna", "ib", "fa"), "B": ("xmnb", "ib", "fb")}, "BBAABBAAB"),
    "cascode_a": ("nmos", 0.3, 6.0, "fa", {"A": ("xmca", "ga", "mg")}, "AAAA"),
    "cascode_b": ("nmos", 0.3, 6.0, "fb", {"A": ("xmcb", "gb", "out")}, "AAAA"),
    "top_a": ("pmos", 0.3, 6.0, "pa", {"A": ("xm9", "bp", "mg")}, "AA"),
    "top_b": ("pmos", 0.2, 6.0, "pb", {"A": ("xm10", "gp", "out")}, "AAAA"),
    "mirror": ("pmos", 0.2, 8.0, "vdd", {"A": ("xm7", "mg", "pa"), "B": ("xm8", "mg", "pb")}, "ABBA"),
    "tail": ("pmos", 0.5, 4.0, "vdd", {"A": ("xmt", "pd", "tail")}, "AAAAAAAA"),
    "booster_a": ("pmos", 0.5, 1.0, "ta", {"A": ("xaa1", "fr", "da"), "B": ("xaa2", "fa", "ga")}, "ABBA"),
    "booster_b": ("pmos", 0.5, 1.0, "tb", {"A": ("xab1", "fr", "db"), "B": ("xab2", "fb", "gb")}, "ABBA"),
    "load_a": ("nmos", 1.4, 0.35, "vss", {"A": ("xaa3", "da", "da"), "B": ("xaa4", "da", "ga")}, "AB"),
    "load_b": ("nmos", 1.4, 0.35, "vss", {"A": ("xab3", "db", "db"), "B": ("xab4", "db", "gb")}, "AB"),
    "booster_p": ("nmos", 1.0, 0.5, "tp", {"A": ("xpp1", "pa", "dp"), "B": ("xpp2", "pb", "po")}, "ABBA"),
    "load_p": ("pmos", 0.5, 4.0, "vdd", {"A": ("xpp3", "dp", "dp"), "B": ("xpp4", "dp", "po")}, "ABBA"),
}
OTA_SINGLES = {  # name: drain, gate, source, device, w, l in um, fingers, as in the OTA's schematic
    "xmb0": ("ib", "ib", "vss", "nmos", 10, 1, 2),
    "xmb1": ("pdc", "ib", "vss", "nmos", 5, 1, 1),
    "xmb1c": ("pd", "bn", "pdc", "nmos", 5, 0.3, 1),
    "xmpd": ("pd", "pd", "vdd", "pmos", 4, 0.5, 1),
    "xmb2": ("bp", "ib", "vss", "nmos", 2, 1, 1),
    "xmbp": ("bp", "bp", "vdd", "pmos", 0.4, 1, 1),
    "xmp2": ("bn", "bp", "vdd", "pmos", 0.5, 1, 1),
    "xmbn": ("bn", "bn", "vss", "nmos", 0.6, 3, 1),
    "xmfx": ("vdd", "bn", "fr", "nmos", 0.8, 1.2, 1),
    "xmfy": ("fr", "ib", "vss", "nmos", 2, 1, 1),
    "xcf": ("vdd", "fr", "vdd", "pmos", 10, 5, 2),
    "xata": ("ta", "pd", "vdd", "pmos", 8, 0.5, 1),
    "xatb": ("tb", "pd", "vdd", "pmos", 8, 0.5, 1),
    "xpt": ("tp", "ib", "vss", "nmos", 4.4, 1, 1),
    "xpf": ("vdd", "po", "gp", "nmos", 16, 0.13, 4),
    "xpfs": ("gp", "ib", "vss", "nmos", 5, 1, 1),
}

# Bands bottom to top, each a left and a right column of (item, mirrored, side of the source, ring).
# A normal item has its gates below and drains above, a mirrored one the other way round.
OTA_BANDS = [
    ([("sink_low", False, -1, "sink_low")],
     [("xmb0", False, -1, "bias_n"), ("xmb2", False, -1, "bias_n"), ("xmfy", False, -1, "bias_n"),
      ("xmb1", False, -1, "bias_n")]),
    ([("sink_high", True, 1, "sink_high", 1.38)],  # shifted a finger, so its drains pass those below
     [("pair", True, 1, "pair")]),
    ([("booster_a", False, 1, "booster_a"), ("xata", False, 1, "booster_a"), ("cascode_a", False, -1, "cascode"),
      ("cascode_b", False, -1, "cascode"), ("xatb", False, 1, "booster_b"), ("booster_b", False, 1, "booster_b")],
     [("tail", True, 1, "tail"), ("xmpd", True, 1, "tail"), ("xmp2", True, 1, "tail"), ("xmbp", True, 1, "tail"),
      ("xmb1c", False, -1, "fold_n"), ("xmbn", False, -1, "fold_n"), ("xmfx", False, -1, "fold_n"),
      ("xcf", False, 1, "fold_p")]),
    ([("load_a", True, -1, "load_a"), ("top_a", True, 1, "top_a"), ("top_b", True, 1, "top_b"),
      ("load_b", True, -1, "load_b")],
     [("load_p", True, 1, "load_p"), ("booster_p", True, -1, "booster_p"), ("xpt", True, -1, "booster_p"),
      ("xpf", False, 1, "booster_p"), ("xpfs", False, -1, "booster_p")]),
    ([("mirror", False, 1, "mirror")], []),
]
# Tracks of the channel below each band and above the last. Nets in a tuple share a track at different
# places, and empty tracks keep the fold nodes away from their neighbours.
OTA_TRACKS = [
    ["vss", "ib"],
    ["fa", "", "ib", "bp", "fr", "pdc", "", "fb"],
    ["vss", "", "fa", "", "ib", "fr", "inp", "pd", "inn", ("ga", "tail"), ("gb", "bn"), "bp", "", "fb", "", "pdc"],
    [("da", "pd"), ("ga", "bp"), ("db", "bn"), ("gb", "dp"), ("ta", "po"), ("tb", "tp"), ("mg", "ib"), "out", "vdd",
     "vss"],
    [("da", "dp"), ("db", "ib"), "bp", "gp", "pa", "pb", "vdd", "mg"],
    ["pa", "pb", "vdd"],
]
OTA_TIES = {"sink_low": "vss", "bias_n": "vss", "sink_high": "vss", "pair": "tail", "booster_a": "vdd",
            "booster_b": "vdd", "cascode": "vss", "tail": "vdd", "fold_n": "vss", "fold_p": "vdd", "load_a": "vss", "top_a": "vdd",
            "top_b": "pb", "load_b": "vss", "booster_p": "vss", "load_p": "vdd", "mirror": "vdd"}
# The extractor counts a dummy's whole diffusion net once more when its drain and source are one net, some
# 40 fF on a fold node. Groups whose source is a signal node are drawn without end dummies.
OTA_BARE = {"cascode_a", "cascode_b", "top_a", "top_b"}
OTA_PORTS = ["inp", "inn", "out", "ib", "vdd", "vss"]
OTA_PITCH = 0.6


def fingers(layout, name, group):
    device, l, finger, source, devices, order = group
    ends = name not in OTA_BARE
    count = 2 * len(order) + (2 if ends else 0)
    cell = layout.create_cell(name)
    place(cell, pcell(layout, device, w=f"{round(finger * count, 3)}u", l=f"{l}u", ng=count), 0, 0)
    strips, polys = boxes(cell, "m1"), boxes(cell, "poly")
    middle = grid(finger / 2)
    if ends:
        rails, drains, units = [strips[0], *strips[1::2], strips[-1]], strips[2:-1:2], [polys[:1], polys[-1:]]
        units[1:1] = [polys[1 + 2 * k:3 + 2 * k] for k in range(len(order))]
    else:
        rails, drains, units = strips[0::2], strips[1::2], [polys[2 * k:2 + 2 * k] for k in range(len(order))]

    # sources, the end strips too, on a Metal2 rail at mid-height
    for strip in rails:
        x = strip.center().x
        box(cell, "m1", x - 0.145, middle - 0.145, x + 0.145, middle + 0.145)
        via(cell, "v1", x, middle)
    end = strips[-1].center().x + 0.6
    box(cell, "m2", strips[0].center().x - 0.15, middle - 0.15, end + 0.15, middle + 0.15)

    # gates strapped under each unit, the dummies' tied to the rail
    gates = []
    for poly in units:
        x = grid((poly[0].left + poly[-1].right) / 2)
        box(cell, "poly", min(poly[0].left, x - 0.15), -0.57, max(poly[-1].right, x + 0.15), -0.18)
        via(cell, "cont", x, -0.38, 0.16)
        box(cell, "m1", x - 0.15, -0.90, x + 0.15, -0.24)
        via(cell, "v1", x, -0.705)
        box(cell, "m2", x - 0.15, -0.85, x + 0.15, -0.56)
        gates.append(x)
    if ends:
        for x in (gates[0], gates[-1]):
            box(cell, "m2", x - 0.15, -0.85, x + 0.15, middle + 0.15)
        gates = gates[1:-1]

    # drains
    pins = [(source, end, middle, 0)]
    for letter, gate_x, strip in zip(order, gates, drains):
        _, gate, drain = devices[letter]
        x = strip.center().x
        box(cell, "m1", strip.left, finger, strip.right, finger + 0.62)
        box(cell, "m1", x - 0.145, finger + 0.31, x + 0.145, finger + 0.61)
        via(cell, "v1", x, finger + 0.46)
        box(cell, "m2", x - 0.15, finger + 0.31, x + 0.15, finger + 0.61)
        pins += [(gate, gate_x, -0.705, -1), (drain, x, finger + 0.46, 1)]
    return cell, pins, finger, device


def single(layout, name):
    """Fingers as wide as the schematic's, so the bias mirrors keep their ratios."""
    drain, gate, source, device, w, l, count = OTA_SINGLES[name]
    finger = w / count
    cell, points = switch(layout, name, device, w, l, device_width(w, l, finger) + 0.45, finger=finger)
    pins = [(gate, *points["gate"], -1), (drain, *points["drain"], 1), (source, *points["source"], 0)]
    return cell, pins, points["drain"][1] - 0.46, device


def track(channel, net):
    return next(i for i, lane in enumerate(OTA_TRACKS[channel]) if net in (lane if isinstance(lane, tuple) else [lane]))


def stub(top, stubs, channel, net, x, y, direction):
    """Pins rise into the channel above on Metal2 and fall into the one below on Metal4, so the two never cross."""
    if direction > 0:
        stubs.setdefault((channel, net), []).append((x, y, "m2"))
        return
    box(top, "m2", x - 0.15, y - 0.25, x + 0.15, y + 0.25)
    via(top, "v2", x, y)
    box(top, "m3", x - 0.15, y - 0.25, x + 0.15, y + 0.25)
    via(top, "v3", x, y)
    stubs.setdefault((channel, net), []).append((x, y + 0.15, "m4"))


def ota(layout):
    top = layout.create_cell("ota")
    items = {name: fingers(layout, name, group) for name, group in OTA_GROUPS.items()}
    items.update({name: single(layout, name) for name in OTA_SINGLES})

    # vertical plan: each gap holds its tracks and the guard rings either side of them
    gaps = [max(6.5, OTA_PITCH * len(tracks) + 3.4) for tracks in OTA_TRACKS]
    heights = [max(items[name][2] for name, *_ in left + right) for left, right in OTA_BANDS]
    bottoms = [grid(gaps[0])]
    for k in range(1, len(OTA_BANDS)):
        bottoms.append(grid(bottoms[-1] + heights[k - 1] + gaps[k]))
    tops = [0.0] + [bottom + height for bottom, height in zip(bottoms, heights)]
    rows = [[grid(tops[k] + (gaps[k] - OTA_PITCH * (len(tracks) - 1)) / 2 + OTA_PITCH * i) for i in range(len(tracks))]
            for k, tracks in enumerate(OTA_TRACKS)]

    # placement, left to right in each band
    stubs, rings = {}, {}
    for k, (left, right) in enumerate(OTA_BANDS):
        x, last = 0.0, None
        for name, mirrored, side, key, *shift in left + right:
            x = grid(x + (shift[0] if shift else 0.0) + (4.4 if last and key != last else 0.0))
            last = key
            cell, pins, height, device = items[name]
            origin = grid(bottoms[k] + height if mirrored else bottoms[k])
            place(top, cell, x, origin, mirrored)
            sign = -1 if mirrored else 1
            for net, px, py, direction in pins:
                direction = side if direction == 0 else direction * sign
                stub(top, stubs, k if direction < 0 else k + 1, net, x + px, origin + sign * py, direction)
            right_edge = x + cell.dbbox().right
            low = bottoms[k] - (1.0 if mirrored else 1.5)
            high = bottoms[k] + heights[k] + (1.5 if mirrored else 1.0)
            bounds = rings.setdefault(key, [x - 1.0, low, right_edge + 0.6, high, device])
            rings[key] = [min(bounds[0], x - 1.0), min(bounds[1], low), max(bounds[2], right_edge + 0.6),
                          max(bounds[3], high), device]
            x = right_edge + 1.6
    start = max(bounds[2] for bounds in rings.values())

    # guard rings, each tied to its net in the channel beside
    for key, (x1, y1, x2, y2, device) in rings.items():
        ring(layout, top, "ptap1" if device == "nmos" else "ntap1", x1, y1, x2, y2)
        if device == "pmos":
            box(top, "nwell", x1 - 1.24, y1 - 1.24, x2 + 1.24, y2 + 1.24)
        k = next(k for k, bottom in enumerate(bottoms) if y1 < bottom < y2)
        net, y = OTA_TIES[key], grid((y1 + y2) / 2)
        direction = 1 if any(net in (lane if isinstance(lane, tuple) else [lane]) for lane in OTA_TRACKS[k + 1]) else -1
        via(top, "v1", x1 - 0.5, y)
        box(top, "m2", x1 - 0.65, y - 0.15, x1 - 0.35, y + 0.15)
        stub(top, stubs, k + 1 if direction > 0 else k, net, x1 - 0.5, y, direction)

    # stubs of two nets must not meet in a channel
    runs = [(c, x, min(y, rows[c][track(c, net)]), max(y, rows[c][track(c, net)]), net, layer)
            for (c, net), points in stubs.items() for x, y, layer in points]
    for i, (c, x, y1, y2, net, layer) in enumerate(runs):
        for c_, x_, y1_, y2_, net_, layer_ in runs[i + 1:]:
            if (c, layer) == (c_, layer_) and net != net_ and abs(x - x_) < 0.51 and y1 < y2_ + 0.5 and y1_ < y2 + 0.5:
                raise ValueError(f"{net} meets {net_} at x = {x:.2f} in channel {c}")

    # tracks, joined across channels by Metal4 risers clear of the falling stubs
    spans = {key: [min(x for x, _, _ in points), max(x for x, _, _ in points)] for key, points in stubs.items()}
    used = [(x, y1, y2) for c, x, y1, y2, net, layer in runs if layer == "m4"]
    for net in sorted({net for _, net in stubs}):
        channels = sorted(c for c, n in stubs if n == net)
        for lower, upper in zip(channels, channels[1:]):
            a, b = spans[(lower, net)], spans[(upper, net)]
            y1, y2 = rows[lower][track(lower, net)], rows[upper][track(upper, net)]
            x = clear((max(a[0], b[0]) + min(a[1], b[1])) / 2,
                      [x for x, u1, u2 in used if u1 < y2 + 0.5 and y1 < u2 + 0.5], (-1.0, start))
            used.append((x, y1, y2))
            for key in ((lower, net), (upper, net)):
                spans[key] = [min(spans[key][0], x), max(spans[key][1], x)]
            box(top, "m4", x - 0.1, y1 - 0.15, x + 0.1, y2 + 0.15)
            via(top, "v3", x, y1)
            via(top, "v3", x, y2)
    for (channel, net), points in stubs.items():
        y = rows[channel][track(channel, net)]
        trunk(top, y, points, 0.15)
        box(top, "m3", spans[(channel, net)][0] - 0.3, y - 0.15, spans[(channel, net)][1] + 0.3, y + 0.15)
    for channel, lanes in enumerate(OTA_TRACKS):
        for lane in [lane for lane in lanes if isinstance(lane, tuple)]:
            ranges = sorted(spans[(channel, net)] for net in lane if (channel, net) in spans)
            if any(a[1] + 1.0 > b[0] for a, b in zip(ranges, ranges[1:])):
                raise ValueError(f"{lane} overlap in channel {channel}")

    # ports on their lowest track
    for net in OTA_PORTS:
        channel = min(c for c, n in stubs if n == net)
        label(top, "m3", net, spans[(channel, net)][0], rows[channel][track(channel, net)])
    return top


CELLS = {"integrator_network": integrator_network, "ota": ota}


def picture(path):
    import klayout.lay as lay

    # the OTA to the left of the network, bottoms aligned
    layout = db.Layout()
    layout.dbu = 0.001
    both = layout.create_cell("integrator_core")
    x = 0.0
    for name in ("ota", "integrator_network"):
        source = db.Layout()
        source.read(f"build/layout/{name}.gds")
        cell = layout.create_cell(name)
        cell.copy_tree(source.top_cell())
        bounds = cell.dbbox()
        place(both, cell, x - bounds.left, -bounds.bottom)
        x += bounds.width() + 5.0
    both.write("build/layout/integrator_core.gds")

    view = lay.LayoutView()
    view.load_layout("build/layout/integrator_core.gds", True)
    view.load_layer_props(os.path.join(KIT, "tech/sg13g2.lyp"))
    view.set_config("background-color", "#ffffff")
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    view.save_image(path, 1400, round(1400 * box.height() / box.width()))


def main():
    if sys.argv[1:2] == ["--png"]:
        picture(sys.argv[2])
        return
    os.makedirs("build/layout", exist_ok=True)
    for name, draw in CELLS.items():
        layout = db.Layout()
        layout.dbu = 0.001
        top = draw(layout)
        top.write(f"build/layout/{name}.gds")
        print(f"build/layout/{name}.gds {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")


if __name__ == "__main__":
    main()
