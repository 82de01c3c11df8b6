"""Testbench of the detector, pump and cancellation DAC (pfdcp) with bias and loop filter."""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sim import spice  # noqa: E402
from sim.measure import MeasureError, crossings, mean_power  # noqa: E402
from sim.pfdcp_measure import charge, dac_gain_errors, line, pulse, worst_magnitude  # noqa: E402

ROOT = spice.ROOT
T_CLK = 1 / 54.0e6
# The reference runs at 54/9 = 6 MHz to keep one corner near seven minutes of CPU.
# Every figure but power_uw is taken per edge or per window. Power includes three times the
# reference-rate switching of the real loop, which is small beside the 54 MHz clock and the standing currents.
CYCLE = 9
REF_HIGH = 80e-9
Q_CHANGE = 110e-9
OUT_V = 0.85
LOW_SUPPLY = 1.71
SETTLE = 3
OFFSETS_PS = [-200, -100, 0, 100, 200]
KNOWN_OFFSET_PS = 1000
DAC_CODES = [16, -16, 31, -32]
FB_DELAY = 0.45e-9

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


def header(c):
    return (f"* pfdcp bench at {c['name']}\n"
            f".include {c['header']}\n.include {c['netlist']}\n.include {ROOT / 'analog' / 'pfdcp.spice'}\n"
            + INVERTER)


def code_lines(prefix, value, bits, supply):
    """Kit inverters holding a binary word; each input is tied to the opposite rail."""
    lines = []
    for k in range(bits):
        level = "0" if (value >> k) & 1 else supply
        lines.append(f"x{prefix}{k} {prefix}{k}_in {prefix}{k} vdd 0 bench_inv")
        lines.append(f"r{prefix}{k} {prefix}{k}_in {level} 1")
    return "\n".join(lines)


def dc_deck(c):
    """Pump currents against the output voltage, with up and down held by kit inverters."""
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
{code_lines('i', 32, 6, 'vdd')}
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
dc vout 0.45 1.25 0.05
let iup = i(vout)
wrdata up_sweep.txt iup
alter vupin 0
alter vdnin {LOW_SUPPLY}
dc vout 0.45 1.25 0.05
let idn = -i(vout)
wrdata down_sweep.txt idn
.endc
.end
"""


def fb_edge(m):
    """Nominal time of the m-th retimed feedback edge."""
    return (CYCLE * m + 6) * T_CLK + FB_DELAY


def schedule():
    """Phase offset and dac word of every reference cycle."""
    plan = [(0, 0)] * SETTLE
    plan += [(offset, 0) for offset in OFFSETS_PS]
    plan += [(KNOWN_OFFSET_PS, 0)]
    plan += [(0, code) for code in DAC_CODES]
    plan += [(0, 0)]
    return plan


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:g}" for t, v in points) + ")"


def tran_deck(c):
    """Closed-form stimulus: ref edges placed around the expected fb edge, the dac word changed mid-cycle."""
    vdd = c["vdd"]
    plan = schedule()
    edge = 150e-12

    ref = [(0, vdd)]
    for m, (offset, _) in enumerate(plan):
        rise = fb_edge(m) - offset * 1e-12
        ref += [(rise - edge, vdd), (rise, 0), (rise + REF_HIGH - edge, 0), (rise + REF_HIGH, vdd)]

    div = [(0, vdd)]
    for m in range(len(plan)):
        rise = (CYCLE * m + 5) * T_CLK + 1.5e-9
        div += [(rise - edge, vdd), (rise, 0), (rise + 3 * T_CLK - edge, 0), (rise + 3 * T_CLK, vdd)]

    words = [code for _, code in plan]
    q_sources = []
    for k in range(6):
        points = [(0, vdd)]
        level = vdd
        for m in range(1, len(plan)):
            bit = ((words[m] + 64) >> k) & 1
            new = 0 if bit else vdd
            if new != level:
                when = fb_edge(m - 1) + Q_CHANGE
                points += [(when, level), (when + edge, new)]
                level = new
        q_sources.append(f"vq{k} q{k}_in 0 {pwl(points)}")
        q_sources.append(f"xq{k} q{k}_in q{k} vdd 0 bench_inv")

    stop = fb_edge(len(plan) - 1) + Q_CHANGE
    return header(c) + f"""
