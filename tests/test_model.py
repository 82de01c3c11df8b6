import math

import numpy as np
import pytest

from model import calibration, figures, linear, noise, params, pll, sequence
from sim import spice

FILTER = {"r2": 230e3, "c1": 46e-12, "c2": 1.0e-12, "r3": 130e3, "c3": 1.0e-12}
SECOND_ORDER = {"r2": 230e3, "c1": 46e-12, "c2": 1e-24, "r3": 1e-6, "c3": 1e-24}


def plant(dac_sign=-1.0, kvco_share=0.2):
    """A plant with the design's values: 32 bands of 2.5 % steps, a tune gain of about 11 MHz/V."""
    volts = [0.55, 0.70, 0.85, 1.00, 1.15]
    middle = [[f0 * 1.025 ** band for band in range(32)] for f0 in (27e6, 39e6, 47e6, 69e6)]
    ratios = [[1 + kvco_share * (v - 0.85) for v in volts] for _ in range(4)]
    unit = 200e-9
    codes = [8, 16, 32, 63]
    return {
        "vco": {"volts": volts, "middle_hz": middle, "ratios": ratios},
        "tune": {"lo": 0.65, "mid": 0.85, "hi": 1.05, "force_tau_s": 20e-9, "precharge_s": 1.2e-6,
                 "precharge_ohm": 3e3},
        "pump": {"codes": codes, "up_a": [c * unit for c in codes], "down_a": [c * unit for c in codes],
                 "volts": [0.45, 0.85, 1.25], "up_volts_a": [6.4e-6] * 3, "down_volts_a": [6.4e-6] * 3,
                 "unit_a": unit, "leak_a": 0.0, "dac_slope_a": dac_sign * unit, "dac_offset_a": 0.0},
        "filter": dict(FILTER),
        "timing": {"clk_to_fb_s": 0.4e-9, "win_delay_periods": 1.0, "win_periods": 2.0},
    }


# linear loop

def closed_form(icp, kvco, ratio, r, c):
    a = icp * kvco / ratio
    omega = math.sqrt((a * a * r * r + math.sqrt(a ** 4 * r ** 4 + 4 * a * a / (c * c))) / 2)
    return omega / (2 * math.pi), math.degrees(math.atan(omega * r * c))


def test_second_order_crossover_and_margin_match_closed_form():
    fc, margin = linear.crossover(lambda f: linear.open_loop(f, 6.4e-6, 1.0, 11e6, 27.12, SECOND_ORDER))
    expected_fc, expected_margin = closed_form(6.4e-6, 11e6, 27.12, 230e3, 46e-12)
    assert fc == pytest.approx(expected_fc, rel=1e-6)
    assert margin == pytest.approx(expected_margin, abs=1e-4)


def test_doubled_pump_current_moves_crossover_as_closed_form():
    fc, _ = linear.crossover(lambda f: linear.open_loop(f, 12.8e-6, 1.0, 11e6, 27.12, SECOND_ORDER))
    single, _ = closed_form(6.4e-6, 11e6, 27.12, 230e3, 46e-12)
    assert fc == pytest.approx(closed_form(12.8e-6, 11e6, 27.12, 230e3, 46e-12)[0], rel=1e-6)
    assert fc > 1.8 * single


def test_swapped_gain_sign_shows_as_negative_margin():
    _, margin = linear.crossover(lambda f: linear.open_loop(f, 6.4e-6, 1.0, -11e6, 27.12, SECOND_ORDER))
    assert margin < 0


def test_sampling_costs_margin_and_vanishes_with_a_fast_reference():
    fc, margin = linear.loop_figures(6.4e-6, 1.0, 11e6, 27.12, FILTER)
    slow_fc, slow_margin = linear.loop_figures(6.4e-6, 1.0, 11e6, 27.12, FILTER, ref_hz=1e12)
    continuous = linear.crossover(lambda f: linear.open_loop(f, 6.4e-6, 1.0, 11e6, 27.12, FILTER))
    assert slow_fc == pytest.approx(continuous[0], rel=1e-4)
    assert slow_margin == pytest.approx(continuous[1], abs=0.01)
    assert margin < continuous[1]


