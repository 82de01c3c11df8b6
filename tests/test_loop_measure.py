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
