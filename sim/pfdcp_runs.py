"""Decks and runs of the detector, pump and cancellation DAC (pfdcp) that the pfdcp and model testbenches both write."""

import sys
from pathlib import Path

import numpy as np

from sim import spice
from sim.measure import MeasureError, crossings
from sim.pfdcp_measure import (centring_shift, charge, dac_gain_errors, largest_step, monotonic, slope_near,
                               zero_crossing)

EDGE = 150e-12
OUT_V = 0.85
PUMP_CODE = 32

# The sweep's pulses come a reference period apart (27 clock periods, 2 MHz), as in the loop.
# The pump's steering rails recover between pulses through their 400 nA bias, so pulses 167 ns
# apart (the 6 MHz that the sweep once ran at) left them displaced and read less up current.
T_CLK = 1 / 54.0e6
CYCLE = 27
REF_HIGH = 80e-9
Q_CHANGE = 110e-9
# a cycle's charge is counted from this long before its fb edge to as long before the next one's
CYCLE_START = 50e-9
# cycles before any measured one: the first carries the operating point's start (-331 fC at fast), and on the
# extraction the next cycles' charge still hangs on it by 4.75, 1.3, 0.34 and 0.08 fC, so a sweep run in the reverse
# order of offsets lost its zero at fast behind a single such cycle
SETTLE = 4
# on the extracted block zero net charge lay 342 to 376 ps past where up and dn rise together, beyond the
# 300 ps that a sweep to 500 ps holds 200 ps inside, and every sweep ran twice; the sweep now reaches 700 ps
OFFSETS_PS = [-100, 0, 100, 200, 300, 400, 500, 600, 700]
# the gain row's codes, and the words of the dac's own run, each window after a settled cycle
DAC_CODES = [16, -16, 31, -32]
DAC_WORDS = [1, -1, 4, -4, 8, -8, 16, -16, 31, -32]
FB_DELAY = 0.45e-9
GAIN_SPAN = 200e-12
# a sweep's pulse longer than this is held at its edges alone, as the model's far sweep leaves its longer
# pulses to the simulator; the sweep near zero phase has none, and one moved far from its centre (a dac that
# delivers charge at word zero) has only such pulses
LONG_PULSE_PS = 2000
# most moves of a sweep toward its zero of net charge: a move is taken from a straight line through a run that
# need not hold the zero, so a zero far from the centre can take more than one
MOVES = 4

# Across the detector's pulses and the dac's window edges a 1 pF capacitor is driven by a sine of
# STEP_CYCLES / step, whose truncation error holds every time step there near `step` without
# breakpoints (a grid of breakpoints costs four points a step). The steps taken are measured.
PULSE_STEP = 10e-12
MAX_STEP = 2e-9
STEP_CYCLES = 0.25
PULSE_MARGIN = 0.2e-9
EDGE_BEFORE = 0.1e-9
EDGE_CHECKED = 0.3e-9

# the devices of sky130_fd_sc_hd__inv_1
INVERTER = """
.subckt bench_inv a y vdd vss wn=0.65 wp=1.0
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={wn*0.29} ad={wn*0.29} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
xp y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 as={wp*0.29} ad={wp*0.29} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
.ends bench_inv
"""

BIAS_LOADS = """
xbias vdd 0 vdd ib ib_vco ib_tune bias
xlv ib_vco ib_vco vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 m=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xlt ib_tune ib_tune vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 m=5 as=1.16 ad=1.16 ps=8.58 pd=8.58
"""


def log(*words):
    print(*words, file=sys.stderr, flush=True)


def header(c):
    return (f"* pfdcp bench at {c['name']}\n"
            f".include {c['header']}\n" + spice.block_includes(c) + INVERTER)


def code_lines(prefix, value, bits, supply):
    """Kit inverters holding a binary word; each input is tied to the opposite rail."""
    lines = []
    for k in range(bits):
        level = "0" if (value >> k) & 1 else supply
        lines.append(f"x{prefix}{k} {prefix}{k}_in {prefix}{k} vdd 0 bench_inv")
        lines.append(f"r{prefix}{k} {prefix}{k}_in {level} 1")
    return "\n".join(lines)


