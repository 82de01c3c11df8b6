import numpy as np
import pytest

from sim.measure import MeasureError
from sim.pfdcp_measure import charge, dac_gain_errors, line, pulse, worst_magnitude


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
