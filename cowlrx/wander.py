# ---------------------------------------------------------------------------
# wander.py    baseline wander through the gain stage's coupling
# ---------------------------------------------------------------------------

import numpy as np

from cowlrx.pulse import amplitudes

# wander allowed to the payload, against the 30 mV eye row and a budgeted
# eye near 85 mV at the slow corners
ALLOWED_WANDER_MV = 5.0


def time_constant_ns(corner_hz):
    """First-order high-pass time constant."""
    if corner_hz <= 0:
        raise ValueError("high-pass corner must be positive")
    return 1e9 / (2 * np.pi * corner_hz)


def running_disparity(levels):
    """Largest |sum of symbol amplitudes| over any window, outer level = 1."""
    total = np.concatenate([[0.0], np.cumsum(amplitudes(levels))])
    return float(total.max() - total.min())


def wander_mv(disparity, outer_mv, ui_ps, tau_ns):
    """Baseline shift after a window of the given disparity, for windows short against tau."""
    return outer_mv * disparity * ui_ps / (tau_ns * 1e3)


def disparity_limit(allowed_mv, outer_mv, ui_ps, tau_ns):
    """Running disparity that moves the baseline by allowed_mv."""
    if outer_mv <= 0:
        raise ValueError("outer level must be positive")
    return allowed_mv * tau_ns * 1e3 / (outer_mv * ui_ps)


def eye_at_wander(budgeted_mv, wander):
    """A fixed threshold loses the wander on one side of the eye, so the height loses twice it."""
    return np.asarray(budgeted_mv, dtype=float) - 2 * wander