def pwl(points, digits=6):
    """A pwl source's points, refused where two of them print at one time, which ngspice only warns of."""
    times = [f"{t:.{digits}e}" for t, _ in points]
    if any(float(later) <= float(earlier) for earlier, later in zip(times, times[1:])):
        raise spice.SimulationError(f"pwl time points do not increase at {digits + 1} digits")
    return "pwl(" + " ".join(f"{t} {v:g}" for t, (_, v) in zip(times, points)) + ")"


def word_sources(words, changes, vdd):
    """Sources and kit inverters for the dac word q, which takes words[m] at changes[m]."""
    lines = []
    for k in range(6):
        points = [(0, vdd if not ((words[0] + 64) >> k) & 1 else 0)]
        level = points[0][1]
        for word, when in zip(words[1:], changes[1:]):
            new = 0 if ((word + 64) >> k) & 1 else vdd
            if new != level:
                points += [(when, level), (when + EDGE, new)]
                level = new
        lines.append(f"vq{k} q{k}_in 0 {pwl(points)}")
        lines.append(f"xq{k} q{k}_in q{k} vdd 0 bench_inv")
    return "\n".join(lines)


def step_source(windows, step):
    """A sine of STEP_CYCLES / step on a 1 pF capacitor, switched on inside the windows only."""
    if not windows:
        return ""
    merged = []
    for start, stop in sorted(windows):
        if merged and start <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], stop)
        else:
            merged.append([start, stop])
    envelope = [(0.0, 0.0)]
    for start, stop in merged:
        envelope += [(start - 1e-12, 0.0), (start, 1.0), (stop, 1.0), (stop + 1e-12, 0.0)]
    # the envelope's edges lie 1 ps apart, which six digits no longer hold past 10 us
    return (f"venvelope envelope 0 {pwl(envelope, 10)}\n"
            f"bstep stepping 0 v = v(envelope) * sin({2 * np.pi * STEP_CYCLES / step:.6e} * time)\n"
            "cstep stepping 0 1p")


def fb_edge(m):
    """Nominal time of the m-th retimed feedback edge of the sweep."""
    return (CYCLE * m + 6) * T_CLK + FB_DELAY


def schedule(centre=0.0, reverse=False):
    """Phase offset (fb after ref, ps) and dac word of every reference cycle of the sweep, the word zero
    throughout.

    The offsets are taken from centre, the offset at which up and dn rise together, and run from the
    most negative up, or from the most positive down where reverse is set.
    """
    offsets = OFFSETS_PS[::-1] if reverse else OFFSETS_PS
    plan = [(centre, 0)] * SETTLE
    plan += [(centre + offset, 0) for offset in offsets]
    return plan


def dac_schedule(centre, words=DAC_WORDS):
    """Cycles of the dac's run: each word's window follows a settled cycle with the word zero, all at centre."""
    plan = [(centre, 0)] * SETTLE
    for word in words:
        plan += [(centre, 0), (centre, word)]
    return plan


def detector_timing(c, workdir):
    """Times of the up and dn edges and of the window after the nominal fb edge at zero offset, from a short run."""
    plan = schedule()[:SETTLE + 1]
    edge = fb_edge(SETTLE)
    spice.run(tran_deck(c, [(edge - 0.6e-9, edge + 5.5e-9)], plan=plan), "pfdcp_timing", workdir)
    data = spice.read_wrdata(Path(workdir) / "tran.txt")
    level = c["vdd"] / 2
    fb_edges = crossings(data["time"], data["v(fb)"], level, "rise")
    if len(fb_edges) != len(plan):
        raise MeasureError(f"{len(fb_edges)} fb edges in the timing run of {len(plan)} cycles")
    found = switching_edges(data, fb_edges, plan, level)[SETTLE]
    up_rise, up_fall, dn_rise, dn_fall = found["pulse"]
    return (up_rise - edge, dn_rise - edge, max(up_fall, dn_fall) - edge,
            found["window"][0] - edge, found["window"][1] - edge)


def centre(delays):
    """Nominal offset, in ps, at which the detector's up and dn rise together."""
    return round((delays[0] - delays[1]) * 1e12)


