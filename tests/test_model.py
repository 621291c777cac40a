import json
from pathlib import Path

import numpy as np
import pytest

from model import calibration, linearity, noise, parameters
from model.calibration import TrimSearch
from model.channel import CAL_CX_STEPS, CODE_MAX, COARSE_STEP, LSB_V, Channel
from model.parameters import ParameterError
from model_channels import CX_STEP, REFERENCE_STEP, TRIM_STEP, ideal, trimmed_at

CASES = Path(__file__).parent / "cases"
TYPICAL = CASES / "model_typical.json"
DELTAS = np.linspace(-0.030, 0.030, 7)


def boundary_excess(result):
    """DNL gathered around each coarse boundary, less the fine codes' own DNL."""
    fine = np.arange(1, CODE_MAX) % COARSE_STEP
    baseline = result.dnl[(fine > 20) & (fine < 100)].mean()
    excess = []
    for boundary in range(COARSE_STEP, CODE_MAX, COARSE_STEP):
        window = result.dnl[boundary - 6:boundary + 10]
        excess.append(window.sum() - baseline * window.size)
    return np.array(excess)


# IDEAL CHANNEL

def test_ideal_channel_gives_every_code_once():
    dv = (np.arange(CODE_MAX + 1) - 0.5) * LSB_V
    _, code = Channel(ideal(), 64).convert(0.5, 0.5 - dv, 0.0)
    assert np.array_equal(code, np.arange(CODE_MAX + 1))

    result = linearity.linearity(ideal(), 64, 0)
    assert result.missing == ()
    assert result.worst_dnl < 0.01 and result.worst_inl < 0.01


@pytest.mark.parametrize("delta", [-0.030, 0.0, 0.030])
def test_ideal_channel_codes_across_the_reset_window(delta):
    codes = np.array([1, 2, 127, 128, 129, 1023, 1024, 1025, 2000, 2046, 2047])
    for fraction in (0.1, 0.5, 0.9):
        dv = (codes - 1 + fraction) * LSB_V
        error = linearity.code_error(ideal(), 64, 0, dv, delta=delta)
        assert np.allclose(error, 1 - fraction)


# LEAK

@pytest.mark.parametrize("gain_db, plan_dnl", [(50, 0.49), (60, 0.19), (66, 0.14)])
def test_leak_dnl_near_the_plan(gain_db, plan_dnl):
    # The leak's DNL is a few isolated jumps whose size moves with the reset misplacement by up
    # to 0.3 LSB, so the worst over the window in 10 mV steps is compared, to 0.05 LSB.
    worst = max(linearity.linearity(ideal(ota_dc_gain_db=gain_db), 64, 0, per_code=64, delta=delta).worst_dnl
                for delta in DELTAS)
    assert worst == pytest.approx(plan_dnl, abs=0.05)


def test_leak_dnl_falls_with_gain():
    worst = [linearity.linearity(ideal(ota_dc_gain_db=gain_db), 64, 0, per_code=64, delta=-0.030).worst_dnl
             for gain_db in (50, 60, 66, 72)]
    assert worst == sorted(worst, reverse=True) and worst[0] > 2 * worst[2]


def test_leak_lowers_codes_near_full_scale():
    dv = 0.5 - (np.arange(64) + 0.5) * LSB_V
    lowest = [linearity.code_error(ideal(ota_dc_gain_db=51.0), 64, 0, dv, delta=delta).min() for delta in DELTAS]
    assert min(lowest) == pytest.approx(-8.0, abs=0.6)
    assert max(linearity.code_error(ideal(ota_dc_gain_db=51.0), 64, 0, dv).max(), 0) < 1


# FLIP

@pytest.mark.parametrize("error", [0.02, -0.02])
@pytest.mark.parametrize("delta", [0.0, 0.020])
def test_flip_gain_error_moves_codes(error, delta):
    channel = Channel(ideal(), 64)
    w = channel.cx_step(channel.auto_zero())
    for _ in range(16):
        w = channel.transfer(w, 0.5 + delta, 0.0, subtract=channel.decide(w))
    expected = COARSE_STEP * error * w[0] / REFERENCE_STEP

    dv = np.arange(100, 1900, 1 / 64) * LSB_V
    shift = (linearity.code_error(ideal(flip_gain_error=error), 64, 0, dv, delta=delta)
             - linearity.code_error(ideal(), 64, 0, dv, delta=delta))
    assert shift.mean() == pytest.approx(expected, abs=0.05)
    assert abs(expected) > 2


@pytest.mark.parametrize("offset_counts", [5.3, -5.3])
def test_d_off_removes_a_flip_offset(offset_counts):
    params = ideal(flip_offset_v=offset_counts * REFERENCE_STEP / COARSE_STEP)
    d_off = calibration.measure_offset(params, 64)
    assert d_off == np.ceil(-offset_counts)

    dv = np.arange(10, 2000, 0.37) * LSB_V
    before = linearity.code_error(params, 64, 0, dv)
    after = linearity.code_error(params, 64, d_off, dv)
    assert before.mean() == pytest.approx(0.5 - offset_counts, abs=0.1)
    assert np.all((after > -1) & (after < 1))


# SPAN

@pytest.mark.parametrize("span", [1.01, 0.99])
def test_span_error_opens_boundaries(span):
    params = ideal(reference_step_v=REFERENCE_STEP / span)
    assert calibration.span_error_pct(params, 64) == pytest.approx(100 * (span - 1))
    result = linearity.linearity(params, 64, 0, per_code=64)
    excess = boundary_excess(result)
    assert np.allclose(excess, -COARSE_STEP * (span - 1), atol=0.05)
    if span > 1:
        assert len(result.missing) == CODE_MAX // COARSE_STEP + 1
    else:
        assert result.missing == () and result.dnl.max() > 0.95


