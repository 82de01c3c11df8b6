import numpy as np
import pytest

from model import agreement
from model.pll import T_REF

FRAC = 125829
DEVIATION = 10486
F_LOCK = (27 + FRAC / 2**20) * 2e6
CYCLES = 120
CODE, COARSE, BAND = 26, 1, 20
VOLTS = [0.55, 0.70, 0.85, 1.00, 1.15]


def plant(kvco=11e6):
    """The design's filter and a 200 nA pump unit, locked on coarse 1, band 20 at 0.85 V."""
    unit = 200e-9
    codes = [8, 16, 32, 63]
    return {
        "vco": {"volts": VOLTS, "middle_hz": {COARSE: {BAND: F_LOCK}},
                "ratios": {COARSE: [1 + kvco / F_LOCK * (v - 0.85) for v in VOLTS]}},
        "tune": {"lo": 0.65, "mid": 0.85, "hi": 1.05, "force_tau_s": 20e-9, "precharge_ohm": 3e3},
        "pump": {"codes": codes, "up_a": [c * unit for c in codes], "down_a": [c * unit * 0.99 for c in codes],
                 "volts": [0.45, 0.85, 1.25], "up_volts_a": [6.4e-6] * 3, "down_volts_a": [6.4e-6] * 3,
                 "leak_a": 0.0, "dac_words": [-32, 31], "dac_a": [32 * unit, -31 * unit]},
        "filter": {"r2": 230e3, "c1": 46e-12, "c2": 1.0e-12, "r3": 130e3, "c3": 1.0e-12},
        "timing": {"clk_to_fb_s": 0.9e-9, "win_delay_periods": 1.0, "win_periods": 2.0},
        "detector": {"offsets_s": [-20e-9, 0.0, 20e-9], "correction_c": [-1e-15, -2e-15, -3e-15]},
        "dac": {"words": [-32, 0, 31], "charge_c": [32 * unit * 37e-9, 0.0, -31 * unit * 37e-9], "window_s": 37e-9,
                "code": 32},
    }


def run(model, frac, offset):
    """One step in the settling run's form: edges, raw and corrected phase, words."""
    start = {"vtune": 0.85, "offset": offset, "code": CODE, "coarse": COARSE, "band": BAND}
    phase = agreement.model_phase(model, frac, start, CYCLES)
    p, _, carried = agreement.modulator(frac)
    return {"phase": phase, "raw": phase + carried[:CYCLES] / F_LOCK, "ref": 0.5e-6 + T_REF * np.arange(CYCLES),
            "frac": frac, "words": p}


def traces(model):
    frac = np.full(CYCLES + 1, FRAC)
    stepped = frac.copy()
    stepped[4:] += DEVIATION
    found = {"vco_volts": np.array(VOLTS), "vco_hz": F_LOCK * (1 + 11e6 / F_LOCK * (np.array(VOLTS) - 0.85)),
             "vtune_start": 0.85, "icp_code": CODE, "coarse": COARSE, "band": BAND}
    for name, words, offset in (("phase_step", frac, 20e-9), ("fsk_step", stepped, -0.1e-9)):
        found.update({f"{name}_{key}": value for key, value in run(model, words, offset).items()})
    return found


def errors(found):
    return {name: result["error_pct"] for name, result in agreement.step_errors(plant(), found).items()}


def test_model_agrees_with_itself():
    found = traces(plant())
    assert errors(found) == pytest.approx({"phase_step": 0.0, "fsk_step": 0.0}, abs=0.5)
    assert agreement.model_error_pct(plant(), found) == pytest.approx(0.0, abs=0.5)


def test_model_starts_at_the_deck_frequency_not_its_tune_voltage():
    found = traces(plant())
    shifted = dict(found, vco_volts=found["vco_volts"] + 0.010, vtune_start=0.86)
    assert agreement.model_error_pct(plant(), shifted) == pytest.approx(0.0, abs=0.5)
    assert agreement.starting_state(plant(), shifted)["vtune"] == pytest.approx(0.85, abs=1e-6)


