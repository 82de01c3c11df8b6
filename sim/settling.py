"""The loop bench's settling run, with event-driven stand-ins for the vco and the blocks that it clocks."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from model import mash
from sim import calibrate, cosim, measure, settling_measure, spice, vco_sweep

ROOT = spice.ROOT
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

REF_HZ = 2e6
N_INT = 27
FRAC = 125829
DEVIATION = 10486
RATIO = N_INT + FRAC / 2**20
LO_HZ = RATIO * REF_HZ / 2
EDGE = 150e-12

PHASE_STEP = 20e-9
WINDOW_START = 45e-6
WINDOW = 20e-6
FSK_LEAD_CYCLES = 4
FSK_AFTER = 30e-6
RELEASE = 20e-9
MAX_STEP = 5e-9
TIMING_STEP = 20e-12
CLOCK_LOAD_PERIODS = 6
LIMIT_STDERR_PPM = 7

# tune voltages of the vco table around the lock voltage; a count that starts within a few cycles
# of enable reads up to 0.13% off and scatters by 400 ppm from point to point
TABLE_OFFSETS = (-0.15, -0.10, -0.05, 0.0, 0.05, 0.10, 0.15)
TABLE_SKIP = 10
TABLE_CYCLES = 32
TABLE_POINTS = 61

# one-ps dumps; the d_cosim output delay is the least that it takes
COSIM_DELAY = 1e-12
OSC_DELAY = 1e-12
FLOP_DELAY = 300e-12


def log(*words):
    print(*words, file=sys.stderr, flush=True)


def vco_table(corner, workdir, cal):
    """Frequency of the transistor vco against tune voltage on the searched band, smoothed.

    The stand-in interpolates its table linearly, so the measured points' scatter would become
    steps of its gain. The table is therefore a cubic least-squares fit through the points,
    given at TABLE_POINTS voltages, which the model's own cubic fit reproduces exactly.
    """
    volts = [cal["vtune"] + offset for offset in TABLE_OFFSETS]
    points = [(cal["coarse"], cal["band"], v) for v in volts]
    guesses = [cal["f_lock_mid"] + cal["kvco"] * (v - cal["v_mid"]) for v in volts]
    freqs = np.array(vco_sweep.frequencies(points, workdir, guesses=guesses, cycles=TABLE_CYCLES, skip=TABLE_SKIP))
    fit = np.polyfit(volts, freqs, 3)
    scatter = np.max(np.abs(freqs / np.polyval(fit, volts) - 1)) * 1e6
    dense = np.linspace(volts[0], volts[-1], TABLE_POINTS)
    table = np.polyval(fit, dense)
    if np.any(np.diff(table) <= 0):
        raise spice.SimulationError("the vco frequency does not rise with the tune voltage: "
                                    + ", ".join(f"{f / 1e6:.4f}" for f in freqs))
    log(f"vco table: {len(volts)} points, largest distance from their cubic {scatter:.0f} ppm")
    return dense, table


def divider_pulse(freq):
    """Rise and width of the divider's output in the timing run, after the flops have cleared."""
    return 3.4 / freq, 4.0 / freq


def vco_output(vdd, period):
    """The vco's last two stages, from a bench source with 150 ps edges, driving drv."""
    return f"""vsrc src 0 pulse(0 {vdd} {period / 2:.6e} {EDGE:.3e} {EDGE:.3e} {period / 2 - EDGE:.6e} {period:.6e})
xvo1_p ob src vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvo1_n ob src 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xvo2_p drv ob vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xvo2_n drv ob 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
"""


