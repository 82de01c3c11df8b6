import numpy as np
import pytest

from sim.measure import MeasureError
from sim.tunectl_measure import largest_magnitude, mean_between, settle_time


def exponential(tau, final, start=1e-6, stop=60e-6, points=60001):
    t = np.linspace(0, stop, points)
    v = np.where(t < start, 0.0, final * (1 - np.exp(-(t - start) / tau)))
    return t, v


def test_settle_time_of_known_exponential():
    t, v = exponential(10e-6, 0.85)
    # 10 mV from 0.85 V takes tau * ln(85)
    assert settle_time(t, v, 0.85, 0.01, 1e-6) == pytest.approx(10e-6 * np.log(85), rel=1e-3)


def test_settle_time_counts_from_start_not_zero():
    t, v = exponential(2e-6, 0.85, start=20e-6)
    assert settle_time(t, v, 0.85, 0.01, 20e-6) == pytest.approx(2e-6 * np.log(85), rel=1e-3)


def test_settle_time_from_above():
    t, v = exponential(5e-6, -0.3)
    v = v + 1.15
    assert settle_time(t, v, 0.85, 0.01, 1e-6) == pytest.approx(5e-6 * np.log(30), rel=1e-3)


def test_settle_time_waits_for_the_last_excursion():
    t = np.linspace(0, 10, 1001)
    v = np.full_like(t, 1.0)
    v[(t > 6) & (t < 7)] = 2.0
    assert settle_time(t, v, 1.0, 0.1, 0.0) == pytest.approx(7.0, abs=0.02)


def test_settle_time_fails_when_never_settled():
    t, v = exponential(100e-6, 0.85)
    with pytest.raises(MeasureError):
        settle_time(t, v, 0.85, 0.01, 1e-6)
    with pytest.raises(MeasureError):
        settle_time(t, v, 0.5, 0.01, 1e-6, stop=2e-6)


def test_settle_time_rejects_bad_window_and_input():
    t, v = exponential(1e-6, 0.85)
    with pytest.raises(MeasureError):
        settle_time(t, v, 0.85, 0.01, 70e-6)
    with pytest.raises(MeasureError):
        settle_time(t, v, 0.85, 0.0, 1e-6)
    with pytest.raises(MeasureError):
        settle_time(t[:-1], v, 0.85, 0.01, 1e-6)
    v[5] = np.nan
    with pytest.raises(MeasureError):
        settle_time(t, v, 0.85, 0.01, 1e-6)


def test_mean_between_ramp_and_step():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 2.0, 3.0])
    assert mean_between(t, v, 1.0, 3.0) == pytest.approx(2.0)
    assert mean_between(t, v, 0.5, 1.5) == pytest.approx(1.0)
    step = np.array([0.0, 0.0, 4.0, 4.0])
    assert mean_between(np.array([0.0, 1.0, 1.0, 3.0]), step, 0.0, 3.0) == pytest.approx(8.0 / 3.0)


def test_mean_between_rejects_window_outside():
    t = np.array([0.0, 1.0])
    v = np.array([1.0, 1.0])
    with pytest.raises(MeasureError):
        mean_between(t, v, 0.5, 2.0)
    with pytest.raises(MeasureError):
        mean_between(t, v, 0.8, 0.2)


def test_largest_magnitude_keeps_sign_in_both_orders():
    assert largest_magnitude([0.1, -0.3, 0.2]) == -0.3
    assert largest_magnitude([0.2, -0.3, 0.1][::-1]) == -0.3
    assert largest_magnitude([-0.1, 0.4]) == 0.4
    assert largest_magnitude([0.4, -0.1]) == 0.4


def test_largest_magnitude_rejects_empty_and_garbled():
    with pytest.raises(MeasureError):
        largest_magnitude([])
    with pytest.raises(MeasureError):
        largest_magnitude([0.1, float("nan")])
    with pytest.raises(ValueError):
        largest_magnitude(["leak"])
