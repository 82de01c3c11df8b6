"""Testbench of the detector, pump and cancellation DAC (pfdcp) with bias, loop filter and the vco's gain."""

import re
import sys
from pathlib import Path

import numpy as np

# the project's root comes first, and the benches folder not at all, because its model.py would hide the model package
sys.path = [str(Path(__file__).resolve().parent.parent)] + [
    entry for entry in sys.path if Path(entry or ".").resolve() != Path(__file__).resolve().parent]

from model import mash  # noqa: E402
from sim import calibrate, cosim, spice, workers  # noqa: E402
from sim.measure import MeasureError, crossings, mean_power  # noqa: E402
from sim.pfdcp_measure import (centring_shift, change_pct, charge, dac_gain_errors, fm_sideband_dbc,  # noqa: E402
                               fourier_amplitude, largest_move, largest_step, level_before, line, mean_inside,
                               memory_pct, monotonic, pump_mismatch_pct, slope_near, worst_magnitude, worst_mismatch,
                               zero_crossing)

ROOT = spice.ROOT
EDGE = 150e-12
OUT_V = 0.85
LOW_SUPPLY = 1.71
PUMP_CODE = 32
MISMATCH_CODES = [8, PUMP_CODE, 63]
MISMATCH_VOLTS = np.round(np.arange(0.45, 1.2501, 0.05), 3)

# The sweep's pulses come a reference period apart (27 clock periods, 2 MHz), as in the loop.
# The pump's steering rails recover between pulses through their 400 nA bias, so pulses 167 ns
# apart (the 6 MHz that the sweep once ran at) left them displaced and read less up current.
T_CLK = 1 / 54.0e6
CYCLE = 27
REF_HIGH = 80e-9
Q_CHANGE = 110e-9
# a cycle's charge is counted from this long before its fb edge to as long before the next one's
CYCLE_START = 50e-9
SETTLE = 1
# on the extracted block zero net charge lay 342 to 376 ps past where up and dn rise together, beyond the
# 300 ps that a sweep to 500 ps holds 200 ps inside, and every sweep ran twice; the sweep now reaches 700 ps
OFFSETS_PS = [-100, 0, 100, 200, 300, 400, 500, 600, 700]
# the gain row's codes, and the words of the dac's own run, each window after a settled cycle
DAC_CODES = [16, -16, 31, -32]
DAC_WORDS = [1, -1, 4, -4, 8, -8, 16, -16, 31, -32]
FB_DELAY = 0.45e-9
GAIN_SPAN = 200e-12

# the probe of the dac's lines: three full-scale windows of each sign, and memory cycles whose up pulse of one
# clock period is cancelled by word 16, after settled cycles and after each sign's windows
PROBE_WORDS = [31, -32]
PROBE_WINDOWS = 3
MEMORY_WORD = 16
PROBE_LINES = ["vbn", "vbpq", "vbs", "ra", "vgn", "vgp", "mid"]
PROBE_UNITS = {"sink": ("ys0", "vbn"), "source": ("yp0", "vbpq")}
LEVEL_SPAN = 2e-9
WINDOW_BEFORE = 2e-9
WINDOW_AFTER = 6e-9

# Across the detector's pulses and the dac's window edges a 1 pF capacitor is driven by a sine of
# STEP_CYCLES / step, whose truncation error holds every time step there near `step` without
# breakpoints (a grid of breakpoints costs four points a step). The steps taken are measured.
PULSE_STEP = 10e-12
MAX_STEP = 2e-9
STEP_CYCLES = 0.25
PULSE_MARGIN = 0.2e-9
EDGE_BEFORE = 0.1e-9
EDGE_CHECKED = 0.3e-9

# independent runs of the bench side by side, each ngspice on one thread in a folder of its own, as many as
# the machine has idle cores for
WORKERS = 5

# lock at 27.12 MHz on the LO, and the spur deck's run
REF_HZ = 2e6
N_INT = 27
FRAC = 125829
SPUR_SETTLE = 3
SPUR_PERIODS = 2
SPUR_STEP = 2e-9
SPUR_DRIFT = 0.02
LO_DIVIDE = 2

# the blocks around pfdcp, from their schematics where signoff's netlist leaves them out
AROUND = ("bias", "lf", "vco", "tunectl")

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


def dc_deck(c, code=PUMP_CODE):
    """Pump currents at 0.85 V, then against the output voltage at the low supply, up and down held by kit inverters."""
    vdd = c["vdd"]
    return header(c) + f"""
vsup vdd 0 {vdd}
{BIAS_LOADS}
vupin upin 0 {vdd}
vdnin dnin 0 0
xu1 upin upb vdd 0 bench_inv
xu2 upb up vdd 0 bench_inv
xd1 dnin dnb vdd 0 bench_inv
xd2 dnb dn vdd 0 bench_inv
{code_lines('i', code, 6, 'vdd')}
rq0 qz 0 1
xcp vdd 0 vdd up upb dn dnb i0 i1 i2 i3 i4 i5 ib out cp
xqdac vdd 0 vdd qz qz qz qz qz qz qz i0 i1 i2 i3 i4 i5 ib out qdac
vout out 0 {OUT_V}
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let icp_up = i(vout)
print icp_up
alter vupin 0
alter vdnin {vdd}
op
let icp_dn = -i(vout)
print icp_dn
alter vsup {LOW_SUPPLY}
alter vupin {LOW_SUPPLY}
alter vdnin 0
dc vout {MISMATCH_VOLTS[0]} {MISMATCH_VOLTS[-1]} 0.05
let iup = i(vout)
wrdata up_sweep.txt iup
alter vupin 0
alter vdnin {LOW_SUPPLY}
dc vout {MISMATCH_VOLTS[0]} {MISMATCH_VOLTS[-1]} 0.05
let idn = -i(vout)
wrdata down_sweep.txt idn
.endc
.end
"""


