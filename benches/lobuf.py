"""Testbench for the divide-by-two and LO buffer."""

import os
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sim import measure, spice  # noqa: E402
from sim.divider_measure import edge_times, race_margins  # noqa: E402

KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# clock plan: a run at the top of the VCO range, then a stretch at the margin frequency
F_MEASURE = 54.6e6
F_MARGIN = 60.0e6
SETTLE_CYCLES = 8
MEASURE_CYCLES = 16
MARGIN_CYCLES = 12
EDGE = 150e-12
RAMP = 20e-9

# the bench's largest step, and the check at a quarter of it
MAX_STEP = 300e-12
STEPS = (MAX_STEP, MAX_STEP / 4)
AGREEMENT = 0.02

# a source resistance behind the vco's output stage slows the clock edge to about 0.2 ns at
# every corner, longer than the vco bench's own edges
SOURCE_OHMS = 3000


def clock_pwl(vdd):
    """Clock source points: 50% pulses with EDGE transitions, first at F_MEASURE then at F_MARGIN."""
    points = [(0.0, 0.0)]
    start = 2e-9
    segments = [(F_MEASURE, SETTLE_CYCLES + MEASURE_CYCLES), (F_MARGIN, MARGIN_CYCLES)]
    bounds = []
    for freq, cycles in segments:
        period = 1.0 / freq
        bounds.append((start, start + cycles * period))
        for k in range(cycles):
            edge = start + k * period
            points += [(edge, 0.0), (edge + EDGE, vdd),
                       (edge + period / 2, vdd), (edge + period / 2 + EDGE, 0.0)]
        start += cycles * period
    return points, bounds, start


def deck(corner, points, stop, step=MAX_STEP):
    vdd = corner["vdd"]
    pwl = " ".join(f"{t:.6e} {v:.4g}" for t, v in points)
    return f"""* lobuf bench
.include {corner['header']}
.include {corner['netlist']}
.include {KIT_CELLS}
.options method=trap

vsup vsup 0 {vdd}
vdut vdd_dut 0 pwl(0 0 {RAMP:.3e} {vdd})

* vco output stage through a source resistance, with the loop's clock wire and the inputs of mmd and pfd
vsrc src 0 pwl({pwl})
xvo1_p ob src vsup vsup sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvo1_n ob src 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xvo2_p drv ob vsup vsup sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xvo2_n drv ob 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
rsrc drv clk {SOURCE_OHMS}
cw_clk clk 0 15f
xmi_p mmdx clk vsup vsup sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmi_n mmdx clk 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpi_p pfdx clk vsup vsup sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpi_n pfdx clk 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xdut vdd_dut 0 clk lo lo_dig lobuf

* mixer and counter loads
cmix lo 0 200f
xcount lo_dig 0 0 0 vsup vsup q sky130_fd_sc_hd__dfxtp_1
cw_dig lo_dig 0 5f

.control
set num_threads=1
tran 10p {stop:.6e} 0 {step:.3e}
set wr_singlescale
set wr_vecnames
wrdata lobuf.dat v(clk) v(lo) v(lo_dig) i(vdut) v(xdut.mp) v(xdut.mn) v(xdut.sn) v(xdut.sp) v(xdut.m) v(xdut.s2)
.endc
.end
"""


def measure_run(corner, points, bounds, stop, step, name):
    vdd = corner["vdd"]
    spice.run(deck(corner, points, stop, step), "lobuf", corner["dir"] / name)
    data = spice.read_wrdata(corner["dir"] / name / "lobuf.dat")
    t = data["time"]
    lo = data["v(lo)"]
    half = vdd / 2

    # measured stretch at 54.6 MHz, whole lo cycles after the settling cycles
    begin = bounds[0][0] + SETTLE_CYCLES / F_MEASURE
    end = bounds[0][1]
    frequency = measure.frequency(t, lo, half, begin, end)
    if abs(frequency * 2 / F_MEASURE - 1) > 1e-3:
        raise measure.MeasureError(f"lo runs at {frequency / 1e6:.4f} MHz, not half of the clock")
    digital = measure.frequency(t, data["v(lo_dig)"], half, begin, end)
    if abs(digital * 2 / F_MEASURE - 1) > 1e-3:
        raise measure.MeasureError(f"lo_dig runs at {digital / 1e6:.4f} MHz, not half of the clock")

    rises = measure.window(measure.crossings(t, lo, half, "rise"), begin, end)
    rise = edge_times(t, lo, 0.1 * vdd, 0.9 * vdd, "rise", begin, end)
    fall = edge_times(t, lo, 0.1 * vdd, 0.9 * vdd, "fall", begin, end)
    clk = edge_times(t, data["v(clk)"], 0.1 * vdd, 0.9 * vdd, "rise", begin, end)
    settled = t >= begin
    phase = {name: data[f"v(xdut.{name})"][settled] for name in ("mp", "mn", "sn", "sp", "s2", "m")}
    hold = race_margins(t[settled], phase["mp"], phase["mn"], [phase["s2"]], half, 0.2 * vdd, 0.8 * vdd)
    through = race_margins(t[settled], phase["sn"], phase["sp"], [phase["m"]], half, 0.2 * vdd, 0.8 * vdd)

    # margin stretch at 60 MHz
    margin_frequency = measure.frequency(t, lo, half, bounds[1][0] + 4 / F_MARGIN, bounds[1][1])
    if abs(margin_frequency * 2 / F_MARGIN - 1) > 1e-3:
        raise measure.MeasureError(f"lo runs at {margin_frequency / 1e6:.4f} MHz with a 60 MHz clock")

    return {
        "duty_pct": 100 * measure.duty(t, lo, half, rises[0], rises[-1]),
        "power_uw": 1e6 * measure.mean_power(t, -data["i(vdut)"], vdd, rises[0], rises[-1]),
        "lo_edge_ps": 1e12 * measure.worst([np.mean(rise), np.mean(fall)], "max"),
        "clk_edge_ps": 1e12 * float(np.mean(clk)),
        "hold_margin_ps": 1e12 * float(hold.min()),
        "through_margin_ps": 1e12 * float(through.min()),
    }


def main():
    corner = spice.corner()
    points, bounds, stop = clock_pwl(corner["vdd"])
    coarse, fine = (measure_run(corner, points, bounds, stop, step, f"step_{step * 1e12:.0f}ps") for step in STEPS)
    spread = abs(fine["duty_pct"] / coarse["duty_pct"] - 1)
    if spread > AGREEMENT:
        raise measure.MeasureError(f"duty {coarse['duty_pct']:.3f}% at {STEPS[0] * 1e12:.0f} ps and "
                                   f"{fine['duty_pct']:.3f}% at {STEPS[1] * 1e12:.0f} ps differ by more than 2%")

    for key, value in coarse.items():
        spice.figure(key, value)
    spice.figure("duty_quarter_pct", fine["duty_pct"])
    spice.figure("duty_spread_pct", 100 * spread)
    spice.figure("hold_margin_quarter_ps", fine["hold_margin_ps"])
    spice.figure("through_margin_quarter_ps", fine["through_margin_ps"])
    spice.figure("step_ps", 1e12 * STEPS[0])
    spice.figure("quarter_step_ps", 1e12 * STEPS[1])
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.figure("cpu_s", usage.ru_utime + usage.ru_stime)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"lobuf bench: {error}", file=sys.stderr)
        sys.exit(1)
