"""Edge, frequency, duty and power measurements on simulated waveforms."""

import numpy as np


class MeasureError(ValueError):
    pass


def _checked(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1 or len(t) != len(v):
        raise MeasureError("time and value vectors differ in shape")
    if len(t) < 2:
        raise MeasureError("waveform has fewer than two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("waveform holds a non-finite value")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time is not monotonic")
    return t, v


def crossings(t, v, level, edge="rise"):
    """Interpolated times at which v crosses level in the given direction."""
    t, v = _checked(t, v)
    if edge not in ("rise", "fall"):
        raise MeasureError(f"unknown edge {edge!r}")
    above = v >= level
    if edge == "rise":
        idx = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        idx = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = v[idx], v[idx + 1]
    t0, t1 = t[idx], t[idx + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def window(times, start=None, stop=None):
    times = np.asarray(times)
    keep = np.ones(len(times), dtype=bool)
    if start is not None:
        keep &= times >= start
    if stop is not None:
        keep &= times <= stop
    return times[keep]


def frequency(t, v, level, start=None, stop=None, least_cycles=2):
    """Mean frequency from the first to the last rising crossing in the window."""
    edges = window(crossings(t, v, level, "rise"), start, stop)
    if len(edges) < least_cycles + 1:
        raise MeasureError(f"only {len(edges)} rising edges in the window")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def duty(t, v, level, start=None, stop=None, least_cycles=2):
    """Mean share of each whole period, rise to rise, that v spends above level."""
    rises = window(crossings(t, v, level, "rise"), start, stop)
    falls = crossings(t, v, level, "fall")
    if len(rises) < least_cycles + 1:
        raise MeasureError(f"only {len(rises)} rising edges in the window")
    shares = []
    for first, second in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > first) & (falls < second)]
        if len(inside) != 1:
            raise MeasureError("a period holds no single falling edge")
        shares.append((inside[0] - first) / (second - first))
    return float(np.mean(shares))


def mean_power(t, current, volts, start=None, stop=None):
    """Mean of volts * current over the window; current flows out of the supply."""
    t, i = _checked(t, current)
    lo = t[0] if start is None else start
    hi = t[-1] if stop is None else stop
    if not (t[0] <= lo < hi <= t[-1]):
        raise MeasureError("power window lies outside the waveform")
    grid = np.concatenate(([lo], t[(t > lo) & (t < hi)], [hi]))
    samples = np.interp(grid, t, i)
    return float(volts * np.trapezoid(samples, grid) / (hi - lo))


def worst(values, sense):
    """Largest (sense 'max') or smallest (sense 'min') of several figures."""
    values = [float(x) for x in values]
    if not values:
        raise MeasureError("no figure to pick a worst from")
    if any(not np.isfinite(x) for x in values):
        raise MeasureError("a figure is not finite")
    if sense == "max":
        return max(values)
    if sense == "min":
        return min(values)
    raise MeasureError(f"unknown sense {sense!r}")


def fit_frequency(edges, least_edges=3):
    """Mean frequency of a train of edge times, as the inverse of the least-squares slope."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or len(edges) < least_edges:
        raise MeasureError(f"only {len(edges)} edges to fit")
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise MeasureError("edge times are not finite and increasing")
    index = np.arange(len(edges), dtype=float)
    slope = np.polyfit(index, edges, 1)[0]
    return 1.0 / slope
