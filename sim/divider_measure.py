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
