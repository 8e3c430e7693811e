# ---------------------------------------------------------------------------
# test_wander.py    baseline wander through the coupling capacitors
# ---------------------------------------------------------------------------

import pytest

from cowlrx import wander


def test_wander_known_answer():
    tau = wander.time_constant_ns(1e6)
    assert tau == pytest.approx(159.155, rel=1e-4)
    # 100 outer symbols of 62.5 ps at 300 mV over 159 ns
    assert wander.wander_mv(100, 300.0, 62.5, tau) == pytest.approx(11.781, rel=1e-3)
    assert wander.disparity_limit(11.781, 300.0, 62.5, tau) == pytest.approx(100, rel=1e-3)
    assert list(wander.eye_at_wander([80.0, 60.0], 5.0)) == [70.0, 50.0]


def test_running_disparity_of_known_patterns():
    assert wander.running_disparity([3, 3, 0, 0, 0]) == pytest.approx(3.0)
    assert wander.running_disparity([0, 0, 3]) == pytest.approx(2.0)
    assert wander.running_disparity([2, 1, 2, 1]) == pytest.approx(1 / 3)


def test_wander_refuses_bad_corner():
    with pytest.raises(ValueError):
        wander.time_constant_ns(0.0)
