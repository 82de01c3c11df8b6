"""Testbench for the multi-modulus divider, clocked, programmed and loaded as in the loop."""

import sys
from pathlib import Path

import numpy as np

# the bench folder holds a model.py of its own, which would hide the model package
ROOT = Path(__file__).resolve().parent.parent
sys.path[:] = [str(ROOT)] + [entry for entry in sys.path if Path(entry or ".").resolve() != ROOT / "benches"]

from model import mash  # noqa: E402
from sim import measure, spice, workers  # noqa: E402
from sim.divider_measure import (  # noqa: E402
    count_misses, counts_between, edge_times, high_times, lag, race_margins)
from sim.mmd_decks import BASIC, RAMP, STEP, simulate  # noqa: E402

F_LOOP = 54.6e6

# the loop deck's largest step, and the check at a quarter of it
STEPS = (STEP, STEP / 4)

# fb crosses the logic's bridge, d_cosim's 300 ps and a 150 ps dac edge before the buf_2
LOGIC_DELAY = 0.3e-9

# the modulator's reset word, every ratio in turn and the largest steps both ways; the long
# run adds the modulator's own sequence on the reset channel
RESET_P = mash.P_RESET
N_INT = 27
FRAC = 125829
MASH_PERIODS = 28
SWEEP = list(range(23, 32)) + [23, 31]

PHASES = ("mp", "mn", "sn", "sp")
CELLS = [("xdut.xc0", "xdut.f0", "xdut.mo0"), ("xdut.xc1", "xdut.f1", "xdut.mo1"),
         ("xdut.xc2", "xdut.f2", "xdut.mo2"), ("xdut.xc3", "xdut.f3", "xdut.mo3")]
RETIMER_INPUTS = ("divb", "fa", "bq", "cqb")
RETIMER_MASTERS = ("am", "bm", "cm", "wm")
INNER = ([f"v({cell}.{node})" for cell, _, _ in CELLS for node in PHASES + ("fm", "om")]
         + [f"v({node})" for _, f, mo in CELLS for node in (f, mo)]
         + [f"v(xpfd.{node})" for node in PHASES + RETIMER_INPUTS + RETIMER_MASTERS])


def ratios(long=False):
    return SWEEP + (list(16 + mash.run(FRAC, MASH_PERIODS, n_int=N_INT).p) if long else [])


def run_words(corner, step, schedule, stop, start, expected, period):
    """The word sweep at one step: its count errors and its timing figures."""
    data = simulate(corner, f"words_{step * 1e12:.0f}ps", F_LOOP, schedule, stop, step, BASIC + INNER)
    return period_errors(data, start, expected, period), timing(corner, data, start, expected, period)


def first_feedback(corner, freq):
    """A regular fb rise with the reset word held, from which the words are timed."""
    period = 1.0 / freq
    data = simulate(corner, "start", freq, [(0.0, RESET_P)], RAMP + 3 * (16 + RESET_P) * period)
    rises = data["fb_rises"][data["fb_rises"] > RAMP + period]
    if len(rises) < 2 or abs((rises[1] - rises[0]) / period - (16 + RESET_P)) > 0.1:
        raise measure.MeasureError("fb does not run regularly with the reset word")
    return rises[1]


def schedule_from(start, expected, period):
    """The word of period k set LOGIC_DELAY after fb rise k, as the logic does."""
    schedule = [(0.0, RESET_P)]
    edge = start
    for ratio in expected:
        schedule.append((edge + LOGIC_DELAY, ratio - 16))
        edge += ratio * period
    return schedule, edge


def period_errors(data, start, expected, period):
    """Periods of fb or of out whose clock count differs from the word, missing periods included."""
    errors = 0
    for node in ("fb", "out"):
        rises = data[f"{node}_rises"]
        lead = start - (0.5 * period if node == "fb" else 2.5 * period)
        rises = rises[rises > lead][:len(expected) + 1]
        counted = min(len(expected), max(0, len(rises) - 1))
        missed = len(expected) - counted
        if counted:
            errors_here = count_misses(counts_between(data["clk_rises"], rises), expected[:counted])
        else:
            errors_here = 0
        if errors_here + missed:
            print(f"mmd: {node} missed {errors_here + missed} of {len(expected)} periods", file=sys.stderr)
        errors = max(errors, errors_here + missed)
    return errors