def clock_load_deck(corner, freq, step, word=mash.P_RESET):
    """lobuf and mmd on the vco's output through a 0 V source, loaded and programmed as in the loop."""
    vdd = corner["vdd"]
    period = 1.0 / freq
    program = "\n".join(f"vp{bit} p{bit} 0 {vdd if word >> bit & 1 else 0}" for bit in range(4))
    return f"""* clock load of lobuf and mmd at {corner['name']}
.include {corner['header']}
.include {corner['netlist']}
.options method=trap

vdd vdd 0 {vdd}
{vco_output(vdd, period)}
vload drv clk 0
xlobuf vdd 0 clk lo lo_dig lobuf
xmmd vdd 0 clk p0 p1 p2 p3 div mmd
{program}
clo lo 0 200f
cw_lo_dig lo_dig 0 3f
cw_div div 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
tran {step / 10:.3e} {CLOCK_LOAD_PERIODS * period:.6e} 0 {step:.3e}
wrdata clock_load.dat v(drv) i(vload)
.endc
.end
"""


def clock_load(corner, workdir, freq, step=TIMING_STEP):
    """The capacitance that lobuf and mmd put on the vco's clock, from their transistors at this corner.

    Their input current is integrated from a quarter period before to a quarter period after each
    settled edge of the clock, and the charge of the rises and the falls, each over the supply,
    is averaged. Gate, overlap and Miller charge are all included this way.
    """
    workdir = Path(workdir)
    spice.run(clock_load_deck(corner, freq, step), "clock_load", workdir)
    data = spice.read_wrdata(workdir / "clock_load.dat")
    t, current, vdd = data["time"], data["i(vload)"], corner["vdd"]
    period = 1.0 / freq
    charges = []
    for sense, sign in (("rise", 1.0), ("fall", -1.0)):
        edges = measure.crossings(t, data["v(drv)"], vdd / 2, sense)
        edges = edges[(edges > 2 * period) & (edges < t[-1] - period / 4)]
        if len(edges) < 2:
            raise measure.MeasureError(f"too few settled clock {sense} edges in the clock-load run")
        for edge in edges:
            keep = (t >= edge - period / 4) & (t <= edge + period / 4)
            charges.append(sign * float(np.trapezoid(current[keep], t[keep])))
    capacitance = float(np.mean(charges)) / vdd
    if not 1e-15 < capacitance < 200e-15:
        raise measure.MeasureError(f"clock load of {capacitance * 1e15:.1f} fF is not a plausible gate load")
    return capacitance


def timing_deck(corner, freq, step, load):
    """pfd, cp and qdac with their bias, clocked as in the loop, for the retimer and window delays.

    lobuf and mmd are replaced by the capacitance that they put on the clock, so that nothing else
    switches at the vco's rate.
    """
    vdd = corner["vdd"]
    period = 1.0 / freq
    div_rise, div_high = divider_pulse(freq)
    stop = div_rise + div_high + 1.2 * period
    return f"""* retimer and window timing at {corner['name']}
.include {corner['header']}
{spice.block_includes(corner, ("pfdcp",))}.options method=trap

vsup vdd 0 {vdd}
xbias vdd 0 vdd ib ib_vco ib_tune bias
xlv ib_vco ib_vco vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 m=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xlt ib_tune ib_tune vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 m=5 as=1.16 ad=1.16 ps=8.58 pd=8.58

* vco output stage on the loop's clock wire, with lobuf and mmd as their capacitance
{vco_output(vdd, period)}vclk drv clk 0
cw_clk clk 0 15f
cload clk 0 {load:.4e}

* divider output stage, with out delayed from a clock edge
vdivsrc divsrc 0 pwl(0 {vdd} {div_rise:.6e} {vdd} {div_rise + EDGE:.6e} 0 {div_rise + div_high:.6e} 0 {div_rise + div_high + EDGE:.6e} {vdd})
xdiv_p div divsrc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdiv_n div divsrc 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_div div 0 5f

* pump code 32, dac word 0, reference low
vi5 i5 0 {vdd}
vi0 i0 0 0
vq q0 0 0
vref ref 0 0
xdut vdd 0 vdd ref div clk i0 i0 i0 i0 i0 i5 q0 q0 q0 q0 q0 q0 ib out fb pfdcp
vout out 0 0.85
xfbp fb_ck fb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
xfbn fb_ck fb 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
cw_fb fb 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
tran {step / 10:.3e} {stop:.6e} 0 {step:.3e}
wrdata timing.dat v(clk) v({spice.pfdcp_node(corner, "xpfd.fbb")}) v({spice.pfdcp_node(corner, "xpfd.fbd")}) v(fb) v(xdut.win)
.endc
.end
"""


