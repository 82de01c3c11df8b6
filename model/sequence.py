"""Start-up sequence of the logic on the model: bias wait and precharge, band search, pump trim, acquisition."""

import copy
import math

import numpy as np

from model import calibration, mash
from model.pll import T_REF, Synth

FRACTION = 1 << 20
IF_OFFSET = 477102
DEVIATION = 10486
TX_CARRIERS_HZ = [26.957e6, 27.040e6, 27.120e6, 27.200e6, 27.283e6]

LOCK_HZ = 1e3
LOCK_WINDOW = 64
ACQUIRE_CYCLES = 600
NOISE_CARRIER_HZ = 27.120e6

CalibrationFailed = calibration.CalibrationFailed


def tx_word(carrier_hz):
    """N.F of a transmit carrier, in fraction LSB."""
    return int(round(carrier_hz / 1e6 * FRACTION))


def split(word):
    n_int, frac = divmod(int(word), FRACTION)
    return n_int, frac


def lo_hz(word):
    return word / FRACTION * 1e6


def count(synth, p, periods, settle, force=None):
    """lo_dig edges over the gate of one count request, running the synth through every cycle of the
    request; its next period is the first after the requesting edge. The forced voltage, if given,
    reaches the plant through the output register."""
    gate = calibration.gate_offset(settle)
    edges = []
    for cycle in range(calibration.count_cycles(periods, settle)):
        if force is not None and cycle == calibration.OUTPUT_REGISTER_CYCLES:
            synth.force = force
        edges.append(synth.period(p, 0)["lo_edges"])
    return sum(edges[gate:gate + periods])


def calibrate(synth, carrier_hz=None, if_offset=IF_OFFSET, channel=None, band=None, icp=None):
    """The RTL's start-up sequence on synth, reference cycle by reference cycle, up to cal_done.

    synth is a model.pll.Synth or a plant with its attributes and period(); its next period holds
    the reference edge at which the sequencer leaves OFF, so cycles count from there. The channel
    register holds tx_word(carrier_hz), or channel if that word is given, and the IF offset register
    if_offset. band (a 7-bit code) and icp stand for hold_band and hold_pump with those codes held.

    A register that the RTL loads on an edge changes the plant from the next period on, which
    begins half a reference period after that edge. The synth is left with the codes set and
    still forced, and its next period is the first with the loop closed.

    Returns the codes, the target in sixteenths, the trim counts and every count as calibration.run
    does (icp the held code under hold_pump), with states (name and reference cycles of each state
    entered, counts included), cycles_to_done (from the edge that leaves OFF to the edge at which
    cal_done rises) and calibrated_at (the synth's period index of the loop's first closed period,
    which the output register delays past cal_done). CalibrationFailed is raised where the RTL
    would set cal_failed.
    """
    if channel is None:
        channel = tx_word(carrier_hz)
    n_int, _ = split(channel)
    p = min(max(n_int - 16, 0), 15)
    target = calibration.target16(channel, if_offset)
    states = []

    def run_periods(cycles):
        for _ in range(cycles):
            synth.period(p, 0)

    def set_code(code):
        synth.coarse, synth.band = code >> 5, code & calibration.FINE_TOP

    def enter(state, cycles, code=None):
        if code is not None:
            set_code(code)
        states.append([state, cycles])
        run_periods(cycles)

    def measure(code, force, periods, settle):
        set_code(code)
        states[-1][1] += calibration.count_cycles(periods, settle)
        return count(synth, p, periods, settle, force)

    # the edge that leaves OFF switches the analog on, precharged and at the middle voltage, and
    # its own period is run so too
    if band is not None:
        set_code(band)
    if icp is not None:
        synth.icp = icp
    synth.force, synth.pchg = "mid", True
    run_periods(1)

    result = calibration.run(target, measure, enter=enter, held_code=band, hold_pump=icp is not None)
    if result["icp"] is not None:
        synth.icp = result["icp"]
    run_periods(calibration.OUTPUT_REGISTER_CYCLES)
    cycles = sum(cycles for _, cycles in states)
    return result | {"states": [tuple(state) for state in states], "cycles_to_done": cycles,
                     "calibrated_at": synth.k, "icp": synth.icp}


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
