"""Start-up sequence of the logic on the model: bias wait and precharge, band search, pump trim, acquisition."""

import copy
import math

import numpy as np

from model import mash
from model.pll import T_REF, Synth

FRACTION = 1 << 20
IF_OFFSET = 477102
DEVIATION = 10486
TX_CARRIERS_HZ = [26.957e6, 27.040e6, 27.120e6, 27.200e6, 27.283e6]

BIAS_CYCLES = 20
SEARCH_SETTLE = 2
SEARCH_COUNT = 16
TRIM_SETTLE = 8
TRIM_COUNT = 64
CODE_MIN, CODE_MAX = 8, 63

# trim constant K = 32 pi T R_force N fc / R2 for a 90 kHz unity-gain frequency, with the 64-period
# count (32 us), R_force = 62.5 kOhm and R2 = 230 kOhm of the same resistor, at N = 27.12, gives 2134.
# C2, the R3 C3 pole and the sampling put the loop's crossing 8% below that formula's, so K is raised
# by 1/0.92 to 2320
TRIM_K = 2320

LOCK_HZ = 1e3
LOCK_WINDOW = 64
ACQUIRE_CYCLES = 600
NOISE_CARRIER_HZ = 27.120e6


class CalibrationFailed(RuntimeError):
    pass


def tx_word(carrier_hz):
    """N.F of a transmit carrier, in fraction LSB."""
    return int(round(carrier_hz / 1e6 * FRACTION))


def split(word):
    n_int, frac = divmod(int(word), FRACTION)
    return n_int, frac


def lo_hz(word):
    return word / FRACTION * 1e6


def count(synth, periods, p, settle=0):
    for _ in range(settle):
        synth.period(p, 0)
    return sum(synth.period(p, 0)["lo_edges"] for _ in range(periods))


def calibrate(synth, carrier_hz):
    """Band search and trim as the logic runs them; the synth is left precharged with the codes set."""
    word = tx_word(carrier_hz)
    n_int, _ = split(word)
    p = min(max(n_int - 16, 0), 15)
    target = (lo_hz(word) + lo_hz(word - IF_OFFSET)) / 2 * SEARCH_COUNT * T_REF
    trials = []

    # bias start, then precharge to the middle voltage, held through search and trim
    synth.force, synth.pchg = None, False
    for _ in range(BIAS_CYCLES):
        synth.period(p, 0)
    synth.force, synth.pchg = "mid", True

    def trial(coarse, band, force="mid"):
        synth.coarse, synth.band, synth.force = coarse, band, force
        result = count(synth, SEARCH_COUNT, p, SEARCH_SETTLE)
        trials.append((coarse, band, force, result))
        return result

    # coarse bits at band 16, then fine bits, MSB first
    coarse = 0
    for bit in (2, 1):
        if trial(coarse | bit, 16) <= target:
            coarse |= bit
    band = 0
    counts = {}
    for bit in (16, 8, 4, 2, 1):
        counts[band | bit] = trial(coarse, band | bit)
        if counts[band | bit] <= target:
            band |= bit

    # the neighbouring band, keeping the nearer
    if band not in counts:
        counts[band] = trial(coarse, band)
    if band < 31:
        counts[band + 1] = trial(coarse, band + 1)
        if abs(counts[band + 1] - target) < abs(counts[band] - target):
            band += 1

    # an edge band must still reach the target at the far forced voltage
    if band == 0 and trial(coarse, 0, "lo") > target:
        raise CalibrationFailed("the target lies below band 0 at the low forced voltage")
    if band == 31 and trial(coarse, 31, "hi") < target:
        raise CalibrationFailed("the target lies above band 31 at the high forced voltage")

    # pump trim from the count step between the low and high forced voltages
    synth.coarse, synth.band = coarse, band
    synth.force = "lo"
    low = count(synth, TRIM_COUNT, p, TRIM_SETTLE)
    synth.force = "hi"
    high = count(synth, TRIM_COUNT, p, TRIM_SETTLE)
    step = high - low
    if step <= 0:
        raise CalibrationFailed(f"the trim counts do not rise ({low} to {high})")
    code = (TRIM_K + step // 2) // step
    if not CODE_MIN <= code <= CODE_MAX:
        raise CalibrationFailed(f"pump code {code} is outside {CODE_MIN} to {CODE_MAX}")
    synth.icp = code
    return {"coarse": coarse, "band": band, "icp": code, "target": target, "trim_low": low,
            "trim_high": high, "trials": trials, "calibrated_at": synth.k}


def words_for(word, cycles, dither=True, cancel=True):
    """Modulator outputs for a fixed or per-cycle N.F word."""
    words = np.broadcast_to(np.asarray(word, dtype=np.int64), (cycles,))
    n_int, frac = np.divmod(words, FRACTION)
    return mash.run(frac, cycles, n_int=n_int, dither_en=dither, cancel_en=cancel, cancel_delay=1)


def close_loop(synth, word, cycles, dither=True, cancel=True):
    """Release the forced voltage and precharge and run the modulator; phase and tune voltage at each reference edge."""
    trace = words_for(word, cycles, dither, cancel)
    synth.force, synth.pchg = None, False
    phase, vtune, count_lo = np.empty(cycles), np.empty(cycles), np.empty(cycles)
    for k in range(cycles):
        out = synth.period(int(trace.p[k]), int(trace.q[k]))
        phase[k] = synth.phase_at_ref
        vtune[k] = out["vtune"]
        count_lo[k] = out["lo_edges"]
    return {"phase": phase, "vtune": vtune, "start": synth.k - cycles, "trace": trace}


def window_frequency(phase, window=LOCK_WINDOW):
    """LO frequency over each run of window reference periods, from the vco phase at the reference edges."""
    return (phase[window:] - phase[:-window]) / (2.0 * window * T_REF)


def settled_index(frequency, target, tolerance=LOCK_HZ):
    """First index after which the frequency stays within tolerance of target, or None."""
    outside = np.nonzero(np.abs(np.asarray(frequency) - target) > tolerance)[0]
    if len(outside) == 0:
        return 0
    if outside[-1] == len(frequency) - 1:
        return None
    return int(outside[-1] + 1)


def cold_start(params, carrier_hz, seed=1, cycles=500, dither=True, cancel=True):
    """Calibration once, then acquisition in transmit and in receive from the same calibrated state."""
    synth = Synth(params, seed=seed, dither=dither, cancel=cancel)
    cal = calibrate(synth, carrier_hz)
    tx = tx_word(carrier_hz)
    runs = {}
    for mode, word in (("tx", tx), ("rx", tx - IF_OFFSET)):
        branch = copy.deepcopy(synth)
        loop = close_loop(branch, word, cycles, dither, cancel)
        frequency = window_frequency(loop["phase"])
        index = settled_index(frequency, lo_hz(word))
        lock = math.inf if index is None else (cal["calibrated_at"] + index + LOCK_WINDOW) * T_REF
        runs[mode] = {"lock_s": lock, "vtune": float(np.mean(loop["vtune"][-50:])), "synth": branch,
                      "word": word, "loop": loop}
    return cal, runs
