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


def dac_detector_errors(words, dac_charges, offsets, charges, zero, unit_time):
    """Error of each word's dac charge against the detector's for the same time error, in percent.

    A word w cancels a time error of w unit_time past the zero of net charge, so its charge into the filter
    must equal minus the detector's charge there, read from the sweep (offsets, charges) with the dac word
    zero by linear interpolation between the offsets that bracket it.
    """
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.shape != charges.shape or offsets.ndim != 1 or len(offsets) < 2:
        raise MeasureError("the detector's sweep needs two or more paired points")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges))):
        raise MeasureError("a detector offset or charge is not finite")
    order = np.argsort(offsets)
    offsets, charges = offsets[order], charges[order]
    if np.any(np.diff(offsets) <= 0):
        raise MeasureError("two detector offsets coincide")
    if len(words) != len(dac_charges) or not words:
        raise MeasureError("one dac charge is needed for each word")
    if not (unit_time > 0 and np.isfinite(unit_time) and np.isfinite(zero)):
        raise MeasureError("the unit time must be positive and the zero finite")
    errors = []
    for word, value in zip(words, dac_charges):
        if word == 0:
            raise MeasureError("word 0 cancels nothing")
        if not np.isfinite(value):
            raise MeasureError("a dac charge is not finite")
        at = zero + word * unit_time
        if not offsets[0] <= at <= offsets[-1]:
            raise MeasureError(f"the sweep does not reach the time error of word {word:+d}")
        detector = float(np.interp(at, offsets, charges) - np.interp(zero, offsets, charges))
        if detector * word <= 0:
            raise MeasureError(f"the detector's charge at word {word:+d} has the wrong sign")
        errors.append(100.0 * (-value / detector - 1.0))
    return errors


def sequence_errors(words, charges, table_words, table_charges):
    """Error of each window's charge under a sequence of words against its word's charge in the per-word table,
    in percent, by linear interpolation between the table's words; cycles with word zero are left out."""
    table_words = np.asarray(table_words, dtype=float)
    table_charges = np.asarray(table_charges, dtype=float)
    if table_words.shape != table_charges.shape or table_words.ndim != 1 or len(table_words) < 2:
        raise MeasureError("the per-word table needs two or more paired words")
    if np.any(np.diff(table_words) <= 0) or not np.all(np.isfinite(table_charges)):
        raise MeasureError("the table's words must increase and its charges be finite")
    if len(words) != len(charges) or not len(words):
        raise MeasureError("one charge is needed for each word of the sequence")
    errors = []
    for word, value in zip(words, charges):
        if word == 0:
            continue
        if not np.isfinite(value):
            raise MeasureError("a window charge is not finite")
        if not table_words[0] <= word <= table_words[-1]:
            raise MeasureError(f"word {word:+d} lies outside the per-word table")
        expected = float(np.interp(word, table_words, table_charges))
        if expected == 0:
            raise MeasureError(f"the table gives word {word:+d} no charge")
        errors.append(100.0 * (value / expected - 1.0))
    if not errors:
        raise MeasureError("the sequence holds no word but zero")
    return errors


def worst_magnitude(values):
    """The value of largest magnitude, with its sign."""
    values = [float(x) for x in values]
    if not values or not all(np.isfinite(values)):
        raise MeasureError("no finite value to pick from")
    return max(values, key=abs)


def pump_mismatch_pct(up, down):
    """Up less down current over their mean, in percent, point by point over a sweep."""
    up = np.asarray(up, dtype=float)
    down = np.asarray(down, dtype=float)
    if up.shape != down.shape or up.ndim != 1 or len(up) == 0:
        raise MeasureError("the up and down sweeps differ in length or are empty")
    if not (np.all(np.isfinite(up)) and np.all(np.isfinite(down))):
        raise MeasureError("a pump current is not finite")
    if min(up.min(), down.min()) <= 0:
        raise MeasureError("a pump half gives no current")
    return 100.0 * (up - down) / (0.5 * (up + down))