def dac_dc_deck(c, word, code=PUMP_CODE, supply=None):
    """DAC current into out against the output voltage, with its window held open on a steady word.

    The run writes dac_sweep.txt (idac, positive into out). With the window held open `mid`
    leaves its range, which moves the dump side only, not the cells that drive out.
    """
    vdd = c["vdd"] if supply is None else supply
    bits = "\n".join(f"vq{k} q{k} 0 {vdd if ((word + 64) >> k) & 1 else 0}" for k in range(6))
    return header(c) + f"""
vsup vdd 0 {vdd}
{BIAS_LOADS}
{code_lines('i', code, 6, 'vdd')}
{bits}
vwin win 0 {vdd}
rup up 0 1
rupb upb vdd 1
rdn dn 0 1
rdnb dnb vdd 1
xcp vdd 0 vdd up upb dn dnb i0 i1 i2 i3 i4 i5 ib pump cp
vpump pump 0 {OUT_V}
xqdac vdd 0 vdd win q0 q1 q2 q3 q4 q5 i0 i1 i2 i3 i4 i5 ib out qdac
vout out 0 {OUT_V}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vout 0.45 1.25 0.05
let idac = i(vout)
wrdata dac_sweep.txt idac
.endc
.end
"""


def fb_edge(m):
    """Nominal time of the m-th retimed feedback edge of the sweep."""
    return (CYCLE * m + 6) * T_CLK + FB_DELAY


def schedule(centre=0.0):
    """Phase offset (fb after ref, ps) and dac word of every reference cycle of the sweep, the word zero
    throughout.

    The offsets are taken from centre, the offset at which up and dn rise together.
    """
    plan = [(centre, 0)] * SETTLE
    plan += [(centre + offset, 0) for offset in OFFSETS_PS]
    return plan


def dac_schedule(centre, words=DAC_WORDS):
    """Cycles of the dac's run: each word's window follows a settled cycle with the word zero, all at centre."""
    plan = [(centre, 0)] * SETTLE
    for word in words:
        plan += [(centre, 0), (centre, word)]
    return plan


def probe_plan(centre):
    """Cycles of the dac's probe: settled cycles, then full-scale windows of each sign, each group ending in a
    memory cycle whose ref edge leads fb by one clock period."""
    settled, memory = (centre, 0), (centre + T_CLK * 1e12, MEMORY_WORD)
    plan = [settled] * 3 + [memory]
    for word in PROBE_WORDS:
        plan += [settled] * 2 + [(centre, word)] * PROBE_WINDOWS + [memory]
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


