#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kahcds import bench, blocks  # noqa: E402
from model import calibration, linearity, noise, parameters  # noqa: E402


def main():
    # fingers merged as in the channel bench, whose block set this is; not where mismatch is drawn
    corner = bench.Corner(merge_fingers=True)
    seed = blocks.seed()
    values, notes = blocks.parameters(corner, seed)
    path = corner.folder / blocks.PARAMETER_FILE
    blocks.write_parameters(values, path)
    params = parameters.load(path)

    # CALIBRATION AND LINEARITY
    rng = np.random.default_rng(seed)
    trim, d_off = calibration.calibrate(params, rng)
    static = linearity.linearity(params, trim, d_off)
    print(f"trim = {trim}")
    print(f"d_off = {d_off}")
    print(f"dnl_lsb = {static.worst_dnl:.4f}")
    print(f"inl_lsb = {static.worst_inl:.4f}")
    print(f"missing_codes = {len(static.missing)}")
    print(f"span_error_pct = {abs(calibration.span_error_pct(params, trim)):.4f}")

    # NOISE AGAINST CYCLES PER HALF
    for cycles, _, electrons in noise.noise_table(params, trim, rng=rng):
        print(f"noise_e_{cycles} = {electrons:.3f}")

    for line in blocks.describe(values) + notes:
        print(f"note: {line}")
    print(f"note: best trim on the model {calibration.best_trim(params)}, span error there "
          f"{calibration.span_error_pct(params, calibration.best_trim(params)):+.4f} %")


if __name__ == "__main__":
    main()