def worst_mismatch(by_code, codes):
    """Signed worst mismatch of each code's sweep, and the worst of them all."""
    missing = [code for code in codes if code not in by_code]
    if not codes or missing:
        raise MeasureError(f"no mismatch sweep at code {missing[0] if missing else '(none asked)'}")
    worst = {code: worst_magnitude(by_code[code]) for code in codes}
    return worst, worst_magnitude(worst.values())


def zero_crossing(x, y):
    """Abscissa at which y, sampled in increasing x, first crosses zero, by linear interpolation."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or x.ndim != 1 or len(x) < 2:
        raise MeasureError("a crossing needs at least two paired points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError("a point is not finite")
    if np.any(np.diff(x) <= 0):
        raise MeasureError("the abscissae do not increase")
    for k in range(len(x) - 1):
        if y[k] == 0:
            return float(x[k])
        if y[k] * y[k + 1] < 0:
            return float(x[k] - y[k] * (x[k + 1] - x[k]) / (y[k + 1] - y[k]))
    if y[-1] == 0:
        return float(x[-1])
    raise MeasureError("the values never cross zero")


def monotonic(values):
    """True when the values rise or fall strictly from one to the next."""
    steps = np.diff(np.asarray(values, dtype=float))
    if len(steps) == 0 or not np.all(np.isfinite(steps)):
        raise MeasureError("monotonicity needs at least two finite values")
    return bool(np.all(steps > 0) or np.all(steps < 0))


def slope_near(x, y, centre, half_width):
    """Least-squares slope of the points whose abscissa lies within half_width of centre."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape:
        raise MeasureError("abscissae and values differ in shape")
    near = np.abs(x - centre) <= half_width * (1 + 1e-6)
    if np.count_nonzero(near) < 3:
        raise MeasureError(f"only {np.count_nonzero(near)} points lie within {half_width:g} of {centre:g}")
    slope, _, _ = line(x[near], y[near])
    return slope


def largest_step(t, windows):
    """Largest time step of t that starts or ends inside any of the (start, stop) windows."""
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or len(t) < 2 or not np.all(np.isfinite(t)) or np.any(np.diff(t) < 0):
        raise MeasureError("time must be finite and increasing")
    steps = np.diff(t)
    worst = 0.0
    for start, stop in windows:
        if not (t[0] <= start < stop <= t[-1]):
            raise MeasureError("a window lies outside the waveform")
        inside = (t[1:] > start) & (t[:-1] < stop)
        worst = max(worst, float(steps[inside].max()))
    return worst


def fourier_amplitude(t, v, freq, start, periods):
    """Peak amplitude of the component of v at freq over whole periods from start.

    The line through the window's end points is taken out first, so that a steady drift of
    the waveform, such as an uncancelled charge on the filter's large capacitor, adds nothing.
    """
    t, v = _checked(t, v)
    if freq <= 0 or periods < 1 or int(periods) != periods:
        raise MeasureError("a positive frequency and a whole number of periods are needed")
    stop = start + periods / freq
    if not (t[0] <= start and stop <= t[-1]):
        raise MeasureError("the Fourier window lies outside the waveform")
    inside = t[(t > start) & (t < stop)]
    if len(inside) < 8 * periods:
        raise MeasureError("too few points in the Fourier window")
    grid = np.concatenate(([start], inside, [stop]))
    x = np.interp(grid, t, v)
    x = x - (x[0] + (x[-1] - x[0]) * (grid - start) / (stop - start))
    phase = 2 * np.pi * freq * (grid - start)
    span = stop - start
    real = np.trapezoid(x * np.cos(phase), grid) * 2 / span
    imag = np.trapezoid(x * np.sin(phase), grid) * 2 / span
    return float(np.hypot(real, imag))


