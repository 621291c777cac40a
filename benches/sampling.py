#!/usr/bin/env python3
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kahcds import bench, spice  # noqa: E402

VZ = bench.COLUMN_RESET_V - 0.5
# column levels, 0.45 V and 0.30 V above vz
LEVELS = {"high": 0.80, "low": 0.65}
FIRST_CYCLE_NS = 120.0
CYCLE_NS = 40.0
CYCLES = 10
# transfers after cycle MEASURED_FROM follow a kick of their own capacitor on a settled pattern
MEASURED_FROM = 4
SETTLE_NS = 250.0
# reference steps in cycles 2 to 10; three in four keep u inside its range at both levels
DECISIONS = (1, 1, 0, 1, 1, 1, 0, 1, 1)
FOLLOWER_WIDTHS = ("20u", "5u", "1u")
WORKERS = 2


def cycle_start(cycle):
    return FIRST_CYCLE_NS + CYCLE_NS * (cycle - 1)


def schedule_edges():
    """Logic edges (ns) of the integration cycles, as rtl/sequencer.sv decodes them."""
    levels = {"lsa": [], "lsb": [], "lta": [], "ltb": [], "lrt": [], "lrp": []}
    state = {"lsa": 1, "lsb": 1}
    for cycle in range(2, CYCLES + 1):
        start = cycle_start(cycle)
        wanted = {"lsa": cycle % 2 == 1, "lsb": cycle % 2 == 0}
        for name, level in wanted.items():
            if level != state[name]:
                levels[name].append(start)
                state[name] = level
        phi2 = [start + 2 * bench.CLOCK_NS, start + CYCLE_NS]
        if cycle % 2 == 0:
            levels["lta"] += phi2
        else:
            levels["ltb"] += phi2
        levels["lrt"] += phi2
        if DECISIONS[cycle - 2]:
            levels["lrp"] += phi2
    end = cycle_start(CYCLES + 1)
    for name in ("lsa", "lsb"):
        if state[name]:
            levels[name].append(end)
    return levels


