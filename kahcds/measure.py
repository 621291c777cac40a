import numpy as np

CODES_PER_VOLT = 4096.0
COARSE_COUNTS = 128


class MeasurementError(ValueError):
    pass


def _series(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasurementError("time and value must be equal one-dimensional series")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(value)):
        raise MeasurementError("series holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time must increase")
    return time, value


def settling_time(time, value, start, end, tolerance):
    """Time from start until value stays within tolerance of its value at end."""
    time, value = _series(time, value)
    if not time[0] <= start < end <= time[-1]:
        raise MeasurementError("start and end must lie inside the series, start first")
    if tolerance <= 0:
        raise MeasurementError("tolerance must be positive")
    final = np.interp(end, time, value)
    window = (time >= start) & (time <= end)
    outside = np.abs(value[window] - final) > tolerance
    if not outside.any():
        return 0.0
    last = np.flatnonzero(outside)[-1]
    return float(time[window][last + 1] - start)


def phase_margin(frequency, loop_gain):
    """Phase margin and unity-gain frequency of a loop gain T(f) that is positive at low
    frequency, as A times beta of a negative-feedback loop."""
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != loop_gain.shape or frequency.size < 2:
        raise MeasurementError("frequency and loop gain must be equal one-dimensional series")
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequency must increase")
    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1:
        raise MeasurementError("loop gain is below unity at the lowest frequency")
    below = np.flatnonzero(magnitude < 1)
    if below.size == 0:
        raise MeasurementError("loop gain never falls below unity")
    k = below[0]
    fraction = np.log(magnitude[k - 1]) / (np.log(magnitude[k - 1]) - np.log(magnitude[k]))
    log_f = np.log(frequency[k - 1]) + fraction * (np.log(frequency[k]) - np.log(frequency[k - 1]))
    phase = np.unwrap(np.angle(loop_gain))
    phase = phase - 2 * np.pi * np.round(phase[0] / (2 * np.pi))
    if abs(phase[0]) > np.pi / 2:
        raise MeasurementError("loop gain is negative at low frequency; the loop is broken with the wrong sign")
    crossing_phase = phase[k - 1] + fraction * (phase[k] - phase[k - 1])
    return float(180.0 + np.degrees(crossing_phase)), float(np.exp(log_f))


def tian_loop_gain(voltage_ratio, current_ratio):
    """Loop gain from a series voltage injection and a shunt current injection at the same cut.

    voltage_ratio is -v(return)/v(forward) and current_ratio -i(return)/i(forward), each exact only
    where one side of the cut is far the stiffer; together they give the loop gain itself."""
    tv = np.asarray(voltage_ratio, dtype=complex)
    ti = np.asarray(current_ratio, dtype=complex)
    if tv.shape != ti.shape or tv.size == 0:
        raise MeasurementError("the two injections must cover the same frequencies")
    if not np.all(np.isfinite(tv)) or not np.all(np.isfinite(ti)):
        raise MeasurementError("an injection holds a value that is not finite")
    denominator = tv + ti + 2
    if np.any(np.abs(denominator) == 0):
        raise MeasurementError("the injections do not combine (tv + ti = -2)")
    return (tv * ti - 1) / denominator


def span_error_pct(ramp_slope, reference_step):
    """Error of the ramp's 128-count span against one reference step, in percent."""
    if reference_step == 0:
        raise MeasurementError("reference step is zero")
    return float(100.0 * (COARSE_COUNTS * ramp_slope - reference_step) / reference_step)


def code_error_lsb(code, swing):
    """Output code against 4096 codes per volt of the settled pixel swing."""
    if not 0 <= code <= 2047:
        raise MeasurementError(f"code {code} is outside 0 to 2047")
    return float(code - CODES_PER_VOLT * swing)


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = list(values)
    if not values:
        raise MeasurementError("no values")
    return max(values, key=abs)


def code_from_levels(levels, vdd):
    """Binary code from bit voltages, most significant first."""
    code = 0
    for level in levels:
        if not np.isfinite(level) or abs(level - vdd / 2) < vdd / 4:
            raise MeasurementError(f"bit level {level} V is not a clean logic level")
        code = 2 * code + int(level > vdd / 2)
    return code


def quadrature(terms):
    """Root of the sum of squares of named noise terms."""
    values = np.asarray(list(terms.values()), dtype=float)
    if values.size == 0 or np.any(~np.isfinite(values)) or np.any(values < 0):
        raise MeasurementError("noise terms must be finite and not negative")
    return float(np.sqrt(np.sum(values ** 2)))


def ktc_input_uv(capacitance, temperature_c, samples, gain=1.0, per_transfer=2):
    """Input-referred rms of kT/C charge sampled per_transfer times in each transfer on a
    capacitor, averaged over the samples of both halves and divided by the gain to the input."""
    if capacitance <= 0 or samples <= 0 or gain <= 0 or per_transfer <= 0:
        raise MeasurementError("capacitance, samples, gain and samplings per transfer must be positive")
    boltzmann = 1.380649e-23
    variance = (per_transfer * boltzmann * (temperature_c + 273.15) / capacitance
                * samples / (samples / 2) ** 2)
    return float(np.sqrt(variance) / gain * 1e6)


