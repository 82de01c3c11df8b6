import runpy
from pathlib import Path

import numpy as np
import pytest

from sim import calibrate, loopdeck, measure, spice

ROOT = Path(__file__).resolve().parent.parent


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
    """A clock and a feedback pulse that rises 0.4 ns after every ratios[k]-th clock edge."""
    total = int(sum(ratios)) + 4
    t = np.arange(0, total * period, step)
    clk = np.where((t / period) % 1.0 < 0.5, 1.8, 0.0)
    edges = (1 + np.concatenate(([0], np.cumsum(ratios)))) * period + 0.4e-9
    fb = np.zeros_like(t)
    for edge in edges:
        fb[(t >= edge) & (t < edge + 3 * period)] = 1.8
    return t, fb, clk


def test_period_counts_known_ratios():
    ratios = [27, 26, 29, 24, 31]
    t, fb, clk = divided(ratios)
    edges, counts = loopdeck.period_counts(t, fb, clk, 0.9)
    assert list(counts) == ratios
    assert edges[0] == pytest.approx(18.4e-9 + 0.4e-9, abs=0.1e-9)


def test_period_counts_needs_edges():
    t = np.linspace(0, 1e-6, 1000)
    with pytest.raises(measure.MeasureError):
        loopdeck.period_counts(t, np.zeros_like(t), np.zeros_like(t), 0.9)


def test_count_errors_zero_for_the_right_ratios():
    assert loopdeck.count_errors([27, 26, 29, 24, 31], [27, 26, 29, 24, 31, 27], 27) == 0


def test_count_errors_counts_every_miss_without_shifting():
    words = [27, 27, 28, 26, 28, 26, 29]
    # one period lost and the rest shifted by one word: a shift would hide it, so all are counted
    assert loopdeck.count_errors([27, 27, 28, 26, 28, 26, 29], words, 27) == 0
    assert loopdeck.count_errors([27, 28, 26, 28, 26, 29], words, 27) == 5
    assert loopdeck.count_errors([27, 27, 40, 26, 28], words, 27) == 1


def test_count_errors_first_period_may_hold_the_reset_word_only():
    words = [26, 28, 26, 29]
    assert loopdeck.count_errors([27, 28, 26, 29], words, 27) == 0
    assert loopdeck.count_errors([26, 28, 26, 29], words, 27) == 0
    assert loopdeck.count_errors([25, 28, 26, 29], words, 27) == 1
    # the reset word is no excuse after the first period
    assert loopdeck.count_errors([26, 27, 26, 29], words, 27) == 1


def test_count_errors_garbled_input_fails():
    with pytest.raises(measure.MeasureError):
        loopdeck.count_errors([27, 27], [27, 27, 27], 27)
    with pytest.raises(measure.MeasureError):
        loopdeck.count_errors([27, 27, 28, 26], [27, 27, 28], 27)
    with pytest.raises(measure.MeasureError):
        loopdeck.count_errors([27.0, 27.5, 28.0], [27, 27, 28], 27)
    with pytest.raises(measure.MeasureError):
        loopdeck.count_errors([27, 0, 28], [27, 27, 28], 27)


def test_count_error_ppm_known_answer():
    # 137 cycles where the words give 136
    assert loopdeck.count_error_ppm([27, 24, 40, 26, 20], [27, 27, 28, 26, 28], 27) == pytest.approx(1e6 / 136)
    assert loopdeck.count_error_ppm([27, 28, 26, 29], [26, 28, 26, 29], 27) == 0.0
    with pytest.raises(measure.MeasureError):
        loopdeck.count_error_ppm([27, 27, 28], [27, 27], 27)


def test_predict_feedback_extrapolates_at_the_lock_period():
    # start-up edges slow down the first periods, then the measured run ends
    clk = np.cumsum([30e-9, 25e-9, 20e-9, 18.5e-9, 18.4e-9, 18.4e-9])
    first = clk[2] + 0.4e-9
    predicted = loopdeck.predict_feedback_from_start(clk, first, 18.4e-9, [2, 27, 26])
    assert predicted[0] == pytest.approx(first)
    assert predicted[1] == pytest.approx(clk[4] + 0.4e-9)
    assert predicted[2] == pytest.approx(clk[5] + 26 * 18.4e-9 + 0.4e-9)
    assert predicted[3] == pytest.approx(clk[5] + 52 * 18.4e-9 + 0.4e-9)