def deck(corner, column, title):
    """The integrator through its drivers on a column; column holds the pixel or the stiff source."""
    levels = {name: 0 for name in bench.LOGIC_INPUTS.split()}
    levels.update(lsa=1, lsb=1, lyu=1, lcr=1, lc0=1, laz=1, lrr=1, lt6=1)
    edges = {"lcr": [40], "lc0o": [40], "lyu": [80], "laz": [90], **schedule_edges()}
    lines = [corner.preamble(title),
             f".include {spice.ROOT / 'benches' / 'pixel.sp'}",
             "vsup vdd 0 {vdd}", "vpixsrc vpix 0 {vpix}"]
    lines += bench.reference_lines((("vz", VZ),))
    lines += ["iiref vdd iref 5u", "riref vdd iref 20meg"]
    for name in bench.LOGIC_INPUTS.split():
        lines.append(bench.logic_pwl(name, edges.get(name, []), levels[name]))
    lines += column
    lines += bench.DRIVEN_BLOCKS
    end = cycle_start(CYCLES + 1)
    lines += [
        ".control",
        "set num_threads=1",
        "save out col",
        f"tran 0.5n {end + SETTLE_NS}n",
        "wrdata sampling.txt v(out) v(col)",
        f"meas tran u_from find v(out) at={cycle_start(MEASURED_FROM + 1) - 1}n",
        f"meas tran u_to find v(out) at={end - 1}n",
        f"meas tran col_level find v(col) at={end + SETTLE_NS - 1}n",
        "let u_change = u_to - u_from",
        "echo u_change = $&u_change",
        "echo col_level = $&col_level",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def pixel_column(vfd, width):
    return [bench.logic_pwl("px_rst", [40], 1), "vpx_tx px_tx 0 0", f"vvfd vfd 0 {vfd:.6f}",
            f"xpix col px_rst px_tx vpix vfd 0 pixel follower_width={width}",
            "xcol col vbn vbc 0 colsrc"]


def stiff_column(level):
    return [f"vcol col_src 0 {level:.6f}", "rcol col_src col 50"]


def calibration_deck(corner, width):
    """The pixel on the column source alone: column level for two diffusion levels."""
    lines = [corner.preamble("kahcds sampling pixel levels"),
             f".include {spice.ROOT / 'benches' / 'pixel.sp'}",
             "vsup vdd 0 {vdd}", "vpixsrc vpix 0 {vpix}",
             "iiref vdd iref 5u", "riref vdd iref 20meg",
             bench.logic_pwl("px_rst", [40], 1), "vpx_tx px_tx 0 0", "vvfd vfd 0 1.7",
             f"xpix col px_rst px_tx vpix vfd 0 pixel follower_width={width}",
             "xbias iref ib_ota ib_cmp ib_ramp vbn vbc vdd 0 bias",
             "xcol col vbn vbc 0 colsrc",
             "xlo ib_ota ib_ota 0 0 sg13_lv_nmos w=2u l=1u",
             "xlc ib_cmp ib_cmp 0 0 sg13_lv_nmos w=2u l=1u",
             "xlr ib_ramp ib_ramp 0 0 sg13_lv_nmos w=2u l=1u",
             ".control", "set num_threads=1", "save col",
             "tran 0.5n 600n", "meas tran col_a find v(col) at=599n", "echo col_a = $&col_a",
             "alter vvfd dc=1.9", "tran 0.5n 600n", "meas tran col_b find v(col) at=599n",
             "echo col_b = $&col_b",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_all(decks, folder, expect):
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {name: pool.submit(spice.run, text, folder / name, name, expect)
                   for name, text in decks.items()}
        return {name: future.result() for name, future in futures.items()}


def slope(results, names):
    high, low = (results[name] for name in names)
    return (high["u_change"] - low["u_change"]) / (high["col_level"] - low["col_level"])


def main():
    corner = bench.Corner()
    folder = corner.folder / "work"
    widths = FOLLOWER_WIDTHS if corner.name == "tt" else FOLLOWER_WIDTHS[:1]

    # DIFFUSION LEVELS
    calibrations = run_all({f"levels_{width}": calibration_deck(corner, width) for width in widths},
                           folder, ("col_a", "col_b"))
    decks = {f"stiff_{name}": deck(corner, stiff_column(level), f"kahcds sampling stiff {name}")
             for name, level in LEVELS.items()}
    for width in widths:
        found = calibrations[f"levels_{width}"]
        gain = (found["col_b"] - found["col_a"]) / 0.2
        if gain <= 0.3:
            raise spice.SimulationError(f"source follower gain {gain:.3f} is implausible")
        for name, level in LEVELS.items():
            vfd = 1.7 + (level - found["col_a"]) / gain
            decks[f"pixel_{width}_{name}"] = deck(corner, pixel_column(vfd, width),
                                                  f"kahcds sampling pixel {width} {name}")

    # GAIN AGAINST THE STIFF COLUMN
    results = run_all(decks, folder, ("u_change", "col_level"))
    reference = slope(results, ("stiff_high", "stiff_low"))
    print(f"note: stiff column, u moves {reference:.4f} V per V of column over "
          f"{CYCLES - MEASURED_FROM} transfers")
    for width in widths:
        error = 100 * (1 - slope(results, (f"pixel_{width}_high", f"pixel_{width}_low")) / reference)
        for name in LEVELS:
            pixel = results[f"pixel_{width}_{name}"]
            print(f"note: follower {width}, column {pixel['col_level']:.4f} V, "
                  f"u moves {pixel['u_change'] * 1e3:.3f} mV")
        label = "gain_error_pct" if width == FOLLOWER_WIDTHS[0] else f"gain_error_{width[:-1]}um_pct"
        print(f"{label} = {error:.4f}")


if __name__ == "__main__":
    main()