def tran_deck(c, windows=(), pulse_step=PULSE_STEP, max_step=MAX_STEP, code=PUMP_CODE, plan=None, probes=()):
    """The sweep: ref edges placed around the expected fb edge, then dac words changed between windows.

    probes are further vectors to write, such as inner nets or a device's @NAME[id].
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
xlf 0 pump tune lf
.ic v(pump)={OUT_V} v(out)={OUT_V} v(tune)={OUT_V} v(xlf.zero)={OUT_V}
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
              plan=None, probes=(), long_cycles=()):
    """Run the sweep deck; returns its waveforms, the plan, edges and the charges of every cycle.

    Every pulse of the sweep, from the ref or fb edge that starts it to 0.3 ns after its reset,
    and the dac's window edges are held to pulse_step by windows around their predicted times.
    With cycles named, only their pulses and the window edges are, which is how the quarter-step
    run checks a figure at less cost. shift (ps) moves every offset of the sweep, and a plan of
    (offset, dac word) cycles may replace the sweep's own. The pulses of long_cycles are held at their
    edges alone (sweep_windows), and probes are further vectors that the deck writes.
    """
    plan = schedule(centre(delays) + shift) if plan is None else plan
    dac_cycles = [m for m, (_, word) in enumerate(plan) if word]
    windows = sweep_windows(plan, delays, cycles, long_cycles)
    spice.run(tran_deck(c, windows, pulse_step, max_step, code, plan, probes), "pfdcp_tran", workdir)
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


def centred_sweep(c, workdir, delays, pulse_step=PULSE_STEP, max_step=MAX_STEP, code=PUMP_CODE):
    """The sweep, moved and run again where its zero of net charge lies near an end; returns the run and the move."""
    middle = centre(delays)
    held = list(range(SETTLE, SETTLE + len(OFFSETS_PS)))

    def run_at(folder, shift):
        return run_sweep(c, folder, delays, pulse_step, max_step, code, cycles=held, plan=schedule(middle + shift))

    run = run_at(Path(workdir) / "step", 0)
    shift = sweep_shift(run)
    if shift:
        log(f"zero charge lies within {GAIN_SPAN * 1e12:.0f} ps of the sweep's end: sweep again, moved by {shift:+d} ps")
        run = run_at(Path(workdir) / "step_shifted", shift)
    return run, shift


def sweep_shift(run):
    """Whole ps that centre the sweep on its zero of net charge, or 0 where it needs no move."""
    sweep = slice(SETTLE, SETTLE + len(OFFSETS_PS))
    return int(round(centring_shift(run["offsets"][sweep], run["cycle_charges"][sweep], GAIN_SPAN) * 1e12))


def small_phase_gain(run, icp):
    """Charge slope within GAIN_SPAN of zero net charge, as a share of icp, from a finished sweep."""
    sweep = slice(SETTLE, SETTLE + len(OFFSETS_PS))
    offsets, charges = run["offsets"][sweep], run["cycle_charges"][sweep]
    centre = zero_crossing(offsets, charges)
    if not (offsets[0] + GAIN_SPAN <= centre <= offsets[-1] - GAIN_SPAN):
        raise MeasureError(f"zero charge at {centre * 1e12:.0f} ps leaves no 200 ps either side inside the sweep")
    slope = slope_near(offsets, charges, centre, GAIN_SPAN)
    near = [SETTLE + k for k, x in enumerate(offsets) if abs(x - centre) <= GAIN_SPAN * (1 + 1e-6)]
    return {"gain": slope / icp, "centre": centre, "monotonic": monotonic(charges),
            "offsets": offsets, "charges": charges, "cycles": near}


def dac_windows(c, workdir, delays, words=DAC_WORDS, pulse_step=PULSE_STEP, code=PUMP_CODE):
    """The dac's window charge into the filter at each word, less the mean window charge of the settled cycles.

    Only the window edges are held to pulse_step. window_s is the mean length of the word cycles' windows.
    """
    plan = dac_schedule(centre(delays), words)
    run = run_sweep(c, workdir, delays, pulse_step, code=code, cycles=[], plan=plan)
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


def probe_units(c):
    """The dac's bit-0 sink and source units, found in the corner's netlist by their drain and gate nets."""
    units = {}
    for polarity, (drain, gate) in PROBE_UNITS.items():
        unit = spice.pfdcp_device(c, "qdac", drain, gate)
        if unit["m"] != 1:
            raise MeasureError(f"the {polarity} unit on {drain} is merged with other units (m={unit['m']:g})")
        units[polarity] = unit
    return units


def dac_node(c, net):
    """A net of the dac as the bench's decks reach it, pfdcp's supplies by their own sources."""
    return {"vdd": "vdut", "vss": "0"}.get(net) or spice.pfdcp_node(c, f"xqdac.{net}")


def unit_current(unit, values):
    """A unit's current from its saved @NAME[id], positive while it carries its cell's current.

    ngspice gives an nfet's id into its drain and a pfet's out of it, so both read positive in a working cell,
    and a unit drawn with drain and source the other way round reads negative.
    """
    return -values if unit["swapped"] else values


def check_units_deck(c, units, code=PUMP_CODE):
    """The block at its operating point with word zero, and beside it a copy of each probed unit whose terminals
    follow the unit's nets through voltage sources, so that the copy's current checks the unit's saved id."""
    vdd = c["vdd"]
    copies, saved = [], []
    for polarity, unit in units.items():
        nodes = [f"{polarity}{k}" for k in range(4)]
        for node, net in zip(nodes, unit["nets"]):
            copies.append(f"e{node} {node} 0 {dac_node(c, net)} 0 1")
        sizes = " ".join(f"{name}={value}" for name, value in unit["values"].items())
        copies.append(f"vcopy{polarity} {nodes[0]} {polarity}_drain 0")
        copies.append(f"xcopy{polarity} {polarity}_drain {' '.join(nodes[1:])} {unit['model']} {sizes}")
        saved.append(f"@{unit['name']}[id]")
    copies = "\n".join(copies)
    return header(c) + f"""
vsup vdd 0 {vdd}
vdut vdut 0 {vdd}
{BIAS_LOADS}
vclk clk 0 0
vref ref 0 {vdd}
vdiv div 0 {vdd}
{code_lines('i', code, 6, 'vdd')}
{code_lines('q', 0, 6, 'vdd')}
xdut vdut 0 vdd ref div clk i0 i1 i2 i3 i4 i5 q0 q1 q2 q3 q4 q5 ib out fb pfdcp
vout out 0 {OUT_V}
{copies}
.control
set num_threads=1
save all {' '.join(saved)}
op
print {' '.join(saved)} {' '.join(f'i(vcopy{polarity})' for polarity in units)}
.endc
.end
"""


def check_units(c, workdir, units):
    """Fail unless each unit's saved id equals its copy's drain current at the operating point within 0.1%."""
    text = spice.run(check_units_deck(c, units), "probe_units", workdir)
    for polarity, unit in units.items():
        values = {}
        for key, vector in (("saved", f"@{unit['name']}[id]"), ("copy", f"i(vcopy{polarity})")):
            found = re.findall(rf"^{re.escape(vector)} = (\S+)", text, re.M | re.I)
            if len(found) != 1:
                raise spice.SimulationError(f"{vector} was not printed at the operating point")
            values[key] = float(found[0])
        copy = values["copy"] if unit["model"].startswith("sky130_fd_pr__nfet") else -values["copy"]
        if not abs(copy) > 1e-9 or abs(values["saved"] - copy) > 1e-3 * abs(copy):
            raise MeasureError(f"the {polarity} unit's saved id {values['saved']:.4e} A is not its copy's "
                               f"{copy:.4e} A")
        log(f"{polarity} unit {unit['name']}: id {unit_current(unit, values['saved']) * 1e9:.2f} nA at the "
            f"operating point, its copy {copy * 1e9:.2f} nA")


