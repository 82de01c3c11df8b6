"""Settling, window averages and signed extremes for the tune-control bench."""

import numpy as np

from sim.measure import MeasureError, _checked


def mean_between(t, v, start, stop):
    """Time average of v from start to stop, interpolated at both ends."""
    t, v = _checked(t, v)
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasureError(f"window {start:g} to {stop:g} lies outside the waveform")
    inner = (t > start) & (t < stop)
    grid = np.concatenate(([start], t[inner], [stop]))
    samples = np.concatenate(([np.interp(start, t, v)], v[inner], [np.interp(stop, t, v)]))
    return float(np.trapezoid(samples, grid) / (stop - start))


def settle_time(t, v, target, tolerance, start, stop=None):
    """Time from start until v enters target +- tolerance and stays there up to stop."""
    t, v = _checked(t, v)
    if tolerance <= 0:
        raise MeasureError("tolerance must be positive")
    stop = t[-1] if stop is None else stop
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasureError(f"window {start:g} to {stop:g} lies outside the waveform")
    keep = (t >= start) & (t <= stop)
    times, values = t[keep], v[keep]
    outside = np.abs(values - target) > tolerance
    if not np.any(~outside):
        raise MeasureError("the waveform never comes within tolerance")
    if outside[-1]:
        raise MeasureError("the waveform leaves the tolerance band before the window ends")
    if not np.any(outside):
        return 0.0
    last = np.nonzero(outside)[0][-1]
    # interpolate the entry between the last sample outside and the first inside
    t0, t1 = times[last], times[last + 1]
    e0 = abs(values[last] - target) - tolerance
    e1 = abs(values[last + 1] - target) - tolerance
    entry = t0 + (t1 - t0) * e0 / (e0 - e1) if e0 != e1 else t1
    return float(entry - start)


def largest_magnitude(values):
    """The value farthest from zero, keeping its sign."""
    values = np.asarray([float(x) for x in values])
    if values.size == 0:
        raise MeasureError("no value to choose from")
    if not np.all(np.isfinite(values)):
        raise MeasureError("a value is not finite")
    return float(values[np.argmax(np.abs(values))])