def test_crossover_outside_the_range_fails():
    with pytest.raises(ValueError):
        linear.crossover(lambda f: linear.open_loop(f, 6.4e-12, 1.0, 11e6, 27.12, FILTER))


# filter network

def test_charge_spreads_over_the_three_capacitors():
    loop = pll.Loop(FILTER)
    v = np.array([0.0, 1e-12 / FILTER["c2"], 0.0])
    v, _ = loop.closed.step(v, loop.drive(0.0), 1e-3)
    assert v == pytest.approx([1e-12 / 48e-12] * 3, rel=1e-6)


def test_constant_current_charges_the_filter():
    loop = pll.Loop(FILTER)
    v, area = loop.closed.step(np.zeros(3), loop.drive(1e-6), 1e-3)
    # 1 uA for 1 ms is 1 nC on the three capacitors; the output ramps at 1 uA / 48 pF and leads the
    # mean by the share of the current that C1 draws through R2
    assert float(loop.capacitance @ v) == pytest.approx(1e-9, rel=1e-9)
    lead = (46e-12 / 48e-12) ** 2 * 230e3 * 1e-6
    assert area[2] == pytest.approx(0.5 * 1e-9 / 48e-12 * 1e-3 + lead * 1e-3, rel=1e-3)


def test_precharge_settles_in_the_measured_time():
    ohm = params.precharge_resistance(FILTER, 0.85, 1.2e-6)
    loop = pll.Loop(FILTER, precharge_ohm=ohm)
    v, _ = loop.precharged.step(np.zeros(3), loop.drive(0.0, 0.85), 1.2e-6)
    assert abs(v[1] - 0.85) == pytest.approx(0.010, rel=0.05)
    assert params.precharge_resistance(FILTER, 0.85, 2.4e-6) > ohm


# filter fit

def test_filter_fit_recovers_its_values():
    freq = np.geomspace(1e3, 1e8, 51)
    values = dict(FILTER, c1=92e-12)
    z, h = params.filter_response([values[k] for k in ("r2", "c1", "c2", "r3", "c3")], 2j * np.pi * freq)
    fitted, error = params.fit_filter(freq, z, h)
    for key in FILTER:
        assert fitted[key] == pytest.approx(values[key], rel=1e-4)
    assert error < 1e-6


# vco surface

def test_vco_frequency_scales_the_band_by_its_tune_ratio():
    surface = plant()["vco"]
    assert params.vco_frequency(surface, 1, 10, 0.85) == pytest.approx(39e6 * 1.025 ** 10)
    assert params.vco_frequency(surface, 1, 10, 1.00) == pytest.approx(39e6 * 1.025 ** 10 * 1.03)


def test_plateau_frequency_of_known_edges():
    edges = np.arange(0, 40) * 20e-9
    freq, drift = params.plateau_frequency(edges, 100e-9, 700e-9)
    assert freq == pytest.approx(50e6)
    assert drift == pytest.approx(0.0, abs=1e-9)
    slowing = np.cumsum(np.linspace(18e-9, 22e-9, 40))
    _, drift = params.plateau_frequency(slowing, slowing[2], slowing[-1])
    assert drift < -3


def test_plateau_with_too_few_edges_fails():
    with pytest.raises(params.MeasureError):
        params.plateau_frequency(np.array([0.0, 20e-9, 40e-9]), 0.0, 1e-6)


# cycle-by-cycle model

