"""Settling of a waveform onto its final value, for the bias and vco benches."""

import numpy as np

from sim.measure import MeasureError, _checked


def settling_time(t, v, final, tolerance, start=None):
    """Time after which v stays within tolerance (a share of |final|) of final.

    The entry into the band is interpolated between samples. A waveform that is still
    outside the band at its last sample has not settled and raises MeasureError.
    """
    t, v = _checked(t, v)
    if not np.isfinite(final) or final == 0:
        raise MeasureError("final value must be finite and non-zero")
    if not 0 < tolerance < 1:
        raise MeasureError("tolerance is a share between 0 and 1")
    band = tolerance * abs(final)
    outside = np.abs(v - final) > band
    if start is not None:
        keep = t >= start
        t, v, outside = t[keep], v[keep], outside[keep]
        if len(t) < 2:
            raise MeasureError("no samples after the start")
    if outside[-1]:
        raise MeasureError("waveform has not settled by its last sample")
    if not outside.any():
        return float(t[0])
    last = np.nonzero(outside)[0][-1]
    t0, t1 = t[last], t[last + 1]
    e0, e1 = abs(v[last] - final), abs(v[last + 1] - final)
    return float(t0 + (e0 - band) * (t1 - t0) / (e0 - e1))


def running_mean(t, v, width, step=None):
    """Mean of v over the trailing window of the given width, on a uniform grid from t[0] + width.

    It removes the point-to-point ringing that the trapezoidal method leaves on small currents.
    """
    t, v = _checked(t, v)
    if not width > 0 or width >= t[-1] - t[0]:
        raise MeasureError("window must be positive and shorter than the waveform")
    step = step or width / 10
    area = np.concatenate(([0.0], np.cumsum(np.diff(t) * (v[1:] + v[:-1]) / 2)))
    grid = np.arange(t[0] + width, t[-1] + step / 2, step)
    grid = grid[grid <= t[-1]]
    return grid, (np.interp(grid, t, area) - np.interp(grid - width, t, area)) / width
