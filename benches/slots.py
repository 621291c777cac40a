#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kahcds import bench, measure, schedule, spice  # noqa: E402

# a quarter of an LSB in the code, at the integrator output and at the column
SETTLED_AT_OUT = 0.25 * 0.125 / 128
SETTLED_AT_COLUMN = 0.25 * 0.5 / 2048
SWING = 0.45


def main():
    values = schedule.read_package()
    print(f"conversion_ns = {values['TOTAL_LEN'] * values['CLK_PERIOD_NS']}")

    corner = bench.Corner()
    folder = corner.folder / "work"
    # column gain near 0.84 V/V on 1.6 fF
    charge = SWING / 0.84 * 1.6e-15
    deck = bench.timing_deck(corner, charge, 1.75)
    figures = spice.run(deck, folder / "timing", "timing", ("reference_step_v", "cx_step_v"))
    data = np.loadtxt(folder / "timing" / "timing.txt")
    time, keep = np.unique(data[:, 0] * 1e9, return_index=True)
    out, col = data[keep, 1], data[keep, 3]
    signals = {"out": out, "col": col}

    # settled against the value at the end of each window's hold, just before its switches change
    needed = {}
    available = {}
    for name, (signal, start, length, end) in bench.held_windows().items():
        tolerance = SETTLED_AT_COLUMN if signal == "col" else SETTLED_AT_OUT
        needed[name] = measure.settling_time(time, signals[signal], start, end - 0.5, tolerance)
        available[name] = float(length)
        print(f"note: {name} settles in {needed[name]:.2f} ns of {length} ns")

    # RAMP must read the largest residue, one reference step and the Cx step, plus one count
    count_ns = values["CLK_PERIOD_NS"]
    counts = 128 + figures["cx_step_v"] / (figures["reference_step_v"] / 128) + 1
    needed["ramp"] = counts * count_ns
    available["ramp"] = values["RAMP_LEN"] * count_ns
    print(f"note: ramp needs {counts:.1f} counts of {values['RAMP_LEN']}")
    print(f"margin_ns = {measure.slot_margin(available, needed):.3f}")


if __name__ == "__main__":
    main()