def dac_probe(c, workdir, delays, units, icp, pulse_step=PULSE_STEP):
    """Full-scale windows of each sign with the dac's lines and two of its units written, and the memory cycles.

    Each window's charge is taken less the settled cycles' mean, as in dac_windows. A line's level is its mean
    over the LEVEL_SPAN before the window's charge span, and its move the largest departure from that level
    over the span, which runs from WINDOW_BEFORE before the window opens to WINDOW_AFTER after it closes.
    A memory cycle's charge is the whole cycle's, pulse and window.
    """
    plan = probe_plan(centre(delays))
    memory = [m for m, (_, word) in enumerate(plan) if word == MEMORY_WORD]
    settled = [m for m in range(SETTLE, len(plan)) if not plan[m][1]]
    lines = {name: f"v({spice.pfdcp_node(c, f'xqdac.{name}')})" for name in PROBE_LINES}
    currents = {polarity: f"@{unit['name']}[id]" for polarity, unit in units.items()}
    run = run_sweep(c, workdir, delays, pulse_step, cycles=[], plan=plan,
                    probes=list(lines.values()) + list(currents.values()), long_cycles=memory)
    data = run["data"]
    t = data["time"]
    baseline = float(np.mean(run["window_charges"][settled]))

    # full-scale windows
    windows, seen = [], {}
    for m, (_, word) in enumerate(plan):
        if word not in PROBE_WORDS:
            continue
        seen[word] = seen.get(word, 0) + 1
        opened, closed = run["edges"][m]["window"]
        start, stop = opened - WINDOW_BEFORE, closed + WINDOW_AFTER
        window = {"label": f"{word_label(word)}_{seen[word]}", "charge": float(run["window_charges"][m] - baseline),
                  "lines": {}, "units": {}}
        for name, vector in lines.items():
            v = column(data, vector)
            level = level_before(t, v, start, LEVEL_SPAN)
            window["lines"][name] = (level, largest_move(t, v, level, start, stop))
        for polarity, vector in currents.items():
            current = unit_current(units[polarity], column(data, vector))
            before = level_before(t, current, start, LEVEL_SPAN)
            inside = mean_inside(t, current, opened, closed)
            window["units"][polarity] = (before, inside, change_pct(before, inside))
        windows.append(window)

    # memory cycles, after settled cycles and after each sign's windows
    whole = [float(run["cycle_charges"][m]) for m in memory]
    shares, worst = memory_pct(whole[0], whole[1:], icp * T_CLK)
    return {"windows": windows, "memory": dict(zip(["settled"] + [word_label(w) for w in PROBE_WORDS], whole)),
            "memory_shares": dict(zip([word_label(w) for w in PROBE_WORDS], shares)), "memory_pct": worst,
            "baseline_c": baseline, "largest_step": run["largest_step"]}


def word_label(word):
    return f"q{'p' if word > 0 else 'm'}{abs(word)}"


def probe_figures(probe):
    for window in probe["windows"]:
        label = window["label"]
        spice.figure(f"probe_{label}_charge_fc", window["charge"] * 1e15)
        for polarity, (before, inside, change) in window["units"].items():
            spice.figure(f"probe_{polarity}_before_{label}_na", before * 1e9)
            spice.figure(f"probe_{polarity}_inside_{label}_na", inside * 1e9)
            spice.figure(f"probe_{polarity}_change_{label}_pct", change)
        for name, (level, move) in window["lines"].items():
            spice.figure(f"probe_{name}_before_{label}_v", level)
            spice.figure(f"probe_{name}_move_{label}_mv", move * 1e3)
    for label, value in probe["memory"].items():
        spice.figure(f"probe_memory_{label}_fc", value * 1e15)
    for label, value in probe["memory_shares"].items():
        spice.figure(f"probe_memory_{label}_pct", value)
    spice.figure("qdac_memory_pct", probe["memory_pct"])


def log_probe(probe, step):
    """The probe's figures as a table, a column a window: charge, unit current and change, line level and move."""
    windows = probe["windows"]
    rows = [("window", [w["label"] for w in windows]),
            ("charge fC", [f"{w['charge'] * 1e15:.1f}" for w in windows])]
    for polarity in PROBE_UNITS:
        rows.append((f"{polarity} nA, %", [f"{w['units'][polarity][0] * 1e9:.1f} {w['units'][polarity][2]:+.2f}"
                                            for w in windows]))
    for name in PROBE_LINES:
        rows.append((f"{name} V, mV", [f"{w['lines'][name][0]:.4f} {w['lines'][name][1] * 1e3:+.1f}"
                                       for w in windows]))
    width = max(len(cell) for _, cells in rows for cell in cells)
    log(f"dac probe at a {step * 1e12:.2f} ps step (unit current before and its change inside, line level before "
        "and largest move inside):")
    for title, cells in rows:
        log(f"  {title:<14}" + " ".join(f"{cell:>{width}}" for cell in cells))
    log("  memory cycles, fC: " + ", ".join(f"{label} {value * 1e15:.2f}" for label, value in probe["memory"].items())
        + f"; largest difference {probe['memory_pct']:.2f} % of Icp Tclk")


