#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kahcds import bench, blocks, measure  # noqa: E402
from model import calibration, parameters  # noqa: E402
from model.channel import CAL_CX_STEPS, Channel, trim_slope  # noqa: E402

UNTRIMMED = 64
# noise seeds of the start-up calibration on the model: seed, seed + 1, ...
CALIBRATION_SEEDS = 8


def worst(errors):
    """The error of largest size, with its sign."""
    return max(errors, key=abs)


def main():
    # fingers merged as in the model and channel benches, whose block set this is
    corner = bench.Corner(merge_fingers=True)
    folder = corner.folder / "work"
    seed = blocks.seed()

    # TRIMS FROM THE CALIBRATION ON THE MODEL, ONE FOR EACH NOISE SEED
    # The first seed's trim is the one that the channel benches take.
    values, notes = blocks.parameters(corner, seed)
    path = corner.folder / blocks.PARAMETER_FILE
    blocks.write_parameters(values, path)
    params = parameters.load(path)
    trims = [calibration.search_trim(params, np.random.default_rng(seed + k)) for k in range(CALIBRATION_SEEDS)]
    # the calibration's A trips this many decisions into its ramp, without noise
    window = int(round(float(Channel(params, trims[0]).calibration_count(False, 1)[0])))

    # STEPS AND SLOPES ON TRANSISTORS
    # The calibration's step is the block set's (Cf unflipped, from the auto-zero level, as CAL_REF
    # takes it CAL_CX_STEPS + 1 Cx steps lower); ALIGN's are taken with Cf flipped over its levels.
    codes = sorted(set(trims) | {UNTRIMMED})
    align_names = [name for name, _ in bench.ALIGN_STEPS]
    decks = {"align_steps": bench.align_step_deck(corner),
             "ramp_trimmed": bench.ramp_slope_deck(corner, codes, window)}
    expect = {"align_steps": tuple(f"{name}{suffix}" for name in align_names for suffix in ("_v", "_level_v")),
              "ramp_trimmed": tuple(f"{kind}_{code}" for code in codes for kind in ("slope", "window_slope"))}
    results = bench.run_parallel(decks, folder, expect)
    align, ramp = results["align_steps"], results["ramp_trimmed"]

    calibration_step = params.reference_step_v
    conversion_steps = [align[f"{name}_v"] for name in align_names]

    def conversion_error(slope):
        return worst([measure.span_error_pct(slope, step) for step in conversion_steps])

    # nearest code for the conversion, by the trim law from the block set's bit weights
    nearest = min(range(calibration.TRIM_MAX + 1),
                  key=lambda code: abs(conversion_error(trim_slope(params, code))))

    print(f"trim = {trims[0]}")
    print(f"trim_min = {min(trims)}")
    print(f"trim_max = {max(trims)}")
    print(f"nearest_trim = {nearest}")
    print(f"trim_off_codes = {max(abs(trim - nearest) for trim in trims)}")
    print(f"reference_step_mv = {calibration_step * 1e3:.4f}")
    for name in align_names:
        print(f"step_{name}_mv = {align[f'{name}_v'] * 1e3:.4f}")
        print(f"level_{name}_v = {align[f'{name}_level_v']:.4f}")
    print(f"error_pct = {max(abs(conversion_error(ramp[f'slope_{trim}'])) for trim in trims):.4f}")
    print(f"calibration_error_pct = "
          f"{max(abs(measure.span_error_pct(ramp[f'slope_{trim}'], calibration_step)) for trim in trims):.4f}")
    print(f"raw_error_pct = {abs(conversion_error(ramp[f'slope_{UNTRIMMED}'])):.4f}")
    # B - A counts the ramp from A's trip, the conversion from its first decisions
    print(f"window_pct = {100 * (ramp[f'window_slope_{trims[0]}'] / ramp[f'slope_{trims[0]}'] - 1):+.4f}")
    print(f"note: trims over seeds {seed} to {seed + CALIBRATION_SEEDS - 1}: {', '.join(map(str, trims))}")
    for trim in sorted(set(trims)):
        slope = ramp[f"slope_{trim}"]
        print(f"note: trim {trim}: span {128 * slope * 1e3:.4f} mV, {conversion_error(slope):+.4f} % against "
              f"ALIGN's steps, {measure.span_error_pct(slope, calibration_step):+.4f} % against the calibration's")
    print(f"note: the calibration's A trips at decision {window} ({CAL_CX_STEPS + 1} Cx steps below auto-zero); "
          f"window_pct is the ramp's slope over decisions {window} to {window + 128} against 1 to 129")
    print(f"note: model span error at the trim {calibration.span_error_pct(params, trims[0]):+.4f} %, "
          f"best trim on the model {calibration.best_trim(params)}")
    for line in notes:
        print(f"note: {line}")


if __name__ == "__main__":
    main()
