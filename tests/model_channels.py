from model import parameters
from model.channel import CAL_CX_STEPS, COARSE_STEP

REFERENCE_STEP = 0.125
CX_STEP = 0.00195
TRIM_STEP = 0.00315


def slopes_for(base):
    return [base] + [base * (1 + TRIM_STEP * (1 << bit)) for bit in range(7)]


def ideal(**changes):
    """No noise, no leak and the span exact at trim 64; 300 dB leaves a leak below the float's resolution."""
    slopes = slopes_for(REFERENCE_STEP / COARSE_STEP / (1 + TRIM_STEP * 64))
    slopes[7] = REFERENCE_STEP / COARSE_STEP
    values = dict(corner="ideal", seed=0, temp_c=27.0, vdd=1.2, reference_step_v=REFERENCE_STEP,
                  cx_step_v=CX_STEP, ramp_slope_v=slopes, ramp_pedestal_v=0.0, ota_dc_gain_db=300.0,
                  flip_gain_error=0.0, flip_offset_v=0.0, input_gain=1.0, comparator_trip_v=0.0,
                  comparator_noise_v=0.0, transfer_noise_v=0.0, reset_noise_v=0.0, settling_error=0.0)
    values.update(changes)
    return parameters.from_dict(values)


def trimmed_at(trim, above, **changes):
    """An ideal channel whose B - A is 128 (1 + above) at trim and falls one trim step a code beyond."""
    base = REFERENCE_STEP / COARSE_STEP / (1 + TRIM_STEP * trim) / (1 + above)
    # A noise-free pair reads B - A = floor(128 gR / slope) only if A's trip sits just past a count,
    # so the comparator's threshold is put just short of the fixed charge.
    trip = (1 + CAL_CX_STEPS) * CX_STEP - 1e-6
    return ideal(ramp_slope_v=slopes_for(base), comparator_trip_v=trip, **changes)