def sweep_windows(plan, delays, cycles=None, long_cycles=()):
    """Spans that hold every pulse of the sweep's cycles (or of the named ones), from the ref edge or the clk
    edge that launches fb to beyond the reset, and the dac's window edges where a word is set. Unnamed,
    a cycle with a word has only its window held; a named one has its pulse held too.

    The pulses of long_cycles last about a clock period, so they are held at their edges alone: the ref edge
    to the rise of up, the fb launch to the rise of dn, and the later rise to the reset.
    """
    up_rise, dn_rise, fall, win_rise, win_fall = delays
    windows = []
    for m, (offset, code) in enumerate(plan):
        edge = fb_edge(m)
        if m < SETTLE:
            continue
        if code:
            windows += [(edge + when - PULSE_MARGIN, edge + when + PULSE_MARGIN + EDGE_CHECKED)
                        for when in (win_rise, win_fall)]
        rises = (edge - offset * 1e-12 + up_rise, edge + dn_rise)
        reset = max(rises) + fall - max(up_rise, dn_rise)
        if m in long_cycles:
            windows += [(edge - offset * 1e-12 - EDGE_BEFORE, rises[0] + PULSE_MARGIN + EDGE_CHECKED),
                        (edge - FB_DELAY - EDGE_BEFORE, rises[1] + PULSE_MARGIN + EDGE_CHECKED),
                        (max(rises) - EDGE_BEFORE, reset + PULSE_MARGIN + EDGE_CHECKED)]
        elif (cycles is None and not code) or (cycles is not None and m in cycles):
            windows.append((min(edge - offset * 1e-12, edge - FB_DELAY) - EDGE_BEFORE,
                            reset + PULSE_MARGIN + EDGE_CHECKED))
    return windows


def checked_spans(edges, ports, pulse_cycles, window_cycles, long_cycles=()):
    """From 20 ps before the ref or fb edge to 0.3 ns after the reset in some cycles, and after the window
    edges of others; long_cycles' pulses at their edges alone, as in sweep_windows."""
    spans = [(min(edges[m]["pulse"] + list(ports[m])) - 0.02e-9, max(edges[m]["pulse"]) + EDGE_CHECKED)
             for m in pulse_cycles]
    for m in long_cycles:
        up_rise, up_fall, dn_rise, dn_fall = edges[m]["pulse"]
        ref, fb = ports[m]
        spans += [(min(ref, up_rise) - 0.02e-9, up_rise + EDGE_CHECKED),
                  (min(fb, dn_rise) - 0.02e-9, dn_rise + EDGE_CHECKED),
                  (max(up_rise, dn_rise) - 0.02e-9, max(up_fall, dn_fall) + EDGE_CHECKED)]
    for m in window_cycles:
        spans += [(x - 0.02e-9, x + EDGE_CHECKED) for x in edges[m]["window"]]
    return spans


def tran_deck(c, windows=(), pulse_step=PULSE_STEP, max_step=MAX_STEP, code=PUMP_CODE, plan=None, probes=(),
              held=False):
    """The sweep: ref edges placed around the expected fb edge, then dac words changed between windows.

    probes are further vectors to write, such as inner nets or a device's @NAME[id]. held puts out on a source
    at the lock voltage in place of the filter.
    """
    vdd = c["vdd"]
    plan = schedule() if plan is None else plan
    written = " ".join(["i(vmeter) i(vdut) v(ref) v(fb) v(clk) v(xdut.up) v(xdut.dn) v(xdut.win)", *probes])
    parameters = [vector for vector in probes if vector.startswith("@")]
    saved = f"save all {' '.join(parameters)}\n" if parameters else ""

    ref = [(0, vdd)]
    for m, (offset, _) in enumerate(plan):
        rise = fb_edge(m) - offset * 1e-12
        ref += [(rise - EDGE, vdd), (rise, 0), (rise + REF_HIGH - EDGE, 0), (rise + REF_HIGH, vdd)]

    div = [(0, vdd)]
    for m in range(len(plan)):
        rise = (CYCLE * m + 5) * T_CLK + 1.5e-9
        div += [(rise - EDGE, vdd), (rise, 0), (rise + 3 * T_CLK - EDGE, 0), (rise + 3 * T_CLK, vdd)]

    words = [word for _, word in plan]
    changes = [0.0] + [fb_edge(m - 1) + Q_CHANGE for m in range(1, len(plan))]
    if held:
        load = f"vhold pump 0 {OUT_V}"
    else:
        load = f"xlf 0 pump tune lf\n.ic v(pump)={OUT_V} v(out)={OUT_V} v(tune)={OUT_V} v(xlf.zero)={OUT_V}"
    # the last cycle runs on to where the next one's pulse would start, so that its charge is counted as fully
    # as every other's
    stop = fb_edge(len(plan) - 1) + CYCLE * T_CLK - CYCLE_START + 10e-9
    return header(c) + f"""
vsup vdd 0 {vdd}
vdut vdut 0 {vdd}
{BIAS_LOADS}
vclk clk_in 0 pulse({vdd} 0 0 {EDGE} {EDGE} {T_CLK / 2 - EDGE:.6e} {T_CLK:.6e})
xck clk_in clk vdd 0 bench_inv wn=1 wp=2
vref ref_in 0 {pwl(ref)}
xref ref_in ref vdd 0 bench_inv
vdiv div_in 0 {pwl(div)}
xdiv div_in div vdd 0 bench_inv
{code_lines('i', code, 6, 'vdd')}
{word_sources(words, changes, vdd)}
{step_source(windows, pulse_step)}
xdut vdut 0 vdd ref div clk i0 i1 i2 i3 i4 i5 q0 q1 q2 q3 q4 q5 ib out fb pfdcp
cfb fb 0 5f
vmeter out pump 0
{load}
* start both flops of the detector cleared, so the operating point holds no half-open pump pulse
.ic v({spice.detector_node(c, "uq")})=0 v({spice.detector_node(c, "dq")})=0
.options method=trap klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{saved}tran 0.1n {stop:.6e} 0 {max_step:.4e}
wrdata tran.txt {written}
.endc
.end
"""


