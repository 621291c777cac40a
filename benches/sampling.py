#!/usr/bin/env python3
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kahcds import bench, blocks, spice  # noqa: E402
from kahcds.blocks import MEASURED_FROM, SAMPLING_CYCLES  # noqa: E402

FOLLOWER_WIDTHS = ("20u", "5u", "1u")
WORKERS = 2


def run_all(decks, folder, expect):
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {name: pool.submit(spice.run, text, folder / name, name, expect)
                   for name, text in decks.items()}
        return {name: future.result() for name, future in futures.items()}


def slope(results, names):
    high, low = (results[name] for name in names)
    return (high["u_change"] - low["u_change"]) / (high["col_level"] - low["col_level"])


def main():
    corner = bench.Corner()
    folder = corner.folder / "work"
    widths = FOLLOWER_WIDTHS if corner.name == "tt" else FOLLOWER_WIDTHS[:1]

    # DIFFUSION LEVELS
    calibrations = run_all({f"levels_{width}": blocks.pixel_level_deck(corner, width) for width in widths},
                           folder, ("col_a", "col_b"))
    decks = {f"stiff_{name}": blocks.sampling_deck(corner, blocks.stiff_column(level), f"kahcds sampling stiff {name}")
             for name, level in blocks.SAMPLING_LEVELS.items()}
    for width in widths:
        for name, level in blocks.SAMPLING_LEVELS.items():
            vfd = blocks.diffusion_level(calibrations[f"levels_{width}"], level)
            decks[f"pixel_{width}_{name}"] = blocks.sampling_deck(corner, blocks.pixel_column(vfd, width),
                                                                  f"kahcds sampling pixel {width} {name}")

    # GAIN AGAINST THE STIFF COLUMN
    results = run_all(decks, folder, ("u_change", "col_level"))
    reference = slope(results, ("stiff_high", "stiff_low"))
    print(f"note: stiff column, u moves {reference:.4f} V per V of column over "
          f"{SAMPLING_CYCLES - MEASURED_FROM} transfers")
    for width in widths:
        error = 100 * (1 - slope(results, (f"pixel_{width}_high", f"pixel_{width}_low")) / reference)
        for name in blocks.SAMPLING_LEVELS:
            pixel = results[f"pixel_{width}_{name}"]
            print(f"note: follower {width}, column {pixel['col_level']:.4f} V, "
                  f"u moves {pixel['u_change'] * 1e3:.3f} mV")
        label = "gain_error_pct" if width == FOLLOWER_WIDTHS[0] else f"gain_error_{width[:-1]}um_pct"
        print(f"{label} = {error:.4f}")


if __name__ == "__main__":
    main()