def test_settling_error_acts_as_a_span_error():
    params = ideal(settling_error=0.005)
    result = linearity.linearity(params, 64, 0, per_code=64)
    assert np.allclose(boundary_excess(result), -COARSE_STEP * 0.005 / 0.995, atol=0.05)
    error = linearity.code_error(params, 64, 0, np.arange(10, 2000, 0.37) * LSB_V)
    assert error.min() > -0.75 and error.max() < 1


# CALIBRATION

def feed(search, gap):
    """Drive a search with exact sums, B - A = 128 (1 + gap(trim))."""
    while not search.done:
        search.record(round(search.pairs * COARSE_STEP * (1 + gap(search.trim))))
    return search


@pytest.mark.parametrize("t_star", [40, 43, 64, 3])
@pytest.mark.parametrize("part, nearer", [(0.3, 0), (0.7, 1)])
def test_trim_search_rounds_between_t_star_and_the_next(t_star, part, nearer):
    params = trimmed_at(t_star, part * TRIM_STEP / (1 + TRIM_STEP * t_star))
    gap = lambda trim: REFERENCE_STEP / (COARSE_STEP * calibration.trim_slope(params, trim)) - 1
    search = feed(TrimSearch(), gap)
    assert search.kept == t_star
    assert search.result == t_star + nearer == calibration.best_trim(params)
    assert [pairs for _, pairs, _ in search.history] == [16] * 7 + [64, 64]
    assert [trim for trim, _, _ in search.history[-2:]] == [t_star, t_star + 1]


def test_trim_search_keeps_t_star_on_a_tie_and_stops_at_127():
    search = TrimSearch()
    for _ in range(7):
        search.record(COARSE_STEP * 16 if search.trim in (32, 48) else 0)
    assert search.trim == 48
    search.record(COARSE_STEP * 64 + 10)
    search.record(COARSE_STEP * 64 - 10)
    assert search.result == 48

    search = feed(TrimSearch(), lambda trim: 0.01)
    assert search.result == 127 and len(search.history) == 7


@pytest.mark.parametrize("t_star", [40, 43, 64])
def test_noise_free_calibration_reaches_best_trim(t_star):
    params = trimmed_at(t_star, 0.3 * TRIM_STEP / (1 + TRIM_STEP * t_star))
    assert calibration.best_trim(params) == t_star
    assert calibration.search_trim(params) == t_star


def test_noisy_calibration_stays_within_a_step():
    params = parameters.load(TYPICAL)
    trims = [calibration.calibrate(params, np.random.default_rng(seed))[0] for seed in range(40)]
    errors = np.array([calibration.span_error_pct(params, trim) for trim in trims])
    assert np.all(np.abs(errors) < 0.39)
    assert np.mean(np.array(trims) == calibration.best_trim(params)) > 0.7


def test_offset_register_rounds_and_saturates():
    assert calibration.offset_register([2] * 8 + [3] * 8) == 3
    assert calibration.offset_register([-2] * 8 + [-3] * 8) == -2
    assert calibration.offset_register([-1] * 8 + [0] * 7 + [1]) == 0
    assert calibration.offset_register([300] * 16) == 127
    assert calibration.offset_register([-300] * 16) == -128


def test_calibration_counts_differ_by_the_reference():
    params = trimmed_at(64, 0.0008)
    channel = Channel(params, 64)
    a = channel.calibration_count(False, 4)
    b = channel.calibration_count(True, 4)
    assert np.all(a == 1) and np.all(b - a == 128)
    assert (1 + CAL_CX_STEPS) * CX_STEP / channel.slope() > 11


# NOISE

def test_noise_follows_the_transfers():
    params = ideal(transfer_noise_v=100e-6)
    rows = noise.noise_table(params, 64, (4, 16), rng=np.random.default_rng(3))
    for cycles, microvolts, electrons in rows:
        # 2N transfers and the two ALIGN steps, over the residue's gain of N/4 from the column
        expected = np.sqrt(2 * cycles + 2) * 100 / (cycles / 4)
        assert microvolts == pytest.approx(expected, rel=0.05)
        assert electrons == pytest.approx(microvolts / 100)
    assert noise.input_noise_v(ideal(), 64, 16) < 2e-6


# PARAMETER FILE

def test_typical_file_loads_and_round_trips(tmp_path):
    params = parameters.load(TYPICAL)
    assert calibration.best_trim(params) == 64
    parameters.dump(params, tmp_path / "copy.json")
    assert parameters.load(tmp_path / "copy.json") == params


def test_missing_file_fails(tmp_path):
    with pytest.raises(ParameterError):
        parameters.load(tmp_path / "absent.json")


@pytest.mark.parametrize("change", [
    {"drop": "cx_step_v"},
    {"set": ("ota_gain_db", 72.0)},
    {"set": ("reference_step_v", "0.125 V")},
    {"set": ("flip_gain_error", None)},
    {"set": ("input_gain", True)},
    {"set": ("ramp_slope_v", [0.0008] * 7)},
    {"set": ("reference_step_v", -0.125)},
    {"set": ("seed", 1.5)},
])
def test_bad_parameters_fail(tmp_path, change):
    values = json.loads(TYPICAL.read_text())
    if "drop" in change:
        del values[change["drop"]]
    else:
        key, value = change["set"]
        values[key] = value
    path = tmp_path / "bad.json"
    path.write_text(json.dumps(values))
    with pytest.raises(ParameterError):
        parameters.load(path)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text(TYPICAL.read_text()[:-20])
    with pytest.raises(ParameterError):
        parameters.load(path)
    path.write_text(TYPICAL.read_text().replace("0.125", "NaN"))
    with pytest.raises(ParameterError):
        parameters.load(path)