vsup vdd 0 {vdd}
vdut vdut 0 {vdd}
{BIAS_LOADS}
vclk clk_in 0 pulse({vdd} 0 0 {edge} {edge} {T_CLK / 2 - edge:.6e} {T_CLK:.6e})
xck clk_in clk vdd 0 bench_inv wn=1 wp=2
vref ref_in 0 {pwl(ref)}
xref ref_in ref vdd 0 bench_inv
vdiv div_in 0 {pwl(div)}
xdiv div_in div vdd 0 bench_inv
{code_lines('i', 32, 6, 'vdd')}
{chr(10).join(q_sources)}
xdut vdut 0 vdd ref div clk i0 i1 i2 i3 i4 i5 q0 q1 q2 q3 q4 q5 ib out fb pfdcp
cfb fb 0 5f
vmeter out pump 0
xlf 0 pump tune lf
.ic v(pump)={OUT_V} v(out)={OUT_V} v(tune)={OUT_V} v(xlf.zero)={OUT_V}
* start every flop of the detector cleared, so the operating point holds no half-open pump pulse
.ic v(xdut.xpfd.xdet.uq)=0 v(xdut.xpfd.xdet.dq)=0 v(xdut.xpfd.fa)=0 v(xdut.xpfd.fbq)=0 v(xdut.xpfd.fcq)=0 v(xdut.xpfd.wq)=0
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1n {stop:.6e} 0 0.37n
wrdata tran.txt i(vmeter) i(vdut) v(ref) v(fb) v(clk) v(xdut.up) v(xdut.dn) v(xdut.win)
.endc
.end
"""


def column(data, *names):
    for name in names:
        if name in data:
            return data[name]
    raise spice.SimulationError(f"none of {names} was written")


def main():
    c = spice.corner()
    work = c["dir"]
    vdd = c["vdd"]

    log = spice.run(dc_deck(c), "pfdcp_dc", work)
    values = dict(re.findall(r"^(icp_up|icp_dn) = (\S+)", log, re.M))
    if set(values) != {"icp_up", "icp_dn"}:
        raise spice.SimulationError("pump currents at 0.85 V were not printed")
    icp = 0.5 * (float(values["icp_up"]) + float(values["icp_dn"]))
    up_sweep = spice.read_wrdata(work / "up_sweep.txt")
    down_sweep = spice.read_wrdata(work / "down_sweep.txt")
    i_up = column(up_sweep, "iup")
    i_down = column(down_sweep, "idn")
    if len(i_up) != len(i_down) or len(i_up) < 10:
        raise spice.SimulationError("the two sweeps differ in length")
    if min(i_up.min(), i_down.min()) <= 0:
        raise spice.SimulationError("a pump half gives no current")
    mismatch = 100 * (i_up - i_down) / (0.5 * (i_up + i_down))

    spice.run(tran_deck(c), "pfdcp_tran", work)
    data = spice.read_wrdata(work / "tran.txt")
    t = data["time"]
    i_out = column(data, "i(vmeter)", "vmeter#branch")
    i_dut = -column(data, "i(vdut)", "vdut#branch")
    level = vdd / 2
    plan = schedule()
    ref_edges = crossings(t, data["v(ref)"], level, "rise")
    fb_edges = crossings(t, data["v(fb)"], level, "rise")
    clk_edges = crossings(t, data["v(clk)"], level, "rise")
    if len(fb_edges) != len(plan) or len(ref_edges) != len(plan):
        raise MeasureError(f"{len(fb_edges)} fb and {len(ref_edges)} ref edges for {len(plan)} cycles")

    charges, offsets = [], []
    for m in range(len(plan)):
        charges.append(charge(t, i_out, fb_edges[m] - 50e-9, fb_edges[m] + 100e-9))
        offsets.append(fb_edges[m] - ref_edges[m])
    charges = np.array(charges)
    offsets = np.array(offsets)

    # detector gain and linearity over the offset sweep
    sweep = range(SETTLE, SETTLE + len(OFFSETS_PS))
    slope, _, residual = line(offsets[sweep], charges[sweep])
    linearity = 100 * abs(residual) / (icp * 200e-12)

    # pulse widths at a known phase offset
    known = SETTLE + len(OFFSETS_PS)
    start = min(ref_edges[known], fb_edges[known]) - 2e-9
    up_start, up_width = pulse(t, data["v(xdut.up)"], level, start, start + 5e-9)
    dn_start, dn_width = pulse(t, data["v(xdut.dn)"], level, start, start + 5e-9)

    # reset delay: how long the later of up and dn stays high, at zero offset
    zero = SETTLE + OFFSETS_PS.index(0)
    start = min(ref_edges[zero], fb_edges[zero]) - 2e-9
    _, up_zero = pulse(t, data["v(xdut.up)"], level, start, start + 5e-9)
    _, dn_zero = pulse(t, data["v(xdut.dn)"], level, start, start + 5e-9)
    reset_delay = min(up_zero, dn_zero)

    # window width and its place after the fb edge
    win_start, win_width = pulse(t, data["v(xdut.win)"], level, fb_edges[zero], fb_edges[zero] + 60e-9)
    before = clk_edges[clk_edges < fb_edges[zero]]
    if len(before) == 0:
        raise MeasureError("no clk edge before the fb edge")
    clk_to_fb = fb_edges[zero] - before[-1]

    # dac charge against Icp Tvco / 16
    baseline = 0.5 * (charges[zero] + charges[-1])
    dac = [charges[known + 1 + k] for k in range(len(DAC_CODES))]
    # a positive word sinks, so the charge into the filter is -q units
    errors = dac_gain_errors(dac, baseline, [-code for code in DAC_CODES], icp * T_CLK / 16)

    power = mean_power(t, i_dut, vdd, fb_edges[SETTLE] - 50e-9, fb_edges[SETTLE + len(OFFSETS_PS)] - 50e-9)

    spice.figure("cp_mismatch_pct", worst_magnitude(mismatch))
    spice.figure("icp_ua", icp * 1e6)
    spice.figure("qdac_gain_error_pct", worst_magnitude(errors))
    spice.figure("reset_delay_ns", reset_delay * 1e9)
    spice.figure("win_ns", win_width * 1e9)
    spice.figure("win_delay_ns", (win_start - fb_edges[zero]) * 1e9)
    spice.figure("pd_gain_pct", 100 * slope / icp)
    spice.figure("pd_linearity_pct", linearity)
    spice.figure("known_offset_ps", offsets[known] * 1e12)
    spice.figure("up_width_ns", up_width * 1e9)
    spice.figure("dn_width_ns", dn_width * 1e9)
    spice.figure("clk_to_fb_ps", clk_to_fb * 1e12)
    spice.figure("power_uw", power * 1e6)
    for code, error in zip(DAC_CODES, errors):
        print(f"qdac gain error at q {code:+d}: {error:.2f} %", file=sys.stderr)
    print("offset ps, charge fC: " + ", ".join(f"{o * 1e12:.0f} {q * 1e15:.2f}" for o, q in zip(offsets[sweep], charges[sweep])),
          file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasureError) as error:
        print(f"pfdcp bench failed: {error}", file=sys.stderr)
        sys.exit(1)
