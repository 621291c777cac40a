import argparse
import time

import numpy as np

from . import calibration, linearity, noise, parameters

parser = argparse.ArgumentParser(prog="python3 -m model")
parser.add_argument("params", help="parameter file (JSON)")
parser.add_argument("--calibrations", type=int, default=100, help="noisy start-ups for the span spread")
args = parser.parse_args()

params = parameters.load(args.params)
start = time.perf_counter()

# calibration at the file's seed
trim, d_off = calibration.calibrate(params, np.random.default_rng(params.seed))
print(f"trim = {trim}")
print(f"d_off = {d_off}")
print(f"best_trim = {calibration.best_trim(params)}")
print(f"span_error_pct = {calibration.span_error_pct(params, trim):.4f}")

# spread over start-ups
errors = np.array([calibration.span_error_pct(params, calibration.search_trim(params, np.random.default_rng(seed)))
                   for seed in range(params.seed, params.seed + args.calibrations)])
print(f"span_error_worst_pct = {np.max(np.abs(errors)):.4f}")
print(f"span_error_beyond_039_pct = {100 * np.mean(np.abs(errors) > 0.39):.1f}")

# static linearity
result = linearity.linearity(params, trim, d_off)
print(f"dnl_lsb = {result.worst_dnl:.3f}")
print(f"inl_lsb = {result.worst_inl:.3f}")
print(f"missing_codes = {len(result.missing)}")

# noise against cycles per half
for cycles, microvolts, electrons in noise.noise_table(params, trim, rng=np.random.default_rng(params.seed)):
    print(f"noise_{cycles}_uv = {microvolts:.1f}")
    print(f"noise_{cycles}_electrons = {electrons:.2f}")

print(f"run_s = {time.perf_counter() - start:.2f}")
