import numpy as np
import pytest

from sim.divider_measure import edge_times, high_times, lag, ratio
from sim.measure import MeasureError


def trapezoid(period, high, rise, fall, cycles, step=1e-12, top=1.8):
    """Pulse train that rises in rise seconds, stays high for high seconds, then falls in fall seconds."""
    t = np.arange(0, cycles * period, step)
    phase = t % period
    v = np.clip(phase / rise, 0, 1)
    v = np.where(phase > rise + high, np.clip(1 - (phase - rise - high) / fall, 0, 1), v)
    return t, top * v


def test_edge_times_tell_rise_from_fall():
    t, v = trapezoid(10e-9, 4e-9, 200e-12, 500e-12, 4)
    rise = edge_times(t, v, 0.18, 1.62, "rise")
    fall = edge_times(t, v, 0.18, 1.62, "fall")
    assert rise == pytest.approx(160e-12, abs=2e-12)
    assert fall == pytest.approx(400e-12, abs=2e-12)


def test_edge_times_window():
    t1, v1 = trapezoid(10e-9, 4e-9, 200e-12, 200e-12, 3)
    t2, v2 = trapezoid(10e-9, 4e-9, 600e-12, 600e-12, 3)
    t = np.concatenate((t1, t1[-1] + 1e-12 + t2))
    v = np.concatenate((v1, v2))
    late = edge_times(t, v, 0.18, 1.62, "rise", start=t1[-1])
    early = edge_times(t, v, 0.18, 1.62, "rise", stop=t1[-1])
    assert np.max(late) == pytest.approx(480e-12, abs=2e-12)
    assert np.max(early) == pytest.approx(160e-12, abs=2e-12)


def test_edge_times_reject_runt_and_bad_levels():
    t = np.linspace(0, 4, 401)
    v = np.interp(t, [0, 1, 1.5, 2, 3, 4], [0, 1.0, 0.1, 0.1, 1.8, 1.8])
    with pytest.raises(MeasureError):
        edge_times(t, v, 0.18, 1.62, "rise")
    with pytest.raises(MeasureError):
        edge_times(t, v, 1.62, 0.18, "rise")
    with pytest.raises(MeasureError):
        edge_times(t, v, 0.18, 1.62, "both")
    with pytest.raises(MeasureError):
        edge_times(t, np.zeros_like(t), 0.18, 1.62, "rise")


def test_lag_takes_the_latest_reference_before_each_event():
    references = [0.0, 10.0, 20.0, 30.0]
    events = [11.5, 31.0, 25.0]
    assert lag(references, events) == pytest.approx([1.5, 1.0, 5.0])


def test_lag_needs_a_reference_first():
    with pytest.raises(MeasureError):
        lag([10.0, 20.0], [5.0, 15.0])
    with pytest.raises(MeasureError):
        lag([], [1.0])


def test_high_times_of_known_pulse():
    t, v = trapezoid(10e-9, 3e-9, 100e-12, 100e-12, 5)
    widths = high_times(t, v, 0.9, start=1e-9)
    assert widths == pytest.approx(3.1e-9, abs=2e-12)
    low = high_times(t, 1.8 - v, 0.9, start=1e-9)
    assert low == pytest.approx(6.9e-9, abs=2e-12)


def test_high_times_needs_a_whole_pulse():
    t = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError):
        high_times(t, np.where(t > 0.5, 1.8, 0.0), 0.9)


def test_ratio_counts_whole_cycles_only():
    period = 1 / 54.6e6
    assert ratio(27 * period + 50e-12, period) == 27
    assert ratio(16 * period, period) == 16
    with pytest.raises(MeasureError):
        ratio(27.5 * period, period)
    with pytest.raises(MeasureError):
        ratio(float("nan"), period)
