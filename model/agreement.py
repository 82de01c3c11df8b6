"""The model's step responses against the settling run's detector phase."""

import numpy as np
from scipy.optimize import brentq

from model.pll import T_REF, Loop, tune_curve

FRACTION = 1 << 20
STEPS = ("phase_step", "fsk_step")


class AgreementError(ValueError):
    pass


def detector(params, code):
    """Charge into the filter for a feedback-minus-reference offset, at a pump code.

    Beyond the measured offsets the charge grows with the pump current; near zero it follows the
    measured curve, whose slope is the detector's small-phase gain.
    """
    pump = params["pump"]
    up = float(np.interp(code, pump["codes"], pump["up_a"]))
    down = float(np.interp(code, pump["codes"], pump["down_a"]))
    curve = params.get("detector")
    scale = code / 32.0

    def charge(offset):
        linear = (up if offset > 0 else down) * offset
        if curve is None:
            return linear
        return linear + scale * float(np.interp(offset, curve["offsets_s"], curve["correction_c"]))

    return charge


def static_offset(params, code):
    """The phase at which the detector and pump deliver no net charge, where the loop rests in lock."""
    charge = detector(params, code)
    if charge(-20e-9) >= 0 or charge(20e-9) <= 0:
        raise AgreementError("the detector's charge does not change sign within 20 ns")
    return brentq(charge, -20e-9, 20e-9, xtol=1e-15)


def response(params, code, kvco_hz, f_vco, start, drift):
    """Detector phase at each reference edge of the linear loop from an initial phase and a per-cycle drift.

    drift[k] is the feedback edge's own movement in cycle k in seconds, from a frequency step of the word.
    """
    loop = Loop(params["filter"])
    charge = detector(params, code)
    v = np.zeros(3)
    phase = np.empty(len(drift))
    phase[0] = start
    for k in range(len(drift) - 1):
        width = abs(phase[k])
        q = charge(phase[k])
        lift = 0.0
        if width > 0:
            v, area = loop.closed.step(v, loop.drive(q / width), width)
            lift += area[Loop.OUT]
            v, area = loop.closed.step(v, loop.drive(0.0), T_REF - width)
        else:
            v = v + np.array([0.0, q / loop.capacitance[1], 0.0])
            v, area = loop.closed.step(v, loop.drive(0.0), T_REF)
        lift += area[Loop.OUT]
        phase[k + 1] = phase[k] + drift[k] - kvco_hz * lift / f_vco
    return phase


def loaded(traces, name):
    try:
        return np.asarray(traces[name], dtype=float)
    except KeyError as error:
        raise AgreementError(f"the settling traces hold no {name}") from error


def step_error(params, traces, name, code, coarse, band):
    """Largest difference of model and transistors as a share of the step, in percent."""
    phase = loaded(traces, f"{name}_phase")
    frac = loaded(traces, f"{name}_frac")
    vtune = loaded(traces, f"{name}_vtune")
    words = loaded(traces, f"{name}_words")
    if len(phase) < 8 or not np.all(np.isfinite(phase)):
        raise AgreementError(f"the {name} phase is short or not finite")
    if len(frac) < len(phase) or len(words) < len(phase) - 1:
        raise AgreementError(f"the {name} words do not cover its phase")
    n_int = round(16 + float(np.mean(words[:len(phase) - 1])) - frac[0] / FRACTION)
    f_vco = (n_int + frac[0] / FRACTION) / T_REF
    surface = params["vco"]
    middle = surface["middle_hz"][coarse][band]
    kvco = tune_curve(surface["volts"], [middle * r for r in surface["ratios"][coarse]])(float(vtune[0]))[1]
    drift = (frac[:len(phase)] - frac[0]) / FRACTION / f_vco
    if name == "fsk_step":
        # both sides are compared from the phase at which each rested before the step
        moved = np.nonzero(frac[:len(phase)] != frac[0])[0]
        if len(moved) == 0:
            raise AgreementError("the FSK step's word never changes")
        rest = static_offset(params, code)
        phase = phase - float(np.mean(phase[:moved[0]]))
        model = response(params, code, kvco, f_vco, rest, drift) - rest
    else:
        model = response(params, code, kvco, f_vco, phase[0], drift)
    difference = float(np.max(np.abs(model - phase)))
    if name == "phase_step":
        size = abs(phase[0])
    else:
        size = float(np.max(np.abs(model)))
    if size <= 0:
        raise AgreementError(f"the {name} has no step to compare")
    return 100.0 * difference / size


def model_error_pct(params, traces, code=None, coarse=None, band=None):
    """The worse of the phase-step and FSK-step comparisons, as a share of each step, in percent.

    traces is the settling run's .npz (or a dict of its arrays); the pump code and the vco's coarse
    range and band are taken from it unless given.
    """
    def setting(value, key):
        if value is not None:
            return int(value)
        return int(loaded(traces, key))

    code = setting(code, "icp_code")
    coarse = setting(coarse, "coarse")
    band = setting(band, "band")
    return max(step_error(params, traces, name, code, coarse, band) for name in STEPS)
