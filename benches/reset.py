#!/usr/bin/env python3
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / name for name in ("kahcds_pkg.sv", "clock_gate.sv", "sequencer.sv")]
MODES = (0, 1)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "reset"))
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / "reset_tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(target), *map(str, SOURCES),
                            str(ROOT / "benches" / "reset_tb.sv")], capture_output=True, text=True)
    if build.returncode != 0:
        sys.exit(f"reset test: iverilog failed: {build.stderr.strip()}")
    try:
        run = subprocess.run(["vvp", "-n", str(target)], capture_output=True, text=True, cwd=folder,
                             timeout=300)
    except subprocess.TimeoutExpired:
        sys.exit("reset test: vvp timed out")
    if run.returncode != 0:
        sys.exit(f"reset test: vvp failed: {run.stderr.strip()}")

    counts = {}
    for line in run.stdout.splitlines():
        if line.startswith("note:"):
            print(line)
        elif line.startswith("unknown_ports_"):
            name, value = line.split("=")
            counts[int(name.strip().rsplit("_", 1)[1])] = int(value)
    if sorted(counts) != list(MODES):
        sys.exit(f"reset test: the testbench reported modes {sorted(counts)}, not {list(MODES)}")
    for mode in MODES:
        print(f"note: test_trim {mode}: {counts[mode]} output ports unknown")
    print(f"unknown_outputs = {sum(counts.values())}")


if __name__ == "__main__":
    main()