def test_predict_feedback_bad_input_fails():
    clk = np.arange(1, 10) * 18.4e-9
    with pytest.raises(measure.MeasureError):
        loopdeck.predict_feedback_from_start(clk, 0.5e-9, 18.4e-9, [27])
    with pytest.raises(measure.MeasureError):
        loopdeck.predict_feedback_from_start(clk, clk[3] + 0.4e-9, -18.4e-9, [27])
    with pytest.raises(measure.MeasureError):
        loopdeck.predict_feedback_from_start(clk, clk[3] + 0.4e-9, 18.4e-9, [27, 0])


def test_reference_grid_leads_the_mean_grid():
    period = 18.4e-9
    displacement = np.array([0.0, 0.5, -1.0, 1.5])
    grid = 200e-9 + np.arange(4) * 500e-9
    predicted = grid + period * displacement
    predicted[0] -= 15e-9  # the first edge comes in the start-up and is not fitted
    reference = loopdeck.reference_grid(predicted, displacement, period, 500e-9, 10e-9)
    assert reference == pytest.approx(grid - 10e-9)
    late = loopdeck.reference_grid(predicted, displacement, period, 500e-9, -10e-9)
    assert late == pytest.approx(grid + 10e-9)


def test_reference_grid_needs_words():
    with pytest.raises(measure.MeasureError):
        loopdeck.reference_grid([1e-6, 1.5e-6, 2e-6], [0.0, 0.1], 18.4e-9, 500e-9, 10e-9)


def test_pair_edges_nearest_and_unique():
    ref = np.array([1e-6, 1.5e-6, 2e-6])
    fb = np.array([0.7e-6, 1.02e-6, 1.47e-6, 2.03e-6])
    assert list(loopdeck.pair_edges(ref, fb, 500e-9)) == [1, 2, 3]
    with pytest.raises(measure.MeasureError):
        loopdeck.pair_edges(ref, np.array([1.02e-6, 2.03e-6]), 500e-9)


def pump_current(t, pulses, amps):
    """A current of amps over each (start, width) pulse, negative width meaning a pull down."""
    current = np.zeros_like(t)
    for start, width in pulses:
        lo, hi = sorted((start, start + width))
        current[(t >= lo) & (t < hi)] += amps if width > 0 else -amps
    return current


def test_correction_takes_out_the_modulator_once():
    period, amps = 18.4e-9, 6e-6
    ref = 1e-6 + np.arange(5) * 500e-9
    displacement = np.array([0.0, 0.0, 1.0, -1.0, 0.5, 0.0])
    word = np.array([0, 0, 16, -16, 8, 0])
    error = 4e-9
    fb = np.concatenate(([0.5e-6], ref + error + period * displacement[1:]))
    t = np.arange(0.5e-6, 3.6e-6, 0.05e-9)
    # pump: ref to fb; dac: removes the displacement's charge two vco periods after fb
    pulses = [(r, f - r) for r, f in zip(ref, fb[1:])]
    dac = [(f + period, -period * d) for f, d in zip(fb[1:], displacement[1:])]
    current = pump_current(t, pulses, amps) + pump_current(t, dac, amps)
    phase, charge = loopdeck.correction(t, current, ref, fb, displacement, word, period, amps, 500e-9)
    assert phase == pytest.approx(np.full(5, error), abs=0.06e-9)
    assert charge == pytest.approx(5 * amps * error, rel=0.02)
    assert loopdeck.correction_right(phase, charge) == 1


def test_correction_leaves_the_dac_residue_out():
    period, amps = 18.4e-9, 6e-6
    ref = 1e-6 + np.arange(3) * 500e-9
    displacement = np.array([0.0, 0.5, 0.5, 0.5])
    word = np.array([0, 7, 7, 7])
    fb = np.concatenate(([0.5e-6], ref - 1e-9 + period * displacement[1:]))
    t = np.arange(0.5e-6, 2.6e-6, 0.05e-9)
    # the dac removes 7/16 of the half period and leaves 1/16 of a period each edge
    pulses = [(r, f - r) for r, f in zip(ref, fb[1:])]
    dac = [(f + period, -period * 7 / 16) for f in fb[1:]]
    current = pump_current(t, pulses, amps) + pump_current(t, dac, amps)
    phase, charge = loopdeck.correction(t, current, ref, fb, displacement, word, period, amps, 500e-9)
    assert phase == pytest.approx(np.full(3, -1e-9), abs=0.06e-9)
    assert charge == pytest.approx(-3 * amps * 1e-9, rel=0.05)
    assert loopdeck.correction_right(phase, charge) == 1


