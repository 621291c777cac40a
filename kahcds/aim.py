from . import measure

COARSE = 128
# fine count that the boundary conversion must read, raw code modulo 128
BOUNDARY_FINE = (2, 10)


def fine_count(code):
    return code % COARSE


def in_window(case, code):
    """Whether a boundary case reads what it was aimed at."""
    if case == "boundary_above":
        return code // COARSE == 8 and BOUNDARY_FINE[0] <= fine_count(code) <= BOUNDARY_FINE[1]
    if case == "boundary_below":
        return code // COARSE == 7
    return True


class Aim:
    """Charge and vz for a wanted code, from the channel's own offset and column swing."""

    def __init__(self, column_reset, swing_per_coulomb, offset=0.0):
        self.column_reset = column_reset
        self.swing_per_coulomb = swing_per_coulomb
        self.offset = offset

    def charge(self, code):
        return (code - self.offset) / measure.CODES_PER_VOLT / self.swing_per_coulomb

    def vz(self, delta):
        return self.column_reset - 0.5 - delta

    def learn(self, charge, figures, code):
        swing = figures["col_reset"] - figures["col_signal"]
        if charge <= 0 or swing <= 0:
            raise measure.MeasurementError(f"a conversion with charge {charge:g} C swung {swing:g} V")
        self.column_reset = figures["col_reset"]
        self.swing_per_coulomb = swing / charge
        self.offset = code - measure.CODES_PER_VOLT * swing
