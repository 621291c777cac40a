from pathlib import Path

import pytest

from kahcds import schedule
from kahcds.schedule import ScheduleError
from kahcds.spice import parse_figures

CASES = Path(__file__).parent / "cases"


def test_package_gives_the_slot_schedule():
    values = schedule.read_package()
    lengths = schedule.slot_lengths_ns(values)
    assert sum(lengths.values()) == values["TOTAL_LEN"] * values["CLK_PERIOD_NS"]
    assert schedule.slot_start_ns(values, "RESET") == 0
    assert schedule.slot_start_ns(values, "RST_INT") == lengths["RESET"]
    assert schedule.slot_start_ns(values, "RAMP") == sum(
        lengths[slot] for slot in ("RESET", "RST_INT", "TRANSFER", "SIG_INT", "ALIGN"))


def test_package_without_a_slot_fails():
    with pytest.raises(ScheduleError, match="RAMP_LEN"):
        schedule.read_package(CASES / "package_missing_ramp.sv")


def test_garbled_package_fails():
    with pytest.raises(ScheduleError, match="RST_INT_LEN"):
        schedule.read_package(CASES / "package_garbled.sv")


def test_figures_are_read_from_name_value_lines():
    text = "note: a line\nsettle_ns = 12.5\n  pm_deg =  71.7 \nbad = twelve\nx = 1 = 2\n"
    assert parse_figures(text) == {"settle_ns": 12.5, "pm_deg": 71.7}