def test_forced_count_matches_the_band_frequency():
    synth = pll.Synth(plant())
    synth.coarse, synth.band, synth.force, synth.pchg = 2, 5, "hi", True
    for _ in range(10):
        synth.period(11, 0)
    counted = sum(synth.period(11, 0)["lo_edges"] for _ in range(64))
    f_lo = 0.5 * 47e6 * 1.025 ** 5 * (1 + 0.2 * 0.2)
    assert abs(counted - f_lo * 32e-6) <= 1


def test_period_rejects_words_out_of_range():
    synth = pll.Synth(plant())
    with pytest.raises(ValueError):
        synth.period(16, 0)
    with pytest.raises(ValueError):
        synth.period(11, 32)


def test_start_in_lock_places_the_first_edge_and_holds_it():
    model = plant()
    model["vco"]["middle_hz"][1][20] = 54e6
    for offset in (5e-9, -3e-9):
        synth = pll.Synth(model)
        synth.start_in_lock(0.85, offset, 1, 20, 32)
        assert synth.period(11, 0)["fb_offset"] == pytest.approx(offset, abs=1e-12)
    synth = pll.Synth(model)
    synth.start_in_lock(0.85, 0.0, 1, 20, 32)
    held = [synth.period(11, 0) for _ in range(20)]
    assert max(abs(out["fb_offset"]) for out in held) < 1e-12
    assert held[-1]["vtune"] == pytest.approx(0.85, abs=1e-9)
    assert held[-1]["fb_period"] == pytest.approx(1 / 54e6)


def test_start_in_lock_refuses_an_edge_outside_the_period():
    with pytest.raises(ValueError):
        pll.Synth(plant()).start_in_lock(0.85, 0.3e-6, 1, 20, 32)


def test_detector_correction_scales_from_its_own_code():
    model = plant()
    model["detector"] = {"offsets_s": [-20e-9, 20e-9], "correction_c": [-2e-15, -2e-15]}
    synth = pll.Synth(model)
    synth.icp = 16
    assert synth.detector_correction(0.0) == pytest.approx(-1e-15, rel=1e-9)
    model["detector"]["code"] = 16
    synth = pll.Synth(model)
    synth.icp = 16
    assert synth.detector_correction(0.0) == pytest.approx(-2e-15, rel=1e-9)
    synth.icp = 32
    assert synth.detector_correction(0.0) == pytest.approx(-4e-15, rel=1e-9)


def test_band_search_and_trim_known_answer():
    synth = pll.Synth(plant())
    cal = sequence.calibrate(synth, 27.12e6)
    word = sequence.tx_word(27.12e6)
    target = (sequence.lo_hz(word) + sequence.lo_hz(word - sequence.IF_OFFSET)) / 2 * 2
    bands = {(c, b): plant()["vco"]["middle_hz"][c][b] for c in range(4) for b in range(32)}
    coarse = cal["coarse"]
    nearest = min(range(32), key=lambda b: abs(bands[coarse, b] - target))
    assert abs(cal["band"] - nearest) <= 1
    kvco = bands[coarse, cal["band"]] * 0.2
    step = 0.5 * kvco * 0.4 * 32e-6
    assert cal["icp"] == pytest.approx(calibration.TRIM_K / step, abs=1.5)


def test_calibration_fails_above_the_top_band():
    far = plant()
    far["vco"]["middle_hz"] = [[f * 0.3 for f in row] for row in far["vco"]["middle_hz"]]
    with pytest.raises(sequence.CalibrationFailed):
        sequence.calibrate(pll.Synth(far), 27.12e6)


def locked_residue(model, cycles=1500):
    synth = pll.Synth(model)
    sequence.calibrate(synth, 27.12e6)
    loop = sequence.close_loop(synth, sequence.tx_word(27.12e6), 600 + cycles)
    ratio = sequence.tx_word(27.12e6) / sequence.FRACTION
    phase = loop["phase"][600:]
    error = phase - ratio * np.arange(len(phase))
    return np.std(error - np.polyval(np.polyfit(np.arange(len(error)), error, 1), np.arange(len(error))))


