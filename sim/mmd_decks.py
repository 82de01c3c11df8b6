"""The multi-modulus divider's deck, clocked, programmed and loaded as in the loop, which the mmd testbench and
the loop's calibration both run."""

import os
from pathlib import Path

from sim import measure, spice

KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

EDGE = 150e-12
RAMP = 20e-9

# the loop deck's largest step
STEP = 0.37e-9

# a source resistance behind the vco's output stage slows the clock edge to about 0.2 ns at
# every corner, longer than the vco bench's own edges
SOURCE_OHMS = 3000

BASIC = ["v(clk)", "v(out)", "v(fb)", "v(win)", "i(vdut)", "i(vpfd)"]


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
