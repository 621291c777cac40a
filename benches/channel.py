#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kahcds import bench, measure  # noqa: E402

PROBE_SWING = 0.25
# name: (target code, reset level misplacement in V)
CASES = {
    "channel": {"boundary_above": (1024 + 3, 0.0)},
    "channel_tt": {
        "boundary_above": (1024 + 3, 0.0),
        "boundary_below": (1024 - 3, 0.0),
        "low_high_reset": (12, 0.030),
        "low_low_reset": (12, -0.030),
        "top_high_reset": (2030, 0.030),
        "top_low_reset": (2030, -0.030),
    },
}


def main(name):
    corner = bench.Corner()
    folder = corner.folder / "work"
    vvp = bench.build_sequencer(folder)

    times = bench.conversion_times()
    vfd, pixel_swing_per_coulomb = bench.pixel_levels(corner, folder)

    # A channel run up to the end of TRANSFER, beside the trim search, gives the column's reset
    # level (which sets vz) and its swing per coulomb with the input capacitors on the column.
    probe_charge = PROBE_SWING / pixel_swing_per_coulomb
    probe_run = bench.conversion_deck(corner, vvp, vfd, bench.COLUMN_RESET_V - 0.5, probe_charge, 64,
                                      times["transfer_end"] + 5, "kahcds column probe")
    trim, step, _, extra = bench.trim_search(corner, folder,
                                             {"column_probe": (probe_run, ("col_reset", "col_signal"))})
    probe = extra["column_probe"]
    column_reset = probe["col_reset"]
    swing_per_coulomb = (probe["col_reset"] - probe["col_signal"]) / probe_charge
    print(f"trim = {trim}")
    print(f"reference_step_mv = {step * 1e3:.4f}")
    print(f"note: column reset level {column_reset:.4f} V with the diffusion reset to {vfd:.4f} V")

    decks = {}
    vz = {}
    for case, (code, delta) in CASES[name].items():
        charge = code / measure.CODES_PER_VOLT / swing_per_coulomb
        vz[case] = column_reset - 0.5 - delta
        decks[case] = bench.conversion_deck(corner, vvp, vfd, vz[case], charge, trim, times["end"],
                                            f"kahcds conversion {case}")
    results = bench.run_parallel(decks, folder, ("col_reset", "col_signal", "supply_charge"))

    errors = {}
    for case, figures in results.items():
        code = bench.code_of(figures, corner.vdd)
        swing = figures["col_reset"] - figures["col_signal"]
        errors[case] = measure.code_error_lsb(code, swing)
        misplaced = figures["col_reset"] - vz[case] - 0.5
        print(f"code_{case} = {code}")
        print(f"note: {case} reset level {misplaced * 1e3:+.1f} mV from vz + 0.5 V, swing {swing * 1e3:.3f} mV, "
              f"code {code}, error {errors[case]:+.2f} LSB")
    print(f"code_error_lsb = {abs(measure.worst(errors.values())):.3f}")

    if name == "channel":
        figures = results["boundary_above"]
        window = times["window"][1] - times["window"][0]
        power = (-figures["supply_charge"] * corner.vdd - figures["pixel_charge"] * corner.vpix) / (window * 1e-9)
        print(f"power_uw = {power * 1e6:.2f}")


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in CASES:
        sys.exit(f"usage: {sys.argv[0]} {'|'.join(CASES)}")
    main(sys.argv[1])
