import numpy as np
import pytest

from sim.measure import MeasureError
from sim.pfdcp_measure import (centring_shift, change_pct, charge, dac_gain_errors, fm_sideband_dbc,
                               fourier_amplitude, largest_move, largest_step, level_before, line, mean_inside,
                               memory_pct, monotonic, pulse, pump_mismatch_pct, slope_near, worst_magnitude,
                               worst_mismatch, zero_crossing)


def test_charge_of_a_current_pulse():
    t = np.linspace(0, 100e-9, 1001)
    i = np.where((t >= 20e-9) & (t < 30e-9), 6.4e-6, 0.0)
    assert charge(t, i, 0, 100e-9) == pytest.approx(64e-15, rel=2e-2)
    assert charge(t, -i, 0, 100e-9) == pytest.approx(-64e-15, rel=2e-2)
    assert charge(t, i, 0, 25e-9) == pytest.approx(32e-15, rel=3e-2)


def test_charge_outside_the_waveform_fails():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError):
        charge(t, np.zeros(11), 0, 2e-9)
    with pytest.raises(MeasureError):
        charge(t, np.full(11, np.nan), 0, 1e-9)


def test_pulse_start_and_width():
    t = np.linspace(0, 10e-9, 10001)
    v = np.where((t > 2e-9) & (t < 3.5e-9), 1.8, 0.0)
    start, width = pulse(t, v, 0.9, 1e-9, 5e-9)
    assert start == pytest.approx(2e-9, abs=2e-12)
    assert width == pytest.approx(1.5e-9, abs=3e-12)


def test_pulse_missing_fails():
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasureError):
        pulse(t, np.zeros(101), 0.9, 0, 10e-9)
    rising = np.where(t > 5e-9, 1.8, 0.0)
    with pytest.raises(MeasureError):
        pulse(t, rising, 0.9, 0, 10e-9)


def test_line_slope_sign_and_residual():
    x = np.array([-2.0, -1.0, 0.0, 1.0, 2.0])
    slope, intercept, worst = line(x, 6.4 * x + 1.0)
    assert slope == pytest.approx(6.4)
    assert intercept == pytest.approx(1.0)
    assert worst == pytest.approx(0.0, abs=1e-9)
    slope, _, worst = line(x, -3.0 * x + np.array([0, 0, 0.5, 0, 0]))
    assert slope == pytest.approx(-3.0)
    assert worst > 0.3


def test_line_rejects_bad_input():
    with pytest.raises(MeasureError):
        line([1.0, 2.0], [1.0, 2.0])
    with pytest.raises(MeasureError):
        line([1.0, 1.0, 1.0], [1.0, 2.0, 3.0])
    with pytest.raises(MeasureError):
        line([1.0, 2.0, 3.0], [1.0, np.nan, 3.0])


def test_dac_gain_errors_keep_sign_per_code():
    unit = 7.4e-15
    baseline = 1e-15
    charges = [baseline + 16 * unit * 1.05, baseline - 16 * unit * 0.90]
    errors = dac_gain_errors(charges, baseline, [16, -16], unit)
    assert errors[0] == pytest.approx(5.0)
    assert errors[1] == pytest.approx(-10.0)
    with pytest.raises(MeasureError):
        dac_gain_errors([1e-15], 0.0, [0], unit)
    with pytest.raises(MeasureError):
        dac_gain_errors([1e-15, 2e-15], 0.0, [1], unit)


def test_worst_magnitude_in_both_orders():
    assert worst_magnitude([2.0, -7.0, 3.0]) == -7.0
    assert worst_magnitude([-7.0, 2.0, 8.0]) == 8.0
    with pytest.raises(MeasureError):
        worst_magnitude([])
    with pytest.raises(MeasureError):
        worst_magnitude([1.0, float("nan")])


def test_pump_mismatch_of_known_currents():
    up = np.array([6.4e-6, 6.4e-6, 6.6e-6])
    down = np.array([6.4e-6, 6.2e-6, 6.4e-6])
    mismatch = pump_mismatch_pct(up, down)
    assert mismatch[0] == pytest.approx(0.0, abs=1e-12)
    assert mismatch[1] == pytest.approx(100 * 0.2 / 6.3)
    assert pump_mismatch_pct(down, up)[2] == pytest.approx(-100 * 0.2 / 6.5)


