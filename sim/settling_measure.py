"""Edge trains from event dumps, the least-squares frequency with its standard error, and detector phase."""

import re
from pathlib import Path

import numpy as np

from model.pll import PERIOD_MEAN_CYCLES
from sim.measure import MeasureError, fit_frequency


def read_vcd(path):
    """Rising and falling edge times of every one-bit signal in a VCD file written by ngspice's eprvcd."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path} was not written")
    text = path.read_text()
    scale = re.search(r"\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s+\$end", text)
    if scale is None or "$enddefinitions" not in text:
        raise MeasureError(f"{path} has no timescale or no header end")
    tick = int(scale.group(1)) * {"s": 1, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}[scale.group(2)]
    names = dict(re.findall(r"\$var\s+\w+\s+1\s+(\S+)\s+(\S+)\s+\$end", text))
    if not names:
        raise MeasureError(f"{path} declares no one-bit signal")
    body = text.split("$enddefinitions", 1)[1].split("$end", 1)[1]
    edges = {name: {"rise": [], "fall": []} for name in names.values()}
    level = {}
    time = 0
    for word in body.split():
        if word.startswith("#"):
            try:
                time = int(word[1:])
            except ValueError as exc:
                raise MeasureError(f"{path}: bad time stamp {word!r}") from exc
            continue
        if word in ("$dumpvars", "$end"):
            continue
        value, code = word[0], word[1:]
        if code not in names or value not in "01xzXZ":
            raise MeasureError(f"{path}: unreadable change {word!r}")
        name = names[code]
        old = level.get(name)
        if old == "0" and value == "1":
            edges[name]["rise"].append(time * tick)
        elif old == "1" and value == "0":
            edges[name]["fall"].append(time * tick)
        level[name] = value
    return {name: {sense: np.array(times) for sense, times in both.items()} for name, both in edges.items()}


def edge_fit(edges, start, stop, least_edges=20):
    """Least-squares line through the edges inside [start, stop]: frequency, intercept and residual."""
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges >= start) & (edges <= stop)]
    if len(inside) < least_edges:
        raise MeasureError(f"only {len(inside)} edges in the fit window")
    freq = fit_frequency(inside, least_edges)
    index = np.arange(len(inside), dtype=float)
    slope, intercept = np.polyfit(index, inside, 1)
    return freq, intercept, inside - (intercept + slope * index)


def _projected(x):
    """Projection that removes a least-squares line in x from a series."""
    design = np.column_stack((np.ones_like(x), x - x.mean()))
    return np.eye(len(x)) - design @ np.linalg.pinv(design)


def _ar1(rho, n):
    lag = np.abs(np.subtract.outer(np.arange(n), np.arange(n)))
    return rho ** lag


def slope_stderr(x, residual):
    """Standard error of a least-squares slope whose residual the loop correlates over many samples.

    The residual is taken as first-order autoregressive. Its lag-one autocorrelation is matched
    to what such a series shows after a line has been fitted and removed, which the plain
    sample autocorrelation understates, and the slope's variance follows from that covariance.
    The white-noise formula keeps lag 0 alone and reads several times too small here.
    """
    x = np.asarray(x, dtype=float)
    residual = np.asarray(residual, dtype=float)
    n = len(residual)
    if n < 8 or len(x) != n:
        raise MeasureError("too few residual samples, or abscissa and residual differ in length")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(residual))) or np.any(np.diff(x) <= 0):
        raise MeasureError("abscissa or residual is not finite, or the abscissa does not increase")
    spread = np.dot(residual, residual) / n
    if spread <= 0:
        raise MeasureError("the residual has no spread")
    seen = np.dot(residual[:-1], residual[1:]) / n / spread
    project = _projected(x)

    def expected(rho):
        cover = project @ _ar1(rho, n) @ project
        return np.trace(cover) / n, np.trace(cover, offset=1) / n

    def ratio(rho):
        zero, one = expected(rho)
        return one / zero

    low, high = -0.95, 0.999
    if seen <= ratio(low):
        rho = low
    elif seen >= ratio(high):
        rho = high
    else:
        for _ in range(50):
            middle = 0.5 * (low + high)
            low, high = (middle, high) if ratio(middle) < seen else (low, middle)
        rho = 0.5 * (low + high)
    variance = spread / expected(rho)[0]
    weight = (x - x.mean()) / np.sum((x - x.mean()) ** 2)
    return float(np.sqrt(variance * weight @ _ar1(rho, n) @ weight))


def block_means(values, size):
    """Means of consecutive whole blocks of size samples, and the mean index of each block."""
    values = np.asarray(values, dtype=float)
    count = len(values) // size
    if count < 1:
        raise MeasureError("fewer samples than one block")
    index = np.arange(count * size, dtype=float).reshape(count, size).mean(axis=1)
    return index, values[:count * size].reshape(count, size).mean(axis=1)


def frequency_error(edges, start, stop, target, block=27):
    """LO frequency from a least-squares line through the edges in [start, stop], its offset from
    target in ppm, and the offset's standard error in ppm.

    The standard error is taken from the residual averaged over blocks of edges. A block of 27
    LO edges spans two reference periods, which removes the reference ripple from the residual.
    """
    if not target > 0:
        raise MeasureError("target frequency must be positive")
    freq, _, residual = edge_fit(edges, start, stop)
    index, means = block_means(residual, block)
    stderr = slope_stderr(index, means) * freq * 1e6
    return freq, (freq - target) / target * 1e6, stderr


def nearest(reference, edges, reach):
    """For each reference edge, the first edge within reach after it, or the last within reach before it."""
    reference = np.asarray(reference, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if len(reference) == 0 or len(edges) == 0:
        raise MeasureError("no reference or feedback edges")
    index = np.clip(np.searchsorted(edges, reference), 1, len(edges) - 1)
    before, after = edges[index - 1], edges[index]
    picked = np.where(np.abs(after - reference) < np.abs(before - reference), after, before)
    if np.any(np.abs(picked - reference) > reach):
        raise MeasureError("a reference edge has no feedback edge within reach")
    return picked


def displacement(fb_edges, clk_edges, error):
    """Time by which the modulator moves each feedback edge: its phase error in vco periods
    times the local vco period, the mean of the PERIOD_MEAN_CYCLES clock periods just before that
    feedback edge, as the model takes it (model.pll.Synth.mean_period)."""
    fb_edges = np.asarray(fb_edges, dtype=float)
    clk_edges = np.asarray(clk_edges, dtype=float)
    error = np.asarray(error, dtype=float)
    if len(error) != len(fb_edges):
        raise MeasureError("one modulator error a feedback edge is needed")
    index = np.searchsorted(clk_edges, fb_edges)
    cycles = PERIOD_MEAN_CYCLES
    if np.any(index < cycles + 1):
        raise MeasureError("too few clock edges before a feedback edge")
    period = (clk_edges[index - 1] - clk_edges[index - 1 - cycles]) / cycles
    return error * period


def detector_phase(ref_edges, fb_edges, clk_edges, error, reach=250e-9):
    """Feedback minus reference edge at each reference edge, raw and with the modulator's displacement removed.

    error[k] is the modulator's accumulated error in vco periods that feedback edge k carries.
    Returns the reference edges, the matching feedback edges, the raw phase and the corrected phase.
    """
    fb_edges = np.asarray(fb_edges, dtype=float)
    if len(error) < len(fb_edges):
        raise MeasureError("fewer modulator errors than feedback edges")
    moved = displacement(fb_edges, clk_edges, np.asarray(error[:len(fb_edges)]))
    picked = nearest(ref_edges, fb_edges, reach)
    index = np.searchsorted(fb_edges, picked)
    raw = picked - np.asarray(ref_edges, dtype=float)
    return np.asarray(ref_edges, dtype=float), picked, raw, raw - moved[index]


def count_check(fb_edges, clk_edges, words):
    """Number of feedback periods whose count of clock edges differs from 16 + word."""
    fb_edges = np.asarray(fb_edges, dtype=float)
    clk_edges = np.asarray(clk_edges, dtype=float)
    if len(fb_edges) < 2 or len(words) < len(fb_edges) - 1:
        raise MeasureError("too few feedback edges or modulator words to count")
    counts = np.diff(np.searchsorted(clk_edges, fb_edges, side="left"))
    return int(np.count_nonzero(counts != 16 + np.asarray(words[:len(counts)])))


def window_errors(fb_edges, clk_edges, win_rises, win_falls):
    """Feedback edges whose window does not open one clock edge later and close two clock edges after that."""
    fb_edges = np.asarray(fb_edges, dtype=float)
    clk_edges = np.asarray(clk_edges, dtype=float)
    win_rises = np.asarray(win_rises, dtype=float)
    win_falls = np.asarray(win_falls, dtype=float)
    if len(fb_edges) == 0 or len(clk_edges) == 0:
        raise MeasureError("no feedback or clock edges to check the window against")
    errors = 0
    for edge in fb_edges:
        index = np.searchsorted(clk_edges, edge)
        if index + 3 > len(clk_edges):
            break
        opens = win_rises[(win_rises > clk_edges[index]) & (win_rises < clk_edges[index + 1])]
        closes = win_falls[(win_falls > clk_edges[index + 2]) & (win_falls < clk_edges[index + 3])]
        errors += int(len(opens) != 1 or len(closes) != 1)
    return errors


def words_after(edges, bits, times, settle):
    """Signed word on the bits (most significant first) at settle after each of times, from VCD edges."""
    words = np.zeros(len(times), dtype=int)
    for bit in bits:
        if bit not in edges:
            raise MeasureError(f"bit {bit} is missing from the event dump")
    for k, moment in enumerate(np.asarray(times, dtype=float) + settle):
        value = 0
        for bit in bits:
            rises = edges[bit]["rise"]
            falls = edges[bit]["fall"]
            last_rise = rises[rises <= moment]
            last_fall = falls[falls <= moment]
            high = len(last_rise) > 0 and (len(last_fall) == 0 or last_rise[-1] > last_fall[-1])
            value = 2 * value + int(high)
        words[k] = value
    top = 1 << (len(bits) - 1)
    return np.where(words >= top, words - 2 * top, words)


def detector_follows(detector_edges, event_edges, delay, stop, tolerance=20e-12):
    """Number of detector feedback edges that each lie delay after their event-driven edge, within tolerance.

    An event-driven edge within delay of the run's stop has no transistor crossing before the stop,
    so it may be missing from the detector's edges. An edge missing anywhere earlier fails.
    """
    detector_edges = np.asarray(detector_edges, dtype=float)
    event_edges = np.asarray(event_edges, dtype=float)
    if len(event_edges) == 0:
        raise MeasureError("no event-driven feedback edges")
    due = int(np.count_nonzero(event_edges + delay + tolerance < stop))
    if not due <= len(detector_edges) <= len(event_edges):
        raise MeasureError(f"{len(detector_edges)} detector feedback edges for {len(event_edges)} event-driven ones, "
                           f"{due} of them due before the stop")
    lag = detector_edges - event_edges[:len(detector_edges)]
    if np.any(np.abs(lag - delay) > tolerance):
        worst = float(lag[np.argmax(np.abs(lag - delay))])
        raise MeasureError(f"the detector's feedback edges do not follow the event-driven ones: one lies "
                           f"{worst * 1e9:.3f} ns after its edge, against {delay * 1e9:.3f} ns")
    return len(detector_edges)