def clock_timing(corner, workdir, freq, step=TIMING_STEP):
    """Delays from the clock's rising edge to fbb, fbd, fb and win, and their edge times, on transistors.

    A delay is taken at vdd/2 and an edge from 20 to 80% of the swing, for the bridges that
    stand in for these nodes in the settling deck.
    """
    workdir = Path(workdir)
    load = clock_load(corner, workdir, freq, step)
    spice.run(timing_deck(corner, freq, step, load), "timing", workdir)
    data = spice.read_wrdata(workdir / "timing.dat")
    t = data["time"]
    vdd = corner["vdd"]
    clk = measure.crossings(t, data["v(clk)"], vdd / 2, "rise")
    start = divider_pulse(freq)[0]

    def after(node, sense):
        edges = measure.crossings(t, data[node], vdd / 2, sense)
        edges = edges[edges > start]
        if len(edges) == 0:
            raise measure.MeasureError(f"{node} has no {sense} edge after the divider's output rises")
        edge = edges[0]
        before = clk[clk < edge]
        if len(before) == 0:
            raise measure.MeasureError(f"{node} moves before the first clock edge")
        low = measure.crossings(t, data[node], 0.2 * vdd, sense)
        high = measure.crossings(t, data[node], 0.8 * vdd, sense)
        first, last = (low, high) if sense == "rise" else (high, low)
        begin = first[first < edge][-1]
        end = last[last > edge][0]
        return edge - before[-1], end - begin

    result = {}
    for name, node, rise, fall in [("fbb", f"v({spice.pfdcp_node(corner, 'xpfd.fbb')})", "fall", "rise"),
                                   ("fbd", f"v({spice.pfdcp_node(corner, 'xpfd.fbd')})", "rise", "fall"),
                                   ("fb", "v(fb)", "rise", "fall"),
                                   ("win", "v(xdut.win)", "rise", "fall")]:
        # the retimed pulse opens with the first edge and closes with the second
        result[name + "_open"], result[name + "_open_edge"] = after(node, rise)
        result[name + "_close"], result[name + "_close_edge"] = after(node, fall)
    period = 1.0 / freq
    for key, value in result.items():
        if not 0 < value < period:
            raise measure.MeasureError(f"timing {key} of {value * 1e9:.3f} ns is outside one clock period")
    result["clock_load"] = load
    return result


