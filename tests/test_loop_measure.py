import numpy as np
import pytest

from sim import loopdeck, measure


def test_phase_errors_sign_and_size():
    ref = np.arange(10) * 500e-9 + 1e-6
    late = ref + 20e-9
    early = ref - 7e-9
    assert loopdeck.phase_errors(ref, late) == pytest.approx(np.full(10, 20e-9))
    assert loopdeck.phase_errors(ref, early) == pytest.approx(np.full(10, -7e-9))


def test_phase_errors_picks_nearest_edge():
    ref = np.array([1e-6, 1.5e-6])
    fb = np.array([0.99e-6, 1.2e-6, 1.51e-6])
    assert loopdeck.phase_errors(ref, fb) == pytest.approx([-10e-9, 10e-9])


def test_phase_errors_without_edges_fails():
    with pytest.raises(measure.MeasureError):
        loopdeck.phase_errors([], [1e-6])


def lo_wave(freqs, step):
    """Square wave whose frequency is freqs(t), sampled every step."""
    t = np.arange(0, 40e-6, step)
    phase = np.cumsum(freqs(t)) * step
    return t, np.where(phase % 1.0 < 0.5, 1.8, 0.0)


def test_settling_time_finds_the_step():
    target = 27.12e6
    t, v = lo_wave(lambda t: np.where(t < 12e-6, target * 1.001, target), 0.2e-9)
    settled = loopdeck.settling_time(t, v, 0.9, target, 0.0, limit_ppm=37)
    assert 12e-6 <= settled <= 17.5e-6


def test_settling_time_never_settles():
    target = 27.12e6
    t, v = lo_wave(lambda t: np.full_like(t, target * 1.0005), 0.2e-9)
    assert loopdeck.settling_time(t, v, 0.9, target, 0.0, limit_ppm=37) == float("inf")


def divided(ratios, period=18.4e-9, step=0.1e-9):
    """A clock and a feedback pulse that rises after each run of ratios[k] clock cycles."""
    total = int(sum(ratios)) + 2
    t = np.arange(0, total * period, step)
    clk = np.where((t / period) % 1.0 < 0.5, 1.8, 0.0)
    edges = np.cumsum(ratios) * period + 0.3e-9
    fb = np.zeros_like(t)
    for edge in edges:
        fb[(t >= edge) & (t < edge + 3 * period)] = 1.8
    return t, fb, clk


def test_count_errors_zero_for_the_right_ratios():
    ratios = [27, 26, 29, 24, 31, 27, 25]
    t, fb, clk = divided(ratios)
    expected = [11, 11] + ratios[1:] + [27] * 10
    assert loopdeck.count_errors(t, fb, clk, 0.9, expected) == 0


def test_count_errors_counts_a_wrong_ratio():
    ratios = [27, 26, 29, 24, 31, 27, 25]
    t, fb, clk = divided(ratios)
    wrong = list(ratios)
    wrong[3] = 23
    assert loopdeck.count_errors(t, fb, clk, 0.9, wrong[1:] + [27] * 10) == 1


def test_count_errors_needs_edges():
    t = np.linspace(0, 1e-6, 1000)
    with pytest.raises(measure.MeasureError):
        loopdeck.count_errors(t, np.zeros_like(t), np.zeros_like(t), 0.9, [27] * 20)
