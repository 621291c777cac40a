#!/usr/bin/env python3
import json
import os
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from cocotb_tools.runner import get_runner

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / name for name in ("kahcds_pkg.sv", "clock_gate.sv", "sequencer.sv")]
SOURCES.append(ROOT / "benches" / "sequencer_probe.sv")
SECTIONS = ("test_trim", "typical", "endings", "offset", "mismatch")
# failures printed for each section
LISTED = 20


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "sequencer")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    report = folder / "sequencer_report.json"
    report.unlink(missing_ok=True)
    began = time.time()

    runner = get_runner("icarus")
    runner.build(sources=SOURCES, hdl_toplevel="sequencer_probe", build_dir=folder / "sim_build",
                 build_args=["-g2012"], timescale=("1ns", "1ps"), always=True,
                 log_file=folder / "build.log")
    results = runner.test(test_module="sequencer_cocotb", hdl_toplevel="sequencer_probe",
                          build_dir=folder / "sim_build", test_dir=folder,
                          extra_env={"PYTHONPATH": os.pathsep.join([str(ROOT / "benches"), str(ROOT)]),
                                     "SEQUENCER_REPORT": str(report)},
                          log_file=folder / "test.log")

    # every test must have run to its end and written its section
    tests = ElementTree.parse(results).getroot().iter("testcase")
    broken = [case.get("name") for case in tests if case.find("failure") is not None or case.find("error") is not None]
    if broken:
        sys.exit(f"sequencer bench: cocotb tests {', '.join(broken)} did not finish; see {folder / 'test.log'}")
    if not report.is_file():
        sys.exit("sequencer bench: the cocotb tests wrote no report")
    sections = json.loads(report.read_text())
    missing = [name for name in SECTIONS if name not in sections]
    if missing:
        sys.exit(f"sequencer bench: no results from {', '.join(missing)}")

    failures = 0
    for name in SECTIONS:
        for text in sections[name]["notes"]:
            print(f"note: {text}")
        listed = sections[name]["failures"]
        for text in listed[:LISTED]:
            print(f"note: failure in {name}: {text}")
        if len(listed) > LISTED:
            print(f"note: {len(listed) - LISTED} more failures in {name}")
        failures += len(listed)
    errors = sections["mismatch"]["errors"]
    if not errors:
        sys.exit("sequencer bench: no mismatch draw finished its calibration")
    print(f"note: {len(errors)} mismatch draws, trim minus best_trim: "
          f"{', '.join(f'{error:+d}' for error in errors)}")
    print(f"note: bench ran {time.time() - began:.0f} s")
    print(f"trim_misses = {sum(abs(error) > 1 for error in errors)}")
    print(f"failures = {failures}")


if __name__ == "__main__":
    main()
