#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kahcds import measure  # noqa: E402


def load(name):
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / name
    if not path.is_file():
        raise SystemExit(f"{path} was not written by the deck")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 2:
        raise SystemExit(f"{path} holds no waveform")
    return data


def settling(name, start_ns, end_ns, before_ns, fraction):
    """Settling of a step that starts at start_ns, to a fraction of its size."""
    data = load(name)
    time, keep = np.unique(data[:, 0], return_index=True)
    value = data[keep, 1]
    start, end = float(start_ns) * 1e-9, float(end_ns) * 1e-9
    step = np.interp(end, time, value) - np.interp(float(before_ns) * 1e-9, time, value)
    settle = measure.settling_time(time, value, start, end, abs(step) * float(fraction))
    print(f"settle_ns = {settle * 1e9:.3f}")


def loop(name):
    """Phase margin from a loop gain written as frequency, real, imaginary."""
    data = load(name)
    margin, unity = measure.phase_margin(data[:, 0], data[:, 1] + 1j * data[:, 2])
    print(f"pm_deg = {margin:.2f}")
    print(f"ugf_mhz = {unity / 1e6:.2f}")


def loops(pattern, hold_pattern=None):
    """Least phase margin over the loop gains that Tian's two injections wrote, one file each,
    as frequency with tv, then frequency with ti, each as real and imaginary parts. A second
    pattern names the hold loop's files, whose figures take the prefix hold_."""
    least_margin(pattern, "")
    if hold_pattern is not None:
        least_margin(hold_pattern, "hold_")


def least_margin(pattern, prefix):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    names = sorted(path.name for path in folder.glob(pattern))
    if not names:
        raise SystemExit(f"no file in {folder} matches {pattern}")
    margins = {}
    for name in names:
        data = load(name)
        if data.shape[1] != 6 or not np.allclose(data[:, 0], data[:, 3]):
            raise SystemExit(f"{name} does not hold tv and ti over one sweep")
        gain = measure.tian_loop_gain(data[:, 1] + 1j * data[:, 2], data[:, 4] + 1j * data[:, 5])
        margins[Path(name).stem] = measure.phase_margin(data[:, 0], gain)
        print(f"pm_{Path(name).stem} = {margins[Path(name).stem][0]:.2f}")
    least = min(margins, key=lambda case: margins[case][0])
    print(f"note: least margin in {least}")
    print(f"{prefix}pm_deg = {margins[least][0]:.2f}")
    print(f"{prefix}ugf_mhz = {margins[least][1] / 1e6:.2f}")


if __name__ == "__main__":
    commands = {"settling": settling, "loop": loop, "loops": loops}
    if len(sys.argv) < 3 or sys.argv[1] not in commands:
        sys.exit(f"usage: {sys.argv[0]} settling FILE START END BEFORE FRACTION | loop FILE | loops PATTERN [HOLD_PATTERN]")
    commands[sys.argv[1]](*sys.argv[2:])
