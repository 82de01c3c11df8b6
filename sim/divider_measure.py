"""Edge, delay and ratio measurements for the divider benches."""

import numpy as np

from sim.measure import MeasureError, crossings, window


def edge_times(t, v, low, high, edge="rise", start=None, stop=None):
    """Time from low to high (rise) or high to low (fall) for each whole edge in the window."""
    if not low < high:
        raise MeasureError("edge levels are not in order")
    first, last = (low, high) if edge == "rise" else (high, low)
    begins = window(crossings(t, v, first, edge), start, stop)
    ends = window(crossings(t, v, last, edge), start, stop)
    spans = []
    for index, begin in enumerate(begins):
        later = ends[ends > begin]
        if len(later) == 0:
            break
        # a runt crosses the near level twice before it reaches the far one
        if index + 1 < len(begins) and begins[index + 1] < later[0]:
            raise MeasureError(f"a {edge} edge turns back before it reaches the far level")
        spans.append(later[0] - begin)
    if not spans:
        raise MeasureError(f"no whole {edge} edge in the window")
    return np.array(spans)


def lag(references, events):
    """For each event, the time since the latest reference edge before it."""
    references = np.sort(np.asarray(references, dtype=float))
    events = np.asarray(events, dtype=float)
    if len(references) == 0 or len(events) == 0:
        raise MeasureError("no edges to take a delay from")
    index = np.searchsorted(references, events, side="left") - 1
    if np.any(index < 0):
        raise MeasureError("an event comes before every reference edge")
    return events - references[index]


def high_times(t, v, level, start=None, stop=None):
    """Length of each whole high pulse that rises inside the window."""
    rises = window(crossings(t, v, level, "rise"), start, stop)
    falls = crossings(t, v, level, "fall")
    widths = []
    for rise in rises:
        later = falls[falls > rise]
        if len(later) == 0:
            break
        widths.append(later[0] - rise)
    if not widths:
        raise MeasureError("no whole high pulse in the window")
    return np.array(widths)


def ratio(period, clock_period, tolerance=0.1):
    """Whole number of clock periods in period, or an error if it lies between two."""
    cycles = period / clock_period
    if not np.isfinite(cycles):
        raise MeasureError("period is not finite")
    nearest = round(cycles)
    if nearest < 1 or abs(cycles - nearest) > tolerance:
        raise MeasureError(f"period of {cycles:.3f} clock cycles is not a whole number")
    return int(nearest)


def counts_between(clock_edges, marks):
    """Clock edges in each interval (a, b] between consecutive marks."""
    clock_edges = np.sort(np.asarray(clock_edges, dtype=float))
    marks = np.asarray(marks, dtype=float)
    if marks.ndim != 1 or len(marks) < 2:
        raise MeasureError("fewer than two marks to count between")
    if not np.all(np.isfinite(marks)) or np.any(np.diff(marks) <= 0):
        raise MeasureError("marks are not finite and increasing")
    if len(clock_edges) == 0 or clock_edges[0] > marks[0] or clock_edges[-1] < marks[-1]:
        raise MeasureError("the clock does not span the marks")
    below = np.searchsorted(clock_edges, marks, side="right")
    return np.diff(below)


def count_misses(counts, expected):
    """Periods whose count differs from the expected one, position by position."""
    counts = np.asarray(counts)
    expected = np.asarray(expected)
    if len(counts) != len(expected):
        raise MeasureError(f"{len(counts)} periods counted against {len(expected)} expected")
    if len(counts) == 0:
        raise MeasureError("no periods to check")
    return int(np.count_nonzero(counts != expected))


def race_margins(t, leading, trail, inputs, level, low, high):
    """Time from the trailing clock phase switching off to the first change of a master input, per leading edge.

    leading and trail are a flop's two local phases (trail the inverse of leading, one inverter
    behind), and inputs are the master inputs that flops on the same clock drive. The
    trailing phase has switched off the devices that it gates once it passes low (falling)
    or high (rising) after the leading phase crosses level. An input starts to change when it leaves
    its rail by the same amount, rising through low or falling through high. Edges at which
    no input changes before the next leading edge give no margin.
    """
    if not low < level < high:
        raise MeasureError("switching levels do not bracket the crossing level")
    if not inputs:
        raise MeasureError("no master inputs to time")
    leading_edges = np.sort(np.concatenate((crossings(t, leading, level, "rise"), crossings(t, leading, level, "fall"))))
    if len(leading_edges) < 2:
        raise MeasureError("the leading phase has fewer than two edges")
    trail_low = crossings(t, trail, low, "fall")
    trail_high = crossings(t, trail, high, "rise")
    changes = np.sort(np.concatenate([np.concatenate((crossings(t, v, low, "rise"), crossings(t, v, high, "fall")))
                                      for v in inputs]))
    margins = []
    for edge, following in zip(leading_edges[:-1], leading_edges[1:]):
        settles = np.concatenate((trail_low[trail_low > edge], trail_high[trail_high > edge]))
        if len(settles) == 0:
            raise MeasureError("the trailing phase does not settle after a leading edge")
        settled = np.min(settles)
        if settled > following:
            raise MeasureError("the trailing phase settles after the next leading edge")
        moved = changes[(changes > edge) & (changes < following)]
        if len(moved):
            margins.append(moved[0] - settled)
    if not margins:
        raise MeasureError("no master input changed after any clock edge")
    return np.array(margins)