def timing(corner, data, start, expected, period):
    """Clock-to-output delays, the window, power and race margins of one run."""
    t, vdd = data["time"], corner["vdd"]
    half = vdd / 2
    clk = data["clk_rises"]
    figures = {
        "out_delay_ns": 1e9 * float(np.median(lag(clk, data["out_rises"][data["out_rises"] > start - period]))),
        "fb_delay_ns": 1e9 * float(np.median(lag(clk, data["fb_rises"][data["fb_rises"] > start - period]))),
        "win_delay_ns": 1e9 * float(np.median(lag(clk, data["win_rises"][data["win_rises"] > start]))),
        "window_ns": 1e9 * float(np.median(high_times(t, data["v(win)"], half, start))),
        "out_width_ns": 1e9 * float(np.min(high_times(t, data["v(out)"], half, start))),
        "clk_edge_ps": 1e12 * float(np.mean(edge_times(t, data["v(clk)"], 0.1 * vdd, 0.9 * vdd, "rise", start))),
    }

    # power over the period of the reset ratio in the sweep
    rises = data["fb_rises"][data["fb_rises"] > start - 0.5 * period]
    index = expected.index(16 + RESET_P)
    begin, end = rises[index], rises[index + 1]
    figures["power_uw"] = 1e6 * measure.mean_power(t, -data["i(vdut)"], vdd, begin, end)
    figures["pfd_power_uw"] = 1e6 * measure.mean_power(t, -data["i(vpfd)"], vdd, begin, end)

    # race margins: a master input may change only once its master is shut, and a master
    # node only once its slave is shut
    keep = t > start - period
    inner = {key: value[keep] for key, value in data.items() if key.startswith("v(")}
    hold, through = [], []
    for cell, f, mo in CELLS:
        phase = {name: inner[f"v({cell}.{name})"] for name in PHASES}
        hold.append(race_margins(t[keep], phase["mp"], phase["mn"], [inner[f"v({f})"], inner[f"v({mo})"]],
                                 half, 0.2 * vdd, 0.8 * vdd).min())
        through.append(race_margins(t[keep], phase["sn"], phase["sp"],
                                    [inner[f"v({cell}.fm)"], inner[f"v({cell}.om)"]], half, 0.2 * vdd, 0.8 * vdd).min())
    phase = {name: inner[f"v(xpfd.{name})"] for name in PHASES}
    figures["hold_margin_ps"] = 1e12 * float(min(hold))
    figures["through_margin_ps"] = 1e12 * float(min(through))
    figures["pfd_hold_margin_ps"] = 1e12 * float(race_margins(
        t[keep], phase["mp"], phase["mn"], [inner[f"v(xpfd.{node})"] for node in RETIMER_INPUTS],
        half, 0.2 * vdd, 0.8 * vdd).min())
    figures["pfd_through_margin_ps"] = 1e12 * float(race_margins(
        t[keep], phase["sn"], phase["sp"], [inner[f"v(xpfd.{node})"] for node in RETIMER_MASTERS],
        half, 0.2 * vdd, 0.8 * vdd).min())
    figures["median_step_ps"] = 1e12 * float(np.median(np.diff(t[t > start])))
    return figures


def main():
    corner = spice.corner()
    period = 1.0 / F_LOOP
    started = spice.cpu_seconds()
    expected = ratios(long="long" in sys.argv[1:])
    start = first_feedback(corner, F_LOOP)
    schedule, end = schedule_from(start, expected, period)

    # the two steps side by side, each in a process and a folder of its own
    runs = workers.side_by_side({step: (run_words, corner, step, schedule, end + 2 * period, start, expected, period)
                                 for step in STEPS}, len(STEPS))
    errors = sum(runs[step][0] for step in STEPS)
    found = [runs[step][1] for step in STEPS]

    spread = max(abs(found[1][key] / found[0][key] - 1) for key in
                 ("out_delay_ns", "fb_delay_ns", "win_delay_ns", "window_ns"))

    spice.figure("ratio_errors", errors)
    spice.figure("periods_checked", len(STEPS) * len(expected))
    spice.figure("step_ns", 1e9 * STEPS[0])
    spice.figure("quarter_step_ns", 1e9 * STEPS[1])
    for key, value in found[0].items():
        spice.figure(key, value)
    for key, value in found[1].items():
        spice.figure(key.replace("_ns", "_quarter_ns").replace("_ps", "_quarter_ps").replace("_uw", "_quarter_uw"),
                     value)
    spice.figure("delay_spread_pct", 100 * spread)
    spice.figure("cpu_s", spice.cpu_seconds() - started)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"mmd bench: {error}", file=sys.stderr)
        sys.exit(1)
