"""Testbench for the multi-modulus divider, clocked, programmed and loaded as in the loop."""

import os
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

KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

F_LOOP = 54.6e6
EDGE = 150e-12
RAMP = 20e-9

# the loop deck's largest step, and the check at a quarter of it
STEP = 0.37e-9
STEPS = (STEP, STEP / 4)

# a source resistance behind the vco's output stage slows the clock edge to about 0.2 ns at
# every corner, longer than the vco bench's own edges
SOURCE_OHMS = 3000

# fb crosses the logic's bridge, d_cosim's 300 ps and a 150 ps dac edge before the buf_2
LOGIC_DELAY = 0.3e-9

# the modulator's reset word, every ratio in turn and the largest steps both ways; the long
# run adds the modulator's own sequence on the reset channel
RESET_P = mash.P_RESET
N_INT = 27
FRAC = 125829
MASH_PERIODS = 28
SWEEP = list(range(23, 32)) + [23, 31]

BASIC = ["v(clk)", "v(out)", "v(fb)", "v(win)", "i(vdut)", "i(vpfd)"]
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


def bit_pwl(schedule, bit, vdd):
    """PWL points of one program bit for a list of (time, word) changes."""
    level = (schedule[0][1] >> bit) & 1
    points = [(0.0, level * vdd)]
    for time, word in schedule[1:]:
        new = (word >> bit) & 1
        if new != level:
            points += [(time, level * vdd), (time + EDGE, new * vdd)]
            level = new
    return " ".join(f"{t:.6e} {v:.4g}" for t, v in points)


def deck(corner, freq, schedule, stop, step=STEP, saved=BASIC):
    vdd = corner["vdd"]
    period = 1.0 / freq
    bits = "\n".join(
        f"vp{b} ps{b} 0 pwl({bit_pwl(schedule, b, vdd)})\n"
        f"xbuf{b} ps{b} 0 0 vsup vsup p{b} sky130_fd_sc_hd__buf_2\n"
        f"cw_p{b} p{b} 0 5f"
        for b in range(4))
    return f"""* mmd bench
.include {corner['header']}
{spice.block_includes(corner, ("pfd",))}.include {KIT_CELLS}
* KLU gives the same figures as ngspice's default solver at typical, in about 7% less CPU
.options method=trap klu

vsup vsup 0 {vdd}
vdut vdd_dut 0 {vdd}
vpfd vdd_pfd 0 {vdd}

* every slave starts from the same state, so that runs at any step count the same periods
.ic {" ".join(f"v(xdut.xc{k}.fs)={vdd} v(xdut.mo{k})=0" for k in range(4))}
.ic v(xpfd.aq)={vdd} v(xpfd.bq)=0 v(xpfd.cq)=0 v(xpfd.wq)=0

* vco output stage through a source resistance, with the loop's clock wire and lobuf's input
vsrc src 0 pulse(0 {vdd} {RAMP:.3e} {EDGE:.3e} {EDGE:.3e} {period / 2 - EDGE:.6e} {period:.6e})
xvo1_p ob src vsup vsup sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvo1_n ob src 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xvo2_p drv ob vsup vsup sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xvo2_n drv ob 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
rsrc drv clk {SOURCE_OHMS}
cw_clk clk 0 15f
xlb_p lbx clk vsup vsup sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlb_n lbx clk 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* program word through the logic's output buffers
{bits}

xdut vdd_dut 0 clk p0 p1 p2 p3 out mmd
cw_div out 0 5f

* retiming flop and window, reference held low; the schematic's, since the drawn pfdcp is extracted flat
* with its pump and dac, which would double the bench's time (the ten cycles run the drawn retimer)
xpfd vdd_pfd 0 0 out clk up upb dn dnb win fb pfd
cw_up up 0 5f
cw_upb upb 0 5f
cw_dn dn 0 5f
cw_dnb dnb 0 5f
cw_win win 0 10f

* the logic's clock pin on fb
xfb_p fb_ck fb vsup vsup sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
xfb_n fb_ck fb 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
cw_fb fb 0 5f

.control
set num_threads=1
tran {step:.4e} {stop:.6e} 0 {step:.4e}
set wr_singlescale
set wr_vecnames
wrdata mmd.dat {' '.join(saved)}
.endc
.end
"""


def simulate(corner, name, freq, schedule, stop, step=STEP, saved=BASIC):
    spice.run(deck(corner, freq, schedule, stop, step, saved), name, corner["dir"] / name)
    data = spice.read_wrdata(corner["dir"] / name / "mmd.dat")
    half = corner["vdd"] / 2
    for node in ("out", "clk", "fb", "win"):
        data[f"{node}_rises"] = measure.crossings(data["time"], data[f"v({node})"], half, "rise")
    return data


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