def test_loop_locks_on_the_channel():
    synth = pll.Synth(plant())
    sequence.calibrate(synth, 27.12e6)
    word = sequence.tx_word(27.12e6)
    loop = sequence.close_loop(synth, word, 800)
    frequency = sequence.window_frequency(loop["phase"])
    assert abs(np.mean(frequency[-200:]) - sequence.lo_hz(word)) < 200


def test_dac_of_the_wrong_sign_adds_to_the_residue():
    right = locked_residue(plant(dac_sign=-1.0))
    wrong = locked_residue(plant(dac_sign=+1.0))
    assert wrong > 2 * right


# lock time

def test_settled_index_waits_for_the_last_excursion():
    frequency = np.array([5e3, 2e3, 500, 1500, 200, 100, 50])
    assert sequence.settled_index(frequency, 0.0) == 4
    assert sequence.settled_index(frequency[::-1][:-1], 0.0) is None


# noise

def test_integrate_flat_density_over_the_band():
    freq = np.geomspace(100, 1e8, 61)
    assert noise.integrate(freq, np.full(61, 1e-30)) == pytest.approx(1e-30 * 999e3, rel=1e-3)


def test_integrate_refuses_a_short_or_bad_density():
    with pytest.raises(ValueError):
        noise.integrate(np.geomspace(1e4, 1e8, 10), np.ones(10))
    with pytest.raises(ValueError):
        noise.integrate(np.geomspace(100, 1e8, 10), np.full(10, np.nan))


def test_white_timing_record_gives_its_variance():
    rng = np.random.default_rng(3)
    record = rng.normal(0, 100e-12, 65536)
    freq, density = noise.timing_density(record, 2e6)
    assert noise.jitter(freq, density) == pytest.approx(100e-12 * math.sqrt(0.999), rel=0.05)
    doubled = noise.jitter(*noise.timing_density(2 * record, 2e6))
    assert doubled == pytest.approx(200e-12, rel=0.05)


def test_short_timing_record_fails():
    with pytest.raises(ValueError):
        noise.timing_density(np.zeros(100), 2e6)


def test_duty_cycle_scales_white_once_and_flicker_twice():
    freq = np.geomspace(1e2, 1e9, 36)
    density = 1e-24 + 1e-20 / freq
    scaled = noise.duty_cycled(freq, density, 0.1)
    white = float(np.median(density[-3:]))
    assert scaled[0] == pytest.approx(0.1 * white + 0.01 * (density[0] - white), rel=1e-9)


# figures

def test_worst_bandwidth_in_both_orders():
    assert figures.worst_bandwidth([95e3, 60e3, 120e3]) == 60e3
    assert figures.worst_bandwidth([120e3, 60e3, 95e3]) == 60e3
    assert figures.worst_bandwidth([135e3, 80e3]) == 135e3
    assert figures.worst_bandwidth([80e3, 135e3]) == 135e3


def test_worst_bandwidth_of_nothing_fails():
    with pytest.raises(figures.FigureError):
        figures.worst_bandwidth([])
    with pytest.raises(figures.FigureError):
        figures.worst_bandwidth([90e3, float("nan")])


def test_detector_gain_of_a_linear_and_a_halved_curve():
    offsets = [-2e-9, -1e-9, 0.0, 1e-9, 2e-9]
    widths = [-0.5e-9, 0.5e-9]
    assert figures.detector_gain(offsets, [0.0] * 5, 6e-6, 6e-6, widths) == pytest.approx(1.0)
    halved = [-3e-6 * o for o in offsets]
    assert figures.detector_gain(offsets, halved, 6e-6, 6e-6, widths) == pytest.approx(0.5)
    assert figures.detector_gain(offsets, halved, 6e-6, 6e-6, [-20e-9, 20e-9]) == pytest.approx(1.0)


