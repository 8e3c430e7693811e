# ---------------------------------------------------------------------------
# test_driver.py    far-end driver currents and levels
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from cowlrx import driver


def test_branch_currents_sum_and_sign():
    times, positive, negative = driver.branch_currents([3, 0], start=100e-12)
    assert np.allclose(positive + negative, driver.TOTAL_CURRENT)
    # zero differential before the first symbol
    assert positive[0] == pytest.approx(negative[0])
    # top level: the p side sinks nothing, so it sits highest
    after_first = np.searchsorted(times, 100e-12 + driver.RAMP, side="right") - 1
    assert positive[after_first] == pytest.approx(0.0)
    assert negative[-1] == pytest.approx(0.0)


def test_levels_are_600_mvppd_into_50_ohm():
    for level, expected in ((0, -0.3), (1, -0.1), (2, 0.1), (3, 0.3)):
        _, positive, negative = driver.branch_currents([level], start=0.0)
        # 50 ohm at the driver and 50 ohm at the load, in parallel on each side
        assert (negative[-1] - positive[-1]) * 25.0 == pytest.approx(expected)


def test_edges_are_10_ps_from_20_to_80_percent():
    times, positive, _ = driver.branch_currents([3], start=0.0)
    assert (times[-1] - times[-2]) * 0.6 == pytest.approx(10e-12)
