#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kahcds import bench, measure, spice  # noqa: E402

UNTRIMMED = 64


def main():
    corner = bench.Corner()
    folder = corner.folder / "work"
    trim, step, _, _ = bench.trim_search(corner, folder)
    codes = (trim, UNTRIMMED) if trim != UNTRIMMED else (trim,)
    expect = tuple(f"slope_{code}" for code in codes)
    slopes = spice.run(bench.ramp_slope_deck(corner, codes), folder / "ramp_trimmed", "ramp_trimmed", expect)
    print(f"trim = {trim}")
    print(f"reference_step_mv = {step * 1e3:.4f}")
    print(f"error_pct = {abs(measure.span_error_pct(slopes[f'slope_{trim}'], step)):.4f}")
    print(f"raw_error_pct = {abs(measure.span_error_pct(slopes[f'slope_{UNTRIMMED}'], step)):.4f}")


if __name__ == "__main__":
    main()
