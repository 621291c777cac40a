import json
import re
from pathlib import Path

DESIGN = "kahcds_sequencer"
PLATFORM = "ihp-sg13g2"
POWER_TOTAL = re.compile(r"^Corner: (\w+)\n(?:.*\n)*?^Total\s+\S+\s+\S+\s+\S+\s+(\S+)", re.MULTILINE)


class FlowError(ValueError):
    pass


def step_folders(work):
    """Logs and reports of the flow's base variant under its work folder."""
    work = Path(work)
    tail = Path(PLATFORM) / DESIGN / "base"
    return work / "logs" / tail, work / "reports" / tail


def read_metrics(path):
    try:
        return json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise FlowError(f"cannot read the flow's metrics {path}: {error}") from None


def metric(metrics, key):
    try:
        value = metrics[key]
    except KeyError:
        raise FlowError(f"the flow's metrics lack {key}") from None
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise FlowError(f"{key} = {value!r} is not a number")
    return value


def power_by_corner(report_text):
    """Total power in W for each corner of report_power in the flow's final report."""
    section = report_text.split("finish report_power", 1)
    if len(section) != 2:
        raise FlowError("the final report has no report_power section")
    power = {}
    for corner, total in POWER_TOTAL.findall(section[1]):
        try:
            power[corner] = float(total)
        except ValueError:
            raise FlowError(f"power total {total!r} at {corner} is not a number") from None
    if not power:
        raise FlowError("report_power lists no corner")
    return power
