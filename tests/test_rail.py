import numpy as np
import pytest

from clomod import rail

PERIOD = 1e-9


def sawtooth(count, depth, offsets):
    """A rail that drops by depth at each symbol start and recovers linearly, on a stepped mean."""
    time = np.linspace(0, count * PERIOD, count * 200 + 1)
    index = np.minimum((time // PERIOD).astype(int), count - 1)
    within = time / PERIOD - index
    return time, 0.8 + offsets[index] - depth * (1 - within)


def test_means_follow_the_symbol_offsets_not_the_ripple():
    offsets = np.array([0.0, 0.002, -0.001, 0.0, 0.003, 0.0])
    time, values = sawtooth(6, 0.030, offsets)
    means = rail.symbol_means(time, values, 0, PERIOD, 6)
    assert np.allclose(means, 0.8 + offsets - 0.015, atol=2e-4)
    assert np.ptp(means) == pytest.approx(0.004, abs=3e-4)


def test_ripple_is_the_depth_within_a_symbol():
    time, values = sawtooth(6, 0.030, np.zeros(6))
    assert rail.ripple(time, values, 0, PERIOD, 6) == pytest.approx(0.030, rel=0.02)
    time, values = sawtooth(6, 0.010, np.zeros(6))
    assert rail.ripple(time, values, 0, PERIOD, 6) == pytest.approx(0.010, rel=0.02)


def test_median_ignores_one_odd_symbol_in_either_order():
    time, values = sawtooth(5, 0.010, np.zeros(5))
    bumped = values.copy()
    bumped[(time > 0.4 * PERIOD) & (time < 0.6 * PERIOD)] += 0.050
    assert rail.ripple(time, bumped, 0, PERIOD, 5) == pytest.approx(0.010, rel=0.02)
    reversed_values = bumped[::-1]
    assert rail.ripple(time, reversed_values, 0, PERIOD, 5) == pytest.approx(0.010, rel=0.05)


def test_record_too_short_fails():
    time, values = sawtooth(4, 0.010, np.zeros(4))
    with pytest.raises(rail.RailError):
        rail.symbol_means(time, values, 0, PERIOD, 5)
    with pytest.raises(rail.RailError):
        rail.ripple(time, values, -PERIOD, PERIOD, 2)
