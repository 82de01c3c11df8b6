#!/usr/bin/env python3
"""The settling run at its own steps and again at a quarter of them, with both sets of figures."""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sim import calibrate, measure, settling, spice  # noqa: E402

TIMING_KEYS = ["fbb_open", "fbb_close", "fbd_open", "fbd_close", "fb_open", "win_open", "win_close"]


def trace_change(first, second, name):
    """Largest change of a corrected phase trace between the two runs, in ns, over the cycles both hold."""
    a, b = first[f"{name}_phase"], second[f"{name}_phase"]
    count = min(len(a), len(b))
    if count < 10:
        raise measure.MeasureError(f"the {name} traces hold too few cycles to compare")
    return float(np.max(np.abs(a[:count] - b[:count])))


def main():
    corner = spice.corner()
    work = corner["dir"]
    cal = calibrate.calibrate(corner, work / "cal", settling.RATIO)
    started = spice.cpu_seconds()

    # retimer and window delays at the timing run's step and at a quarter of it
    fitted = settling.fit(corner, work / "fit", cal)
    fine = settling.clock_timing(corner, work / "timing_quarter", settling.RATIO * settling.REF_HZ,
                                 settling.TIMING_STEP / 4)
    for key in TIMING_KEYS:
        spice.figure(f"{key}_ps", fitted["timing"][key] * 1e12)
        spice.figure(f"quarter_{key}_ps", fine[key] * 1e12)
        spice.figure(f"{key}_change_pct", 100 * (fine[key] / fitted["timing"][key] - 1))
    spice.figure("clock_load_ff", fitted["timing"]["clock_load"] * 1e15)
    spice.figure("quarter_clock_load_ff", fine["clock_load"] * 1e15)

    # the settling decks at their largest step and at a quarter of it, with the same stand-ins
    normal = settling.settle(corner, work / "step", cal, fitted)
    quarter = settling.settle(corner, work / "quarter", cal, fitted, max_step=settling.MAX_STEP / 4)
    for key in ("freq_offset_ppm", "freq_stderr_ppm", "phase_start_ns", "phase_end_ns", "vtune_end_v",
                "phase_step_cpu_s", "fsk_step_cpu_s"):
        spice.figure(key, normal[key])
        spice.figure(f"quarter_{key}", quarter[key])
    first = np.load(normal["traces_path"])
    second = np.load(quarter["traces_path"])
    step_change = trace_change(first, second, "phase_step")
    fsk_change = trace_change(first, second, "fsk_step")
    fsk_peak = float(np.max(np.abs(first["fsk_step_phase"] - first["fsk_step_phase"][0])))
    spice.figure("phase_step_trace_change_pct", 100 * step_change / settling.PHASE_STEP)
    spice.figure("fsk_step_trace_change_pct", 100 * fsk_change / fsk_peak)
    spice.figure("freq_offset_change_ppm", quarter["freq_offset_ppm"] - normal["freq_offset_ppm"])
    spice.figure("quarter_cpu_s", spice.cpu_seconds() - started)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as exc:
        print(f"settling quarter-step check failed: {exc}", file=sys.stderr)
        sys.exit(1)