def test_detector_gain_refuses_garbled_curves():
    with pytest.raises(figures.FigureError):
        figures.detector_gain([0.0, 1e-9], [0.0, 0.0], 6e-6, 6e-6, [0.0])
    with pytest.raises(figures.FigureError):
        figures.detector_gain([-1e-9, 0.0, 1e-9], [0.0] * 3, 6e-6, 6e-6, [])


def test_bit_errors_of_exact_and_over_deviated_bits():
    period, bit_cycles, centre, deviation = 0.5e-6, 416.667, 27.12e6, 10e3
    bits = [1, 0, 0, 1]
    for scale, expected in ((1.0, 0.0), (1.1, 10.0)):
        k = np.arange(2000)
        index = np.clip(np.floor((k - 10) / bit_cycles).astype(int), 0, 3)
        lo = centre + scale * deviation * np.where(np.array(bits)[index] > 0, 1, -1)
        phase = np.concatenate(([0.0], np.cumsum(2 * lo[:-1] * period)))
        errors = figures.bit_errors(phase, period, 10, bit_cycles, bits, centre, deviation)
        assert errors == pytest.approx(np.full(4, expected), abs=0.05)


def test_bit_errors_of_a_short_run_fail():
    with pytest.raises(figures.FigureError):
        figures.bit_errors(np.zeros(100), 0.5e-6, 10, 416.667, [1], 27e6, 10e3)


def detector_pump(up, down):
    return {"codes": [8, 32, 63], "up_a": [up * c / 32 for c in (8, 32, 63)],
            "down_a": [down * c / 32 for c in (8, 32, 63)]}


SMALL_PS = [-100, 0, 100, 200, 300, 400, 500, 600, 700]
ZERO_S = 400e-12


def detector_sweep(up, down, code, gain=0.9, extra=None):
    """A sweep with the dac word zero: the pump's charge over the offset beyond the small sweep, and near
    zero phase a line of slope gain times the mean current through zero at ZERO_S; extra adds charge at an
    offset (s). The small sweep's pulse charges are the same line."""
    scale = code / 32
    mean = 0.5 * (up + down) * scale
    small = [ps * 1e-12 for ps in SMALL_PS]
    large = [ps * 1e-12 for ps in params.DETECTOR_OFFSETS_PS]

    def cycle(o):
        near = gain * mean * (o - ZERO_S)
        return ((up if o > 0 else down) * scale * o if o in large else near) + (extra or {}).get(o, 0.0)

    offsets = small + large
    return {"offsets_s": offsets, "charge_c": [cycle(o) for o in offsets],
            "small_offsets_s": small, "small_charge_c": [gain * mean * (o - ZERO_S) for o in small],
            "span_s": 200e-12, "zero_pulse_s": [0.0, 0.3e-9, 0.05e-9, 0.4e-9], "step_s": 10e-12}


def reversed_sweep(sweep):
    return {key: list(reversed(value)) if isinstance(value, list) and key != "zero_pulse_s" else value
            for key, value in sweep.items()}


def test_detector_curve_takes_out_the_pump_charge_on_each_side_in_either_order():
    # unequal halves, so that the wrong half on a side leaves a correction
    up, down = 6.0e-6, 5.0e-6
    sweep = detector_sweep(up, down, 32)
    curve = params.detector_curve(sweep, detector_pump(up, down), 32)
    assert curve["offsets_s"] == sorted(curve["offsets_s"])
    large = {o: c for o, c in zip(curve["offsets_s"], curve["correction_c"]) if abs(o) >= 2e-9}
    assert len(large) == len(params.DETECTOR_OFFSETS_PS)
    assert max(abs(c) for c in large.values()) < 1e-20
    assert curve["reset_s"] == pytest.approx(0.3e-9)
    assert params.detector_curve(reversed_sweep(sweep), detector_pump(up, down), 32) == curve


