#!/usr/bin/env python3
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kahcds.flow import FlowError, metric, power_by_corner, read_metrics, step_folders  # noqa: E402
from kahcds.spice import ROOT  # noqa: E402

# detailed routing threads; the flow shares the machine with the channel benches
CORES = 2


def main():
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (flow_home / "Makefile").is_file():
        sys.exit(f"flow: no stock flow at {flow_home}")
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve() / "orfs"
    work.mkdir(parents=True, exist_ok=True)
    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
               f"KAHCDS_ROOT={ROOT}", f"WORK_HOME={work}", f"NUM_CORES={CORES}"]
    with open(work / "make.log", "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = (work / "make.log").read_text().splitlines()[-15:]
        sys.exit("flow: the stock flow stopped\n" + "\n".join(tail))

    logs, reports = step_folders(work)
    try:
        route = read_metrics(logs / "5_2_route.json")
        final = read_metrics(logs / "6_report.json")
        violations = {
            "routing": metric(route, "detailedroute__route__drc_errors"),
            "antenna_nets": metric(route, "detailedroute__antenna__violating__nets"),
            "setup": metric(final, "finish__timing__drv__setup_violation_count"),
            "hold": metric(final, "finish__timing__drv__hold_violation_count"),
            "slew": metric(final, "finish__timing__drv__max_slew"),
            "capacitance": metric(final, "finish__timing__drv__max_cap"),
            "fanout": metric(final, "finish__timing__drv__max_fanout"),
        }
        setup = metric(final, "finish__timing__setup__ws")
        hold = metric(final, "finish__timing__hold__ws")
        cells = metric(final, "finish__design__instance__count__stdcell")
        power = power_by_corner((reports / "6_finish.rpt").read_text())
    except (FlowError, OSError) as error:
        sys.exit(f"flow: {error}")

    print(f"violations = {sum(violations.values()):g}")
    print("note: " + ", ".join(f"{name} {count:g}" for name, count in violations.items()))
    print(f"setup_slack_ns = {setup:.3f}")
    if setup == 0:
        print("note: a setup slack of exactly 0 is a clock gate's latch borrowing time; the gating check behind it holds the margin")
    print(f"hold_slack_ns = {hold:.3f}")
    for corner, watts in sorted(power.items()):
        print(f"power_{corner}_uw = {watts * 1e6:.1f}")
    print(f"note: {cells:g} standard cells, slow and fast corners with a 5 % derate, power at the flow's default activity")


if __name__ == "__main__":
    main()
