import math

import numpy as np
import pytest

from sim.measure import MeasureError
from sim.vco_measure import running_mean, settling_time


def test_rising_exponential_settles_at_known_time():
    tau = 2e-6
    t = np.linspace(0, 20e-6, 20001)
    v = 4e-6 * (1 - np.exp(-t / tau))
    expected = tau * math.log(50)
    assert settling_time(t, v, 4e-6, 0.02) == pytest.approx(expected, rel=1e-3)


def test_falling_step_with_negative_final():
    tau = 1e-6
    t = np.linspace(0, 10e-6, 10001)
    v = -1.0 + 2.0 * np.exp(-t / tau)
    expected = tau * math.log(100)
    assert settling_time(t, v, -1.0, 0.02) == pytest.approx(expected, rel=1e-3)


def test_late_excursion_counts():
    t = np.linspace(0, 10.0, 1001)
    v = np.ones_like(t)
    v[(t > 6.0) & (t < 7.0)] = 1.5
    assert settling_time(t, v, 1.0, 0.05) == pytest.approx(7.0, abs=0.011)


def test_start_skips_earlier_samples():
    t = np.linspace(0, 10.0, 1001)
    v = np.where(t < 3.0, 0.0, 1.0)
    assert settling_time(t, v, 1.0, 0.05, start=5.0) == pytest.approx(5.0)
    assert settling_time(t, v, 1.0, 0.05) == pytest.approx(3.0, abs=0.011)


def test_unsettled_waveform_fails():
    t = np.linspace(0, 1.0, 101)
    with pytest.raises(MeasureError):
        settling_time(t, t, 2.0, 0.02)


def test_garbled_input_fails():
    t = np.linspace(0, 1.0, 11)
    v = np.ones(11)
    v[4] = np.nan
    with pytest.raises(MeasureError):
        settling_time(t, v, 1.0, 0.02)
    with pytest.raises(MeasureError):
        settling_time(t, np.ones(10), 1.0, 0.02)
    with pytest.raises(MeasureError):
        settling_time(t, np.ones(11), 0.0, 0.02)


def test_running_mean_of_constant_and_ramp():
    t = np.linspace(0, 10.0, 1001)
    grid, mean = running_mean(t, 3.0 * np.ones_like(t), 1.0)
    assert grid[0] == pytest.approx(1.0)
    assert np.allclose(mean, 3.0)
    grid, mean = running_mean(t, 2.0 * t, 1.0)
    assert np.allclose(mean, 2.0 * (grid - 0.5))


def test_running_mean_removes_alternation():
    t = np.linspace(0, 10.0, 1001)
    v = 1.0 + 0.1 * np.where(np.arange(len(t)) % 2 == 0, 1.0, -1.0)
    grid, mean = running_mean(t, v, 1.0)
    assert np.all(np.abs(mean - 1.0) < 0.002)


def test_running_mean_rejects_bad_window():
    t = np.linspace(0, 1.0, 11)
    with pytest.raises(MeasureError):
        running_mean(t, np.ones(11), 0.0)
    with pytest.raises(MeasureError):
        running_mean(t, np.ones(11), 2.0)
    with pytest.raises(MeasureError):
        running_mean(t, np.ones(10), 0.1)