def probe_at_quarter_step(c, work, delays, icp):
    """The probe at the pulse step and at a quarter of it, with the window charges and memory of both."""
    units = probe_units(c)
    check_units(c, work / "units", units)
    runs, used = {}, {}
    for name, step in (("probe", PULSE_STEP), ("probe_quarter", PULSE_STEP / 4)):
        started = spice.cpu_seconds()
        runs[name] = dac_probe(c, work / name, delays, units, icp, step)
        used[name] = spice.cpu_seconds() - started
        log_probe(runs[name], step)
        log(f"{name}: {used[name]:.0f} CPU s, largest step across the edges {runs[name]['largest_step'] * 1e12:.2f} ps")
    fine, quarter = runs["probe"], runs["probe_quarter"]
    spice.figure("icp_ua", icp * 1e6)
    probe_figures(fine)
    for window, again in zip(fine["windows"], quarter["windows"]):
        spice.figure(f"probe_quarter_{again['label']}_charge_fc", again["charge"] * 1e15)
        spice.figure(f"probe_step_change_{again['label']}_fc", (again["charge"] - window["charge"]) * 1e15)
    for label, value in quarter["memory"].items():
        spice.figure(f"probe_quarter_memory_{label}_fc", value * 1e15)
    spice.figure("qdac_memory_quarter_pct", quarter["memory_pct"])
    for name, value in used.items():
        spice.figure(f"{name}_cpu_s", value)


def modulator_error():
    """Rms of the modulator's phase error in vco periods at the lock channel, from the model over 2^14 cycles."""
    trace = mash.run(FRAC, 1 << 14, n_int=N_INT, cancel_delay=cosim.CANCEL_DELAY)
    return float(np.sqrt(np.mean(trace.e[64:] ** 2)))


def spur_plan(cycles, vtune, offset, error):
    """Edges of the locked spur run with a periodic stand-in for the modulator.

    Every fb edge falls on the vco clock at N_INT periods, and the ref edges around them are
    moved so that fb lags by +error and -error vco periods in turn after the first cycle, with
    the dac word round(16 error) of the same sign after each fb edge. Each cycle then carries
    a pump pulse and its cancelling dac charge of the modulator's rms size, and the ripple
    repeats every two cycles, so its 2 MHz component is that of the mean cycle.
    """
    t_vco = 1 / (REF_HZ * N_INT)
    first = 2
    counts = first + N_INT * np.arange(cycles + 1)
    fb_nominal = counts * t_vco + FB_DELAY
    # The first cycle has no error: its ref edge comes just ahead of fb, so a stray dn pulse
    # from the retimer's start-up is cleared, and the fb edge falls inside that reset.
    signs = np.where(np.arange(cycles + 1) % 2 == 1, 1, -1)
    signs[0] = 0
    ref = fb_nominal - offset - signs * error * t_vco
    word = int(round(16 * error))
    return {"t_vco": t_vco, "counts": counts, "fb": fb_nominal, "ref": ref, "q": signs * word,
            "e": signs * error, "vtune": vtune}


def spur_deck(c, plan, code, max_step=SPUR_STEP):
    """pfdcp with the filter in lock: ref at 2 MHz, the divider's edges and dac words of the modulator."""
    vdd = c["vdd"]
    t_vco = plan["t_vco"]
    ref = [(0, vdd)]
    for rise in plan["ref"]:
        ref += [(rise - EDGE, vdd), (rise, 0), (rise + 0.5 / REF_HZ - EDGE, 0), (rise + 0.5 / REF_HZ, vdd)]
    div = [(0, vdd)]
    for count in plan["counts"]:
        fall = (count - 1) * t_vco + 1.5e-9
        div += [(fall - EDGE, vdd), (fall, 0), (fall + 3 * t_vco - EDGE, 0), (fall + 3 * t_vco, vdd)]
    changes = [0.0] + list(plan["fb"] + 0.3e-9)
    words = [0] + list(plan["q"])
    stop = plan["ref"][-1] + 0.5 / REF_HZ
    v = plan["vtune"]
    return header(c) + f"""
vsup vdd 0 {vdd}
vdut vdut 0 {vdd}
{BIAS_LOADS}
vclk clk_in 0 pulse({vdd} 0 0 {EDGE} {EDGE} {t_vco / 2 - EDGE:.6e} {t_vco:.6e})
xck clk_in clk vdd 0 bench_inv wn=1 wp=2
vref ref_in 0 {pwl(ref)}
xref ref_in ref vdd 0 bench_inv
vdiv div_in 0 {pwl(div)}
xdiv div_in div vdd 0 bench_inv
{code_lines('i', code, 6, 'vdd')}
{word_sources(words, changes, vdd)}
xdut vdut 0 vdd ref div clk i0 i1 i2 i3 i4 i5 q0 q1 q2 q3 q4 q5 ib out fb pfdcp
cfb fb 0 5f
xlf 0 out tune lf
.ic v(out)={v:.4f} v(tune)={v:.4f} v(xlf.zero)={v:.4f}
.ic v({spice.detector_node(c, "uq")})=0 v({spice.detector_node(c, "dq")})=0
.options method=trap klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1n {stop:.6e} 0 {max_step:.4e}
wrdata spur.txt v(tune) v(out) v(ref) v(fb)
.endc
.end
"""


