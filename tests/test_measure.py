import math

import numpy as np
import pytest

from kahcds import measure
from kahcds.measure import MeasurementError


# SETTLING

def exponential_step(tau, height=0.125, start=10e-9, stop=60e-9):
    time = np.linspace(0, stop, 60001)
    value = np.where(time < start, 0.0, height * (1 - np.exp(-(time - start) / tau)))
    return time, value


def test_settling_time_of_one_pole_step():
    tau = 1.8e-9
    time, value = exponential_step(tau)
    settle = measure.settling_time(time, value, 10e-9, 60e-9, 0.0005 * 0.125)
    assert settle == pytest.approx(tau * math.log(1 / 0.0005), rel=0.01)


def test_settling_time_tells_a_slower_pole():
    time, fast = exponential_step(1.0e-9)
    _, slow = exponential_step(2.0e-9)
    tolerance = 0.0005 * 0.125
    ratio = (measure.settling_time(time, slow, 10e-9, 60e-9, tolerance)
             / measure.settling_time(time, fast, 10e-9, 60e-9, tolerance))
    assert ratio == pytest.approx(2.0, rel=0.02)


def test_settling_time_of_falling_step_matches_rising():
    time, value = exponential_step(1.5e-9)
    tolerance = 0.0005 * 0.125
    assert measure.settling_time(time, -value, 10e-9, 60e-9, tolerance) == pytest.approx(
        measure.settling_time(time, value, 10e-9, 60e-9, tolerance))


def test_settling_time_counts_from_the_given_edge():
    time, value = exponential_step(1.0e-9, start=20e-9)
    tolerance = 0.0005 * 0.125
    from_edge = measure.settling_time(time, value, 20e-9, 60e-9, tolerance)
    from_early = measure.settling_time(time, value, 10e-9, 60e-9, tolerance)
    assert from_early - from_edge == pytest.approx(10e-9, rel=1e-3)


def test_settling_time_of_a_ramp_is_the_whole_window():
    time = np.linspace(0, 60e-9, 6001)
    settle = measure.settling_time(time, time * 1e6, 10e-9, 60e-9, 1e-4)
    assert settle == pytest.approx(50e-9, rel=0.01)


@pytest.mark.parametrize("time, value", [
    ([0, 1, 2], [0, 1]),
    ([0, 2, 1], [0, 1, 1]),
    ([0, 1, 2], [0, float("nan"), 1]),
])
def test_settling_time_rejects_garbled_series(time, value):
    with pytest.raises(MeasurementError):
        measure.settling_time(time, value, 0, 1, 0.1)


# PHASE MARGIN

def two_pole_loop(gain, pole1, pole2):
    frequency = np.logspace(3, 10, 4001)
    s = 2j * np.pi * frequency
    return frequency, gain / ((1 + s / (2 * np.pi * pole1)) * (1 + s / (2 * np.pi * pole2)))


def test_phase_margin_of_two_pole_loop():
    frequency, loop = two_pole_loop(1000.0, 1e5, 2e8)
    margin, unity = measure.phase_margin(frequency, loop)
    crossing = frequency[np.argmin(np.abs(np.abs(loop) - 1))]
    expected = 180 - math.degrees(math.atan(crossing / 1e5) + math.atan(crossing / 2e8))
    assert margin == pytest.approx(expected, abs=0.2)
    assert unity == pytest.approx(crossing, rel=0.01)


def test_phase_margin_falls_when_second_pole_comes_closer():
    frequency, far = two_pole_loop(1000.0, 1e5, 4e8)
    _, near = two_pole_loop(1000.0, 1e5, 1e8)
    assert measure.phase_margin(frequency, far)[0] > measure.phase_margin(frequency, near)[0] + 10


def test_phase_margin_rejects_inverted_loop():
    frequency, loop = two_pole_loop(1000.0, 1e5, 2e8)
    with pytest.raises(MeasurementError):
        measure.phase_margin(frequency, -loop)


def test_phase_margin_rejects_loop_without_crossing():
    frequency, loop = two_pole_loop(1000.0, 1e5, 2e8)
    with pytest.raises(MeasurementError):
        measure.phase_margin(frequency[:100], loop[:100])
    with pytest.raises(MeasurementError):
        measure.phase_margin(frequency, loop / 1e4)