def test_detector_gain_is_the_slope_near_zero_charge_over_the_mean_pump_current():
    up, down = 6.0e-6, 5.0e-6
    for gain in (0.9, 0.45):
        curve = params.detector_curve(detector_sweep(up, down, 16, gain), detector_pump(up, down), 16)
        assert curve["pd_gain"] == pytest.approx(gain, rel=1e-9)
        assert curve["zero_s"] == pytest.approx(ZERO_S, abs=1e-15)


def test_detector_curve_keeps_a_cycle_charge_beyond_the_pump_at_its_offset():
    up, down = 6.0e-6, 5.0e-6
    curve = params.detector_curve(detector_sweep(up, down, 16, extra={-10e-9: 1e-15}), detector_pump(up, down), 16)
    corrections = dict(zip(curve["offsets_s"], curve["correction_c"]))
    assert corrections[-10e-9] == pytest.approx(1e-15, rel=1e-6)
    assert max(abs(c) for o, c in corrections.items() if abs(o) >= 2e-9 and o != -10e-9) < 1e-20


@pytest.mark.parametrize("garble", ["coincide", "nan", "short", "no_zero"])
def test_detector_curve_refuses_a_garbled_sweep(garble):
    sweep = detector_sweep(6e-6, 5e-6, 32)
    if garble == "coincide":
        sweep["offsets_s"][1] = sweep["offsets_s"][0]
    elif garble == "nan":
        sweep["charge_c"][3] = float("nan")
    elif garble == "short":
        sweep["offsets_s"], sweep["charge_c"] = sweep["offsets_s"][:2], sweep["charge_c"][:2]
    else:
        sweep["small_charge_c"] = [abs(q) + 1e-15 for q in sweep["small_charge_c"]]
    with pytest.raises(params.MeasureError):
        params.detector_curve(sweep, detector_pump(6e-6, 5e-6), 32)


DAC_WORDS = [1, -1, 4, -4, 8, -8, 16, -16, 31, -32]


def dac_run(unit=-14e-15, short=0.0):
    """A dac run whose positive words sink unit a word and whose negative words source it, short
    (a share) less on the source side."""
    return {"words": list(DAC_WORDS),
            "charge_c": [w * unit * (1 - short if w < 0 else 1) for w in DAC_WORDS],
            "window_s": 37e-9, "code": 32}


def test_dac_table_sorts_the_words_and_puts_zero_at_zero_in_either_order():
    table = params.dac_table(dac_run(short=0.2))
    assert table["words"] == sorted(DAC_WORDS + [0])
    charges = dict(zip(table["words"], table["charge_c"]))
    assert charges[0] == 0.0 and charges[16] == pytest.approx(-224e-15, rel=1e-9) and charges[-16] == pytest.approx(179.2e-15, rel=1e-9)
    backwards = dac_run(short=0.2)
    backwards["words"], backwards["charge_c"] = backwards["words"][::-1], backwards["charge_c"][::-1]
    assert params.dac_table(backwards) == table


def test_dac_table_keeps_a_crossed_dac_as_measured():
    # a dac whose sign is crossed is a circuit fault for the loop's rows to show, not a run to refuse
    run = dac_run()
    run["charge_c"] = [-q for q in run["charge_c"]]
    table = params.dac_table(run)
    charges = dict(zip(table["words"], table["charge_c"]))
    assert charges[16] == pytest.approx(224e-15, rel=1e-9) and charges[-16] == pytest.approx(-179.2e-15, rel=1e-9)


@pytest.mark.parametrize("garble", ["zero", "twice", "one_sign", "nan", "window", "code", "length"])
def test_dac_table_refuses_a_garbled_run(garble):
    run = dac_run()
    if garble == "zero":
        run["words"][0] = 0
    elif garble == "twice":
        run["words"][1] = 1
    elif garble == "one_sign":
        run["words"] = [abs(w) + k for k, w in enumerate(run["words"])]
    elif garble == "nan":
        run["charge_c"][2] = float("nan")
    elif garble == "window":
        run["window_s"] = 0.0
    elif garble == "code":
        run["code"] = 0
    else:
        run["charge_c"] = run["charge_c"][:-1]
    with pytest.raises(params.MeasureError):
        params.dac_table(run)


