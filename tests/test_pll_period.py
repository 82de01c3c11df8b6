"""The model's vco period before a feedback edge, which turns the modulator's carried error into time."""

import numpy as np
import pytest

from model import agreement
from model.pll import PERIOD_MEAN_CYCLES, Synth
from tests.test_agreement import BAND, CODE, COARSE, F_LOCK, FRAC, plant


def locked(frac, cycles, offset=0.0):
    """A synthesizer started in lock at 0.85 V, run on the modulator's words for frac; its outputs."""
    p, q, _ = agreement.modulator(frac)
    synth = Synth({key: plant()[key] for key in agreement.PLANT})
    synth.start_in_lock(0.85, offset, COARSE, BAND, CODE)
    return synth, [synth.period(int(p[k]), int(q[k])) for k in range(cycles)]


def test_each_kept_step_is_replayed_to_its_own_end():
    synth, _ = locked(np.full(40, FRAC), 30)
    assert len(synth.trail) > 10
    for t0, phase0, h, rise, _ in synth.trail[1:]:
        assert synth.time_at_phase(phase0 + rise) == pytest.approx(t0 + h, abs=1e-15)
        middle = synth.time_at_phase(phase0 + 0.5 * rise)
        assert t0 < middle < t0 + h


def test_mean_period_at_a_steady_tune_voltage_is_the_vco_period():
    # an integer word and no dac: the loop settles to 27 x 2 MHz, whose period is known
    synth = Synth({key: plant()[key] for key in agreement.PLANT})
    synth.cancel = False
    synth.start_in_lock(0.85, 0.0, COARSE, BAND, CODE)
    for _ in range(400):
        synth.period(11, 0)
    crossing, crossed_at = synth.fb_crossing
    assert synth.mean_period(crossing, crossed_at) == pytest.approx(1 / 54e6, rel=1e-4)
    assert abs(1 / 54e6 - 1 / F_LOCK) > 1e-4 / 54e6


def test_every_period_before_a_crossing_is_one_vco_period():
    # a wide up pulse comes before each crossing whose carried error is large and positive: the
    # periods there are shorter, but each stays within a few per cent of the vco's
    synth, _ = locked(np.full(60, FRAC + 10486), 40)
    crossing, crossed_at = synth.fb_crossing
    times = [synth.time_at_phase(crossing - n) for n in range(PERIOD_MEAN_CYCLES + 1)]
    times[0] = crossed_at
    periods = -np.diff(times)
    assert np.all(np.abs(periods * F_LOCK - 1) < 0.03), periods * 1e9
    assert synth.mean_period(crossing, crossed_at) == pytest.approx(np.mean(periods), rel=1e-9)


def test_mean_period_is_the_run_s_eight_clock_periods():
    # the run's displacement takes the same number of periods from its clock edges
    from sim.settling_measure import displacement

    period = 18.4e-9
    clk = period * np.arange(40) + 0.1e-9 * (np.arange(40) >= 30)
    fb = np.array([clk[33] + 0.9e-9])
    moved = displacement(fb, clk, np.array([1.5]))
    assert moved[0] == pytest.approx(1.5 * (clk[33] - clk[33 - PERIOD_MEAN_CYCLES]) / PERIOD_MEAN_CYCLES)
    assert PERIOD_MEAN_CYCLES == 8


def test_a_full_trail_that_does_not_reach_back_fails():
    synth, _ = locked(np.full(40, FRAC), 30)
    crossing, crossed_at = synth.fb_crossing
    assert len(synth.trail) == 64
    with pytest.raises(ValueError, match="do not reach"):
        synth.mean_period(crossing, crossed_at, cycles=400)


def test_start_in_lock_clears_the_trail():
    synth, _ = locked(np.full(40, FRAC), 30)
    synth.start_in_lock(0.85, 0.0, COARSE, BAND, CODE)
    assert synth.trail == []
