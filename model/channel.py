import numpy as np

from kahcds.schedule import read_package

PACKAGE = read_package()
CYCLES = PACKAGE["CYCLES"]
COARSE_STEP = PACKAGE["COARSE_STEP"]
RAMP_LEN = PACKAGE["RAMP_LEN"]
CAL_RAMP_LEN = PACKAGE["CAL_RAMP_LEN"]
CAL_CX_STEPS = PACKAGE["CAL_CX_STEPS"]
TRIM_BITS = PACKAGE["TRIM_BITS"]

REFERENCE_SPAN_V = 0.5    # vrefp - vrefn
INPUT_SHARE = 0.5         # (Cs + Cr)/Cf, on the virtual ground in a column transfer
REFERENCE_SHARE = 0.25    # Cr/Cf, alone on the virtual ground
COUNTER_BITS = 13
CODE_BITS = 11
D_OFF_BITS = 8
CODE_MAX = (1 << CODE_BITS) - 1
LSB_V = REFERENCE_SPAN_V / (1 << CODE_BITS)   # at the column


def trim_slope(params, trim):
    """Ramp slope at a trim code, from the code-0 slope and each bit's own measured weight."""
    base = params.ramp_slope_v[0]
    return base + sum(params.ramp_slope_v[bit + 1] - base for bit in range(TRIM_BITS) if trim >> bit & 1)


def counter(value):
    """The sequencer's signed counter, which wraps."""
    half = 1 << (COUNTER_BITS - 1)
    return (np.asarray(value) + half) % (2 * half) - half


class Channel:
    def __init__(self, params, trim, d_off=0, rng=None):
        if not 0 <= int(trim) < 1 << TRIM_BITS:
            raise ValueError(f"trim {trim} is outside 0 to {(1 << TRIM_BITS) - 1}")
        if not -(1 << (D_OFF_BITS - 1)) <= int(d_off) < 1 << (D_OFF_BITS - 1):
            raise ValueError(f"D_off {d_off} does not fit its {D_OFF_BITS}-bit register")
        self.params = params
        self.trim = int(trim)
        self.d_off = int(d_off)
        self.rng = rng
        self.gain = 10 ** (params.ota_dc_gain_db / 20)

    def slope(self):
        return trim_slope(self.params, self.trim)

    def _noise(self, rms, shape):
        if self.rng is None or rms == 0:
            return np.zeros(shape)
        return self.rng.normal(0.0, rms, shape)

    # SWITCH EVENTS

    def auto_zero(self, shape=1):
        return self._noise(self.params.reset_noise_v, shape)

    def cx_step(self, w):
        return np.asarray(w, dtype=float) - self.params.cx_step_v

    def transfer(self, w, v_col, vz, subtract, add=False):
        """One phi2. v_col None is a step of Cr alone, as in ALIGN and the calibration pairs."""
        p = self.params
        w = np.asarray(w, dtype=float)
        reference = p.reference_step_v * (np.asarray(add, dtype=float) - np.asarray(subtract, dtype=float))
        if v_col is None:
            share = REFERENCE_SHARE
            column = 0.0
        else:
            share = INPUT_SHARE
            column = p.input_gain * p.reference_step_v * (np.asarray(v_col, dtype=float) - vz) / REFERENCE_SPAN_V
        w = w * (1 - share / self.gain) + (1 - p.settling_error) * (column + reference)
        return w + self._noise(p.transfer_noise_v, w.shape)

    def flip(self, w):
        p = self.params
        return -(1 + p.flip_gain_error) * np.asarray(w, dtype=float) + p.flip_offset_v

    def decide(self, w):
        w = np.asarray(w, dtype=float)
        return w + self.params.comparator_trip_v + self._noise(self.params.comparator_noise_v, w.shape) >= 0

    def ramp_count(self, w, limit):
        p = self.params
        w = np.asarray(w, dtype=float)
        slope = self.slope()
        count = np.full(w.shape, limit, dtype=np.int64)
        waiting = np.ones(w.shape, dtype=bool)
        for fire in range(limit):
            noise = self._noise(p.comparator_noise_v, w.shape)
            tripped = waiting & (w + p.comparator_trip_v + noise >= -(fire * slope + p.ramp_pedestal_v))
            count[tripped] = fire
            waiting &= ~tripped
            if not waiting.any():
                break
        return count

    # CONVERSIONS

    def convert(self, v_reset, v_signal, vz, cycles=CYCLES):
        v_reset, v_signal, vz = np.broadcast_arrays(
            np.asarray(v_reset, dtype=float), np.asarray(v_signal, dtype=float), np.asarray(vz, dtype=float))
        shape = v_reset.shape
        coarse = np.zeros(shape, dtype=np.int64)

        # reset, auto-zero and the first Cx step
        w = self.cx_step(self.auto_zero(shape))

        # reset half
        for _ in range(cycles):
            decision = self.decide(w)
            w = self.transfer(w, v_reset, vz, subtract=decision)
            coarse += COARSE_STEP * decision

        w = self.flip(w)

        # signal half
        for _ in range(cycles):
            decision = self.decide(w)
            w = self.transfer(w, v_signal, vz, subtract=decision)
            coarse -= COARSE_STEP * decision

        # ALIGN
        decision = self.decide(w)
        w = self.transfer(w, None, None, subtract=decision, add=~decision)
        coarse -= COARSE_STEP * np.where(decision, 1, -1)
        decision = self.decide(w)
        w = self.transfer(w, None, None, subtract=decision)
        coarse -= COARSE_STEP * decision
        w = self.cx_step(w)

        raw = counter(coarse + self.ramp_count(w, RAMP_LEN))
        code = np.clip(raw - self.d_off, 0, CODE_MAX)
        return raw, code

    def calibration_count(self, with_reference, n):
        """Fine counts of n calibration conversions, A (no reference) or B (one Cr step)."""
        w = self.cx_step(self.auto_zero(n))
        for _ in range(CAL_CX_STEPS):
            w = self.cx_step(w)

        # Cr's right plate switches in A as well, so both see its charge, noise and leak
        w = self.transfer(w, None, None, subtract=bool(with_reference))
        return self.ramp_count(w, CAL_RAMP_LEN)