def spur(c, workdir, plan, code, kvco, max_step=SPUR_STEP):
    """Tune ripple at the reference frequency after settling, and the LO sideband it makes.

    The ripple repeats every two reference cycles, and the Fourier window holds whole pairs.
    """
    spice.run(spur_deck(c, plan, code, max_step), "pfdcp_spur", workdir)
    data = spice.read_wrdata(Path(workdir) / "spur.txt")
    t = data["time"]
    refs = crossings(t, data["v(ref)"], c["vdd"] / 2, "rise")
    if len(refs) < SPUR_SETTLE + SPUR_PERIODS + 1:
        raise MeasureError(f"only {len(refs)} reference edges in the spur run")
    start = plan["ref"][SPUR_SETTLE]
    amplitude = fourier_amplitude(t, data["v(tune)"], REF_HZ, start, SPUR_PERIODS)
    stop = start + SPUR_PERIODS / REF_HZ
    drift = float(abs(np.interp(stop, t, data["v(tune)"]) - np.interp(start, t, data["v(tune)"])))
    if drift > SPUR_DRIFT:
        raise MeasureError(f"the tune voltage drifts by {drift * 1e3:.1f} mV over the Fourier window, so the run is not in lock")
    return {"amplitude": amplitude, "dbc": fm_sideband_dbc(kvco, amplitude, REF_HZ, LO_DIVIDE),
            "vtune": float(np.mean(data["v(tune)"][t > start])), "drift": drift}


def qdac_power_deck(c, code, words, vtune):
    """qdac on its own supply beside the pump, at 2 MHz with the modulator's words and its real window."""
    vdd = c["vdd"]
    t_vco = 1 / (REF_HZ * (N_INT + FRAC / 2**20))
    win, changes = [(0, 0)], [0.0]
    for m in range(1, len(words)):
        fb = m / REF_HZ
        win += [(fb + t_vco, 0), (fb + t_vco + EDGE, vdd), (fb + 3 * t_vco, vdd), (fb + 3 * t_vco + EDGE, 0)]
        changes.append(fb + 0.3e-9)
    stop = len(words) / REF_HZ
    return header(c) + f"""
vsup vdd 0 {vdd}
vpump vpump 0 {vdd}
vdac vdac 0 {vdd}
{BIAS_LOADS}
{code_lines('i', code, 6, 'vdd')}
{word_sources(words, changes, vdd)}
vwin win_in 0 {pwl([(t, vdd - v) for t, v in win])}
xwin win_in win vdd 0 bench_inv
rup up 0 1
rupb upb vdd 1
rdn dn 0 1
rdnb dnb vdd 1
xcp vpump 0 vdd up upb dn dnb i0 i1 i2 i3 i4 i5 ib out cp
xqdac vdac 0 vdd win q0 q1 q2 q3 q4 q5 i0 i1 i2 i3 i4 i5 ib out qdac
vout out 0 {vtune:.4f}
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1n {stop:.6e} 0 1n
wrdata qdac_power.txt i(vdac)
.endc
.end
"""


def device_count(cells):
    """Kit devices in the files of the named blocks."""
    return sum(len(re.findall(r"^x\S*\s.*\bsky130_fd_pr__", (ROOT / "analog" / f"{cell}.spice").read_text(), re.M))
               for cell in cells)


def locked_spur(c, work, run, gain, cal):
    """Reference spur in lock, at the trimmed pump code and the sweep's zero-charge phase."""
    sweep = slice(SETTLE, SETTLE + len(OFFSETS_PS))
    nominal = np.array([offset for offset, _ in run["plan"][sweep]]) * 1e-12
    lag = float(np.mean(run["offsets"][sweep] - nominal))
    error = modulator_error()
    lock = spur_plan(SPUR_SETTLE + SPUR_PERIODS, cal["vtune"], gain["centre"] - lag, error)
    log(f"spur run: fb lags by +-{error:.4f} vco periods in turn, dac word +-{int(round(16 * error))}")
    found = spur(c, work / "spur", lock, cal["icp_code"], cal["kvco"])
    log(f"spur run at {SPUR_STEP * 1e9:.2f} ns: ripple {found['amplitude'] * 1e6:.2f} uV at 2 MHz, "
        f"{found['dbc']:.2f} dBc at the LO, mean tune {found['vtune']:.4f} V, drift {found['drift'] * 1e3:.1f} mV")
    return found | {"plan": lock}


def spur_figures(found, cal, icp, gain):
    return {"ref_spur_dbc": found["dbc"], "ripple_uv": found["amplitude"] * 1e6, "kvco_mhz_per_v": cal["kvco"] / 1e6,
            "icp_code": cal["icp_code"], "icp_ua": icp * 1e6, "pd_zero_ps": gain["centre"] * 1e12,
            "vtune": found["vtune"]}


def pump_dc(c, folder, code):
    """Up and down currents at 0.85 V, and their mismatch over the output voltage at the low supply, at a code."""
    log_text = spice.run(dc_deck(c, code), "pfdcp_dc", folder)
    values = dict(re.findall(r"^(icp_up|icp_dn) = (\S+)", log_text, re.M))
    if set(values) != {"icp_up", "icp_dn"}:
        raise spice.SimulationError(f"pump currents at 0.85 V and code {code} were not printed")
    currents = (float(values["icp_up"]), float(values["icp_dn"]))
    i_up = column(spice.read_wrdata(folder / "up_sweep.txt"), "iup")
    i_down = column(spice.read_wrdata(folder / "down_sweep.txt"), "idn")
    if len(i_up) != len(MISMATCH_VOLTS):
        raise spice.SimulationError(f"the up sweep at code {code} holds {len(i_up)} points, not {len(MISMATCH_VOLTS)}")
    mismatch = pump_mismatch_pct(i_up, i_down)
    worst = int(np.argmax(np.abs(mismatch)))
    log(f"pump at code {code}: up {currents[0] * 1e6:.3f} uA, down {currents[1] * 1e6:.3f} uA at {OUT_V} V; "
        f"worst mismatch {mismatch[worst]:+.2f} % at {MISMATCH_VOLTS[worst]:.2f} V")
    return currents, mismatch


