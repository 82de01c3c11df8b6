"""Charge, pulse and straight-line measurements for the detector-and-pump bench."""

import numpy as np

from sim.measure import MeasureError, _checked, crossings


def charge(t, current, start, stop):
    """Integral of current over [start, stop], with the ends interpolated."""
    t, i = _checked(t, current)
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasureError("charge window lies outside the waveform")
    grid = np.concatenate(([start], t[(t > start) & (t < stop)], [stop]))
    return float(np.trapezoid(np.interp(grid, t, i), grid))


def pulse(t, v, level, after, before):
    """Start and width of the first pulse above level that rises in (after, before)."""
    rises = crossings(t, v, level, "rise")
    rises = rises[(rises > after) & (rises < before)]
    if len(rises) == 0:
        raise MeasureError("no rising edge in the window")
    falls = crossings(t, v, level, "fall")
    falls = falls[falls > rises[0]]
    if len(falls) == 0:
        raise MeasureError("the pulse never falls")
    return float(rises[0]), float(falls[0] - rises[0])


def line(x, y):
    """Least-squares slope and intercept, and the largest residual in magnitude."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or x.ndim != 1 or len(x) < 3:
        raise MeasureError("a line needs at least three paired points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError("a point is not finite")
    if np.ptp(x) == 0:
        raise MeasureError("the points share one abscissa")
    slope, intercept = np.polyfit(x, y, 1)
    residual = y - (slope * x + intercept)
    return float(slope), float(intercept), float(residual[np.argmax(np.abs(residual))])


def dac_gain_errors(charges, baseline, codes, unit):
    """Error of the charge per code step against unit, in percent, for each code."""
    if len(charges) != len(codes) or not codes:
        raise MeasureError("one charge is needed for each code")
    if unit <= 0 or not np.isfinite(unit):
        raise MeasureError("the unit charge must be positive")
    errors = []
    for value, code in zip(charges, codes):
        if code == 0:
            raise MeasureError("code 0 has no gain")
        if not np.isfinite(value):
            raise MeasureError("a charge is not finite")
        errors.append(100.0 * ((value - baseline) / code / unit - 1.0))
    return errors


def worst_magnitude(values):
    """The value of largest magnitude, with its sign."""
    values = [float(x) for x in values]
    if not values or not all(np.isfinite(values)):
        raise MeasureError("no finite value to pick from")
    return max(values, key=abs)