def test_correction_right_sign_both_ways():
    assert loopdeck.correction_right([10e-9, 5e-9], 1e-13) == 1
    assert loopdeck.correction_right([10e-9, 5e-9], -1e-13) == 0
    assert loopdeck.correction_right([-10e-9, -5e-9], -1e-13) == 1
    assert loopdeck.correction_right([-10e-9, -5e-9], 1e-13) == 0
    assert loopdeck.correction_right([10e-9, -10e-9], 1e-13) == 0


def test_correction_garbled_input_fails():
    t = np.linspace(0, 2e-6, 100)
    with pytest.raises(measure.MeasureError):
        loopdeck.correction_right([], 1e-13)
    with pytest.raises(measure.MeasureError):
        loopdeck.correction_right([1e-9], float("nan"))
    with pytest.raises(measure.MeasureError):
        # the window runs past the waveform's end
        loopdeck.correction(t, np.zeros_like(t), np.array([1e-6, 1.5e-6, 2e-6]), np.array([1e-6, 1.5e-6, 2e-6]),
                            np.zeros(3), np.zeros(3), 18.4e-9, 6e-6, 500e-9)
    with pytest.raises(measure.MeasureError):
        loopdeck.correction(t, np.zeros_like(t), np.array([0.5e-6, 1e-6]), np.array([0.5e-6, 1e-6]),
                            np.zeros(1), np.zeros(1), 18.4e-9, 6e-6, 500e-9)


def test_correction_window_starts_with_the_waveform():
    period, amps = 18.4e-9, 6e-6
    ref = 0.1e-6 + np.arange(3) * 500e-9
    fb = ref + 5e-9
    t = np.arange(0.0, 1.45e-6, 0.05e-9)
    current = pump_current(t, [(r, 5e-9) for r in ref], amps)
    phase, charge = loopdeck.correction(t, current, ref, fb, np.zeros(3), np.zeros(3), period, amps, 500e-9)
    assert charge == pytest.approx(3 * amps * 5e-9, rel=0.02)


def test_step_agreement_known_difference():
    equal, diff = loopdeck.step_agreement([27, 28, 26], 153.0, [27, 28, 26], 150.0)
    assert equal == 1
    assert diff == pytest.approx(2.0)


def test_step_agreement_is_taken_against_the_reference_in_both_orders():
    _, larger = loopdeck.step_agreement([27], 150.0, [27], 100.0)
    _, smaller = loopdeck.step_agreement([27], 100.0, [27], 150.0)
    assert larger == pytest.approx(50.0)
    assert smaller == pytest.approx(100 / 3)


def test_step_agreement_sees_a_moved_or_missing_count():
    assert loopdeck.step_agreement([27, 28, 26], 150.0, [27, 27, 27], 150.0)[0] == 0
    assert loopdeck.step_agreement([27, 28], 150.0, [27, 28, 26], 150.0)[0] == 0


def test_step_agreement_garbled_input_fails():
    with pytest.raises(measure.MeasureError):
        loopdeck.step_agreement([], 150.0, [27], 150.0)
    with pytest.raises(measure.MeasureError):
        loopdeck.step_agreement([27], float("nan"), [27], 150.0)
    with pytest.raises(measure.MeasureError):
        loopdeck.step_agreement([27], 150.0, [27], 0.0)


@pytest.mark.parametrize("reason", ["pump code 70 is outside 8 to 63", "the target lies below band 0"])
def test_loop_bench_fails_on_a_failed_calibration(monkeypatch, tmp_path, capsys, reason):
    def failed(corner, workdir, ratio, channel=None, if_offset=None):
        raise calibrate.CalibrationError(f"calibration failed: {reason}")

    monkeypatch.setattr(calibrate, "calibrate", failed)
    monkeypatch.setattr(spice, "corner", lambda: {"name": "typical", "vdd": 1.8, "dir": tmp_path})
    with pytest.raises(SystemExit) as exit_status:
        runpy.run_path(str(ROOT / "benches/loop.py"), run_name="__main__")
    assert exit_status.value.code == 1
    out, err = capsys.readouterr()
    assert f"loop bench failed: calibration failed: {reason}" in err
    assert "icp_code" not in out