def probe_run(c, work, delays, icp):
    """The dac's probe with its units checked first, and the CPU time that both took."""
    started = spice.cpu_seconds()
    units = probe_units(c)
    check_units(c, work / "units", units)
    probe = dac_probe(c, work / "probe", delays, units, icp)
    return probe, spice.cpu_seconds() - started


def qdac_power_run(c, workdir, vtune):
    """qdac power at 2 MHz with the modulator's words, at the nominal pump code."""
    words = list(mash.run(FRAC, 8, n_int=N_INT, cancel_delay=cosim.CANCEL_DELAY).q)
    spice.run(qdac_power_deck(c, PUMP_CODE, words, vtune), "qdac_power", workdir)
    supply = spice.read_wrdata(Path(workdir) / "qdac_power.txt")
    return mean_power(supply["time"], -column(supply, "i(vdac)", "vdac#branch"), c["vdd"], 1 / REF_HZ,
                      len(words) / REF_HZ)


def quarter_cycles(gain):
    """The fitted cycles and the one before them, which the quarter-step run holds finely; a coarse pulse in the
    cycle before the fit still moves the first fitted charge."""
    fitted = gain["cycles"]
    return [max(SETTLE, fitted[0] - 1)] + fitted


def sweep_chain(c, work, delays, icp):
    """The sweep, then its fitted cycles again at a quarter of the step: the run, its move and the quarter run."""
    run, shift = centred_sweep(c, work, delays)
    held = quarter_cycles(small_phase_gain(run, icp))
    quarter = run_sweep(c, work / "quarter", delays, PULSE_STEP / 4, MAX_STEP, PUMP_CODE, held, shift)
    return run, shift, quarter


def spur_chain(c, work, delays, icp):
    """Calibration, the dac's power at the lock voltage, and the spur in lock at the sweep's zero. The sweep is
    the sweep chain's deck in a folder of its own, so the chain that comes to it second takes the first one's
    run (sim.deckcache)."""
    cal = calibrate.calibrate(c, work / "cal", N_INT + FRAC / 2**20)
    power = qdac_power_run(c, work / "qdac_power", cal["vtune"])
    run, _ = centred_sweep(c, work / "spur_sweep", delays)
    return cal, power, locked_spur(c, work, run, small_phase_gain(run, icp), cal)


def log_calibration(gain, cal):
    log(f"zero charge at {gain['centre'] * 1e12:.0f} ps")
    log(f"calibration: coarse {cal['coarse']}, band {cal['band']}, kvco {cal['kvco'] / 1e6:.3f} MHz/V, "
        f"lock at {cal['vtune']:.3f} V, pump code {cal['icp_code']}")


