import math

import numpy as np
import pytest

from kahcds import measure, noise
from kahcds.measure import MeasurementError


# INTEGRATION OVER FREQUENCY

def test_integrated_rms_of_white_noise():
    frequency = np.logspace(3, 9, 241)
    density = np.full_like(frequency, 10e-9)
    assert measure.integrated_rms(frequency, density) == pytest.approx(
        math.sqrt(1e-16 * (1e9 - 1e3)), rel=0.005)


def test_integrated_rms_through_one_pole():
    frequency = np.logspace(3, 10, 281)
    density = np.full_like(frequency, 10e-9)
    pole = 1e6
    response = 10.0 / (1 + 1j * frequency / pole)
    expected = math.sqrt(1e-16 * pole * (math.atan(1e4) - math.atan(1e-3)))
    assert measure.integrated_rms(frequency, density, response) == pytest.approx(expected, rel=0.005)


def test_integrated_rms_of_flicker_noise():
    frequency = np.logspace(3, 9, 121)
    density = np.sqrt(1e-12 / frequency)
    expected = math.sqrt(1e-12 * math.log(1e6))
    assert measure.integrated_rms(frequency, density) == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("frequency, density", [
    ([1e3, 1e4], [1e-9]),
    ([1e4, 1e3, 1e5], [1e-9, 1e-9, 1e-9]),
    ([0, 1e3, 1e4], [1e-9, 1e-9, 1e-9]),
    ([1e3, 1e4, 1e5], [1e-9, -1e-9, 1e-9]),
    ([1e3, 1e4, 1e5], [1e-9, float("nan"), 1e-9]),
])
def test_integrated_rms_rejects_garbled_spectra(frequency, density):
    with pytest.raises(MeasurementError):
        measure.integrated_rms(frequency, density)


def test_integrated_rms_rejects_a_dead_response():
    frequency = [1e3, 1e4, 1e5]
    with pytest.raises(MeasurementError):
        measure.integrated_rms(frequency, [1e-9] * 3, [0.0, 1.0, 1.0])
    with pytest.raises(MeasurementError):
        measure.integrated_rms(frequency, [1e-9] * 3, [1.0, 1.0])


def test_density_at_interpolates_in_log():
    frequency = np.logspace(3, 9, 13)
    density = np.sqrt(1e-12 / frequency)
    assert measure.density_at(frequency, density, 2e6) == pytest.approx(math.sqrt(1e-12 / 2e6), rel=1e-9)
    with pytest.raises(MeasurementError):
        measure.density_at(frequency, density, 1e10)


# KT/C AND REFERRALS

def test_ktc_rms_of_two_coupling_capacitors():
    assert measure.ktc_rms_uv(300e-15, 27.0) == pytest.approx(117.5, abs=0.2)
    assert measure.ktc_rms_uv(300e-15, 27.0, 2) == pytest.approx(166.2, abs=0.2)
    with pytest.raises(MeasurementError):
        measure.ktc_rms_uv(0.0, 27.0)


def test_transfer_input_rms_of_equal_capacitors():
    assert measure.transfer_input_rms(1.0, 250e-15, 250e-15) == pytest.approx(math.sqrt(32) * 2 / 16)
    assert measure.transfer_input_rms(1.0, 250e-15, 0.0) == pytest.approx(math.sqrt(32) / 16)
    with pytest.raises(MeasurementError):
        measure.transfer_input_rms(1.0, 0.0, 250e-15)


def test_ramp_trip_rms_known_answer():
    assert measure.ramp_trip_rms(1e-13, 1.32e-6, 2.3e-12) == pytest.approx(35.32e-6, rel=1e-3)


def test_ramp_trip_rms_matches_integrated_white_current():
    # white current of one-sided density S has variance S/(2 dt) per sample of width dt
    generator = np.random.default_rng(7)
    density, duration, capacitance, steps = 1e-13, 1.32e-6, 2.3e-12, 400
    step = duration / steps
    current = generator.normal(0.0, density / math.sqrt(2 * step), size=(4000, steps))
    voltage = current.sum(axis=1) * step / capacitance
    assert np.std(voltage) == pytest.approx(measure.ramp_trip_rms(density, duration, capacitance), rel=0.05)