def fm_sideband_dbc(kvco, amplitude, f_mod, divide=1):
    """Narrow-band FM sideband, relative to the carrier, of a tune ripple of the given peak amplitude.

    The deviation kvco * amplitude gives a modulation index beta = deviation / f_mod, and each
    sideband lies at beta / 2. A divider by `divide` after the oscillator divides beta by it.
    """
    if not (np.isfinite(kvco) and np.isfinite(amplitude) and np.isfinite(f_mod)):
        raise MeasureError("gain, amplitude and frequency must be finite")
    if kvco <= 0 or f_mod <= 0 or divide < 1:
        raise MeasureError("gain, frequency and division must be positive")
    if amplitude <= 0:
        raise MeasureError("the ripple has no component at the modulation frequency")
    beta = kvco * amplitude / f_mod / divide
    if beta > 0.2:
        raise MeasureError(f"modulation index {beta:.3g} is outside the narrow-band approximation")
    return float(20 * np.log10(beta / 2))


def centring_shift(offsets, charges, span):
    """Move that centres a sweep of offsets on the zero of a straight line through its charges, or 0
    where that zero already lies span inside both ends of the sweep."""
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.shape != charges.shape or offsets.ndim != 1 or len(offsets) < 3:
        raise MeasureError("a sweep needs three or more paired points")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges))) or np.any(np.diff(offsets) <= 0):
        raise MeasureError("the sweep's points are not finite, or its offsets do not increase")
    slope, intercept = np.polyfit(offsets, charges, 1)
    if not slope > 0:
        raise MeasureError("the sweep's charge does not rise with the phase offset")
    zero = -intercept / slope
    if offsets[0] + span <= zero <= offsets[-1] - span:
        return 0.0
    return float(zero - 0.5 * (offsets[0] + offsets[-1]))


def _span(t, v, start, stop):
    """Points of v over [start, stop] with both ends interpolated."""
    t, v = _checked(t, v)
    if not (np.isfinite(start) and np.isfinite(stop) and start < stop):
        raise MeasureError("a span needs a finite start before its stop")
    if not (t[0] <= start and stop <= t[-1]):
        raise MeasureError("the span lies outside the waveform")
    grid = np.concatenate(([start], t[(t > start) & (t < stop)], [stop]))
    return grid, np.interp(grid, t, v)


def mean_inside(t, v, start, stop):
    """Time average of v over [start, stop]."""
    grid, values = _span(t, v, start, stop)
    return float(np.trapezoid(values, grid) / (stop - start))


def level_before(t, v, when, span):
    """Time average of v over the span that ends at when, such as a line's level before a window opens."""
    if not span > 0:
        raise MeasureError("the span before an edge must be positive")
    return mean_inside(t, v, when - span, when)


def largest_move(t, v, level, start, stop):
    """Signed departure of v from level that is largest in magnitude over [start, stop]."""
    if not np.isfinite(level):
        raise MeasureError("the level is not finite")
    _, values = _span(t, v, start, stop)
    moves = values - level
    return float(moves[np.argmax(np.abs(moves))])


def change_pct(before, after):
    """Change from before to after, in percent of before."""
    if not (np.isfinite(before) and np.isfinite(after)):
        raise MeasureError("a value is not finite")
    if before == 0:
        raise MeasureError("no change can be taken from zero")
    return 100.0 * (after / before - 1.0)


def memory_pct(reference, after, full):
    """Each charge in after less the reference charge, in percent of full, and the largest of them in magnitude.

    The reference is the charge of a cycle after settled cycles, and after holds the same cycle's charge after
    other words, so the largest difference is how much the block remembers of those words.
    """
    after = [float(x) for x in after]
    if not after:
        raise MeasureError("no charge to compare with the reference")
    if not (np.isfinite(reference) and all(np.isfinite(after))):
        raise MeasureError("a charge is not finite")
    if not (np.isfinite(full) and full > 0):
        raise MeasureError("the full charge must be positive")
    shares = [100.0 * (x - reference) / full for x in after]
    return shares, abs(worst_magnitude(shares))
