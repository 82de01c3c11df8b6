import numpy as np
import pytest

from benches import lf
from sim.measure import MeasureError


def rc_series(freq, r, c):
    z = r + 1 / (2j * np.pi * freq * c)
    return z.real, z.imag


def test_series_rc_reads_its_magnitude_and_phase():
    freq = np.geomspace(1e3, 1e7, 161)
    r, c = 100e3, 17.68e-12
    magnitude, phase = lf.impedance_at(freq, *rc_series(freq, r, c), 90e3)
    corner = 1 / (2 * np.pi * r * c)
    assert magnitude == pytest.approx(r * np.hypot(1, corner / 90e3), rel=2e-3)
    assert phase == pytest.approx(-np.degrees(np.arctan(corner / 90e3)), abs=0.2)


def test_a_halved_resistor_reads_half_at_high_frequency():
    freq = np.geomspace(1e3, 1e7, 161)
    whole, _ = lf.impedance_at(freq, *rc_series(freq, 230e3, 46e-12), 1e6)
    half, _ = lf.impedance_at(freq, *rc_series(freq, 115e3, 46e-12), 1e6)
    assert half / whole == pytest.approx(0.5, rel=0.01)


def test_refuses_a_point_outside_the_sweep_and_garbled_input():
    freq = np.geomspace(1e3, 1e6, 31)
    re, im = rc_series(freq, 1e3, 1e-9)
    with pytest.raises(MeasureError):
        lf.impedance_at(freq, re, im, 2e6)
    with pytest.raises(MeasureError):
        lf.impedance_at(freq[::-1], re, im, 1e4)
    with pytest.raises(MeasureError):
        lf.impedance_at(freq, re[:-1], im, 1e4)
    bad = re.copy()
    bad[3] = np.nan
    with pytest.raises(MeasureError):
        lf.impedance_at(freq, bad, im, 1e4)
