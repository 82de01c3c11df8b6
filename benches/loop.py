#!/usr/bin/env python3
"""Closed loop on transistors with the modulator as RTL, from codes found at this corner.

With no argument (as signoff runs it) the bench runs ten reference cycles on transistors
alone, started in lock with the phase step: the divider's count of every period, the sign
of the correction, and the analog supply power. The whole run through settling and the
40 us average takes hours on transistors, so it runs only when asked for with the argument
"whole"; other arguments name blocks to replace by their behavioural stand-ins (vco, lobuf,
mmd, pfdcp) for the plan's fallback settling run.
"""

import math
import resource
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import mash  # noqa: E402
from sim import loopdeck, measure, spice  # noqa: E402
from sim.calibrate import calibrate, mmd_delay  # noqa: E402

REF_HZ = 2e6
N_INT = 27
FRAC = 125829
PHASE_STEP = 20e-9
SETTLE_CYCLES = 40
AVERAGE_CYCLES = 80
CHECK_CYCLES = 10
POWER_CYCLES = 4
PRE_CYCLES = 4
LIMIT_PPM = 37


def log(*words):
    print(*words, file=sys.stderr, flush=True)


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def feedback_phase(corner, work, cal, stand_ins):
    """Open-loop run with the pump off; returns its data and the first reference edge."""
    pre = loopdeck.run(corner, work, cal, icp_code=0, ref_delay=None,
                       stop=(PRE_CYCLES + 1.5) / REF_HZ, stand_ins=stand_ins)
    fb = measure.window(measure.crossings(pre["time"], pre["v(fb)"], corner["vdd"] / 2), start=0.4e-6)
    if len(fb) < PRE_CYCLES - 1:
        raise spice.SimulationError(f"only {len(fb)} feedback edges in the open-loop run")
    slope, intercept = np.polyfit(np.arange(len(fb)), fb, 1)
    k0 = int(math.ceil((1e-6 - intercept) / slope))
    ref_delay = intercept + k0 * slope - PHASE_STEP
    log(f"open loop: feedback period {slope * 1e9:.3f} ns, first reference edge {ref_delay * 1e9:.2f} ns")
    return pre, ref_delay


def ten_cycles(corner, work, cal):
    """Transistors alone, started in lock with the phase step: right count, correction of the right sign."""
    _, ref_delay = feedback_phase(corner, work / "pre", cal, ())
    stop = ref_delay + CHECK_CYCLES / REF_HZ
    data = loopdeck.run(corner, work / "loop", cal, icp_code=cal["icp_code"], ref_delay=ref_delay, stop=stop)
    t, half = data["time"], corner["vdd"] / 2
    ref_edges = measure.window(measure.crossings(t, data["v(ref)"], half), start=ref_delay - 5e-9)
    phase = loopdeck.phase_errors(ref_edges, measure.crossings(t, data["v(fb)"], half))
    rise = float(data["v(vtune)"][-1]) - float(np.interp(ref_delay, t, data["v(vtune)"]))
    # the run ends a rounding error short of the stop time that the deck was given
    end = min(stop, float(t[-1]))
    power = measure.mean_power(t, -data["i(vdda)"], corner["vdd"], start=end - POWER_CYCLES / REF_HZ, stop=end)
    loopdeck.plot(corner["dir"] / "lock.png", t, data, phase, ref_edges, corner, ())
    # a late feedback edge must raise the tune voltage, and the error must shrink
    right = (rise > 0) == (phase[0] > 0) and abs(np.mean(phase[-3:])) < abs(phase[0])
    return {
        "power_mw": power * 1e3,
        "count_errors": loopdeck.count_errors(data["time"], data["v(fb)"], data["v(clk)"], corner["vdd"] / 2,
                                              16 + mash.run(FRAC, len(phase) + 30).p),
        "correction_right": 1.0 if right else 0.0,
        "check_vtune_rise_mv": rise * 1e3,
        "check_phase_start_ns": phase[0] * 1e9,
        "check_phase_end_ns": float(np.mean(phase[-3:])) * 1e9,
    }


def settle(corner, work, cal, stand_ins):
    """The settling run: phase step, settling plus the averaging window."""
    _, ref_delay = feedback_phase(corner, work / "pre", cal, stand_ins)
    stop = ref_delay + (SETTLE_CYCLES + AVERAGE_CYCLES) / REF_HZ
    wall = time.time()
    data = loopdeck.run(corner, work / "loop", cal, icp_code=cal["icp_code"], ref_delay=ref_delay,
                        stop=stop, stand_ins=stand_ins)
    log(f"settling run: {time.time() - wall:.0f} s wall")
    t, half = data["time"], corner["vdd"] / 2
    f_lo = (N_INT + FRAC / 2**20) * REF_HZ / 2

    stop = min(stop, float(t[-1]))
    start = stop - AVERAGE_CYCLES / REF_HZ
    lo_edges = measure.window(measure.crossings(t, data["v(lo)"], half), start=start)
    error_ppm = (measure.fit_frequency(lo_edges) - f_lo) / f_lo * 1e6
    power = measure.mean_power(t, -data["i(vdda)"], corner["vdd"], start=start, stop=stop)
    ref_edges = measure.window(measure.crossings(t, data["v(ref)"], half), start=ref_delay - 5e-9)
    phase = loopdeck.phase_errors(ref_edges, measure.crossings(t, data["v(fb)"], half))
    settled = loopdeck.settling_time(t, data["v(lo)"], half, f_lo, ref_delay, limit_ppm=LIMIT_PPM)
    loopdeck.plot(corner["dir"] / "lock.png", t, data, phase, ref_edges, corner, stand_ins)
    figures = {"power_mw": power * 1e3} if not stand_ins else {}
    if not math.isfinite(settled) or settled > start:
        log("the loop did not settle before the averaging window")
    return figures | {
        "freq_error_ppm": abs(error_ppm),
        "freq_offset_ppm": error_ppm,
        "settled_before_window": 1.0 if settled <= start else 0.0,
        "settle_us": (min(settled, stop) - ref_delay) * 1e6,
        "average_us": (stop - start) * 1e6,
        "phase_start_ns": float(np.mean(phase[:2])) * 1e9,
        "phase_mean_ns": float(np.mean(phase[-AVERAGE_CYCLES:])) * 1e9,
    }


def main():
    corner = spice.corner()
    work = corner["dir"]
    ratio = N_INT + FRAC / 2**20
    started = cpu_seconds()

    cal = calibrate(corner, work / "cal", ratio)
    log(f"calibration: {cal}")

    arguments = sys.argv[1:]
    stand_ins = tuple(block for block in arguments if block != "whole")
    if "mmd" in stand_ins:
        cal["mmd_delay"] = mmd_delay(corner, work / "mmd")
    if arguments:
        figures = settle(corner, work / "run", cal, stand_ins)
        figures["transistor_run"] = 0.0 if stand_ins else 1.0
    else:
        figures = ten_cycles(corner, work / "check", cal)

    figures.update(vtune_start_v=cal["vtune"], icp_code=cal["icp_code"], kvco_mhz_per_v=cal["kvco"] / 1e6,
                   coarse_code=cal["coarse"], band_code=cal["band"], cpu_s=cpu_seconds() - started)
    for name, value in figures.items():
        spice.figure(name, value)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as exc:
        print(f"loop bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