def column(data, *names):
    for name in names:
        if name in data:
            return data[name]
    raise spice.SimulationError(f"none of {names} was written")


def run_sweep(c, workdir, delays, pulse_step=PULSE_STEP, max_step=MAX_STEP, code=PUMP_CODE, cycles=None, shift=0,
              plan=None, probes=(), long_cycles=(), held=False):
    """Run the sweep deck; returns its waveforms, the plan, edges and the charges of every cycle.

    Every pulse of the sweep, from the ref or fb edge that starts it to 0.3 ns after its reset,
    and the dac's window edges are held to pulse_step by windows around their predicted times.
    With cycles named, only their pulses and the window edges are, which is how the quarter-step
    run checks a figure at less cost. shift (ps) moves every offset of the sweep, and a plan of
    (offset, dac word) cycles may replace the sweep's own. The pulses of long_cycles are held at their
    edges alone (sweep_windows), probes are further vectors that the deck writes, and held puts out on a
    source in place of the filter (tran_deck).
    """
    plan = schedule(centre(delays) + shift) if plan is None else plan
    dac_cycles = [m for m, (_, word) in enumerate(plan) if word]
    windows = sweep_windows(plan, delays, cycles, long_cycles)
    spice.run(tran_deck(c, windows, pulse_step, max_step, code, plan, probes, held), "pfdcp_tran", workdir)
    data = spice.read_wrdata(Path(workdir) / "tran.txt")
    t = data["time"]
    level = c["vdd"] / 2
    ref_edges = crossings(t, data["v(ref)"], level, "rise")
    fb_edges = crossings(t, data["v(fb)"], level, "rise")
    if len(fb_edges) != len(plan) or len(ref_edges) != len(plan):
        raise MeasureError(f"{len(fb_edges)} fb and {len(ref_edges)} ref edges for {len(plan)} cycles")
    i_out = column(data, "i(vmeter)", "vmeter#branch")
    found = switching_edges(data, fb_edges, plan, level)

    # pulse charge up to the window, and the window's charge from there to where the next cycle starts. out holds
    # about 96 fF of its own on the extraction, whose charge reaches the filter only as out recovers, so a span
    # that ends with the window misses about 7% of the window's charge.
    charges = np.array([charge(t, i_out, fb - CYCLE_START, found[m]["window"][0] - 2e-9) if m >= SETTLE else np.nan
                        for m, fb in enumerate(fb_edges)])
    windows_charge = np.array([charge(t, i_out, found[m]["window"][0] - 2e-9, fb_edges[m] + CYCLE * T_CLK - CYCLE_START)
                               if m >= SETTLE else np.nan for m in range(len(plan))])

    sweep_cycles = [m for m in range(SETTLE, len(plan)) if m not in dac_cycles] if cycles is None else cycles
    spans = checked_spans(found, list(zip(ref_edges, fb_edges)), sweep_cycles, dac_cycles, long_cycles)
    step = largest_step(t, spans)
    if step > pulse_step * 1.01:
        raise MeasureError(f"a step of {step * 1e12:.2f} ps crosses a pulse, above {pulse_step * 1e12:.2f} ps")
    return {"data": data, "plan": plan, "ref": ref_edges, "fb": fb_edges, "charges": charges,
            "window_charges": windows_charge, "cycle_charges": charges + windows_charge,
            "offsets": fb_edges - ref_edges, "largest_step": step, "edges": found}