def sequence_run(words, positive=-14e-15, negative=-7e-15, code=32):
    """A run under a sequence of words, whose positive words sink positive a word and negative ones source
    negative a word, both as charge over word."""
    return {"words": list(words), "charge_c": [w * (positive if w > 0 else negative) for w in words], "code": code}


SEQUENCE = [3, -5, 0, 12, -1, 7, -9, 2, -4, 6, -11, 1, -2, 9, -6]


def test_sign_gains_fit_each_sign_from_the_tenth_word_on():
    gains = params.sign_gains([sequence_run(SEQUENCE)])
    assert gains["positive"] == pytest.approx(-14e-15, rel=1e-9) and gains["negative"] == pytest.approx(-7e-15, rel=1e-9)
    # the words before the tenth leave the fit, whatever they carry, in either order of the runs
    early = sequence_run(SEQUENCE)
    early["charge_c"][:9] = [0.0] * 9
    dead = sequence_run(SEQUENCE[::-1], negative=0.0)
    for runs in ([early, dead], [dead, early]):
        both = params.sign_gains(runs)
        assert both["positive"] == pytest.approx(-14e-15, rel=1e-9)
        # the dead run's negative words from its tenth on (-1, -5) against the early one's (-11, -2, -6)
        assert both["negative"] == pytest.approx(-7e-15 * 161 / (161 + 26), rel=1e-9)


@pytest.mark.parametrize("garble", ["one_sign", "nan", "length"])
def test_sign_gains_refuse_a_garbled_sequence(garble):
    run = sequence_run(SEQUENCE)
    if garble == "one_sign":
        run["words"] = [abs(w) for w in run["words"]]
    elif garble == "nan":
        run["charge_c"][12] = float("nan")
    else:
        run["charge_c"] = run["charge_c"][:-1]
    with pytest.raises(params.MeasureError):
        params.sign_gains([run])


def test_sequence_table_runs_each_sign_out_to_full_scale_at_the_single_windows_length_and_code():
    table = params.sequence_table([sequence_run(SEQUENCE)], params.dac_table(dac_run()))
    assert table["words"] == [-32, 0, 31]
    assert table["charge_c"] == pytest.approx([224e-15, 0.0, -434e-15], rel=1e-9)
    assert table["window_s"] == 37e-9 and table["code"] == 32
    with pytest.raises(params.MeasureError):
        params.sequence_table([sequence_run(SEQUENCE, code=16)], params.dac_table(dac_run()))


def test_modulator_words_are_the_cancellation_words_after_the_start_up():
    from model import mash
    word = sequence.tx_word(27.120e6)
    words = params.modulator_words(word, count=8, skip=4)
    n_int, frac = sequence.split(word)
    assert n_int == 27
    assert words == [int(q) for q in mash.run(frac, 12, n_int=27, cancel_delay=1).q[4:]]
    assert len(params.modulator_words(word)) >= 30
    channels = params.sequence_channels()
    assert set(channels) == {"tx", "rx"} and channels["tx"] != channels["rx"]
    assert all(-32 <= w <= 31 for words in channels.values() for w in words)
    assert min(channels["tx"]) < 0 < max(channels["tx"])


def window_charge(model, word, icp=32):
    """Charge into the filter over periods in lock, one of whose feedback edges carries the dac word; the vco
    holds 54 MHz whatever its tune voltage, so no pump pulse follows the window."""
    model["vco"]["middle_hz"][1][20] = 54e6
    model["vco"]["ratios"][1] = [1.0] * len(model["vco"]["volts"])
    synth = pll.Synth(model)
    synth.start_in_lock(0.85, 0.0, 1, 20, icp)
    synth.period(11, 0)
    before = synth.v.copy()
    synth.period(11, word)
    synth.period(11, 0)
    return float(np.dot(synth.loop.capacitance, synth.v - before))


