#!/usr/bin/env python3
"""Closed loop at one corner: the settling run, then ten reference cycles on transistors started in lock."""

import math
import multiprocessing
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import mash  # noqa: E402
from sim import cosim, loopdeck, measure, spice  # noqa: E402
from sim.calibrate import calibrate  # noqa: E402

REF_HZ = 2e6
REF_PERIOD = 1 / REF_HZ
N_INT = 27
FRAC = 125829
RATIO = N_INT + FRAC / 2**20
CHANNEL = N_INT * 2**20 + FRAC
IF_OFFSET = 477102
UNIT_AMPS = 200e-9

CYCLES = 10
PHASE_ERROR = 10e-9
POWER_CYCLES = 4
START_STOP = 0.65e-6

PHASE_STEP = 20e-9
SETTLE_CYCLES = 40
AVERAGE_CYCLES = 80
LIMIT_PPM = 37

SETTLING_FIGURES = ["freq_error_ppm", "freq_offset_ppm", "freq_stderr_ppm", "window_start_us", "window_us",
                    "settling_cpu_s"]


def log(*words):
    print(*words, file=sys.stderr, flush=True)


def modulator(cycles):
    trace = mash.run(FRAC, cycles, n_int=N_INT, cancel_delay=cosim.CANCEL_DELAY)
    return trace, 16 + trace.p


