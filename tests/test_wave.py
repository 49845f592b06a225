# ----------------------------------------------------------------------------
# test_wave.py -- crossings, integrals and slopes
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from measure import wave

PERIOD = 1 / 6.78e6


def sine():
    time = np.linspace(0, 3 * PERIOD, 30001)
    return time, 0.5 * np.sin(2 * np.pi * time / PERIOD + 0.3)


def test_crossing_edges_are_not_swapped():
    time, value = sine()
    rises = wave.crossings(time, value, 0.0, "rise")
    falls = wave.crossings(time, value, 0.0, "fall")
    first_rise = (2 * np.pi - 0.3) / (2 * np.pi) * PERIOD
    first_fall = (np.pi - 0.3) / (2 * np.pi) * PERIOD
    assert rises[0] == pytest.approx(first_rise, abs=1e-12)
    assert falls[0] == pytest.approx(first_fall, abs=1e-12)
    assert np.allclose(np.diff(rises), PERIOD, atol=1e-12)


def test_crossing_level():
    time = np.array([0.0, 1.0, 2.0])
    value = np.array([0.0, 1.0, 0.0])
    assert wave.crossings(time, value, 0.25, "rise")[0] == pytest.approx(0.25)
    assert wave.crossings(time, value, 0.25, "fall")[0] == pytest.approx(1.75)
    with pytest.raises(ValueError):
        wave.crossings(time, value, 0.25, "up")


def test_integral_with_partial_ends():
    time = np.linspace(0, 1, 101)
    assert wave.integral(time, time ** 2, 0.25, 0.755) == pytest.approx((0.755 ** 3 - 0.25 ** 3) / 3, rel=1e-3)
    assert wave.integral(time, 2 + 0 * time, 0.1, 0.6) == pytest.approx(1.0)
    with pytest.raises(ValueError):
        wave.integral(time, time, 0.6, 0.1)


def test_duration_and_slope():
    time = np.linspace(0, 1e-6, 100001)
    value = 20e6 * (time - 0.5e-6)
    assert wave.duration(time, value > 0, 0, 1e-6) == pytest.approx(0.5e-6, rel=1e-3)
    assert wave.slope(time, value, 0.5e-6, 1e-9) == pytest.approx(20e6, rel=1e-6)
    assert wave.slope(time, -value, 0.5e-6, 1e-9) == pytest.approx(-20e6, rel=1e-6)


@pytest.mark.parametrize("order", [(1.0, 3.0), (3.0, 1.0)])
def test_window_extreme_both_orders(order):
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, order[0], order[1], 0.0])
    assert wave.window_extreme(time, value, 0.5, 2.5, np.max) == 3.0
    assert wave.window_extreme(time, value, 0.5, 2.5, np.min) == 1.0
