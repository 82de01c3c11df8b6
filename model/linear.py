"""Linear loop: open-loop gain, unity-gain frequency and phase margin, with the reference's sampling."""

import math

import numpy as np
from scipy.optimize import brentq

REF_HZ = 2e6
ALIASES = 400


def transimpedance(values, s):
    """Tune voltage over pump current for the third-order filter."""
    r2, c1, c2, r3, c3 = (values[k] for k in ("r2", "c1", "c2", "r3", "c3"))
    y_zero = 1.0 / (r2 + 1.0 / (s * c1))
    y_out = 1.0 / (r3 + 1.0 / (s * c3))
    z_in = 1.0 / (s * c2 + y_zero + y_out)
    return z_in / (1.0 + s * r3 * c3)


def open_loop(f, icp, pd_gain, kvco_hz, ratio, values, delay=0.0):
    """Continuous open-loop gain at f; kvco_hz is the vco's gain and ratio the vco over the reference."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return pd_gain * icp * transimpedance(values, s) * kvco_hz / (ratio * s) * np.exp(-s * delay)


def sampled(gain, f, ref_hz=REF_HZ, aliases=ALIASES):
    """Open-loop gain of the loop whose detector samples once a reference period: the sum over its aliases."""
    f = np.atleast_1d(np.asarray(f, dtype=float))
    shifts = ref_hz * np.arange(-aliases, aliases + 1)
    total = np.zeros(len(f), dtype=complex)
    for shift in shifts:
        total += gain(f + shift)
    return total


def crossover(gain, low=1e3, high=1e6):
    """Unity-gain frequency and phase margin in degrees of a gain function of frequency."""
    def excess(f):
        return math.log(abs(complex(np.ravel(gain(f))[0])))

    if excess(low) <= 0 or excess(high) >= 0:
        raise ValueError(f"the gain does not cross unity between {low:g} and {high:g} Hz")
    fc = brentq(lambda x: excess(math.exp(x)), math.log(low), math.log(high), xtol=1e-10)
    fc = math.exp(fc)
    phase = math.degrees(np.angle(complex(np.ravel(gain(fc))[0])))
    # a type-II loop's phase sits between -180 and -90 degrees near crossover
    margin = 180.0 + phase if phase < 0 else phase - 180.0
    return fc, margin


def loop_figures(icp, pd_gain, kvco_hz, ratio, values, delay=0.0, ref_hz=REF_HZ):
    """Unity-gain frequency and margin of the sampled loop."""
    def gain(f):
        return sampled(lambda x: open_loop(x, icp, pd_gain, kvco_hz, ratio, values, delay), f, ref_hz)
    return crossover(gain)


def closed_loop(f, icp, pd_gain, kvco_hz, ratio, values, delay=0.0):
    """Open-loop gain and the vco's own noise transfer 1 / (1 + L), continuous."""
    gain = open_loop(f, icp, pd_gain, kvco_hz, ratio, values, delay)
    return gain, 1.0 / (1.0 + gain)
