#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kahcds import bench, blocks, measure  # noqa: E402
from kahcds.aim import COARSE, Aim, fine_count, in_window  # noqa: E402
from model import calibration, parameters  # noqa: E402
from model.channel import Channel  # noqa: E402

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
# model swings tried for each case, points per LSB up to the span
SWING_POINTS = 16
SWING_SPAN_V = 0.6


def model_code(model, v_reset, v_signal, vz):
    _, code = model.convert(np.array([v_reset]), np.array([v_signal]), vz)
    return int(code[0])


def model_swing(aim, model, code, delta):
    """Settled column swing at the middle of the code's bin on the model, and the case's vz."""
    vz = aim.vz(delta)
    swings = np.arange(1, int(SWING_SPAN_V * measure.CODES_PER_VOLT * SWING_POINTS)) / (
        measure.CODES_PER_VOLT * SWING_POINTS)
    _, codes = model.convert(np.full(swings.size, aim.column_reset), aim.column_reset - swings, vz)
    inside = swings[codes == code]
    if inside.size == 0:
        raise measure.MeasurementError(f"the model reads no swing as code {code}")
    return float(inside.mean()), vz


def aim_with_model(corner, vfd, folder, aim, model, cases):
    """Charge and vz of each case, name to (code, delta), from the model's swing. The pixel then
    runs alone at each case's charge, since the 0.5 fC probe of its levels reads the swing per
    coulomb about 2 % high at tt, and the charge is scaled to the swing wanted."""
    swings = {case: model_swing(aim, model, code, delta) for case, (code, delta) in cases.items()}
    charges = {case: swing / aim.swing_per_coulomb for case, (swing, _) in swings.items()}
    decks = {f"pixel_{case}": bench.pixel_deck(corner, vfd, charge, f"kahcds pixel {case}")
             for case, charge in charges.items()}
    levels = bench.run_parallel(decks, folder, ("col_reset", "col_signal"))
    plan = {}
    for case, (swing, vz) in swings.items():
        found = levels[f"pixel_{case}"]["col_reset"] - levels[f"pixel_{case}"]["col_signal"]
        if found <= 0:
            raise measure.MeasurementError(f"the pixel swung {found:g} V for {charges[case]:g} C")
        plan[case] = (charges[case] * swing / found, vz)
    return plan


def convert(corner, vvp, vfd, folder, trim, d_off, plan, tag):
    """One conversion for each case, name to (charge, vz); returns figures, code, charge and vz by case."""
    times = bench.conversion_times()
    decks = {f"{case}{tag}": bench.conversion_deck(corner, vvp, vfd, vz, charge, trim, times["end"],
                                                   f"kahcds conversion {case}", d_off=d_off)
             for case, (charge, vz) in plan.items()}
    results = bench.run_parallel(decks, folder, ("col_reset", "col_signal", "supply_charge"))
    return {case: (results[f"{case}{tag}"], bench.code_of(results[f"{case}{tag}"], corner.vdd), *plan[case])
            for case in plan}


def main(name):
    corner = bench.Corner(merge_fingers=True)
    folder = corner.folder / "work"
    vvp = bench.build_sequencer(folder)
    vfd, pixel_swing_per_coulomb = bench.pixel_levels(corner, folder)

    # MODEL AT THIS CORNER
    # The block set is the one the model and span benches take at this corner (run by the first
    # of them), and the sequencer's calibration on the model gives the trim and D_off that the
    # conversions load.
    seed = blocks.seed()
    values, notes = blocks.parameters(corner, seed)
    path = corner.folder / blocks.PARAMETER_FILE
    blocks.write_parameters(values, path)
    params = parameters.load(path)
    trim, d_off = calibration.calibrate(params, np.random.default_rng(seed))
    model = Channel(params, trim, d_off)
    print(f"trim = {trim}")
    print(f"d_off = {d_off}")
    print(f"reference_step_mv = {params.reference_step_v * 1e3:.4f}")
    print(f"note: diffusion reset to {vfd:.4f} V for a column reset level of {bench.COLUMN_RESET_V} V")
    for line in notes:
        print(f"note: {line}")

    # AIM
    # The model aims every case. A boundary case that misses its window is aimed again from
    # its own conversion, which gives the channel's offset and the column's swing.
    # Targets are raw codes, whose fine count places a case against a coarse boundary, and the
    # output code is the raw code less D_off.
    targets = {case: (code - d_off, delta) for case, (code, delta) in CASES[name].items()}
    aim = Aim(bench.COLUMN_RESET_V, pixel_swing_per_coulomb)
    plan = aim_with_model(corner, vfd, folder, aim, model, targets)
    results = {}
    for attempt in range(2):
        results.update(convert(corner, vvp, vfd, folder, trim, d_off, plan, f"_{attempt}"))
        missed = [case for case in plan if not in_window(case, results[case][1] + d_off)]
        if not missed:
            break
        figures, code, charge, _ = results[missed[0]]
        aim.learn(charge, figures, code)
        print(f"note: {missed[0]} read raw code {code + d_off} ({fine_count(code + d_off)} fine), channel offset "
              f"{aim.offset:+.2f} LSB against the settled swing")
        plan = {case: (aim.charge(targets[case][0]), aim.vz(targets[case][1])) for case in missed}
    else:
        sys.exit(f"channel bench: {', '.join(missed)} missed its window after two aims")

    # CODES
    errors = {}
    disagreements = {}
    for case, (figures, code, charge, vz) in results.items():
        swing = figures["col_reset"] - figures["col_signal"]
        errors[case] = measure.code_error_lsb(code, swing)
        expected = model_code(model, figures["col_reset"], figures["col_signal"], vz)
        disagreements[case] = code - expected
        misplaced = figures["col_reset"] - vz - 0.5
        raw = code + d_off
        print(f"code_{case} = {code}")
        print(f"raw_{case} = {raw}")
        print(f"fine_{case} = {fine_count(raw)}")
        print(f"model_code_{case} = {expected}")
        print(f"note: {case} reset level {misplaced * 1e3:+.1f} mV from vz + 0.5 V, swing {swing * 1e3:.3f} mV, "
              f"code {code}, raw {raw} ({raw // COARSE} coarse, {fine_count(raw)} fine), error {errors[case]:+.2f} LSB, "
              f"model {expected}")
    print(f"code_error_lsb = {abs(measure.worst(errors.values())):.3f}")
    print(f"model_error_lsb = {abs(measure.worst(disagreements.values())):.3f}")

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
