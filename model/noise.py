import numpy as np

from .channel import COARSE_STEP, REFERENCE_SPAN_V, Channel

VOLTS_PER_ELECTRON = 100e-6   # at the column
CYCLE_COUNTS = (4, 8, 16, 32)


def input_noise_v(params, trim, cycles, repeats=8192, rng=None, delta=0.0, dv=0.25):
    """Input-referred rms noise of one conversion with a given number of cycles per half, quantization excluded."""
    # The inputs step evenly through one LSB, so the quantization error is uniform and
    # independent of the noise, and exactly 1/12 LSB^2 comes off the variance.
    lsb = REFERENCE_SPAN_V / (COARSE_STEP * cycles)
    inputs = dv + (np.arange(repeats) + 0.5) / repeats * lsb
    v_reset = REFERENCE_SPAN_V + delta
    rng = rng if rng is not None else np.random.default_rng(params.seed)
    raw, _ = Channel(params, trim, rng=rng).convert(v_reset, v_reset - inputs, 0.0, cycles=cycles)
    variance = np.var(raw - inputs / lsb) - 1 / 12
    return float(np.sqrt(max(variance, 0.0)) * lsb)


def noise_table(params, trim, cycle_counts=CYCLE_COUNTS, repeats=8192, rng=None, delta=0.0):
    """Rows of (cycles per half, uV rms, electrons rms)."""
    rows = []
    for cycles in cycle_counts:
        volts = input_noise_v(params, trim, cycles, repeats, rng, delta)
        rows.append((cycles, volts * 1e6, volts / VOLTS_PER_ELECTRON))
    return rows