def test_fsk_step_size_is_the_response_to_the_step_alone():
    result = agreement.step_errors(plant(), traces(plant()))["fsk_step"]
    # 10486 LSB is 20 kHz at the vco, and the design's loop holds about a nanosecond of peak phase for it
    assert 0.5e-9 < result["size_s"] < 2e-9
    assert result["size_s"] < result["model_peak_s"] + 0.2e-9


@pytest.mark.parametrize("scale, expected_pct", [(2.0, 50.0), (0.5, 100.0)])
def test_fsk_error_is_taken_against_the_run_response(scale, expected_pct):
    # the run's response to the step is the model's times scale, so the difference is |1 - scale| of
    # the model's response; against the model's own response the two orders would read 100% and 50%
    model = plant()
    found = traces(model)
    frac = found["fsk_step_frac"]
    start = dict(agreement.starting_state(model, found), offset=float(found["fsk_step_raw"][0]))
    still = agreement.model_phase(model, np.full(len(frac), frac[0]), start, CYCLES)
    response = found["fsk_step_phase"] - still
    found["fsk_step_phase"] = still + scale * response
    result = agreement.step_errors(model, found)["fsk_step"]
    peak = float(np.max(np.abs(response)))
    assert result["model_peak_s"] == pytest.approx(peak, rel=1e-6)
    assert result["run_peak_s"] == pytest.approx(scale * peak, rel=1e-6)
    assert result["size_s"] == pytest.approx(result["run_peak_s"])
    assert result["error_pct"] == pytest.approx(expected_pct, rel=1e-6)


@pytest.mark.parametrize("kvco", [22e6, 5.5e6])
def test_factor_of_two_in_loop_gain_shows_in_both_steps(kvco):
    found = errors(traces(plant(kvco=kvco)))
    assert found["phase_step"] > 20
    assert found["fsk_step"] > 20


def test_swapped_sign_shows_in_both_steps():
    found = traces(plant())
    for name in agreement.STEPS:
        flipped = dict(found, **{f"{name}_phase": -found[f"{name}_phase"]})
        assert errors(flipped)[name] > 100


def test_largest_difference_in_both_orders():
    model = np.zeros(3)
    assert agreement.largest(model, np.array([-0.5, 0.2, 0.1])) == (pytest.approx(0.5), 0)
    assert agreement.largest(model, np.array([0.1, 0.2, -0.5])) == (pytest.approx(0.5), 2)
    assert agreement.largest(np.array([0.1, -0.3, 0.2]), model) == (pytest.approx(0.3), 1)


def test_worse_step_is_taken_in_both_orders():
    found = traces(plant())
    phase_off = dict(found, phase_step_phase=found["phase_step_phase"] + 2e-9)
    fsk_off = dict(found, fsk_step_phase=found["fsk_step_phase"] + 0.3e-9)
    for garbled, worse in ((phase_off, "phase_step"), (fsk_off, "fsk_step")):
        each = errors(garbled)
        assert agreement.model_error_pct(plant(), garbled) == pytest.approx(each[worse])
        assert each[worse] > 5 > min(each.values())


@pytest.mark.parametrize("garble", ["missing", "nan", "short", "words", "no_step", "ref", "table", "plant"])
def test_missing_or_garbled_traces_fail(garble):
    found = traces(plant())
    model = plant()
    if garble == "missing":
        del found["fsk_step_phase"]
    elif garble == "nan":
        found["phase_step_phase"] = found["phase_step_phase"].copy()
        found["phase_step_phase"][5] = np.nan
    elif garble == "short":
        found["fsk_step_phase"] = found["fsk_step_phase"][:4]
    elif garble == "words":
        found["fsk_step_words"] = found["fsk_step_words"].copy()
        found["fsk_step_words"][30] += 1
    elif garble == "no_step":
        found["fsk_step_frac"] = found["phase_step_frac"]
        found["fsk_step_words"] = found["phase_step_words"]
    elif garble == "ref":
        found["phase_step_ref"] = np.delete(found["phase_step_ref"], 7)
    elif garble == "table":
        found["vco_hz"] = found["vco_hz"][:3]
    else:
        del model["detector"]
    with pytest.raises(agreement.AgreementError):
        agreement.model_error_pct(model, found)
