import numpy as np

from .channel import COARSE_STEP, D_OFF_BITS, PACKAGE, REFERENCE_SPAN_V, TRIM_BITS, Channel, trim_slope

CAL_PAIRS = PACKAGE["CAL_PAIRS"]
CAL_FINAL_PAIRS = PACKAGE["CAL_FINAL_PAIRS"]
OFFSET_CONVERSIONS = PACKAGE["OFFSET_CONVERSIONS"]
TRIM_MAX = (1 << TRIM_BITS) - 1


class TrimSearch:
    """The sequencer's trim search, fed one sum of B - A at a time."""

    def __init__(self):
        self.bit = TRIM_BITS - 1
        self.kept = 0
        self.trim = 1 << self.bit
        self.pairs = CAL_PAIRS
        self.final_sums = []
        self.history = []
        self.done = False
        self.result = None

    def record(self, sum_of_b_minus_a):
        if self.done:
            raise RuntimeError("the trim search is already done")
        total = int(sum_of_b_minus_a)
        self.history.append((self.trim, self.pairs, total))

        # bit trials, MSB first
        if self.bit >= 0:
            if total >= COARSE_STEP * self.pairs:
                self.kept = self.trim
            self.bit -= 1
            if self.bit >= 0:
                self.trim = self.kept | (1 << self.bit)
            elif self.kept == TRIM_MAX:
                self._finish(self.kept)
            else:
                self.trim = self.kept
                self.pairs = CAL_FINAL_PAIRS
            return

        # t* and t* + 1 again, the nearer sum wins and t* takes a tie
        self.final_sums.append(total)
        if len(self.final_sums) == 1:
            self.trim = self.kept + 1
            return
        target = COARSE_STEP * CAL_FINAL_PAIRS
        kept_sum, next_sum = self.final_sums
        self._finish(self.kept + 1 if abs(next_sum - target) < abs(kept_sum - target) else self.kept)

    def _finish(self, trim):
        self.result = trim
        self.trim = trim
        self.pairs = 0
        self.done = True


def search_trim(params, rng=None):
    search = TrimSearch()
    while not search.done:
        channel = Channel(params, search.trim, rng=rng)
        a = channel.calibration_count(False, search.pairs)
        b = channel.calibration_count(True, search.pairs)
        search.record(np.sum(b - a))
    return search.result


def offset_register(raw):
    """D_off from the raw counts of the offset conversions: rounded mean, saturated to its register."""
    if OFFSET_CONVERSIONS & (OFFSET_CONVERSIONS - 1):
        raise ValueError(f"OFFSET_CONVERSIONS = {OFFSET_CONVERSIONS} is not a power of two")
    if len(raw) != OFFSET_CONVERSIONS:
        raise ValueError(f"D_off needs {OFFSET_CONVERSIONS} conversions, got {len(raw)}")
    shift = OFFSET_CONVERSIONS.bit_length() - 1
    mean = (int(np.sum(raw)) + (OFFSET_CONVERSIONS >> 1)) >> shift
    limit = 1 << (D_OFF_BITS - 1)
    return max(-limit, min(limit - 1, mean))


def measure_offset(params, trim, rng=None, delta=0.0):
    # without the transfer pulse the signal half sees the reset level again
    channel = Channel(params, trim, rng=rng)
    v_reset = np.full(OFFSET_CONVERSIONS, REFERENCE_SPAN_V + delta)
    raw, _ = channel.convert(v_reset, v_reset, 0.0)
    return offset_register(raw)


def calibrate(params, rng=None, delta=0.0):
    trim = search_trim(params, rng)
    return trim, measure_offset(params, trim, rng, delta)


def span_error_pct(params, trim):
    return 100 * (COARSE_STEP * trim_slope(params, trim) / params.reference_step_v - 1)


def best_trim(params):
    return min(range(TRIM_MAX + 1), key=lambda trim: abs(span_error_pct(params, trim)))