def test_the_model_dac_gives_its_measured_window_charge_scaled_to_its_window_and_code():
    model = plant()
    model["dac"] = params.dac_table(dac_run(short=0.2))
    # the model's window is win_periods vco periods long, the run's window_s
    scale = 2.0 * (1 / 54e6) / 37e-9
    assert window_charge(model, 16) == pytest.approx(-224e-15 * scale, rel=1e-3)
    assert window_charge(model, -16) == pytest.approx(179.2e-15 * scale, rel=1e-3)
    assert window_charge(model, 12) == pytest.approx(-14e-15 * 12 * scale, rel=1e-3)
    assert window_charge(model, -16, icp=16) == pytest.approx(0.5 * 179.2e-15 * scale, rel=1e-3)


def test_lock_time_counts_from_the_sequence_start():
    cal, runs = sequence.cold_start(plant(), 27.12e6, cycles=400)
    assert cal["calibrated_at"] == 1 + cal["cycles_to_done"]
    for run in runs.values():
        index = sequence.settled_index(sequence.window_frequency(run["loop"]["phase"]), sequence.lo_hz(run["word"]))
        assert run["lock_s"] == pytest.approx((cal["calibrated_at"] + index + sequence.LOCK_WINDOW) * pll.T_REF)
        assert run["loop"]["start"] == cal["calibrated_at"]


def test_flat_probe_brings_out_the_detector_and_retimer_nodes_under_their_own_names():
    netlist = (".subckt pfdcp vdd vss en ref div clk i0 i1 i2 i3 i4 i5 q0 q1 q2 q3 q4 q5 ib out fb\n"
               "X0 xpfd_xdet_uq ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
               "X1 xpfd_mp clk up vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
               "X2 xcp_guo up xcp_yp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15\n"
               "C0 xpfd_xdet_uq 0 1.5f\n"
               ".ends\n")
    text, instance, probed = params.flat_probe({}, netlist)
    assert probed == ["uq", "mp", "up"]
    assert text.startswith(".subckt pfdcp_probe vdd vss en ref div clk") and " xpfd_xdet_uq xpfd_mp up\n" in text
    assert instance.endswith(" fb uq mp up pfdcp_probe")


def test_flat_probe_fails_where_two_blocks_share_a_node_name():
    netlist = (".subckt pfdcp vdd vss en ref div clk i0 i1 i2 i3 i4 i5 q0 q1 q2 q3 q4 q5 ib out fb\n"
               "X0 xpfd_xdet_x ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
               "X1 xpfd_x clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
               ".ends\n")
    with pytest.raises(spice.SimulationError):
        params.flat_probe({}, netlist)


def test_the_joined_sweep_takes_both_runs_for_the_curve_and_the_near_one_for_the_gain():
    near = {"offsets_s": [0.0, 1e-10], "charge_c": [1e-16, 2e-16], "zero_pulse_s": [0.0, 3e-10, 5e-11, 4e-10],
            "step_s": 8e-12, "span_s": 2e-10}
    far = {"offsets_s": [-2e-9, 3e-8], "charge_c": [-1e-14, 2e-13], "step_s": 9e-12}
    joined = params.joined_sweep(near, far)
    assert joined["offsets_s"] == [0.0, 1e-10, -2e-9, 3e-8]
    assert joined["charge_c"] == [1e-16, 2e-16, -1e-14, 2e-13]
    assert joined["small_offsets_s"] == near["offsets_s"] and joined["small_charge_c"] == near["charge_c"]
    assert joined["step_s"] == 9e-12
    assert params.joined_sweep(near, dict(far, step_s=7e-12))["step_s"] == 8e-12