def slot_margin(slot_ns, needed_ns):
    """Least time left over the slots once each has settled, in ns."""
    if set(slot_ns) != set(needed_ns):
        raise MeasurementError("every slot needs its settling time")
    return float(min(slot_ns[name] - needed_ns[name] for name in slot_ns))


BOLTZMANN = 1.380649e-23


def _spectrum(frequency, density):
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise MeasurementError("frequency and density must be equal one-dimensional series")
    if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(density)):
        raise MeasurementError("spectrum holds a value that is not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequency must be positive and increase")
    if np.any(density < 0):
        raise MeasurementError("a noise density cannot be negative")
    return frequency, density


def integrated_rms(frequency, density, response=None):
    """Rms of a one-sided noise density (per root hertz) over the frequencies given, optionally
    shaped by a transfer response normalized to its value at the first frequency."""
    frequency, density = _spectrum(frequency, density)
    power = density ** 2
    if response is not None:
        response = np.abs(np.asarray(response, dtype=complex))
        if response.shape != frequency.shape or not np.all(np.isfinite(response)):
            raise MeasurementError("response must be finite and match the frequencies")
        if response[0] <= 0:
            raise MeasurementError("response is zero at the first frequency")
        power = power * (response / response[0]) ** 2

    # trapezoid in log frequency, where a logarithmic grid is even
    log_f = np.log(frequency)
    integrand = power * frequency
    return float(np.sqrt(np.sum(0.5 * (integrand[1:] + integrand[:-1]) * np.diff(log_f))))


def density_at(frequency, density, at):
    """Noise density at one frequency, interpolated in log-log."""
    frequency, density = _spectrum(frequency, density)
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasurementError(f"{at} Hz lies outside the spectrum")
    if np.any(density <= 0):
        raise MeasurementError("density must be positive to interpolate in log")
    return float(np.exp(np.interp(np.log(at), np.log(frequency), np.log(density))))


def ktc_rms_uv(capacitance, temperature_c, count=1):
    """Rms of count independent kT/C samples added together, in uV."""
    if capacitance <= 0 or count <= 0:
        raise MeasurementError("capacitance and count must be positive")
    return float(np.sqrt(count * BOLTZMANN * (temperature_c + 273.15) / capacitance) * 1e6)


def transfer_input_rms(vg_rms, cs, cr, samples=32):
    """Virtual-ground noise frozen at the end of each transfer, as charge on Cs and Cr,
    referred to the input and averaged over the samples of both halves."""
    if vg_rms < 0 or cs <= 0 or cr < 0 or samples <= 0:
        raise MeasurementError("noise must not be negative, capacitors and samples positive")
    return float(vg_rms * np.sqrt(samples) * (cs + cr) / ((samples / 2) * cs))


def ramp_trip_rms(current_density, duration, capacitance):
    """Voltage rms on a capacitor charged over duration by a white current noise of the
    given one-sided density (A per root hertz)."""
    if current_density < 0 or duration <= 0 or capacitance <= 0:
        raise MeasurementError("density must not be negative, duration and capacitance positive")
    return float(np.sqrt(current_density ** 2 * duration / 2) / capacitance)


def column_rms(current_density, conductance, capacitance):
    """Voltage rms of a white current noise on a node of the given conductance and
    capacitance, whose noise bandwidth is g/(4 C)."""
    if current_density < 0 or conductance <= 0 or capacitance <= 0:
        raise MeasurementError("density must not be negative, conductance and capacitance positive")
    return float(current_density / conductance * np.sqrt(conductance / (4 * capacitance)))


REFERENCE_SPAN_V = 0.5


def input_gain(u_change, column_level, transfers, reference_step):
    """Input step of one transfer per 0.5 V of settled column level, against one reference step,
    from the change of u over the same transfers at two column levels (1 when ideal)."""
    if len(u_change) != 2 or len(column_level) != 2:
        raise MeasurementError("input gain needs u's change and the column level at two levels")
    if not np.all(np.isfinite([*u_change, *column_level, reference_step])):
        raise MeasurementError("input gain figures must be finite")
    if transfers <= 0 or reference_step <= 0:
        raise MeasurementError("transfers and the reference step must be positive")
    swing = column_level[0] - column_level[1]
    if abs(swing) < 1e-3:
        raise MeasurementError(f"column levels {column_level[0]:.4f} and {column_level[1]:.4f} V are too close")
    per_transfer = (u_change[0] - u_change[1]) / swing / transfers
    return float(per_transfer * REFERENCE_SPAN_V / reference_step)


def missing_fraction(time, value, before, at, end):
    """Fraction of a step, from its level at before to its level at end, still missing at at."""
    time, value = _series(time, value)
    if not time[0] <= before < at < end <= time[-1]:
        raise MeasurementError("before, at and end must lie inside the series, in that order")
    initial, now, final = np.interp([before, at, end], time, value)
    if final == initial:
        raise MeasurementError("the step has no height")
    return float((final - now) / (final - initial))
