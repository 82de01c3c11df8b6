"""The cycle-by-cycle model against the settling run's detector phase, both started from the run's own state."""

import numpy as np

from model import mash
from model.pll import T_REF, Synth
from sim import cosim

STEPS = ("phase_step", "fsk_step")
PLANT = ("vco", "pump", "filter", "tune", "timing", "detector", "dac")
LEAST_CYCLES = 8
REF_TOLERANCE = 50e-12


class AgreementError(ValueError):
    pass


def loaded(traces, name):
    try:
        value = np.asarray(traces[name], dtype=float)
    except KeyError as error:
        raise AgreementError(f"the settling traces hold no {name}") from error
    if not np.all(np.isfinite(value)):
        raise AgreementError(f"the settling traces' {name} is not finite")
    return value


def modulator(frac):
    """Divider and dac words of the deck's modulator, and the error in vco periods that each feedback edge carries."""
    return mash.loop_words(frac, cosim.CANCEL_DELAY)


def model_phase(plant, frac, start, cycles):
    """Detector phase of the model at each reference edge, with the modulator's displacement removed.

    start holds the run's tune voltage, its detector phase at the first reference edge, and its
    pump code, coarse range and band.
    """
    p, q, carried = modulator(frac)
    synth = Synth({key: plant[key] for key in PLANT})
    synth.start_in_lock(start["vtune"], start["offset"], start["coarse"], start["band"], start["code"])
    phase = np.empty(cycles)
    for k in range(cycles):
        out = synth.period(int(p[k]), int(q[k]))
        if out["fb_edges"] != 1:
            raise AgreementError(f"the model has {out['fb_edges']} feedback edges in cycle {k}")
        # the carried error in time at the mean vco period before the crossing, as the run takes it
        # from its clock edges (sim.settling_measure.displacement), not at the period at the edge
        phase[k] = out["fb_offset"] - carried[k] * synth.mean_period(*synth.fb_crossing)
    return phase


def compared(plant, traces, name, start):
    """The model's and the run's detector phase for one step, the fraction words and the model's start."""
    phase = loaded(traces, f"{name}_phase")
    raw = loaded(traces, f"{name}_raw")
    ref = loaded(traces, f"{name}_ref")
    frac = loaded(traces, f"{name}_frac")
    words = loaded(traces, f"{name}_words")
    cycles = len(phase)
    if cycles < LEAST_CYCLES or len(raw) != cycles or len(ref) != cycles:
        raise AgreementError(f"the {name} phase is short, or its edges and phase differ in length")
    if np.any(np.abs(np.diff(ref) - T_REF) > REF_TOLERANCE):
        raise AgreementError(f"the {name} reference edges are not one reference period apart")
    if len(frac) < cycles or len(words) != len(frac):
        raise AgreementError(f"the {name} words do not cover its phase")
    if np.any(frac != np.round(frac)) or np.any(frac < 0) or np.any(frac >= mash.MODULUS):
        raise AgreementError(f"the {name} fraction words are not 20-bit integers")
    if not np.array_equal(modulator(frac)[0], words):
        raise AgreementError(f"the {name} divider words differ from the modulator's for its fraction words")
    start = dict(start, offset=float(raw[0]))
    return model_phase(plant, frac, start, cycles), phase, frac, start


def largest(model, run):
    """The largest difference of model and run, and the reference cycle where it lies."""
    difference = np.abs(model - run)
    cycle = int(np.argmax(difference))
    return float(difference[cycle]), cycle


def step_error(plant, traces, name, start):
    """Largest difference of model and transistors over the trace as a share of the step, in percent, with its parts.

    The phase step's size is the run's phase at the first reference edge, and each peak is that of
    the phase itself. The FSK step's size is the peak of the transistors' response to the frequency
    step alone: the run less the model without the step, from the same state. Its two peaks are those
    of the run's and the model's responses, each less the same model without the step. The size is
    never the model's own response, which would grow with the model's overshoot.
    """
    model, run, frac, start = compared(plant, traces, name, start)
    difference, cycle = largest(model, run)
    if name == "phase_step":
        size = abs(float(run[0]))
        model_peak, run_peak = float(np.max(np.abs(model))), float(np.max(np.abs(run)))
    else:
        moved = np.nonzero(frac != frac[0])[0]
        if len(moved) == 0 or moved[0] >= len(run):
            raise AgreementError("the FSK step's fraction word never changes within its phase")
        still = model_phase(plant, np.full(len(frac), frac[0]), start, len(run))
        model_peak, run_peak = float(np.max(np.abs(model - still))), float(np.max(np.abs(run - still)))
        size = run_peak
    if not size > 0:
        raise AgreementError(f"the {name} has no step to compare")
    return {"error_pct": 100.0 * difference / size, "difference_s": difference, "cycle": cycle, "size_s": size,
            "model_peak_s": model_peak, "run_peak_s": run_peak, "model": model, "run": run}


def starting_state(plant, traces, code=None, coarse=None, band=None):
    """Pump code, coarse range and band of the settling run, unless given, and the model's tune voltage.

    The deck's vco interpolates its table of fitted points linearly, while the model fits a cubic
    through the same points, which misses them by a few hundred ppm. The model therefore starts at
    the tune voltage where its own vco runs at the deck's starting frequency, because a start that
    is off in frequency adds a phase ramp to the step's response.
    """
    def setting(value, key):
        if value is not None:
            return int(value)
        found = loaded(traces, key)
        if found.shape != () or found != round(float(found)):
            raise AgreementError(f"the settling traces' {key} is not one whole number")
        return int(found)

    start = {"code": setting(code, "icp_code"), "coarse": setting(coarse, "coarse"), "band": setting(band, "band")}
    volts = loaded(traces, "vco_volts")
    hz = loaded(traces, "vco_hz")
    vtune = float(loaded(traces, "vtune_start"))
    if len(volts) < 2 or len(hz) != len(volts) or np.any(np.diff(volts) <= 0) or not volts[0] <= vtune <= volts[-1]:
        raise AgreementError("the deck's vco table is garbled or does not hold its starting tune voltage")
    target = float(np.interp(vtune, volts, hz))
    synth = Synth({key: plant[key] for key in PLANT})
    synth.coarse, synth.band = start["coarse"], start["band"]
    for _ in range(20):
        freq, slope = synth.vco(vtune)
        if abs(freq - target) < 1e-3:
            return dict(start, vtune=vtune)
        if not slope > 0:
            raise AgreementError(f"the model's vco does not rise with the tune voltage at {vtune:.3f} V")
        vtune -= (freq - target) / slope
    raise AgreementError("the model's vco does not reach the deck's starting frequency")


def step_errors(params, traces, code=None, coarse=None, band=None):
    """Each step's comparison, keyed by step."""
    missing = [key for key in PLANT if key not in params]
    if missing:
        raise AgreementError("the plant has no " + ", ".join(missing))
    start = starting_state(params, traces, code, coarse, band)
    return {name: step_error(params, traces, name, start) for name in STEPS}


def model_error_pct(params, traces, code=None, coarse=None, band=None):
    """The worse of the phase-step and FSK-step comparisons, as a share of each step, in percent.

    traces is the settling run's .npz (or a dict of its arrays); the pump code and the vco's coarse
    range and band are taken from it unless given.
    """
    return max(result["error_pct"] for result in step_errors(params, traces, code, coarse, band).values())