def injections(loop, source_over_load):
    """What a series voltage and a shunt current injection read at a cut where the source side
    has impedance Zs and the load side Zl, for a loop gain T."""
    ratio = source_over_load
    return loop * (1 + ratio) + ratio, loop * (1 + 1 / ratio) + 1 / ratio


def test_tian_loop_gain_recovers_the_loop():
    frequency, loop = two_pole_loop(1000.0, 1e5, 2e8)
    # a resistive source against a capacitive load, as the network against the OTA's input pair
    ratio = 1j * 2 * np.pi * frequency * 2e3 * 0.3e-12 + 0.05
    voltage, current = injections(loop, ratio)
    assert np.allclose(measure.tian_loop_gain(voltage, current), loop, rtol=1e-9, atol=0)


def test_voltage_injection_alone_reads_the_margin_high():
    frequency, loop = two_pole_loop(1000.0, 1e5, 1e8)
    voltage, current = injections(loop, 0.6 + 0.6j * frequency / 1e8)
    true = measure.phase_margin(frequency, measure.tian_loop_gain(voltage, current))[0]
    assert true == pytest.approx(measure.phase_margin(frequency, loop)[0], abs=0.01)
    assert measure.phase_margin(frequency, voltage)[0] > true + 3
    # the two injections enter the formula alike, so swapping them changes nothing
    assert np.allclose(measure.tian_loop_gain(current, voltage), measure.tian_loop_gain(voltage, current))


@pytest.mark.parametrize("voltage, current", [
    ([1, 2, 3], [1, 2]),
    ([1, np.nan], [1, 2]),
    ([-1], [-1]),
    ([], []),
])
def test_tian_loop_gain_rejects_garbled_injections(voltage, current):
    with pytest.raises(MeasurementError):
        measure.tian_loop_gain(voltage, current)


# SPAN AND TRIM

def test_span_error_sign_and_size():
    step = 0.125
    assert measure.span_error_pct(step / 128 * 1.01, step) == pytest.approx(1.0)
    assert measure.span_error_pct(step / 128 * 0.98, step) == pytest.approx(-2.0)


def test_span_error_rejects_zero_step():
    with pytest.raises(MeasurementError):
        measure.span_error_pct(1e-3, 0.0)


# CODE

def test_code_error_against_swing():
    assert measure.code_error_lsb(1027, 1027 / 4096) == pytest.approx(0.0)
    assert measure.code_error_lsb(1030, 1027 / 4096) == pytest.approx(3.0)
    assert measure.code_error_lsb(1024, 1027 / 4096) == pytest.approx(-3.0)


def test_code_error_rejects_impossible_code():
    with pytest.raises(MeasurementError):
        measure.code_error_lsb(2048, 0.4)


def test_worst_keeps_sign_in_either_order():
    assert measure.worst([1.0, -3.0, 2.0]) == -3.0
    assert measure.worst([2.0, -3.0, 1.0]) == -3.0
    assert measure.worst([3.0, -1.0]) == 3.0
    assert measure.worst([-1.0, 3.0]) == 3.0
    with pytest.raises(MeasurementError):
        measure.worst([])


def test_code_from_levels_is_msb_first():
    high, low = 1.2, 0.0
    levels = [high if bit == "1" else low for bit in f"{1027:011b}"]
    assert measure.code_from_levels(levels, 1.2) == 1027
    assert measure.code_from_levels(levels[::-1], 1.2) != 1027


def test_code_from_levels_rejects_mid_rail():
    with pytest.raises(MeasurementError):
        measure.code_from_levels([1.2, 0.6, 0.0], 1.2)


# NOISE AND SLOTS

def test_quadrature_sum():
    assert measure.quadrature({"a": 3.0, "b": 4.0}) == pytest.approx(5.0)
    with pytest.raises(MeasurementError):
        measure.quadrature({"a": -1.0})
    with pytest.raises(MeasurementError):
        measure.quadrature({})