def build(workdir, div_delay):
    """The modulator with the stand-ins for divider, retimer and window, for ngspice's Icarus bridge."""
    workdir = Path(workdir)
    delay_ps = int(round(div_delay * 1e12))
    result = subprocess.run(["sh", "benches/cosim/build.sh", str(workdir), str(cosim.CANCEL_DELAY), "icarus",
                             "settling", str(delay_ps)], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise spice.SimulationError("settling image build failed: " + result.stderr.strip()[-500:])
    image = Path(result.stdout.split()[-1])
    if not image.exists():
        raise spice.SimulationError(f"settling image {image} was not written")
    return image


def bridge(name, source, node, delay_open, delay_close, edge_open, edge_close, vdd, invert=False):
    """A digital delay and a dac bridge that reproduce a transistor node's edge times.

    The bridge ramps linearly over the whole swing, so its ramp is the 20-80% edge over 0.6,
    and the digital delay places the ramp's midpoint at the measured delay.
    """
    ramp_open, ramp_close = edge_open / 0.6, edge_close / 0.6
    delay_open -= ramp_open / 2
    delay_close -= ramp_close / 2
    if min(delay_open, delay_close) <= 0:
        raise spice.SimulationError(f"{name}: the measured edge is longer than twice its delay")
    kind = "d_inverter" if invert else "d_buffer"
    # an inverter's output falls when the retimed signal opens
    rise_delay, fall_delay = (delay_close, delay_open) if invert else (delay_open, delay_close)
    t_rise, t_fall = (ramp_close, ramp_open) if invert else (ramp_open, ramp_close)
    return [
        f"a{name}_delay {source} {name}_late {name}_delay",
        f".model {name}_delay {kind}(rise_delay={rise_delay:.4e} fall_delay={fall_delay:.4e})",
        f"a{name}_bridge [{name}_late] [{node}] {name}_bridge",
        f".model {name}_bridge dac_bridge(out_low=0 out_high={vdd} t_rise={t_rise:.4e} t_fall={t_fall:.4e})",
    ]


def vco_model(control, out, volts, freqs):
    """The vco stand-in: a digital oscillator whose frequency follows control through the table."""
    table_volts = " ".join(f"{v:.6f}" for v in volts)
    table_freqs = " ".join(f"{f:.10e}" for f in freqs)
    return [
        f"avco {control} {out} vco",
        f".model vco d_osc(cntl_array=[{table_volts}] freq_array=[{table_freqs}] duty_cycle=0.5 init_phase=0",
        f"+ rise_delay={OSC_DELAY:.0e} fall_delay={OSC_DELAY:.0e})",
    ]


def plan(table, timing, phase_step, fsk_cycle=None):
    """Start voltage, and the times of the first feedback edge, the first reference edge and the FSK step."""
    # the stand-in starts at the channel's frequency, from the tune voltage that its own table gives
    volts, freqs = table
    f0 = RATIO * REF_HZ
    if not freqs[0] < f0 < freqs[-1]:
        raise measure.MeasureError(f"the vco table {freqs[0] / 1e6:.3f} to {freqs[-1] / 1e6:.3f} MHz "
                                   f"misses the channel's {f0 / 1e6:.3f} MHz")
    vtune = float(np.interp(f0, freqs, volts))
    first = math.ceil(RELEASE * f0 - 0.5)
    # the divider's first period after reset holds 16 + 11 clock periods, and the retimer adds one
    fb_clock = (first + 16 + mash.P_RESET + 0.5) / f0 + OSC_DELAY
    fb_edge = fb_clock + timing["fbd_open"]
    ref_edge = fb_edge - phase_step
    fsk = None
    if fsk_cycle is not None:
        fsk = ref_edge + (fsk_cycle - 0.5) / REF_HZ
    return {"f0": f0, "vtune": vtune, "fb_edge": fb_edge, "ref_edge": ref_edge, "fsk": fsk}


def settling_deck(corner, cal, table, timing, image, times, stop, max_step):
    vdd = corner["vdd"]
    volts, freqs = table
    ic = times["vtune"]
    ref_high = 0.5 / REF_HZ - EDGE
    lines = [
        "* needlo settling run",
        f".include {corner['header']}",
        *spice.block_includes(corner, ("pfd", "cp", "qdac")).splitlines(),
        f".include {STDCELLS}",
        ".options method=trap klu",
        "",
        f"vdd vdd 0 {vdd}",
        f"vddl vddl 0 {vdd}",
        "",
        "* bias, with a diode for the vco's reference current",
        "xbias vdd 0 vdd ib_cp ib_vco ib_tune bias",
        "xvco_ib ib_vco ib_vco vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1",
        "",
        "* detector, pump and dac on transistors, the schematic's: the drawn block is extracted flat with its retimer",
        "xdet vdd 0 ref fbb fbd up upb dn dnb pfd_detector",
        "xcp vdd 0 vdd up upb dn dnb i0 i1 i2 i3 i4 i5 ib_cp pump cp",
        "xqdac vdd 0 vdd win q0 q1 q2 q3 q4 q5 i0 i1 i2 i3 i4 i5 ib_cp pump qdac",
        "cw_up up 0 3f",
        "cw_upb upb 0 3f",
        "cw_dn dn 0 3f",
        "cw_dnb dnb 0 3f",
        "cw_win win 0 5f",
        "cw_ib ib_cp 0 3f",
        "cw_out pump 0 3f",
        "",
        "* filter and tune control; the vco's gate stays on vtune",
        "xlf 0 pump fout lf",
        "xtune vdd 0 ib_tune frc_lo frc_mid frc_hi pchg pump fout vtune tunectl",
        "cvco_gate vtune 0 20f",
        "cw_pump pump 0 4f",
        "cw_fout fout 0 3f",
        "cw_vtune vtune 0 3f",
        "cw_ib_cp ib_cp 0 3f",
        "cw_ib_vco ib_vco 0 3f",
        "cw_ib_tune ib_tune 0 3f",
        "",
        "* reference from the crystal oscillator's buffer",
        f"vref ref_src 0 pulse(0 {vdd} {times['ref_edge'] - EDGE / 2:.6e} {EDGE} {EDGE} {ref_high:.6e} {1 / REF_HZ:.6e})",
        "xbref ref_src 0 0 vddl vddl ref sky130_fd_sc_hd__buf_2",
        "",
        "* codes from the register block, static, through a buf_1's output resistance",
    ]
    code = cal["icp_code"]
    for bit in range(6):
        lines += [f"vi{bit} i{bit}_src 0 {vdd if code >> bit & 1 else 0}", f"ri{bit} i{bit}_src i{bit} 2k"]
    for name in ("frc_lo", "frc_mid", "frc_hi", "pchg"):
        lines += [f"v{name} {name}_src 0 0", f"r{name} {name}_src {name} 2k"]

    lines += [
        "",
        "* vco and lobuf stand-ins, fitted to the vco bench at this corner",
        *vco_model("vtune", "clk", volts, freqs),
        "alo clk lo lobuf",
        ".model lobuf d_fdiv(div_factor=2 high_cycles=1 i_count=0 rise_delay=1e-12 fall_delay=1e-12)",
        "",
        "* modulator with the divider, retimer and window stand-ins",
        f"vrst rst_src 0 pwl(0 0 {RELEASE:.4e} 0 {RELEASE + 1e-12:.4e} {vdd})",
    ]
    if times["fsk"] is None:
        lines.append("vfsk fsk_src 0 0")
    else:
        lines.append(f"vfsk fsk_src 0 pwl(0 0 {times['fsk']:.6e} 0 {times['fsk'] + 1e-12:.6e} {vdd})")
    lines += [
        "ain [rst_src fsk_src] [rst fsk] sense",
        ".model sense adc_bridge(in_low={0} in_high={0} rise_delay=1e-12 fall_delay=1e-12)".format(vdd / 2),
        "aon on high",
        ".model high d_pullup",
        "alogic [rst on on fsk clk] [q5_d q4_d q3_d q2_d q1_d q0_d win_d fb_d] logic",
        f'.model logic d_cosim simulation="ivlng" sim_args=["{image}"] delay={COSIM_DELAY:.1e}',
        "",
        "* retimed feedback and window at the transistor pfd's edge times",
    ]
    for name, source, invert in [("fbb", "fb_d", True), ("fbd", "fb_d", False), ("win", "win_d", False)]:
        lines += bridge(name, source, name, timing[name + "_open"] - COSIM_DELAY, timing[name + "_close"] - COSIM_DELAY,
                        timing[name + "_open_edge"], timing[name + "_close_edge"], vdd, invert)

    # the logic's flops take fb from the pfd, and each word bit leaves through a buf_2
    word_delay = timing["fb_open"] + FLOP_DELAY - COSIM_DELAY
    lines += [
        "",
        "* dac word from the logic's flops",
        *[f"aword{bit} q{bit}_d q{bit}_late word" for bit in range(6)],
        f".model word d_buffer(rise_delay={word_delay:.4e} fall_delay={word_delay:.4e})",
        "aword_bridge [q5_late q4_late q3_late q2_late q1_late q0_late] [q5_l q4_l q3_l q2_l q1_l q0_l] word_bridge",
        f".model word_bridge dac_bridge(out_low=0 out_high={vdd} t_rise=150p t_fall=150p)",
    ]
    for bit in range(6):
        lines.append(f"xbq{bit} q{bit}_l 0 0 vddl vddl q{bit} sky130_fd_sc_hd__buf_2")

    lines += [
        "",
        "* filter at the predicted lock voltage, detector flops cleared",
        f".ic v(pump)={ic:.4f} v(fout)={ic:.4f} v(vtune)={ic:.4f} v(xlf.{cal['lf_inner']})={ic:.4f}",
        ".ic v(xdet.uq)=0 v(xdet.dq)=0",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
        "save v(ref) v(fbd) v(vtune) v(pump) v(up) v(dn) v(win)",
        f"tran {max_step / 10:.3e} {stop:.6e} 0 {max_step:.3e}",
        "wrdata settling.dat v(ref) v(fbd) v(vtune) v(pump) v(up) v(dn) v(win)",
        "eprvcd clk lo fb_d win_d q5_d q4_d q3_d q2_d q1_d q0_d > settling.vcd",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


REVERSAL = re.compile(r"Error: time reversal \(([-+0-9.e]+)->([-+0-9.e]+)\) in Icarus Shim VPI!")


def run_deck(deck, name, workdir, timeout=3 * 3600):
    """Run a settling deck in ngspice; returns the log and the d_cosim time reversals that it reported.

    d_cosim reports a time reversal when ngspice takes the analog time back behind one of its
    outputs, after Icarus has run up to it. Such lines are counted, not failed, because the run's
    event dump is checked edge by edge afterwards. Every other error fails.
    """
    text = spice.run(deck, name, workdir, timeout, tolerated=REVERSAL)
    return text, [float(a) - float(b) for a, b in REVERSAL.findall(text)]


def modulator(cycles, fsk_cycle=None):
    """The modulator's words, dac words and the error that each feedback edge carries, from the bit-exact model."""
    frac = np.full(cycles, FRAC)
    if fsk_cycle is not None:
        frac[fsk_cycle:] += DEVIATION
    words, dac, carried = mash.loop_words(frac, cosim.CANCEL_DELAY)
    return words, dac, carried, frac


def simulate(corner, workdir, cal, table, timing, image, phase_step, fsk_cycle, length, max_step):
    """One settling deck from the predicted lock voltage; returns its edges, traces and checks."""
    workdir = Path(workdir)
    times = plan(table, timing, phase_step, fsk_cycle)
    stop = times["ref_edge"] + length
    started = spice.cpu_seconds()
    _, reversals = run_deck(settling_deck(corner, cal, table, timing, image, times, stop, max_step),
                            "settling", workdir)
    cpu = spice.cpu_seconds() - started
    data = spice.read_wrdata(workdir / "settling.dat")
    events = settling_measure.read_vcd(workdir / "settling.vcd")
    for name in ("clk", "lo", "fb_d", "win_d", *(f"q{bit}_d" for bit in range(6))):
        if name not in events:
            raise measure.MeasureError(f"{name} is missing from the event dump")

    # the digital side, edge by edge, against the bit-exact model
    t, half = data["time"], corner["vdd"] / 2
    clk = events["clk"]["rise"]
    fb = events["fb_d"]["rise"]
    if len(fb) < 10:
        raise measure.MeasureError(f"only {len(fb)} feedback edges in the settling run")
    if fsk_cycle is not None and not fb[fsk_cycle - 1] < times["fsk"] < fb[fsk_cycle]:
        raise measure.MeasureError("the FSK step does not fall between the planned feedback edges")
    words, dac, carried, frac = modulator(len(fb) + 1, fsk_cycle)
    miscounts = settling_measure.count_check(fb, clk, words)
    windows = settling_measure.window_errors(fb, clk, events["win_d"]["rise"], events["win_d"]["fall"])
    seen = settling_measure.words_after(events, [f"q{bit}_d" for bit in range(5, -1, -1)], fb, 1e-9)
    wrong_words = int(np.count_nonzero(seen != dac[:len(fb)]))
    lo = events["lo"]["rise"]
    if abs(len(lo) - len(clk) / 2) > 1:
        raise measure.MeasureError(f"{len(lo)} LO edges for {len(clk)} clock edges")
    if max(reversals, default=0.0) > 0.5 / times["f0"]:
        raise spice.SimulationError(f"d_cosim fell back {max(reversals) * 1e9:.2f} ns, more than half a vco period")
    if miscounts or windows or wrong_words:
        raise spice.SimulationError(f"the event-driven loop went wrong: {miscounts} divider periods, {windows} "
                                    f"windows and {wrong_words} dac words differ from the model's, with "
                                    f"{len(reversals)} d_cosim time reversals")

    # detector phase at each reference edge, with the modulator's displacement removed
    # a reference edge in the run's last 100 ns may not meet its feedback edge before the stop
    ref = measure.window(measure.crossings(t, data["v(ref)"], half, "rise"), start=times["ref_edge"] - 5e-9,
                         stop=t[-1] - 100e-9)
    fbd = measure.crossings(t, data["v(fbd)"], half, "rise")
    settling_measure.detector_follows(fbd, fb, timing["fbd_open"] - COSIM_DELAY, float(t[-1]))
    ref_edges, fb_edges, raw, corrected = settling_measure.detector_phase(ref, fbd, clk, carried)
    vtune = np.interp(ref_edges, t, data["v(vtune)"])
    log(f"settling deck {workdir.name}: {cpu:.0f} CPU s, {len(t)} points, {len(fb)} feedback edges, "
        f"{len(reversals)} d_cosim time reversals (largest {max(reversals, default=0) * 1e9:.2f} ns)")
    return {
        "times": times, "stop": stop, "cpu": cpu, "points": len(t), "reversals": reversals,
        "lo": lo, "ref": ref_edges, "fb": fb_edges, "raw": raw, "phase": corrected, "vtune": vtune,
        "words": words[:len(fb)], "frac": frac[:len(fb)],
        "t": t[::max(1, len(t) // 20000)], "vtune_trace": data["v(vtune)"][::max(1, len(t) // 20000)],
    }


def fit(corner, workdir, cal, timing_step=TIMING_STEP):
    """The stand-ins' parameters at this corner: vco table, divider, retimer and window timing, and the image."""
    workdir = Path(workdir)
    started = spice.cpu_seconds()
    table = vco_table(corner, workdir / "vco", cal)
    f_vco = RATIO * REF_HZ
    timing = clock_timing(corner, workdir / "timing", f_vco, timing_step)
    timing["div"] = calibrate.mmd_delay(corner, workdir / "mmd", freq=f_vco)
    if not 0 < timing["div"] < 0.5 / f_vco:
        raise measure.MeasureError(f"divider delay of {timing['div'] * 1e9:.2f} ns is outside half a clock period")
    image = build(workdir / "cosim", timing["div"])
    log(f"settling fit: vco {len(table[0])} points, divider {timing['div'] * 1e9:.3f} ns, "
        f"clock load {timing['clock_load'] * 1e15:.1f} fF, retimer {timing['fbd_open'] * 1e9:.3f} ns, window {timing['win_open'] * 1e9:.3f} ns, "
        f"{spice.cpu_seconds() - started:.0f} CPU s")
    return {"table": table, "timing": timing, "image": image}


def settle(corner, workdir, cal, fitted, max_step=MAX_STEP, window=WINDOW):
    """The phase-step and FSK-step decks with fitted stand-ins; figures, and the traces in an .npz file."""
    workdir = Path(workdir)
    table, timing, image = fitted["table"], fitted["timing"], fitted["image"]

    # phase step, then the window on its slow tail
    step = simulate(corner, workdir / "phase_step", cal, table, timing, image, PHASE_STEP, None,
                    WINDOW_START + window + 0.5e-6, max_step)
    start = step["times"]["ref_edge"] + WINDOW_START
    freq, offset, stderr = settling_measure.frequency_error(step["lo"], start, start + window, LO_HZ)
    log(f"settling run, phase step: window {WINDOW_START * 1e6:.0f} us + {window * 1e6:.0f} us, "
        f"LO {freq:.3f} Hz, {offset:+.2f} ppm, standard error {stderr:.2f} ppm, {step['cpu']:.0f} CPU s")

    # frequency step of the FSK swing from lock
    fsk = simulate(corner, workdir / "fsk_step", cal, table, timing, image, 0.0, FSK_LEAD_CYCLES,
                   (FSK_LEAD_CYCLES + 1) / REF_HZ + FSK_AFTER, max_step)
    log(f"settling run, FSK step: {fsk['cpu']:.0f} CPU s")

    # per run: reference edges, detector feedback edges, raw and corrected phase (s), vtune at
    # each reference edge, divider words and fraction per cycle, and a thinned vtune trace
    traces = workdir / "settling_traces.npz"
    arrays = {"vco_volts": table[0], "vco_hz": table[1], "max_step": max_step,
              "vtune_start": step["times"]["vtune"], **{f"timing_{key}": value for key, value in timing.items()},
              **{key: cal[key] for key in ("icp_code", "coarse", "band", "kvco")}}
    for name, result in (("phase_step", step), ("fsk_step", fsk)):
        arrays.update({f"{name}_{key}": np.asarray(result[key]) for key in
                       ("ref", "fb", "raw", "phase", "vtune", "words", "frac", "t", "vtune_trace")})
        arrays[f"{name}_first_ref"] = result["times"]["ref_edge"]
    arrays["fsk_step_cycle"] = FSK_LEAD_CYCLES
    arrays["fsk_step_time"] = fsk["times"]["fsk"]
    np.savez(traces, **arrays)

    return {
        "freq_error_ppm": abs(offset),
        "freq_offset_ppm": offset,
        "freq_stderr_ppm": stderr,
        "window_start_us": WINDOW_START * 1e6,
        "window_us": window * 1e6,
        "vtune_start_v": step["times"]["vtune"],
        "phase_start_ns": float(step["phase"][0]) * 1e9,
        "phase_end_ns": float(np.mean(step["phase"][-8:])) * 1e9,
        "vtune_end_v": float(np.mean(step["vtune"][-8:])),
        "phase_step_cpu_s": step["cpu"],
        "fsk_step_cpu_s": fsk["cpu"],
        "traces_path": str(traces),
    }


def run(corner, workdir, cal):
    """The settling run at one corner, with cal from calibrate.calibrate() at this corner.

    Returns freq_error_ppm, freq_offset_ppm and freq_stderr_ppm of the LO over the window after
    the phase step, window_start_us, window_us, settling_cpu_s, and traces_path, an .npz file with
    the detector phase of the phase-step and FSK-step runs. Raises SimulationError or MeasureError
    when a run or a measurement fails, and MeasureError when the standard error is not below 7 ppm.
    """
    workdir = Path(workdir)
    started = spice.cpu_seconds()
    figures = settle(corner, workdir, cal, fit(corner, workdir, cal))
    figures["settling_cpu_s"] = spice.cpu_seconds() - started
    log(f"settling run: {figures['settling_cpu_s']:.0f} CPU s in all")
    if figures["freq_stderr_ppm"] >= LIMIT_STDERR_PPM:
        raise measure.MeasureError(f"the frequency's standard error of {figures['freq_stderr_ppm']:.2f} ppm "
                                   f"is not below {LIMIT_STDERR_PPM} ppm")
    return figures