def test_ramp_trip_rms_rejects_garbled_input():
    with pytest.raises(MeasurementError):
        measure.ramp_trip_rms(1e-13, 1.32e-6, 0.0)
    with pytest.raises(MeasurementError):
        measure.ramp_trip_rms(-1e-13, 1.32e-6, 2e-12)


def test_column_rms_matches_one_pole_integration():
    density, conductance, capacitance = 1e-12, 225e-6, 2e-12
    assert measure.column_rms(density, conductance, capacitance) == pytest.approx(23.57e-6, rel=1e-3)
    frequency = np.logspace(2, 13, 441)
    pole = conductance / (2 * math.pi * capacitance)
    response = 1 / (1 + 1j * frequency / pole)
    numeric = measure.integrated_rms(frequency, np.full_like(frequency, density / conductance), response)
    assert measure.column_rms(density, conductance, capacitance) == pytest.approx(numeric, rel=0.01)
    with pytest.raises(MeasurementError):
        measure.column_rms(density, 0.0, capacitance)


# NETLIST SIZES

def test_instance_size_reads_width_and_length(tmp_path):
    path = tmp_path / "cells.sp"
    path.write_text("* caps\nxcsa sa_r sa_l cap_cmim w=12.86u l=12.5u   $ Cs\n"
                    "xcr r_r r_l cap_cmim l=1.6u w=2e-6\n")
    assert noise.instance_size(path, "xcsa") == pytest.approx((12.86e-6, 12.5e-6))
    assert noise.instance_size(path, "XCR") == pytest.approx((2e-6, 1.6e-6))


def test_instance_size_fails_on_missing_instance_or_size(tmp_path):
    path = tmp_path / "cells.sp"
    path.write_text("xcsa sa_r sa_l cap_cmim w=12.86u\nxcsa2 a b cap_cmim w=1u l=1u\n")
    with pytest.raises(noise.NetlistError):
        noise.instance_size(path, "xcr")
    with pytest.raises(noise.NetlistError):
        noise.instance_size(path, "xcsa")


def test_capacitor_units_gathers_every_unit_between_two_plates(tmp_path):
    path = tmp_path / "network.sp"
    path.write_text(".subckt other a b\nxc1 y_r y_l cap_cmim w=9u l=9u\n.ends other\n"
                    ".subckt net y_r y_l f_t f_b\n"
                    "xcy1 y_r y_l cap_cmim w=9u l=9u   $ unit\n"
                    "xcy2 y_l y_r cap_cmim l=8u w=9u\n"
                    "xcf1 f_t f_b cap_cmim w=4u l=4u\n"
                    "xdum y_r y_r cap_cmim w=9u l=9u\n"
                    ".ends net\n")
    units = noise.capacitor_units(path, "net", ("y_r", "y_l"))
    assert np.allclose(sorted(units), [(9e-6, 8e-6), (9e-6, 9e-6)], rtol=1e-9, atol=0)
    assert np.allclose(noise.capacitor_units(path, "net", ("f_t", "f_b")), [(4e-6, 4e-6)], rtol=1e-9, atol=0)


def test_capacitor_units_fails_on_missing_plates_or_size(tmp_path):
    path = tmp_path / "network.sp"
    path.write_text(".subckt net a b c\nxc1 a b cap_cmim w=9u\n.ends net\n")
    with pytest.raises(noise.NetlistError):
        noise.capacitor_units(path, "net", ("a", "c"))
    with pytest.raises(noise.NetlistError):
        noise.capacitor_units(path, "net", ("a", "b"))
    with pytest.raises(noise.NetlistError):
        noise.capacitor_units(path, "missing", ("a", "b"))


def test_loop_body_holds_the_comparator_on_out(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join([
        ".subckt comparator inp inn clk az q qb ib vdd vss",
        "xcca ga inp cap_cmim w=14u l=14u",
        "xsa oa azb ga vdd sg13_lv_pmos w=1u l=0.4u",
        "xsb ob azb gb vdd sg13_lv_pmos w=1u l=0.4u",
        ".ends comparator",
    ]) + "\n")
    body = noise.loop_body(netlist)
    assert f"{noise.COMPARATOR_LOAD}_held" in body
    assert ".subckt comparator_held" in body and "rsa_held oa ga 1e12 noisy=0" in body
    assert "xsa oa" not in body