def test_ktc_of_input_capacitor_over_both_halves():
    # kT/(4 Cs) for Cs = 250 fF at 85 C
    assert measure.ktc_input_uv(250e-15, 85.0, 32) == pytest.approx(70.3, abs=0.5)
    assert measure.ktc_input_uv(62.5e-15, 85.0, 32) == pytest.approx(2 * 70.3, abs=1.0)
    assert measure.ktc_input_uv(250e-15, 85.0, 32, gain=4) == pytest.approx(70.3 / 4, abs=0.2)
    assert measure.ktc_input_uv(250e-15, 85.0, 32, per_transfer=1) == pytest.approx(70.3 / 2 ** 0.5, abs=0.5)
    with pytest.raises(MeasurementError):
        measure.ktc_input_uv(250e-15, 85.0, 32, per_transfer=0)


def test_slot_margin_is_least_left_in_either_order():
    slots = {"a": 20.0, "b": 120.0}
    assert measure.slot_margin(slots, {"a": 16.0, "b": 30.0}) == pytest.approx(4.0)
    assert measure.slot_margin(slots, {"b": 119.0, "a": 2.0}) == pytest.approx(1.0)
    assert measure.slot_margin(slots, {"a": 25.0, "b": 30.0}) == pytest.approx(-5.0)


def test_slot_margin_needs_every_slot():
    with pytest.raises(MeasurementError):
        measure.slot_margin({"a": 20.0, "b": 120.0}, {"a": 16.0})


# INPUT GAIN AND MISSING FRACTION

def test_input_gain_of_an_ideal_transfer():
    # g = 1/4: u moves 0.25 V per V of column in each transfer, and gR is 0.125 V
    transfers = 4
    u_change = (0.25 * 0.45 * transfers, 0.25 * 0.30 * transfers)
    assert measure.input_gain(u_change, (0.80, 0.65), transfers, 0.125) == pytest.approx(1.0)


def test_input_gain_tells_a_small_input_capacitor():
    u_change = (0.99 * 0.25 * 0.45 * 6 - 0.5, 0.99 * 0.25 * 0.30 * 6 - 0.5)
    assert measure.input_gain(u_change, (0.80, 0.65), 6, 0.125) == pytest.approx(0.99, rel=1e-9)
    assert measure.input_gain(u_change, (0.80, 0.65), 6, 0.0625) == pytest.approx(1.98, rel=1e-9)


@pytest.mark.parametrize("u_change, levels, transfers, step", [
    ((0.1, 0.05), (0.8, 0.8), 4, 0.125),
    ((0.1, 0.05), (0.8, 0.65), 0, 0.125),
    ((0.1, 0.05), (0.8, 0.65), 4, -0.125),
    ((0.1, float("nan")), (0.8, 0.65), 4, 0.125),
    ((0.1,), (0.8, 0.65), 4, 0.125),
])
def test_input_gain_rejects_garbled_figures(u_change, levels, transfers, step):
    with pytest.raises(MeasurementError):
        measure.input_gain(u_change, levels, transfers, step)


def test_missing_fraction_of_one_pole_falling_step():
    tau = 2e-9
    time, value = exponential_step(tau)
    fraction = measure.missing_fraction(time, 0.55 - value, 9e-9, 26e-9, 59e-9)
    assert fraction == pytest.approx(math.exp(-16e-9 / tau), rel=1e-3)
    assert measure.missing_fraction(time, value, 9e-9, 26e-9, 59e-9) == pytest.approx(fraction)


def test_missing_fraction_of_an_overshoot_is_negative():
    time = np.linspace(0, 60e-9, 601)
    value = np.where(time < 10e-9, 0.55, 0.425 - 0.001 * np.exp(-(time - 10e-9) / 5e-9))
    assert measure.missing_fraction(time, value, 9e-9, 26e-9, 59e-9) < 0


def test_missing_fraction_rejects_garbled_input():
    time, value = exponential_step(2e-9)
    with pytest.raises(MeasurementError):
        measure.missing_fraction(time, value, 30e-9, 26e-9, 59e-9)
    with pytest.raises(MeasurementError):
        measure.missing_fraction(time, np.zeros_like(time), 9e-9, 26e-9, 59e-9)
    with pytest.raises(MeasurementError):
        measure.missing_fraction(time[::-1], value, 9e-9, 26e-9, 59e-9)