def switching_edges(data, fb_edges, plan, level):
    """Rise and fall of up, dn and win in every cycle after the settling ones."""
    t = data["time"]
    found = {}
    for m in range(SETTLE, len(plan)):
        found[m] = {}
        ahead = plan[m][0] * 1e-12
        pulse = (-3e-9 - max(ahead, 0.0), 8e-9 + max(-ahead, 0.0))
        for group, names, (start, stop) in (("pulse", ("up", "dn"), pulse), ("window", ("win",), (5e-9, 80e-9))):
            found[m][group] = []
            for name in names:
                for sense in ("rise", "fall"):
                    x = crossings(t, data[f"v(xdut.{name})"], level, sense)
                    x = x[(x > fb_edges[m] + start) & (x < fb_edges[m] + stop)]
                    if len(x) != 1:
                        raise MeasureError(f"cycle {m} has no single {sense} of {name}")
                    found[m][group].append(float(x[0]))
    return found


def held_cycles(plan, delays, longest_ps=LONG_PULSE_PS):
    """The cycles after the settling ones whose pulses are held whole, and those whose pulses, more than
    longest_ps from the offset at which up and dn rise together, are held at their edges alone."""
    middle = centre(delays)
    cycles = range(SETTLE, len(plan))
    long = [m for m in cycles if abs(plan[m][0] - middle) > longest_ps]
    return [m for m in cycles if m not in long], long


def sweep_at(c, folder, delays, shift=0, pulse_step=PULSE_STEP, max_step=MAX_STEP, code=PUMP_CODE, reverse=False):
    """The sweep with its offsets moved by shift (ps), every pulse held (held_cycles)."""
    plan = schedule(centre(delays) + shift, reverse)
    whole, long = held_cycles(plan, delays)
    return run_sweep(c, folder, delays, pulse_step, max_step, code, cycles=whole, plan=plan, long_cycles=long)


def needed_shift(run):
    """sweep_shift, logged where the sweep must run again."""
    shift = sweep_shift(run)
    if shift:
        log(f"zero charge lies within {GAIN_SPAN * 1e12:.0f} ps of the sweep's end: sweep again, moved by {shift:+d} ps")
    return shift


def centre_by_moves(c, workdir, delays, run, pulse_step=PULSE_STEP, max_step=MAX_STEP, code=PUMP_CODE, reverse=False,
                    run_at=None):
    """From a finished sweep at the centre, the sweep moved and run again while its zero of net charge lies near an
    end, at most MOVES times, each move from a straight line through the last run's charges; returns the last run
    and the whole move (ps). run_at(folder, shift) runs a moved sweep (sweep_at by default)."""
    if run_at is None:
        def run_at(folder, shift):
            return sweep_at(c, folder, delays, shift, pulse_step, max_step, code, reverse)
    shift = 0
    for moves in range(MOVES):
        move = needed_shift(run)
        if not move:
            return run, shift
        shift += move
        run = run_at(Path(workdir) / ("step_shifted" if moves == 0 else f"step_shifted{moves + 1}"), shift)
    if sweep_shift(run):
        raise MeasureError(f"the sweep's zero of net charge lies near an end after {MOVES} moves")
    return run, shift


def centred_sweep(c, workdir, delays, pulse_step=PULSE_STEP, max_step=MAX_STEP, code=PUMP_CODE, reverse=False):
    """The sweep, moved and run again while its zero of net charge lies near an end (centre_by_moves); returns the
    run and the move."""
    run = sweep_at(c, Path(workdir) / "step", delays, 0, pulse_step, max_step, code, reverse)
    return centre_by_moves(c, workdir, delays, run, pulse_step, max_step, code, reverse)


