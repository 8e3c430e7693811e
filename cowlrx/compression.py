# ---------------------------------------------------------------------------
# compression.py    static level compression of the front end
# ---------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

from cowlrx.params import ModelError

MIN_POINTS = 4                   # cubic fit
TABLE_POINTS = 2001              # starting guesses of the inverse
NEWTON_STEPS = 8
INVERSE_TOLERANCE_MV = 1e-9


@dataclass(frozen=True)
class Compression:
    """y = f(x) = offset + x + square x^2 + cube x^3, f'(0) = 1, on low..high.

    x is the linear response at the slicer, in slicer millivolts, and gain
    the small-signal pad-to-slicer gain that the pulse already carries.
    """

    offset_mv: float = 0.0
    square_per_mv: float = 0.0
    cube_per_mv2: float = 0.0
    low_mv: float = -np.inf
    high_mv: float = np.inf
    gain: float = 1.0
    residual_mv_rms: float = 0.0

    @classmethod
    def identity(cls):
        return cls()

    def _polynomial(self, x):
        return self.offset_mv + x + self.square_per_mv * x ** 2 + self.cube_per_mv2 * x ** 3

    def _slope(self, x):
        return 1.0 + 2.0 * self.square_per_mv * x + 3.0 * self.cube_per_mv2 * x ** 2

    def slope(self, x_mv):
        """df/dx, constant beyond the fitted range."""
        x = np.clip(np.asarray(x_mv, dtype=float), self.low_mv, self.high_mv)
        return self._slope(x)

    # Beyond the fitted points f runs on along its end tangent, so that a
    # worst case past the largest settled level neither folds back nor runs away.
    def apply(self, x_mv):
        x = np.asarray(x_mv, dtype=float)
        inside = np.clip(x, self.low_mv, self.high_mv)
        return self._polynomial(inside) + self._slope(inside) * (x - inside)

    def invert(self, y_mv):
        y = np.asarray(y_mv, dtype=float)
        if self.square_per_mv == 0.0 and self.cube_per_mv2 == 0.0:
            return y - self.offset_mv

        # table guess, then Newton on the monotonic cubic
        grid = np.linspace(self.low_mv, self.high_mv, TABLE_POINTS)
        values = self._polynomial(grid)
        x = np.interp(y, values, grid)
        for _ in range(NEWTON_STEPS):
            x = np.clip(x - (self._polynomial(x) - y) / self._slope(x), self.low_mv, self.high_mv)

        # end tangents outside the table
        below, above = y < values[0], y > values[-1]
        x = np.where(below, self.low_mv + (y - values[0]) / self._slope(self.low_mv), x)
        x = np.where(above, self.high_mv + (y - values[-1]) / self._slope(self.high_mv), x)
        error = np.abs(self.apply(x) - y)
        if np.any(error > INVERSE_TOLERANCE_MV * np.maximum(1.0, np.abs(y))):
            raise ModelError(f"compression inverse missed by {error.max():.3g} mV")
        return x


# ---------------------------------------------------------------------------
# Fit
# ---------------------------------------------------------------------------

def fit(transfer):
    """Cubic through the settled transfer points, normalised to unit slope at zero."""
    pad = np.asarray(transfer.pad_mv, dtype=float)
    slicer = np.asarray(transfer.slicer_mv, dtype=float)
    if len(np.unique(pad)) < MIN_POINTS:
        raise ModelError(f"transfer: {len(np.unique(pad))} distinct points, "
                         f"a cubic needs {MIN_POINTS}")
    coefficients = np.polynomial.polynomial.polyfit(pad, slicer, 3)
    a0, a1, a2, a3 = coefficients
    if a1 <= 0:
        raise ModelError(f"transfer: small-signal gain {a1:.3g} is not positive")
    residual = slicer - np.polynomial.polynomial.polyval(pad, coefficients)

    # x = a1 * pad, so f'(0) = 1 and the pulse carries the gain
    compression = Compression(offset_mv=a0, square_per_mv=a2 / a1 ** 2,
                              cube_per_mv2=a3 / a1 ** 3, low_mv=a1 * pad.min(),
                              high_mv=a1 * pad.max(), gain=a1,
                              residual_mv_rms=float(np.sqrt(np.mean(residual ** 2))))
    check_monotonic(compression)
    return compression


def check_monotonic(compression):
    """f' must stay positive over the fitted range."""
    candidates = [compression.low_mv, compression.high_mv]
    if compression.cube_per_mv2 != 0.0:
        vertex = -compression.square_per_mv / (3.0 * compression.cube_per_mv2)
        if compression.low_mv < vertex < compression.high_mv:
            candidates.append(vertex)
    least = min(compression._slope(x) for x in candidates)
    if least <= 0:
        raise ModelError(f"transfer fit is not monotonic (least slope {least:.3g})")
