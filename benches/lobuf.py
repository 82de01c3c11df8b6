"""Testbench for the divide-by-two and LO buffer."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sim import measure, spice  # noqa: E402
from sim.divider_measure import edge_times  # noqa: E402

KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# clock plan: a run at the top of the VCO range, then a stretch at the margin frequency
F_MEASURE = 54.6e6
F_MARGIN = 60.0e6
SETTLE_CYCLES = 8
MEASURE_CYCLES = 16
MARGIN_CYCLES = 12
EDGE = 150e-12
RAMP = 20e-9
MAX_STEP = 300e-12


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


def deck(corner, points, stop):
    vdd = corner["vdd"]
    pwl = " ".join(f"{t:.6e} {v:.4g}" for t, v in points)
    return f"""* lobuf bench
.include {corner['header']}
.include {corner['netlist']}
.include {KIT_CELLS}
.options method=trap

vsup vsup 0 {vdd}
vdut vdd_dut 0 pwl(0 0 {RAMP:.3e} {vdd})

* source and vco level restorer
vsrc src 0 pwl({pwl})
xdrv_p clk src vsup vsup sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrv_n clk src 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cclk clk 0 20f

xdut vdd_dut 0 clk lo lo_dig lobuf

* mixer and counter loads
cmix lo 0 200f
xcount lo_dig 0 0 0 vsup vsup q sky130_fd_sc_hd__dfxtp_1
cw_dig lo_dig 0 5f

.control
set num_threads=1
tran 10p {stop:.6e} 0 {MAX_STEP:.3e}
set wr_singlescale
set wr_vecnames
wrdata lobuf.dat v(clk) v(lo) v(lo_dig) i(vdut)
.endc
.end
"""


def main():
    corner = spice.corner()
    vdd = corner["vdd"]
    points, bounds, stop = clock_pwl(vdd)
    spice.run(deck(corner, points, stop), "lobuf", corner["dir"])
    data = spice.read_wrdata(corner["dir"] / "lobuf.dat")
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
    duty = measure.duty(t, lo, half, rises[0], rises[-1])
    power = measure.mean_power(t, -data["i(vdut)"], vdd, rises[0], rises[-1])
    rise = edge_times(t, lo, 0.1 * vdd, 0.9 * vdd, "rise", begin, end)
    fall = edge_times(t, lo, 0.1 * vdd, 0.9 * vdd, "fall", begin, end)

    # margin stretch at 60 MHz
    margin = measure.frequency(t, lo, half, bounds[1][0] + 4 / F_MARGIN, bounds[1][1])
    if abs(margin * 2 / F_MARGIN - 1) > 1e-3:
        raise measure.MeasureError(f"lo runs at {margin / 1e6:.4f} MHz with a 60 MHz clock")

    spice.figure("duty_pct", 100 * duty)
    spice.figure("power_uw", 1e6 * power)
    spice.figure("lo_edge_ps", 1e12 * measure.worst([np.mean(rise), np.mean(fall)], "max"))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"lobuf bench: {error}", file=sys.stderr)
        sys.exit(1)
