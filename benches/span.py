#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kahcds import bench, blocks, measure, spice  # noqa: E402
from model import calibration, parameters  # noqa: E402

UNTRIMMED = 64


def main():
    # fingers merged as in the model and channel benches, whose block set this is
    corner = bench.Corner(merge_fingers=True)
    folder = corner.folder / "work"
    seed = blocks.seed()

    # TRIM FROM THE CALIBRATION ON THE MODEL
    values, notes = blocks.parameters(corner, seed)
    path = corner.folder / blocks.PARAMETER_FILE
    blocks.write_parameters(values, path)
    params = parameters.load(path)
    trim, _ = calibration.calibrate(params, np.random.default_rng(seed))

    # SPAN ON TRANSISTORS
    step = params.reference_step_v
    codes = (trim, UNTRIMMED) if trim != UNTRIMMED else (trim,)
    expect = tuple(f"slope_{code}" for code in codes)
    slopes = spice.run(bench.ramp_slope_deck(corner, codes), folder / "ramp_trimmed", "ramp_trimmed", expect)
    print(f"trim = {trim}")
    print(f"reference_step_mv = {step * 1e3:.4f}")
    print(f"error_pct = {abs(measure.span_error_pct(slopes[f'slope_{trim}'], step)):.4f}")
    print(f"raw_error_pct = {abs(measure.span_error_pct(slopes[f'slope_{UNTRIMMED}'], step)):.4f}")
    print(f"note: model span error at the trim {calibration.span_error_pct(params, trim):+.4f} %, "
          f"best trim on the model {calibration.best_trim(params)}")
    for line in notes:
        print(f"note: {line}")


if __name__ == "__main__":
    main()