@pytest.mark.parametrize("up, down", [
    ([6.4e-6, 6.4e-6], [6.4e-6]),
    ([], []),
    ([6.4e-6, np.nan], [6.4e-6, 6.4e-6]),
    ([6.4e-6, 0.0], [6.4e-6, 6.4e-6]),
    ([6.4e-6, 6.4e-6], [6.4e-6, -1e-9]),
])
def test_pump_mismatch_refuses_garbled_sweeps(up, down):
    with pytest.raises(MeasureError):
        pump_mismatch_pct(up, down)


def test_worst_mismatch_over_codes_in_both_orders():
    low, middle, high = [0.1, -2.5, 1.0], [0.3, -0.2], [4.0, -0.5, 0.2]
    by_code, worst = worst_mismatch({8: low, 32: middle, 63: high}, [8, 32, 63])
    assert by_code == {8: -2.5, 32: 0.3, 63: 4.0}
    assert worst == 4.0
    by_code, worst = worst_mismatch({8: high, 32: middle, 63: low}, [8, 32, 63])
    assert by_code == {8: 4.0, 32: 0.3, 63: -2.5}
    assert worst == 4.0
    _, worst = worst_mismatch({8: [-4.0, 1.0], 32: middle, 63: [2.5]}, [8, 32, 63])
    assert worst == -4.0
    _, worst = worst_mismatch({8: [2.5], 32: middle, 63: [-4.0, 1.0]}, [63, 32, 8])
    assert worst == -4.0


def test_worst_mismatch_with_a_missing_or_empty_code_fails():
    with pytest.raises(MeasureError):
        worst_mismatch({8: [1.0], 32: [0.5]}, [8, 32, 63])
    with pytest.raises(MeasureError):
        worst_mismatch({8: [1.0], 32: [0.5], 63: []}, [8, 32, 63])
    with pytest.raises(MeasureError):
        worst_mismatch({8: [1.0], 32: [np.nan], 63: [0.2]}, [8, 32, 63])
    with pytest.raises(MeasureError):
        worst_mismatch({8: [1.0]}, [])


def test_zero_crossing_interpolates_either_sense():
    x = np.array([-300.0, -200.0, -100.0, 0.0, 100.0])
    assert zero_crossing(x, 2.0 * (x + 150.0)) == pytest.approx(-150.0)
    assert zero_crossing(x, -2.0 * (x - 50.0)) == pytest.approx(50.0)
    with pytest.raises(MeasureError):
        zero_crossing(x, x + 1000.0)
    with pytest.raises(MeasureError):
        zero_crossing(x[::-1], x)
    with pytest.raises(MeasureError):
        zero_crossing(x, np.array([1.0, np.nan, -1.0, -2.0, -3.0]))


def test_slope_near_uses_only_the_points_in_reach():
    x = np.arange(-400.0, 401.0, 100.0)
    y = np.where(np.abs(x) <= 200, 6.4 * x, 0.5 * x)
    assert slope_near(x, y, 0.0, 200.0) == pytest.approx(6.4)
    assert slope_near(x, 2 * y, 0.0, 200.0) == pytest.approx(12.8)
    with pytest.raises(MeasureError):
        slope_near(x, y, 0.0, 50.0)


def test_monotonic_in_both_senses():
    assert monotonic([1.0, 2.0, 3.5])
    assert monotonic([3.0, 2.0, -1.0])
    assert not monotonic([1.0, 3.0, 2.0])
    assert not monotonic([1.0, 1.0, 2.0])
    with pytest.raises(MeasureError):
        monotonic([1.0])


def test_largest_step_inside_windows():
    t = np.concatenate((np.arange(0, 10e-9, 1e-9), np.arange(10e-9, 12e-9, 10e-12), np.arange(12e-9, 20e-9, 1e-9)))
    assert largest_step(t, [(10.2e-9, 11.8e-9)]) == pytest.approx(10e-12, rel=1e-3)
    assert largest_step(t, [(10.2e-9, 11.8e-9), (14.5e-9, 15.5e-9)]) == pytest.approx(1e-9, rel=1e-3)
    with pytest.raises(MeasureError):
        largest_step(t, [(15e-9, 30e-9)])
    with pytest.raises(MeasureError):
        largest_step(t[::-1], [(1e-9, 2e-9)])


