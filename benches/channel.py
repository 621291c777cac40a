#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kahcds import bench, measure  # noqa: E402
from kahcds.aim import COARSE, Aim, fine_count, in_window  # noqa: E402

# name: (target code, reset level misplacement in V)
CASES = {
    "channel": {"boundary_above": (1024 + 6, 0.0)},
    "channel_tt": {
        "boundary_above": (1024 + 5, 0.0),
        "boundary_below": (1024 - 5, 0.0),
        "low_high_reset": (12, 0.030),
        "low_low_reset": (12, -0.030),
        "top_high_reset": (2030, 0.030),
        "top_low_reset": (2030, -0.030),
    },
}
AIM_CODE = 1024 + 6


def convert(corner, vvp, vfd, folder, trim, aim, cases, tag):
    """One conversion for each case, name to (code, delta); returns figures, code, charge and vz
    by case."""
    times = bench.conversion_times()
    plan = {case: (aim.charge(code), aim.vz(delta)) for case, (code, delta) in cases.items()}
    decks = {f"{case}{tag}": bench.conversion_deck(corner, vvp, vfd, vz, charge, trim, times["end"],
                                                   f"kahcds conversion {case}")
             for case, (charge, vz) in plan.items()}
    results = bench.run_parallel(decks, folder, ("col_reset", "col_signal", "supply_charge"))
    return {case: (results[f"{case}{tag}"], bench.code_of(results[f"{case}{tag}"], corner.vdd), *plan[case])
            for case in cases}


def main(name):
    corner = bench.Corner(merge_fingers=True)
    folder = corner.folder / "work"
    vvp = bench.build_sequencer(folder)

    vfd, pixel_swing_per_coulomb = bench.pixel_levels(corner, folder)
    trim, step, _, _ = bench.trim_search(corner, folder)
    print(f"trim = {trim}")
    print(f"reference_step_mv = {step * 1e3:.4f}")
    print(f"note: diffusion reset to {vfd:.4f} V for a column reset level of {bench.COLUMN_RESET_V} V")

    # AIM
    # A first conversion gives the channel's offset and the column's swing with the input
    # capacitors on it; the cases are aimed with both, and a boundary case that misses its
    # window is aimed once more.
    aim = Aim(bench.COLUMN_RESET_V, pixel_swing_per_coulomb)
    first = convert(corner, vvp, vfd, folder, trim, aim, {"aim": (AIM_CODE, 0.0)}, "")["aim"]
    figures, code, charge, _ = first
    aim.learn(charge, figures, code)
    print(f"note: aim conversion read {code} ({code // COARSE} coarse, {fine_count(code)} fine), channel offset "
          f"{aim.offset:+.2f} LSB against the settled swing")

    results = {}
    if name == "channel" and in_window("boundary_above", code):
        results["boundary_above"] = first
    pending = {case: CASES[name][case] for case in CASES[name] if case not in results}
    for attempt in range(2):
        if not pending:
            break
        results.update(convert(corner, vvp, vfd, folder, trim, aim, pending, f"_{attempt}"))
        missed = [case for case in pending if not in_window(case, results[case][1])]
        if missed:
            figures, code, charge, _ = results[missed[0]]
            aim.learn(charge, figures, code)
        pending = {case: CASES[name][case] for case in missed}
    if pending:
        sys.exit(f"channel bench: {', '.join(pending)} missed its window after two aims")

    # CODES
    errors = {}
    for case, (figures, code, charge, vz) in results.items():
        swing = figures["col_reset"] - figures["col_signal"]
        errors[case] = measure.code_error_lsb(code, swing)
        misplaced = figures["col_reset"] - vz - 0.5
        print(f"code_{case} = {code}")
        print(f"fine_{case} = {fine_count(code)}")
        print(f"note: {case} reset level {misplaced * 1e3:+.1f} mV from vz + 0.5 V, swing {swing * 1e3:.3f} mV, "
              f"code {code} ({code // COARSE} coarse, {fine_count(code)} fine), error {errors[case]:+.2f} LSB")
    print(f"code_error_lsb = {abs(measure.worst(errors.values())):.3f}")

    if name == "channel":
        figures = results["boundary_above"][0]
        times = bench.conversion_times()
        window = times["window"][1] - times["window"][0]
        power = (-figures["supply_charge"] * corner.vdd - figures["pixel_charge"] * corner.vpix) / (window * 1e-9)
        print(f"power_uw = {power * 1e6:.2f}")


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in CASES:
        sys.exit(f"usage: {sys.argv[0]} {'|'.join(CASES)}")
    main(sys.argv[1])
