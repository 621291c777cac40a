import re
from pathlib import Path

from .spice import ROOT

PACKAGE = ROOT / "rtl" / "kahcds_pkg.sv"
SLOTS = ("RESET", "RST_INT", "TRANSFER", "SIG_INT", "ALIGN", "RAMP", "DONE")
PARAM = re.compile(r"localparam\s+int\s+(\w+)\s*=\s*([^;]+);")


class ScheduleError(ValueError):
    pass


def read_package(path=PACKAGE):
    """Integer constants of the sequencer's package, in clock periods."""
    text = Path(path).read_text()
    values = {}
    for name, expression in PARAM.findall(text):
        expression = re.sub(r"//.*", "", expression).strip()
        try:
            values[name] = int(eval(expression, {"__builtins__": {}}, dict(values)))
        except Exception as error:
            raise ScheduleError(f"cannot read {name} = {expression}: {error}") from None
    missing = [f"{slot}_LEN" for slot in SLOTS if f"{slot}_LEN" not in values]
    if missing or "CLK_PERIOD_NS" not in values:
        raise ScheduleError(f"{path} lacks {', '.join(missing or ['CLK_PERIOD_NS'])}")
    return values


def slot_lengths_ns(values):
    period = values["CLK_PERIOD_NS"]
    return {slot: values[f"{slot}_LEN"] * period for slot in SLOTS}


def slot_start_ns(values, slot):
    order = list(SLOTS)
    period = values["CLK_PERIOD_NS"]
    return sum(values[f"{name}_LEN"] for name in order[:order.index(slot)]) * period