def test_fourier_amplitude_of_a_known_sinusoid_with_drift():
    f = 2e6
    t = np.sort(np.concatenate((np.linspace(0, 4e-6, 4001), np.random.default_rng(1).uniform(0, 4e-6, 500))))
    v = 0.9 + 1e-3 * np.sin(2 * np.pi * f * t + 0.3) + 2e-4 * np.sin(2 * np.pi * 2 * f * t) + 50.0 * t
    assert fourier_amplitude(t, v, f, 0.5e-6, 6) == pytest.approx(1e-3, rel=1e-3)
    assert fourier_amplitude(t, 2 * (v - 0.9), f, 0.5e-6, 6) == pytest.approx(2e-3, rel=1e-3)
    assert fourier_amplitude(t, v, 2 * f, 0.5e-6, 12) == pytest.approx(2e-4, rel=1e-2)


def test_fourier_amplitude_rejects_garbled_input():
    t = np.linspace(0, 4e-6, 4001)
    v = np.sin(2 * np.pi * 2e6 * t)
    with pytest.raises(MeasureError):
        fourier_amplitude(t, v, 2e6, 1e-6, 8)
    with pytest.raises(MeasureError):
        fourier_amplitude(t, v, 2e6, 0, 2.5)
    bad = v.copy()
    bad[100] = np.nan
    with pytest.raises(MeasureError):
        fourier_amplitude(t, bad, 2e6, 0, 4)
    with pytest.raises(MeasureError):
        fourier_amplitude(t[::-1], v, 2e6, 0, 4)
    with pytest.raises(MeasureError):
        fourier_amplitude(t[:20], v[:20], 2e6, 0, 0.5e-6 * 2e6)


def test_fm_sideband_of_a_known_ripple():
    # 1 mV at 11 MHz/V is 11 kHz of deviation, beta 5.5e-3 at 2 MHz, each sideband at beta / 2
    assert fm_sideband_dbc(11e6, 1e-3, 2e6) == pytest.approx(20 * np.log10(2.75e-3), abs=1e-6)
    assert fm_sideband_dbc(11e6, 1e-3, 2e6, divide=2) == pytest.approx(20 * np.log10(2.75e-3) - 6.0206, abs=1e-3)
    assert fm_sideband_dbc(11e6, 2e-3, 2e6) - fm_sideband_dbc(11e6, 1e-3, 2e6) == pytest.approx(6.0206, abs=1e-3)
    with pytest.raises(MeasureError):
        fm_sideband_dbc(11e6, 0.0, 2e6)
    with pytest.raises(MeasureError):
        fm_sideband_dbc(-11e6, 1e-3, 2e6)
    with pytest.raises(MeasureError):
        fm_sideband_dbc(11e6, float("nan"), 2e6)
    with pytest.raises(MeasureError):
        fm_sideband_dbc(11e6, 0.1, 2e6)


OFFSETS = np.arange(7) * 100e-12 + 90e-12


@pytest.mark.parametrize("zero, shift", [
    (370e-12, 0.0),
    (300e-12, 0.0),
    (480e-12, 0.0),
    (569e-12, 569e-12 - 390e-12),
    (200e-12, 200e-12 - 390e-12),
    (-150e-12, -150e-12 - 390e-12),
])
def test_centring_shift_moves_only_a_zero_near_an_end(zero, shift):
    charges = 6e-6 * (OFFSETS - zero)
    assert centring_shift(OFFSETS, charges, 200e-12) == pytest.approx(shift, abs=1e-15)


@pytest.mark.parametrize("offsets, charges", [
    (OFFSETS[:2], OFFSETS[:2]),
    (OFFSETS, OFFSETS[:6]),
    (OFFSETS[::-1], OFFSETS),
    (OFFSETS, np.where(OFFSETS > 400e-12, np.nan, OFFSETS)),
    (OFFSETS, -(OFFSETS - 300e-12)),
])
def test_centring_shift_refuses_short_garbled_or_falling_sweeps(offsets, charges):
    with pytest.raises(MeasureError):
        centring_shift(offsets, charges, 200e-12)


def line_in_window(first, second):
    """A rail at 0.93 V whose window from 100 to 137 ns holds a move of first mV at 110 ns and second mV at 130 ns,
    with a larger spike after the window."""
    t = np.linspace(0, 200e-9, 2001)
    v = np.full_like(t, 0.93)
    for when, mv in ((110e-9, first), (130e-9, second), (170e-9, 50.0)):
        v += mv * 1e-3 * np.clip(1 - np.abs(t - when) / 4e-9, 0, None)
    return t, v


