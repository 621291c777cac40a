#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kahcds import bench, blocks  # noqa: E402

PARAMETER_FILE = "model_parameters.json"


def main():
    corner = bench.Corner()
    seed = blocks.seed()
    values, notes = blocks.parameters(corner, corner.folder / "work", seed)
    path = corner.folder / PARAMETER_FILE
    blocks.write_parameters(values, path)
    for name, value in values.items():
        print(f"note: {name} {value}")
    for line in notes:
        print(f"note: {line}")


if __name__ == "__main__":
    main()