def sweep_points(run):
    """The sweep's cycles, offsets and whole-cycle charges, in increasing offset whatever order they ran in."""
    cycles = np.arange(SETTLE, SETTLE + len(OFFSETS_PS))
    cycles = cycles[np.argsort(run["offsets"][cycles], kind="stable")]
    return cycles, run["offsets"][cycles], run["cycle_charges"][cycles]


def sweep_shift(run):
    """Whole ps that centre the sweep on its zero of net charge, or 0 where it needs no move."""
    _, offsets, charges = sweep_points(run)
    return int(round(centring_shift(offsets, charges, GAIN_SPAN) * 1e12))


def small_phase_gain(run, icp):
    """Charge slope within GAIN_SPAN of zero net charge, as a share of icp, from a finished sweep."""
    cycles, offsets, charges = sweep_points(run)
    centre = zero_crossing(offsets, charges)
    if not (offsets[0] + GAIN_SPAN <= centre <= offsets[-1] - GAIN_SPAN):
        raise MeasureError(f"zero charge at {centre * 1e12:.0f} ps leaves no 200 ps either side inside the sweep")
    slope = slope_near(offsets, charges, centre, GAIN_SPAN)
    near = sorted(int(m) for m, x in zip(cycles, offsets) if abs(x - centre) <= GAIN_SPAN * (1 + 1e-6))
    return {"gain": slope / icp, "centre": centre, "monotonic": monotonic(charges),
            "offsets": offsets, "charges": charges, "cycles": near}


# The dac's runs hold out on a source. With the filter on out, the charge left on out's own 96 fF at a span's end
# depends on the words before and lands in the next cycle's count: under the modulator's words at typical two
# windows of -1 read 7.47 and 7.87 fC with the filter, and 7.45 and 7.52 fC held.
def dac_windows(c, workdir, delays, words=DAC_WORDS, pulse_step=PULSE_STEP, code=PUMP_CODE):
    """The dac's window charge into out, held at the lock voltage, at each word, less the mean window charge of
    the settled cycles.

    Only the window edges are held to pulse_step. window_s is the mean length of the word cycles' windows.
    """
    plan = dac_schedule(centre(delays), words)
    run = run_sweep(c, workdir, delays, pulse_step, code=code, cycles=[], plan=plan, held=True)
    settled = [m for m in range(SETTLE, len(plan)) if not plan[m][1]]
    windowed = [m for m in range(SETTLE, len(plan)) if plan[m][1]]
    baseline = float(np.mean(run["window_charges"][settled]))
    lengths = [run["edges"][m]["window"][1] - run["edges"][m]["window"][0] for m in windowed]
    return {"words": [plan[m][1] for m in windowed],
            "charge_c": [float(run["window_charges"][m] - baseline) for m in windowed],
            "baseline_c": baseline, "window_s": float(np.mean(lengths)), "largest_step": run["largest_step"],
            "code": code}


def dac_errors(dac, icp):
    """Gain error of the dac's window charge at the gain row's codes, against Icp Tvco / 16 a code."""
    charges = dict(zip(dac["words"], dac["charge_c"]))
    # a positive word sinks, so the charge into the filter is -q units
    return dac_gain_errors([charges[code] for code in DAC_CODES], 0.0, [-code for code in DAC_CODES],
                           icp * T_CLK / 16)


def sequence_windows(c, workdir, delays, words, settled=3, code=PUMP_CODE, pulse_step=PULSE_STEP):
    """The dac's window charge into out, held at the lock voltage, in every cycle of a sequence of words, a
    reference period apart at the offset where up and dn rise together, less the mean window charge of the settled
    cycles before it (word zero)."""
    middle = centre(delays)
    plan = [(middle, 0)] * (SETTLE + settled) + [(middle, int(word)) for word in words]
    run = run_sweep(c, workdir, delays, pulse_step, code=code, cycles=[], plan=plan, held=True)
    baseline = float(np.mean(run["window_charges"][SETTLE:SETTLE + settled]))
    cycles = range(SETTLE + settled, len(plan))
    return {"words": [plan[m][1] for m in cycles],
            "charge_c": [float(run["window_charges"][m] - baseline) for m in cycles],
            "baseline_c": baseline, "largest_step": run["largest_step"]}