def test_level_before_a_window_and_its_largest_move_in_both_orders():
    t, v = line_in_window(-12.0, 5.0)
    level = level_before(t, v, 100e-9, 2e-9)
    assert level == pytest.approx(0.93, abs=1e-9)
    assert largest_move(t, v, level, 100e-9, 137e-9) == pytest.approx(-12e-3, abs=1e-6)
    t, v = line_in_window(8.0, -5.0)
    assert largest_move(t, v, 0.93, 100e-9, 137e-9) == pytest.approx(8e-3, abs=1e-6)
    t, v = line_in_window(5.0, -12.0)
    assert largest_move(t, v, 0.93, 100e-9, 137e-9) == pytest.approx(-12e-3, abs=1e-6)
    assert largest_move(t, v, 0.93, 100e-9, 180e-9) == pytest.approx(50e-3, abs=1e-6)


def test_level_before_takes_the_span_ahead_of_the_edge_and_means_are_exact():
    t = np.linspace(0, 10e-9, 1001)
    step = np.where(t < 5e-9, 0.93, 0.5)
    assert level_before(t, step, 4.99e-9, 2e-9) == pytest.approx(0.93)
    assert mean_inside(t, step, 5.01e-9, 9e-9) == pytest.approx(0.5)
    ramp = 2.0 * t / 10e-9
    assert mean_inside(t, ramp, 2e-9, 6e-9) == pytest.approx(0.8, rel=1e-9)
    assert level_before(t, ramp, 6e-9, 4e-9) == pytest.approx(0.8, rel=1e-9)
    assert mean_inside(t, -ramp, 2e-9, 6e-9) == pytest.approx(-0.8, rel=1e-9)


@pytest.mark.parametrize("call", [
    lambda t, v: level_before(t, v, 1e-9, 2e-9),
    lambda t, v: level_before(t, v, 5e-9, 0.0),
    lambda t, v: mean_inside(t, v, 6e-9, 4e-9),
    lambda t, v: mean_inside(t, v, 4e-9, 12e-9),
    lambda t, v: mean_inside(t, v[:-1], 2e-9, 4e-9),
    lambda t, v: mean_inside(t, np.where(t > 3e-9, np.nan, v), 2e-9, 4e-9),
    lambda t, v: largest_move(t, v, float("nan"), 2e-9, 4e-9),
    lambda t, v: largest_move(t, v, 0.9, 4e-9, 4e-9),
    lambda t, v: largest_move(t[::-1], v, 0.9, 2e-9, 4e-9),
])
def test_window_measures_refuse_missing_or_garbled_input(call):
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasureError):
        call(t, np.full_like(t, 0.9))


def test_change_in_percent_keeps_its_sign():
    assert change_pct(200e-9, 190e-9) == pytest.approx(-5.0)
    assert change_pct(190e-9, 200e-9) == pytest.approx(100 * 10 / 190)
    assert change_pct(-200e-9, -190e-9) == pytest.approx(-5.0)
    with pytest.raises(MeasureError):
        change_pct(0.0, 1e-9)
    with pytest.raises(MeasureError):
        change_pct(200e-9, float("nan"))


def test_memory_share_of_known_charges_in_both_orders():
    full = 115e-15
    shares, worst = memory_pct(10e-15, [12.3e-15, 9.0e-15], full)
    assert shares == pytest.approx([2.0, -100 * 1e-15 / full])
    assert worst == pytest.approx(2.0)
    _, worst = memory_pct(10e-15, [9.0e-15, 12.3e-15], full)
    assert worst == pytest.approx(2.0)
    shares, worst = memory_pct(10e-15, [11e-15, 7.7e-15], full)
    assert shares[1] == pytest.approx(-2.0)
    assert worst == pytest.approx(2.0)
    _, worst = memory_pct(10e-15, [7.7e-15, 11e-15], 2 * full)
    assert worst == pytest.approx(1.0)


@pytest.mark.parametrize("reference, after, full", [
    (10e-15, [], 115e-15),
    (float("nan"), [12e-15], 115e-15),
    (10e-15, [12e-15, float("nan")], 115e-15),
    (10e-15, [12e-15], 0.0),
    (10e-15, [12e-15], -115e-15),
])
def test_memory_share_refuses_missing_or_garbled_charges(reference, after, full):
    with pytest.raises(MeasureError):
        memory_pct(reference, after, full)


