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
from sim.pfdcp_measure import (change_pct, fm_sideband_dbc, fourier_amplitude, largest_move, level_before,  # noqa: E402
                               mean_inside, memory_pct, pump_mismatch_pct, worst_mismatch, zero_crossing)
from sim.pfdcp_runs import (BIAS_LOADS, EDGE, FB_DELAY, OUT_V, PULSE_STEP, PUMP_CODE, SETTLE, T_CLK, centre,  # noqa: E402
                            code_lines, column, detector_timing, header, log, pwl, run_sweep, word_sources)

ROOT = spice.ROOT
LOW_SUPPLY = 1.71
MISMATCH_CODES = [8, PUMP_CODE, 63]
MISMATCH_VOLTS = np.round(np.arange(0.45, 1.2501, 0.05), 3)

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

# the spur run's own search for zero net charge: cycles a reference period apart, offsets from where up and dn
# rise together, which bracket the zero of every drawing and corner so far (342 to 615 ps)
SEARCH_OFFSETS_PS = [-200, 100, 400, 700]

# independent runs of the bench side by side, each ngspice on one thread in a folder of its own, as many as
# the machine has idle cores for
WORKERS = 4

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


def probe_plan(centre):
    """Cycles of the dac's probe: settled cycles, then full-scale windows of each sign, each group ending in a
    memory cycle whose ref edge leads fb by one clock period."""
    settled, memory = (centre, 0), (centre + T_CLK * 1e12, MEMORY_WORD)
    plan = [settled] * (SETTLE + 2) + [memory]
    for word in PROBE_WORDS:
        plan += [settled] * 2 + [(centre, word)] * PROBE_WINDOWS + [memory]
    return plan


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


def zero_search(c, workdir, delays):
    """Zero net charge from a short run of the spur bench's own: cycles at SEARCH_OFFSETS_PS with the dac word
    zero, the zero between the two that bracket it by linear interpolation.

    Returns the zero as fb's measured lag behind ref and as the nominal offset of the deck's ref edges.
    """
    middle = centre(delays)
    plan = [(middle, 0)] * SETTLE + [(middle + ps, 0) for ps in SEARCH_OFFSETS_PS]
    cycles = list(range(SETTLE, len(plan)))
    run = run_sweep(c, workdir, delays, cycles=cycles, plan=plan)
    offsets, charges = run["offsets"][cycles], run["cycle_charges"][cycles]
    zero = zero_crossing(offsets, charges)
    lag = float(np.mean(offsets - np.array([offset for offset, _ in plan[SETTLE:]]) * 1e-12))
    log("zero search, offset ps and charge fC: "
        + ", ".join(f"{x * 1e12:.0f} {q * 1e15:.2f}" for x, q in zip(offsets, charges)))
    return {"zero_s": zero, "nominal_s": zero - lag}


def locked_spur(c, work, search, cal):
    """Reference spur in lock, at the trimmed pump code and the zero of net charge."""
    error = modulator_error()
    lock = spur_plan(SPUR_SETTLE + SPUR_PERIODS, cal["vtune"], search["nominal_s"], error)
    log(f"spur run: fb lags by +-{error:.4f} vco periods in turn, dac word +-{int(round(16 * error))}")
    found = spur(c, work / "spur", lock, cal["icp_code"], cal["kvco"])
    log(f"spur run at {SPUR_STEP * 1e9:.2f} ns: ripple {found['amplitude'] * 1e6:.2f} uV at 2 MHz, "
        f"{found['dbc']:.2f} dBc at the LO, mean tune {found['vtune']:.4f} V, drift {found['drift'] * 1e3:.1f} mV")
    return found | {"plan": lock}


def timing_figures(c, workdir):
    """Reset delay, window and the retimer's clock-to-fb delay from the detector's timing run in workdir."""
    data = spice.read_wrdata(Path(workdir) / "tran.txt")
    t, level = data["time"], c["vdd"] / 2
    fb = crossings(t, data["v(fb)"], level, "rise")
    if len(fb) != SETTLE + 1:
        raise MeasureError(f"{len(fb)} fb edges in the timing run")
    clk = crossings(t, data["v(clk)"], level, "rise")
    clk = clk[clk < fb[-1]]
    if len(clk) == 0:
        raise MeasureError("no clk edge before the fb edge")
    edges = {}
    for name in ("up", "dn", "win"):
        for sense in ("rise", "fall"):
            x = crossings(t, data[f"v(xdut.{name})"], level, sense)
            x = x[(x > fb[-1] - 3e-9) & (x < fb[-1] + 80e-9)]
            if len(x) != 1:
                raise MeasureError(f"the timing run's last cycle has no single {sense} of {name}")
            edges[f"{name}_{sense}"] = float(x[0])
    return {"reset_delay_ns": 1e9 * min(edges["up_fall"] - edges["up_rise"], edges["dn_fall"] - edges["dn_rise"]),
            "win_ns": 1e9 * (edges["win_fall"] - edges["win_rise"]),
            "win_delay_ns": 1e9 * (edges["win_rise"] - fb[-1]),
            "clk_to_fb_ps": 1e12 * (fb[-1] - clk[-1])}


