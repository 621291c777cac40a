import pytest

from kahcds import measure
from kahcds.aim import Aim, fine_count, in_window
from kahcds.measure import MeasurementError


def channel(charge, offset, volts_per_coulomb, reset=0.861):
    """A channel that reads its settled swing with a fixed offset in LSB."""
    swing = charge * volts_per_coulomb
    code = round(measure.CODES_PER_VOLT * swing + offset)
    return {"col_reset": reset, "col_signal": reset - swing}, code


def test_aim_learns_offset_and_swing_from_one_conversion():
    aim = Aim(0.85, 2.0e14)
    charge = aim.charge(1030)
    figures, code = channel(charge, -7.0, 1.6e14)
    aim.learn(charge, figures, code)
    assert aim.column_reset == pytest.approx(0.861)
    assert aim.vz(0.030) == pytest.approx(0.861 - 0.5 - 0.030)
    for wanted in (12, 1026, 1021, 2030):
        assert channel(aim.charge(wanted), -7.0, 1.6e14)[1] == pytest.approx(wanted, abs=1)


def test_aim_fails_on_a_conversion_with_no_swing():
    aim = Aim(0.85, 2.0e14)
    with pytest.raises(MeasurementError):
        aim.learn(1e-15, {"col_reset": 0.85, "col_signal": 0.85}, 5)
    with pytest.raises(MeasurementError):
        aim.learn(0.0, {"col_reset": 0.85, "col_signal": 0.80}, 5)


def test_boundary_windows():
    assert fine_count(1030) == 6 and fine_count(1019) == 123
    assert in_window("boundary_above", 1026) and in_window("boundary_above", 1034)
    assert not in_window("boundary_above", 1025) and not in_window("boundary_above", 1035)
    assert not in_window("boundary_above", 1030 - 128)
    assert in_window("boundary_below", 1023) and not in_window("boundary_below", 1024)
    assert in_window("top_low_reset", 2030)
