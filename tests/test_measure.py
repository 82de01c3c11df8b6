import numpy as np
import pytest

from sim import measure


def square(freq, duty, cycles, points=2000, delay=0.0, high=1.8):
    t = np.linspace(0, cycles / freq, cycles * points + 1)
    phase = ((t - delay) * freq) % 1.0
    return t, np.where(phase < duty, high, 0.0)


def test_crossings_rise_and_fall_are_distinct():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 2.0, 2.0, 0.0, 0.0])
    assert measure.crossings(t, v, 1.0, "rise") == pytest.approx([0.5])
    assert measure.crossings(t, v, 1.0, "fall") == pytest.approx([2.5])


def test_crossing_interpolates():
    t = np.array([0.0, 4.0])
    v = np.array([0.0, 1.0])
    assert measure.crossings(t, v, 0.25, "rise")[0] == pytest.approx(1.0)


def test_frequency_of_known_square():
    t, v = square(27.12e6, 0.5, 40)
    assert measure.frequency(t, v, 0.9) == pytest.approx(27.12e6, rel=1e-4)


def test_frequency_window():
    t1, v1 = square(10e6, 0.5, 20)
    t2, v2 = square(20e6, 0.5, 40)
    t = np.concatenate((t1, t1[-1] + t2[1:]))
    v = np.concatenate((v1, v2[1:]))
    assert measure.frequency(t, v, 0.9, start=t1[-1] + 1e-9) == pytest.approx(20e6, rel=1e-3)
    assert measure.frequency(t, v, 0.9, stop=t1[-1] - 1e-9) == pytest.approx(10e6, rel=1e-3)


def test_duty_of_known_square_and_its_complement():
    t, v = square(27e6, 0.47, 30)
    assert measure.duty(t, v, 0.9) == pytest.approx(0.47, abs=1e-3)
    assert measure.duty(t, 1.8 - v, 0.9) == pytest.approx(0.53, abs=1e-3)


def test_mean_power_of_known_current():
    t = np.linspace(0, 1e-6, 1001)
    i = np.where(t < 0.5e-6, 100e-6, 300e-6)
    assert measure.mean_power(t, i, 1.8) == pytest.approx(1.8 * 200e-6, rel=1e-2)
    assert measure.mean_power(t, i, 1.8, start=0.6e-6) == pytest.approx(1.8 * 300e-6, rel=1e-6)


def test_worst_in_both_orders():
    assert measure.worst([48.1, 51.7], "max") == 51.7
    assert measure.worst([51.7, 48.1], "max") == 51.7
    assert measure.worst([48.1, 51.7], "min") == 48.1
    assert measure.worst([51.7, 48.1], "min") == 48.1


@pytest.mark.parametrize("t, v", [
    ([], []),
    ([0.0, 1.0], [0.0]),
    ([0.0, 1.0, 2.0], [0.0, float("nan"), 1.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
])
def test_garbled_waveform_fails(t, v):
    with pytest.raises(measure.MeasureError):
        measure.crossings(t, v, 0.5)


def test_too_few_edges_fails():
    t, v = square(1e6, 0.5, 1)
    with pytest.raises(measure.MeasureError):
        measure.frequency(t, v, 0.9)
    with pytest.raises(measure.MeasureError):
        measure.duty(np.linspace(0, 1, 10), np.zeros(10), 0.9)


def test_worst_of_nothing_fails():
    with pytest.raises(measure.MeasureError):
        measure.worst([], "max")
    with pytest.raises(measure.MeasureError):
        measure.worst([1.0, float("inf")], "max")


def test_fit_frequency_ignores_bounded_wander():
    period = 1 / 27.12e6
    wander = 2e-9 * np.sin(np.arange(1085) * 0.37)
    edges = 5e-6 + np.arange(1085) * period + wander
    assert measure.fit_frequency(edges) == pytest.approx(27.12e6, rel=2e-6)
    assert measure.fit_frequency(edges[::2]) == pytest.approx(27.12e6 / 2, rel=2e-6)


def test_fit_frequency_refuses_bad_edges():
    with pytest.raises(measure.MeasureError):
        measure.fit_frequency([1.0, 2.0])
    with pytest.raises(measure.MeasureError):
        measure.fit_frequency([1.0, 3.0, 2.0, 4.0])