def schematic_timing(c, workdir):
    """The retimer's delay and the zero of net charge on pfdcp's schematic, its wire estimates included, which
    the extraction's are held against."""
    schematic = spice.schematic_corner(c, workdir)
    delays = detector_timing(schematic, workdir / "detector")
    return timing_figures(schematic, workdir / "detector") | {"search": zero_search(schematic, workdir / "search", delays)}


def spur_chain(c, work, search, cal):
    """The dac's power at the lock voltage, then the spur in lock at the search's zero."""
    power = qdac_power_run(c, work / "qdac_power", cal["vtune"])
    return power, locked_spur(c, work, search, cal)


def log_calibration(search, cal):
    log(f"zero charge at {search['zero_s'] * 1e12:.0f} ps")
    log(f"calibration: coarse {cal['coarse']}, band {cal['band']}, kvco {cal['kvco'] / 1e6:.3f} MHz/V, "
        f"lock at {cal['vtune']:.3f} V, pump code {cal['icp_code']}")


def spur_figures(found, cal, icp, search):
    return {"ref_spur_dbc": found["dbc"], "ripple_uv": found["amplitude"] * 1e6, "kvco_mhz_per_v": cal["kvco"] / 1e6,
            "icp_code": cal["icp_code"], "icp_ua": icp * 1e6, "pd_zero_ps": search["zero_s"] * 1e12,
            "vtune": found["vtune"]}


def main():
    c = spice.corner(around=AROUND)
    work = c["dir"]
    started = spice.cpu_seconds()
    quarter_spur = "quarter" in sys.argv[1:]
    # the spur alone, with what its run needs: the pump current, the zero of net charge and calibration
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

    calls = {"search": (zero_search, c, work / "search", delays),
             "cal": (calibrate.calibrate, c, work / "cal", N_INT + FRAC / 2**20)}
    if not spur_only:
        calls = {"probe": (probe_run, c, work, delays, icp)} | calls | {
            "schematic": (schematic_timing, c, work / "schematic")}
    found = workers.side_by_side(calls, WORKERS, workers.idle_cores)
    search, cal = found["search"], found["cal"]
    log_calibration(search, cal)
    if spur_only:
        spurs = locked_spur(c, work, search, cal)
        for name, value in spur_figures(spurs, cal, icp, search).items():
            spice.figure(name, value)
        spice.figure("cpu_s", spice.cpu_seconds() - started)
        return

    qdac_power, spurs = spur_chain(c, work, search, cal)
    probe, probe_cpu = found["probe"]
    log_probe(probe, PULSE_STEP)
    if quarter_spur:
        again = spur(c, work / "spur_quarter", spurs["plan"], cal["icp_code"], cal["kvco"], SPUR_STEP / 4)
        log(f"spur run at {SPUR_STEP / 4e-9:.2f} ns: ripple {again['amplitude'] * 1e6:.2f} uV, {again['dbc']:.2f} dBc")
        spice.figure("ref_spur_quarter_dbc", again["dbc"])
        spice.figure("ripple_step_change_pct", 100 * abs(again["amplitude"] / spurs["amplitude"] - 1))

    mismatch_by_code, mismatch_worst = worst_mismatch(mismatch, MISMATCH_CODES)
    spice.figure("cp_mismatch_pct", mismatch_worst)
    for code in MISMATCH_CODES:
        spice.figure(f"cp_mismatch_code{code}_pct", mismatch_by_code[code])
    for name, value in spur_figures(spurs, cal, icp, search).items():
        spice.figure(name, value)
    timing = timing_figures(c, work / "detector")
    for name, value in timing.items():
        spice.figure(name, value)

    # the retimer and the detector against pfdcp's schematic at the same corner
    sketched = found["schematic"]
    spice.figure("clk_to_fb_schematic_ps", sketched["clk_to_fb_ps"])
    spice.figure("clk_to_fb_ratio", timing["clk_to_fb_ps"] / sketched["clk_to_fb_ps"])
    spice.figure("pd_zero_schematic_ps", sketched["search"]["zero_s"] * 1e12)
    spice.figure("pd_zero_shift_ps", (search["zero_s"] - sketched["search"]["zero_s"]) * 1e12)
    spice.figure("qdac_power_uw", qdac_power * 1e6)
    spice.figure("devices", device_count(["pfd", "cp", "qdac"]))
    probe_figures(probe)
    spice.figure("probe_cpu_s", probe_cpu)
    spice.figure("cpu_s", spice.cpu_seconds() - started)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasureError, ValueError) as error:
        print(f"pfdcp bench failed: {error}", file=sys.stderr)
        sys.exit(1)