def main():
    c = spice.corner(around=AROUND)
    work = c["dir"]
    vdd = c["vdd"]
    started = spice.cpu_seconds()
    quarter_spur = "quarter" in sys.argv[1:]
    # the spur alone, with what its run needs: the pump current, the sweep's zero and calibration
    spur_only = "spur" in sys.argv[1:]
    # the dac's probe alone, at the pulse step and at a quarter of it
    probe_only = "probe" in sys.argv[1:]

    # pump currents, and their mismatch at the lowest, nominal and highest codes
    codes = [PUMP_CODE] if spur_only or probe_only else MISMATCH_CODES
    found = workers.side_by_side({code: (pump_dc, c, work / f"dc_code{code}", code) for code in codes}, WORKERS,
                                 workers.idle_cores)
    currents = {code: value[0] for code, value in found.items()}
    mismatch = {code: value[1] for code, value in found.items()}
    icp = 0.5 * sum(currents[PUMP_CODE])

    # the detector's edges and the window, which place every run's held spans
    delays = detector_timing(c, work / "detector")
    if probe_only:
        probe_at_quarter_step(c, work, delays, icp)
        spice.figure("cpu_s", spice.cpu_seconds() - started)
        return
    if spur_only:
        found = workers.side_by_side({"sweep": (centred_sweep, c, work, delays),
                                      "cal": (calibrate.calibrate, c, work / "cal", N_INT + FRAC / 2**20)},
                                     WORKERS, workers.idle_cores)
        (run, _), cal = found["sweep"], found["cal"]
        gain = small_phase_gain(run, icp)
        log_calibration(gain, cal)
        found = locked_spur(c, work, run, gain, cal)
        for name, value in spur_figures(found, cal, icp, gain).items():
            spice.figure(name, value)
        spice.figure("cpu_s", spice.cpu_seconds() - started)
        return

    # the sweep with its quarter-step check, the dac's run at two steps, its probe, and the calibration with
    # the spur, side by side, the longest first
    found = workers.side_by_side({
        "sweep": (sweep_chain, c, work, delays, icp),
        "dac_quarter": (dac_windows, c, work / "dac_quarter", delays, DAC_WORDS, PULSE_STEP / 4),
        "dac": (dac_windows, c, work / "dac", delays),
        "probe": (probe_run, c, work, delays, icp),
        "spur": (spur_chain, c, work, delays, icp)}, WORKERS, workers.idle_cores)
    run, shift, quarter = found["sweep"]
    cal, qdac_power, spurs = found["spur"]
    gain = small_phase_gain(run, icp)
    log_calibration(gain, cal)
    dac, dac_quarter = found["dac"], found["dac_quarter"]
    probe, probe_cpu = found["probe"]
    found = spurs
    log_probe(probe, PULSE_STEP)
    errors = [dac_errors(dac, icp), dac_errors(dac_quarter, icp)]
    mismatch_by_code, mismatch_worst = worst_mismatch(mismatch, MISMATCH_CODES)
    fitted = gain["cycles"]
    gain_quarter = line(quarter["offsets"][fitted], quarter["cycle_charges"][fitted])[0] / icp
    for sweep in (run, quarter):
        log(f"largest step across the pulses {sweep['largest_step'] * 1e12:.2f} ps; offset ps, charge fC: "
            + ", ".join(f"{sweep['offsets'][m] * 1e12:.0f} {sweep['cycle_charges'][m] * 1e15:.3f}"
                        for m in range(SETTLE, SETTLE + len(OFFSETS_PS))))
    log(f"zero charge at {gain['centre'] * 1e12:.0f} ps; fitted cycles {fitted}")

    # reset delay, pulse widths at the largest offset, and the window after the fb edge
    data, fb_edges = run["data"], run["fb"]
    t, level = data["time"], vdd / 2
    zero = SETTLE + OFFSETS_PS.index(0)
    widest = SETTLE + len(OFFSETS_PS) - 1
    up_rise, up_fall, dn_rise, dn_fall = run["edges"][zero]["pulse"]
    reset_delay = min(up_fall - up_rise, dn_fall - dn_rise)
    up_rise, up_fall, dn_rise, dn_fall = run["edges"][widest]["pulse"]
    win_start, win_stop = run["edges"][zero]["window"]
    before = crossings(t, data["v(clk)"], level, "rise")
    before = before[before < fb_edges[zero]]
    if len(before) == 0:
        raise MeasureError("no clk edge before the fb edge")
    power = mean_power(t, -column(data, "i(vdut)", "vdut#branch"), vdd,
                       fb_edges[SETTLE] - 50e-9, fb_edges[widest] + 100e-9)

    if quarter_spur:
        again = spur(c, work / "spur_quarter", found["plan"], cal["icp_code"], cal["kvco"], SPUR_STEP / 4)
        log(f"spur run at {SPUR_STEP / 4e-9:.2f} ns: ripple {again['amplitude'] * 1e6:.2f} uV, {again['dbc']:.2f} dBc")
        spice.figure("ref_spur_quarter_dbc", again["dbc"])
        spice.figure("ripple_step_change_pct", 100 * abs(again["amplitude"] / found["amplitude"] - 1))

    spice.figure("cp_mismatch_pct", mismatch_worst)
    for code in MISMATCH_CODES:
        spice.figure(f"cp_mismatch_code{code}_pct", mismatch_by_code[code])
    spice.figure("icp_ua", icp * 1e6)
    spice.figure("pd_gain_pct", 100 * gain["gain"])
    spice.figure("pd_gain_quarter_pct", 100 * gain_quarter)
    spice.figure("pd_gain_step_change_pct", 100 * abs(gain_quarter / gain["gain"] - 1))
    spice.figure("pd_monotonic", 1.0 if gain["monotonic"] and monotonic(quarter["cycle_charges"][fitted]) else 0.0)
    spice.figure("pd_step_ps", run["largest_step"] * 1e12)
    spice.figure("pd_quarter_step_ps", quarter["largest_step"] * 1e12)
    spice.figure("pd_zero_ps", gain["centre"] * 1e12)
    spice.figure("qdac_gain_error_pct", abs(worst_magnitude(errors[0])))
    spice.figure("qdac_gain_step_change_pct", max(abs(a - b) for a, b in zip(errors[0], errors[1])))
    spice.figure("qdac_power_uw", qdac_power * 1e6)
    spice.figure("reset_delay_ns", reset_delay * 1e9)
    spice.figure("win_ns", (win_stop - win_start) * 1e9)
    spice.figure("win_delay_ns", (win_start - fb_edges[zero]) * 1e9)
    spice.figure("widest_offset_ps", run["offsets"][widest] * 1e12)
    spice.figure("up_width_ns", (up_fall - up_rise) * 1e9)
    spice.figure("dn_width_ns", (dn_fall - dn_rise) * 1e9)
    spice.figure("clk_to_fb_ps", (fb_edges[zero] - before[-1]) * 1e12)
    spice.figure("power_uw", power * 1e6)
    spice.figure("kvco_mhz_per_v", cal["kvco"] / 1e6)
    spice.figure("ripple_uv", found["amplitude"] * 1e6)
    spice.figure("ref_spur_dbc", found["dbc"])
    spice.figure("devices", device_count(["pfd", "cp", "qdac"]))
    spice.figure("qdac_window_ns", dac["window_s"] * 1e9)
    for word, value in zip(dac["words"], dac["charge_c"]):
        spice.figure(f"qdac_charge_{'m' if word < 0 else 'p'}{abs(word)}_fc", value * 1e15)
    probe_figures(probe)
    spice.figure("probe_cpu_s", probe_cpu)
    for code, error, again in zip(DAC_CODES, errors[0], errors[1]):
        log(f"qdac gain error at q {code:+d}: {error:.2f} %, {again:.2f} % at a quarter of the step")
    log(f"dac window charge after a settled cycle, fC: " + ", ".join(
        f"{word:+d} {value * 1e15:.2f}" for word, value in zip(dac["words"], dac["charge_c"])))
    spice.figure("cpu_s", spice.cpu_seconds() - started)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasureError, ValueError) as error:
        print(f"pfdcp bench failed: {error}", file=sys.stderr)
        sys.exit(1)
