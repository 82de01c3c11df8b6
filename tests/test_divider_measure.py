import numpy as np
import pytest

from sim.divider_measure import (count_misses, counts_between, edge_times, high_times, lag,
                                  race_margins, ratio)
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


def test_counts_between_known_counts():
    clock = np.arange(0.0, 100.0, 1.0)
    assert list(counts_between(clock, [0.5, 27.5, 54.5, 77.5])) == [27, 27, 23]
    # an edge on a mark belongs to the period that it closes
    assert list(counts_between(clock, [0.0, 3.0, 10.0])) == [3, 7]


def test_counts_between_rejects_bad_marks():
    clock = np.arange(0.0, 100.0, 1.0)
    with pytest.raises(MeasureError):
        counts_between(clock, [5.0])
    with pytest.raises(MeasureError):
        counts_between(clock, [5.0, 3.0])
    with pytest.raises(MeasureError):
        counts_between(clock, [5.0, float("nan")])
    with pytest.raises(MeasureError):
        counts_between(clock, [50.0, 150.0])
    with pytest.raises(MeasureError):
        counts_between([], [1.0, 2.0])


def test_count_misses():
    assert count_misses([27, 27, 28, 26], [27, 28, 28, 26]) == 1
    assert count_misses([27, 28, 28, 26], [27, 27, 28, 26]) == 1
    assert count_misses([23, 31], [23, 31]) == 0
    with pytest.raises(MeasureError):
        count_misses([27, 27], [27, 27, 28])
    with pytest.raises(MeasureError):
        count_misses([], [])


def ramps(t, edges, width, start_high=False, top=1.8):
    """Square wave whose transitions are linear ramps of width, centred on the given times."""
    v = np.full_like(t, top if start_high else 0.0)
    high = start_high
    for edge in edges:
        ramp = np.clip((t - (edge - width / 2)) / width, 0, 1)
        after = t >= edge - width / 2
        v = np.where(after, top * (1 - ramp) if high else top * ramp, v)
        high = not high
    return v


def phases(skew=50e-12, edge=60e-12):
    t = np.arange(0, 40e-9, 1e-12)
    leading_edges = np.arange(2e-9, 38e-9, 5e-9)
    leading = ramps(t, leading_edges, edge)
    trail = ramps(t, leading_edges + skew, edge, start_high=True)
    return t, leading_edges, leading, trail


def test_race_margin_known_answer():
    t, leading_edges, leading, trail = phases()
    # one output toggles 200 ps after each rising leading edge
    output = ramps(t, leading_edges[::2] + 200e-12, 60e-12)
    margins = race_margins(t, leading, trail, [output], 0.9, 0.36, 1.44)
    # trail is off 50 - 30 + 48 ps after the leading phase's crossing, the output starts 200 - 30 + 12 ps after it
    assert len(margins) == len(leading_edges[::2])
    assert margins == pytest.approx(114e-12, abs=2e-12)
    # a falling output is timed where it leaves the high rail
    falling = race_margins(t, leading, trail, [1.8 - output], 0.9, 0.36, 1.44)
    assert falling == pytest.approx(114e-12, abs=2e-12)


def test_race_margin_goes_negative_for_a_fast_output():
    t, leading_edges, leading, trail = phases(skew=150e-12)
    output = ramps(t, leading_edges[::2] + 100e-12, 60e-12)
    assert race_margins(t, leading, trail, [output], 0.9, 0.36, 1.44).max() == pytest.approx(-86e-12, abs=2e-12)


def test_race_margin_takes_the_earliest_output_in_either_order():
    t, leading_edges, leading, trail = phases()
    slow = ramps(t, leading_edges[::2] + 300e-12, 60e-12)
    fast = ramps(t, leading_edges[::2] + 200e-12, 60e-12)
    first = race_margins(t, leading, trail, [slow, fast], 0.9, 0.36, 1.44)
    second = race_margins(t, leading, trail, [fast, slow], 0.9, 0.36, 1.44)
    assert first == pytest.approx(114e-12, abs=2e-12)
    assert second == pytest.approx(first)


def test_race_margin_rejects_bad_input():
    t, leading_edges, leading, trail = phases()
    output = ramps(t, leading_edges[::2] + 200e-12, 60e-12)
    with pytest.raises(MeasureError):
        race_margins(t, leading, trail, [], 0.9, 0.36, 1.44)
    with pytest.raises(MeasureError):
        race_margins(t, leading, trail, [output], 0.9, 1.44, 0.36)
    with pytest.raises(MeasureError):
        race_margins(t, leading, np.full_like(t, 1.8), [output], 0.9, 0.36, 1.44)
    with pytest.raises(MeasureError):
        race_margins(t, leading, trail, [np.zeros_like(t)], 0.9, 0.36, 1.44)
    with pytest.raises(MeasureError):
        race_margins(t, leading, trail, [output[:-1]], 0.9, 0.36, 1.44)
