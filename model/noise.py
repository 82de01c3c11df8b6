"""Phase noise and jitter of the closed loop, by source."""

import numpy as np
from scipy.signal import welch

from model import linear

BAND = (1e3, 1e6)


def integrate(freq, density, band=BAND):
    """Integral of a one-sided density over band, trapezoidal on a log grid."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.ndim != 1 or freq.shape != density.shape or len(freq) < 2:
        raise ValueError("frequency and density differ in shape")
    if not (np.all(np.isfinite(density)) and np.all(density >= 0)):
        raise ValueError("the density is negative or not finite")
    if freq[0] > band[0] or freq[-1] < band[1]:
        raise ValueError("the density does not cover the band")
    grid = np.geomspace(band[0], band[1], 2001)
    values = np.exp(np.interp(np.log(grid), np.log(freq), np.log(np.maximum(density, 1e-300))))
    return float(np.trapezoid(values, grid))


def timing_density(samples, ref_hz, segment=2048):
    """One-sided density in s^2/Hz of a timing error sampled once a reference period."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or len(samples) < 2 * segment or not np.all(np.isfinite(samples)):
        raise ValueError(f"a timing record of at least {2 * segment} finite samples is needed")
    freq, density = welch(samples, fs=ref_hz, nperseg=segment, detrend="linear", window="hann")
    return freq[1:], density[1:]


def split_flicker(freq, density):
    """White floor (the density at the highest frequencies) and the excess below it."""
    density = np.asarray(density, dtype=float)
    white = float(np.median(density[-3:]))
    return white, np.maximum(density - white, 0.0)


def duty_cycled(freq, density, duty):
    """A noise current that flows only for a share duty of each period: white part times duty, slow part times duty squared."""
    white, slow = split_flicker(freq, density)
    return duty * white + duty ** 2 * slow


def edge_timing(freq, density, current, window, ref_hz):
    """Timing density in s^2/Hz, taken once a reference period, of an edge whose node takes a noise current
    of the given density over the window in which its driver's current charges it."""
    if not (current > 0 and window > 0 and ref_hz > 0 and window * ref_hz < 1):
        raise ValueError("an edge needs a positive current, and a window inside the reference period")
    return duty_cycled(freq, np.asarray(density, dtype=float) / current ** 2, window * ref_hz) / ref_hz ** 2


def edge_group_timing(edges, group, ref_hz):
    """Sum of edge_timing over the held nodes of one group (detector or retimer)."""
    points = [point for point in edges["points"] if point["group"] == group]
    if not points:
        raise ValueError(f"no edge node belongs to the {group}")
    freq = np.asarray(edges["hz"], dtype=float)
    return freq, sum(edge_timing(freq, point["density_a2_per_hz"], point["current_a"], point["window_s"], ref_hz)
                     for point in points)


class Transfer:
    """Transfers to the vco's timing error from a pump-node current, a tune-node voltage, a reference timing error
    and the vco's own free-running phase."""

    def __init__(self, icp, pd_gain, kvco_hz, ratio, values, f_vco, delay=0.0):
        self.args = (icp, pd_gain, kvco_hz, ratio, values, delay)
        self.kvco = kvco_hz
        self.values = values
        self.f_vco = f_vco

    def current(self, freq):
        """|t / i| in s/A."""
        gain, suppress = linear.closed_loop(freq, *self.args)
        z = linear.transimpedance(self.values, 2j * np.pi * np.asarray(freq))
        return np.abs(self.kvco * z / (2 * np.pi * np.asarray(freq)) * suppress) / self.f_vco

    def voltage(self, freq):
        """|t / v| in s/V."""
        _, suppress = linear.closed_loop(freq, *self.args)
        return np.abs(self.kvco / (2 * np.pi * np.asarray(freq)) * suppress) / self.f_vco

    def reference(self, freq):
        """|t_out / t_ref|."""
        gain, suppress = linear.closed_loop(freq, *self.args)
        return np.abs(gain * suppress)

    def vco(self, freq):
        """|t_out / t_free|."""
        _, suppress = linear.closed_loop(freq, *self.args)
        return np.abs(suppress)


def jitter(freq, timing_psd, band=BAND):
    """Rms timing jitter in seconds from a one-sided timing density in s^2/Hz."""
    return float(np.sqrt(integrate(freq, timing_psd, band)))


def lo_phase_noise_dbc(timing_psd, f_lo):
    """Single-sideband phase noise of the LO in dBc/Hz from its timing density."""
    return 10 * np.log10(0.5 * (2 * np.pi * f_lo) ** 2 * np.asarray(timing_psd))
