from dataclasses import dataclass

import numpy as np

from .calibration import calibrate
from .channel import CODE_MAX, LSB_V, REFERENCE_SPAN_V, Channel

MARGIN_LSB = 48   # beyond both ends, so that a gain error or a leak still fills codes 1 and 2046


@dataclass(frozen=True)
class Linearity:
    trim: int
    d_off: int
    dnl: np.ndarray       # LSB, codes 1 to 2046
    inl: np.ndarray       # LSB at each code's lower transition, endpoint line
    missing: tuple

    @property
    def worst_dnl(self):
        return float(np.max(np.abs(self.dnl)))

    @property
    def worst_inl(self):
        return float(np.max(np.abs(self.inl)))


def sweep(params, trim, d_off, per_code=64, delta=0.0):
    """Codes of a slow ramp input over the whole range, evenly spaced in every LSB."""
    # Noise stays off and delta at 0 by default, so this is the static linearity.
    channel = Channel(params, trim, d_off)
    steps = np.arange(-MARGIN_LSB * per_code, (CODE_MAX + 1 + MARGIN_LSB) * per_code)
    dv = (steps + 0.5) / per_code * LSB_V
    v_reset = REFERENCE_SPAN_V + delta
    _, code = channel.convert(v_reset, v_reset - dv, 0.0)
    return dv, code


def histogram(code, trim=0, d_off=0):
    """DNL and INL from a sweep's codes; the end codes 0 and 2047 hold the overrange and are left out."""
    counts = np.bincount(code, minlength=CODE_MAX + 1)[1:CODE_MAX]
    dnl = counts / counts.mean() - 1
    inl = np.concatenate(([0.0], np.cumsum(dnl)[:-1]))
    missing = tuple(int(index) + 1 for index in np.flatnonzero(counts == 0))
    return Linearity(trim, d_off, dnl, inl, missing)


def linearity(params, trim=None, d_off=None, rng=None, per_code=64, delta=0.0):
    """Static linearity at the trim and D_off that calibrate() reaches, unless both are given."""
    if trim is None or d_off is None:
        # the search needs the channel's own noise to dither B - A, so it runs with the seed's noise
        rng = rng if rng is not None else np.random.default_rng(params.seed)
        trim, d_off = calibrate(params, rng, delta)
    _, code = sweep(params, trim, d_off, per_code, delta)
    return histogram(code, trim, d_off)


def code_error(params, trim, d_off, dv, delta=0.0, rng=None):
    """Codes against 2048 dV/0.5 V; an ideal channel reads 0 to 1 LSB above, since a code ends at its transition."""
    dv = np.asarray(dv, dtype=float)
    v_reset = REFERENCE_SPAN_V + delta
    _, code = Channel(params, trim, d_off, rng).convert(v_reset, v_reset - dv, 0.0)
    return code - dv / LSB_V


def worst_code_error(params, trim, d_off, dv, delta=0.0, rng=None):
    return float(np.max(np.abs(code_error(params, trim, d_off, dv, delta, rng))))