def detector_sweep(slope_near_zero, zero=0.4e-9, icp=6.2e-6, knee=1.5e-9):
    """A detector whose charge rises at slope_near_zero Icp within knee of its zero and at Icp beyond."""
    offsets = np.concatenate([np.linspace(-40e-9, -2e-9, 20), np.linspace(-1.4e-9, 2.2e-9, 19),
                              np.linspace(3e-9, 40e-9, 20)]) + zero
    error = offsets - zero
    inner = np.clip(error, -knee, knee)
    return offsets, icp * (slope_near_zero * inner + (error - inner)), zero, icp


def test_dac_matched_to_the_detector_reads_no_error_at_any_word():
    from sim.pfdcp_measure import dac_detector_errors
    offsets, charges, zero, icp = detector_sweep(1.0)
    unit = 1 / 54e6 / 16
    words = [1, -1, 4, -4, 16, -32]
    dac = [-icp * unit * w for w in words]
    assert dac_detector_errors(words, dac, offsets, charges, zero, unit) == pytest.approx([0.0] * 6, abs=1e-6)
    # the same with the points given in reverse order, and a dac 10% short on the sources only
    short = [q * (0.9 if w < 0 else 1.0) for w, q in zip(words, dac)]
    errors = dac_detector_errors(words, short, offsets[::-1], charges[::-1], zero, unit)
    assert errors == pytest.approx([0.0, -10.0, 0.0, -10.0, 0.0, -10.0], abs=1e-6)


def test_the_schematic_case_fails_the_five_percent_row_at_the_small_words():
    from sim.pfdcp_measure import dac_detector_errors, worst_magnitude
    # detector slope 91.7% of Icp near zero phase, dac 3.2% above the pump
    offsets, charges, zero, icp = detector_sweep(0.917)
    unit = 1 / 54e6 / 16
    words = [1, -1, 4, -4, 8, -8, 16, -16, 31, -32]
    dac = [-1.032 * icp * unit * w for w in words]
    errors = dac_detector_errors(words, dac, offsets, charges, zero, unit)
    assert abs(worst_magnitude(errors)) > 5
    assert errors[0] == pytest.approx(100 * (1.032 / 0.917 - 1), rel=1e-3)
    assert abs(errors[-1]) < 5


def test_dac_detector_errors_refuse_a_word_beyond_the_sweep_or_a_sign_crossed():
    from sim.pfdcp_measure import dac_detector_errors
    offsets, charges, zero, icp = detector_sweep(1.0)
    unit = 1 / 54e6 / 16
    with pytest.raises(MeasureError):
        dac_detector_errors([40], [-40 * icp * unit], offsets, charges, zero, unit)
    with pytest.raises(MeasureError):
        dac_detector_errors([4], [-4 * icp * unit], offsets, -charges, zero, unit)
    with pytest.raises(MeasureError):
        dac_detector_errors([4, 8], [-4 * icp * unit], offsets, charges, zero, unit)
    with pytest.raises(MeasureError):
        dac_detector_errors([0], [0.0], offsets, charges, zero, unit)


def test_sequence_errors_against_the_per_word_table():
    from sim.pfdcp_measure import sequence_errors
    unit = -7.2e-15
    table_words = [-32, -16, -8, -1, 0, 1, 8, 16, 31]
    table = [unit * w for w in table_words]
    words = [5, -11, 0, 23, -3]
    exact = [unit * w for w in words]
    assert sequence_errors(words, exact, table_words, table) == pytest.approx([0.0] * 4, abs=1e-9)
    # a source half that delivers half, and one word at twice its charge, in either order of cycles
    off = [q * (0.5 if w < 0 else 1.0) for w, q in zip(words, exact)]
    off[3] *= 2
    assert sequence_errors(words, off, table_words, table) == pytest.approx([0.0, -50.0, 100.0, -50.0])
    assert sequence_errors(words[::-1], off[::-1], table_words, table) == pytest.approx([-50.0, 100.0, -50.0, 0.0])


def test_sequence_errors_refuse_garbled_input():
    from sim.pfdcp_measure import sequence_errors
    table_words, table = [-32, 0, 31], [2.3e-13, 0.0, -2.2e-13]
    with pytest.raises(MeasureError):
        sequence_errors([40], [1e-15], table_words, table)
    with pytest.raises(MeasureError):
        sequence_errors([1, 2], [1e-15], table_words, table)
    with pytest.raises(MeasureError):
        sequence_errors([0, 0], [0.0, 0.0], table_words, table)
    with pytest.raises(MeasureError):
        sequence_errors([1], [1e-15], table_words[::-1], table[::-1])
    with pytest.raises(MeasureError):
        sequence_errors([1], [float("nan")], table_words, table)