def start_in_lock(corner, workdir, cal, phase_error, cycles, step):
    """Reference edges that meet the predicted feedback edges with the given phase error.

    The divider's first edge comes from the state that its flops take at the operating point,
    so the deck's start is run alone up to START_STOP with the pump off, and the first feedback
    edge and the vco edges are read from it. Past its end the vco edges are extrapolated at the
    lock frequency, and the feedback edges follow the modulator's words. The ring runs off its
    calibrated frequency on the loop's own load, so the filter voltage is moved by the error
    that the start shows, over the calibrated gain.
    """
    trace, ratios = modulator(cycles + 4)
    start = loopdeck.run(corner, workdir, cal, icp_code=0, ref_delay=None, stop=START_STOP, step=step)
    half = corner["vdd"] / 2
    clk = measure.crossings(start["time"], start["v(clk)"], half)
    fb = measure.crossings(start["time"], start["v(fb)"], half)
    if len(fb) == 0:
        raise measure.MeasureError(f"no feedback edge within {START_STOP * 1e6:.2f} us of the start")
    vco_period = 1 / (RATIO * REF_HZ)
    settled = clk[len(clk) // 2:]
    if len(settled) < 8:
        raise measure.MeasureError("too few vco edges in the start run")
    running = (len(settled) - 1) / (settled[-1] - settled[0])
    lock = dict(cal, vtune=cal["vtune"] - (running - RATIO * REF_HZ) / cal["kvco"])
    predicted = loopdeck.predict_feedback_from_start(clk, fb[0], vco_period, ratios[:cycles])
    reference = loopdeck.reference_grid(predicted, trace.e[:len(predicted)], vco_period, REF_PERIOD, phase_error)
    if abs(reference[0] - predicted[0]) > REF_PERIOD / 4:
        raise measure.MeasureError("the first reference edge would not meet the first feedback edge")
    log(f"start: first feedback edge {fb[0] * 1e9:.2f} ns, vco at {running / 1e6:.4f} MHz against "
        f"{RATIO * REF_HZ / 1e6:.4f} MHz at lock, filter at {lock['vtune']:.4f} V, "
        f"reference edges from {reference[0] * 1e9:.2f} ns")
    return lock, trace, ratios, predicted, reference


def ten_cycles(corner, workdir, cal, step=loopdeck.STEP):
    """Transistors alone, started in lock with a phase error: counts, correction sign and power."""
    used = spice.cpu_seconds()
    lock, trace, ratios, predicted, reference = start_in_lock(corner, workdir / "start", cal, PHASE_ERROR, CYCLES,
                                                              step)
    stop = reference[CYCLES - 1] + REF_PERIOD / 2
    data = loopdeck.run(corner, workdir / "loop", lock, icp_code=cal["icp_code"], ref_delay=reference[0],
                        stop=stop + 2e-9, step=step)
    figures, counts = measure_cycles(corner, data, trace, ratios, predicted, cal["icp_code"] * UNIT_AMPS,
                                     reference[0] - REF_PERIOD / 2, stop)
    figures["check_vtune_moved_mv"] = (lock["vtune"] - cal["vtune"]) * 1e3
    figures["cycles_cpu_s"] = spice.cpu_seconds() - used
    return figures, counts


def measure_cycles(corner, data, trace, ratios, predicted, pump_amps, start, stop):
    t, half = data["time"], corner["vdd"] / 2

    fb_edges, counts = loopdeck.period_counts(t, data["v(fb)"], data["v(clk)"], half)
    reset_ratio = 16 + mash.P_RESET
    errors = loopdeck.count_errors(counts, ratios, reset_ratio)
    count_ppm = loopdeck.count_error_ppm(counts, ratios, reset_ratio)
    log("counts: " + " ".join(str(c) for c in counts))
    log("words:  " + " ".join(str(r) for r in ratios[:len(counts)]))

    ref_edges = measure.window(measure.crossings(t, data["v(ref)"], half), start=start, stop=stop)
    clk = measure.window(measure.crossings(t, data["v(clk)"], half), start=start, stop=stop)
    vco_period = (clk[-1] - clk[0]) / (len(clk) - 1)
    phase, charge = loopdeck.correction(t, data["i(charge)"], ref_edges, fb_edges, trace.e, trace.q, vco_period,
                                        pump_amps, REF_PERIOD)
    log("phase errors less the modulator (ns): " + " ".join(f"{p * 1e9:.2f}" for p in phase))

    tune = data["v(vtune)"][t >= start]
    power = measure.mean_power(t, -data["i(vdda)"], corner["vdd"], start=stop - POWER_CYCLES * REF_PERIOD, stop=stop)
    loopdeck.plot(corner["dir"] / "lock.png", t, data, phase, ref_edges, corner)
    figures = {
        "power_mw": power * 1e3,
        "count_errors": errors,
        "count_error_ppm": count_ppm,
        "periods_counted": len(counts),
        "correction_right": loopdeck.correction_right(phase, charge),
        "check_phase_first_ns": phase[0] * 1e9,
        "check_phase_mean_ns": float(np.mean(phase)) * 1e9,
        "check_charge_fc": charge * 1e15,
        "check_predicted_first_ns": (fb_edges[1] - predicted[1]) * 1e9,
        "check_vtune_rise_mv": (float(data["v(vtune)"][-1]) - float(np.interp(start, t, data["v(vtune)"]))) * 1e3,
        "check_vco_period_min_ns": float(np.min(np.diff(clk))) * 1e9,
        "check_vco_period_max_ns": float(np.max(np.diff(clk))) * 1e9,
        "check_vtune_min_v": float(np.min(tune)),
        "check_vtune_max_v": float(np.max(tune)),
        "median_step_ps": float(np.median(np.diff(t))) * 1e12,
        "points": len(t),
    }
    return figures, [int(c) for c in counts]


def settling_run(corner, workdir, cal):
    try:
        from sim import settling
    except ImportError as exc:
        raise spice.SimulationError(f"the settling run is not built: {exc}") from exc
    if not hasattr(settling, "run"):
        raise spice.SimulationError("sim/settling.py has no run()")
    result = settling.run(corner, workdir, cal)
    missing = [name for name in SETTLING_FIGURES if not math.isfinite(float(result.get(name, math.nan)))]
    if missing:
        raise measure.MeasureError("the settling run gave no " + ", ".join(missing))
    figures = {name: float(result[name]) for name in SETTLING_FIGURES}
    # a failed comparison leaves model_error_pct unprinted, so its row fails, and the lock rows stay judged
    try:
        figures.update(agreement(corner, workdir / "model", result["traces_path"]))
    except Exception as exc:  # noqa: BLE001
        log(f"model agreement failed: {type(exc).__name__}: {exc}")
    return figures


def agreement(corner, workdir, traces_path):
    """The model's step responses against the settling run's, with the model's parameters measured here."""
    from model import params as model_params
    from model.agreement import AgreementError, step_errors

    # the model runs on the settling run's own vco table, so that the two differ in the loop alone
    used = spice.cpu_seconds()
    try:
        with np.load(traces_path) as traces:
            vco = model_params.band_surface(int(traces["coarse"]), int(traces["band"]), traces["vco_volts"],
                                            traces["vco_hz"])
            params = model_params.measure_plant_and_detector(corner, workdir / "plant", workdir / "detector", vco,
                                                             code=int(traces["icp_code"]))
            steps = step_errors(params, traces)
    except (AgreementError, KeyError, OSError, ValueError) as exc:
        raise measure.MeasureError(f"model agreement: {exc}") from exc
    figures = {}
    for name, step in steps.items():
        log(f"agreement, {name}: model peak {step['model_peak_s'] * 1e9:.3f} ns, "
            f"run peak {step['run_peak_s'] * 1e9:.3f} ns, "
            f"largest difference {step['difference_s'] * 1e9:.3f} ns at cycle {step['cycle']}, "
            f"{step['error_pct']:.1f}% of {step['size_s'] * 1e9:.3f} ns")
        figures[f"check_agreement_{name}_model_peak_ns"] = step["model_peak_s"] * 1e9
        figures[f"check_agreement_{name}_run_peak_ns"] = step["run_peak_s"] * 1e9
        figures[f"check_agreement_{name}_pct"] = step["error_pct"]
    error = max(step["error_pct"] for step in steps.values())
    if not math.isfinite(error):
        raise measure.MeasureError("model agreement gave no finite error")
    return figures | {"model_error_pct": error, "agreement_cpu_s": spice.cpu_seconds() - used}


def quarter_check(corner, workdir, cal):
    """The ten cycles at the deck's step and at a quarter of it, side by side.

    The step holds where every period count is equal and the net charge agrees within 2%.
    """
    runs = {"full": loopdeck.STEP, "quarter": loopdeck.STEP / 4}
    with ProcessPoolExecutor(max_workers=len(runs), mp_context=multiprocessing.get_context("fork")) as pool:
        jobs = {name: pool.submit(ten_cycles, corner, workdir / name, cal, step) for name, step in runs.items()}
        results = {name: job.result() for name, job in jobs.items()}
    figures = {}
    for name, (run, counts) in results.items():
        log(f"counts at the {name} step: " + " ".join(map(str, counts)))
        for key in ("count_errors", "check_charge_fc", "power_mw", "median_step_ps", "points", "cycles_cpu_s"):
            figures[f"{key}_{name}"] = run[key]
    (full, full_counts), (quarter, quarter_counts) = results["full"], results["quarter"]
    figures["quarter_counts_equal"], figures["quarter_charge_diff_pct"] = loopdeck.step_agreement(
        full_counts, full["check_charge_fc"], quarter_counts, quarter["check_charge_fc"])
    return figures


def whole(corner, workdir, cal):
    """The whole transistor loop from the 20 ns step through settling and the average."""
    lock, _, _, _, reference = start_in_lock(corner, workdir / "start", cal, PHASE_STEP, CYCLES, loopdeck.STEP)
    stop = reference[0] + (SETTLE_CYCLES + AVERAGE_CYCLES) * REF_PERIOD
    wall = time.time()
    data = loopdeck.run(corner, workdir / "loop", lock, icp_code=cal["icp_code"], ref_delay=reference[0], stop=stop)
    log(f"whole loop: {time.time() - wall:.0f} s wall")
    t, half = data["time"], corner["vdd"] / 2
    f_lo = RATIO * REF_HZ / 2

    stop = min(stop, float(t[-1]))
    start = stop - AVERAGE_CYCLES * REF_PERIOD
    lo_edges = measure.window(measure.crossings(t, data["v(lo)"], half), start=start)
    error_ppm = (measure.fit_frequency(lo_edges) - f_lo) / f_lo * 1e6
    power = measure.mean_power(t, -data["i(vdda)"], corner["vdd"], start=start, stop=stop)
    fb_edges, counts = loopdeck.period_counts(t, data["v(fb)"], data["v(clk)"], half)
    _, ratios = modulator(len(counts) + 1)
    settled = loopdeck.settling_time(t, data["v(lo)"], half, f_lo, reference[0], limit_ppm=LIMIT_PPM)
    ref_edges = measure.window(measure.crossings(t, data["v(ref)"], half), start=reference[0] - 1e-9)
    loopdeck.plot(corner["dir"] / "lock.png", t, data, loopdeck.phase_errors(ref_edges, fb_edges), ref_edges, corner,
                  "fb - ref (ns)")
    if not math.isfinite(settled) or settled > start:
        log("the loop did not settle before the averaging window")
    return {
        "freq_error_ppm": abs(error_ppm),
        "freq_offset_ppm": error_ppm,
        "power_mw": power * 1e3,
        "count_errors": loopdeck.count_errors(counts, ratios, 16 + mash.P_RESET),
        "settled_before_window": 1.0 if settled <= start else 0.0,
        "settle_us": (min(settled, stop) - reference[0]) * 1e6,
        "average_us": (stop - start) * 1e6,
    }


def main():
    corner = spice.corner()
    work = corner["dir"]
    started = spice.cpu_seconds()
    cal = calibrate(corner, work / "cal", RATIO, CHANNEL, IF_OFFSET)
    log("calibration: " + ", ".join(f"{key} {value}" for key, value in cal.items() if key != "trials"))
    figures = {"band_code": cal["band"], "coarse_code": cal["coarse"], "icp_code": cal["icp_code"],
               "cal_target16": cal["target16"], "cal_trim_low_count": cal["trim_low_count"],
               "cal_trim_high_count": cal["trim_high_count"], "cal_trials": len(cal["trials"]),
               "cal_v_lo": cal["v_lo"], "cal_v_mid": cal["v_mid"], "cal_v_hi": cal["v_hi"],
               "cal_cpu_s": cal["cal_cpu_s"], "vtune_start_v": cal["vtune"], "kvco_mhz_per_v": cal["kvco"] / 1e6}

    mode = sys.argv[1] if len(sys.argv) > 1 else ""
    failure = None
    if mode == "whole":
        figures.update(whole(corner, work / "whole", cal))
    elif mode == "quarter":
        figures.update(quarter_check(corner, work / "quarter", cal))
    elif mode:
        raise SystemExit(f"unknown argument {mode!r}; use whole, quarter or none")
    else:
        # the two runs go side by side in two processes; a missing settling run fails the bench,
        # but the ten cycles still print
        with ProcessPoolExecutor(max_workers=2, mp_context=multiprocessing.get_context("fork")) as pool:
            settling = pool.submit(settling_run, corner, work / "settling", cal)
            cycling = pool.submit(ten_cycles, corner, work / "cycles", cal)
            try:
                settled = settling.result()
            except (spice.SimulationError, measure.MeasureError) as exc:
                failure, settled = f"settling run: {exc}", None
            cycles, _ = cycling.result()
        figures.update(cycles)
        if settled is not None:
            figures.update(settled)
            figures["settling_error_ppm"] = settled["freq_error_ppm"]
            figures["freq_error_ppm"] = max(settled["freq_error_ppm"], cycles["count_error_ppm"])

    figures["cpu_s"] = spice.cpu_seconds() - started
    for name, value in figures.items():
        spice.figure(name, value)
    if failure:
        print(f"loop bench failed: {failure}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as exc:
        print(f"loop bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
