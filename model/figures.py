"""Figures of the model bench, taken from the model's runs."""

import math

import numpy as np

BANDWIDTH_CENTRE = 100e3
BANDWIDTH_SPAN = 30e3


class FigureError(ValueError):
    pass


def worst_bandwidth(values, centre=BANDWIDTH_CENTRE, span=BANDWIDTH_SPAN):
    """The unity-gain frequency farthest from the centre of its window, as a share of the window's half-width."""
    values = [float(x) for x in values]
    if not values or not all(math.isfinite(x) for x in values):
        raise FigureError("no finite bandwidth to pick from")
    return max(values, key=lambda x: abs(x - centre) / span)


def detector_gain(offsets, correction, up, down, widths):
    """Mean slope of the detector's charge over the pulse widths seen in lock, over the mean pump current.

    The charge is the pump current times the width plus a measured correction, which is constant beyond
    the measured offsets.
    """
    offsets = np.asarray(offsets, dtype=float)
    correction = np.asarray(correction, dtype=float)
    widths = np.asarray(widths, dtype=float)
    if len(offsets) < 3 or offsets.shape != correction.shape or np.any(np.diff(offsets) <= 0):
        raise FigureError("the detector's charge curve is short or not sorted")
    if len(widths) == 0 or not np.all(np.isfinite(widths)):
        raise FigureError("no detector pulses to take the gain over")
    slope = np.gradient(correction, offsets)
    local = np.where(widths > 0, up, down) + np.interp(widths, offsets, slope, left=0.0, right=0.0)
    return float(np.mean(local) / (0.5 * (up + down)))


def bit_errors(phase, period, lead, bit_cycles, bits, centre_hz, deviation_hz):
    """Error of the mean LO frequency over the middle half of each bit against the set deviation, in percent.

    phase holds the vco phase in cycles at each reference edge; bit i starts lead + i bit_cycles edges in.
    """
    phase = np.asarray(phase, dtype=float)
    if deviation_hz <= 0 or bit_cycles < 8:
        raise FigureError("the deviation and the bit length must be positive")
    errors = []
    for i, bit in enumerate(bits):
        start = lead + i * bit_cycles
        first = int(math.ceil(start + bit_cycles / 4))
        last = int(math.floor(start + 3 * bit_cycles / 4))
        if last >= len(phase):
            raise FigureError(f"the run ends before bit {i}")
        mean = (phase[last] - phase[first]) / (2 * (last - first) * period)
        set_value = (1 if bit else -1) * deviation_hz
        errors.append(100 * ((mean - centre_hz) / set_value - 1))
    if not np.all(np.isfinite(errors)):
        raise FigureError("a bit's frequency is not finite")
    return np.array(errors)
