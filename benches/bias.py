#!/usr/bin/env python3
"""Bias: reference currents, own power, start-up from a supply ramp, and the disabled state."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sim import measure, spice  # noqa: E402
from sim.vco_measure import running_mean, settling_time  # noqa: E402

RAMP = 10e-6
EN_OFF = 40e-6
EN_ON = 50e-6
STOP = 70e-6
WINDOW = 5e-6
MAX_STEP = 20e-9
TOLERANCE = 0.02
SMOOTH = 0.2e-6

# output, ammeter and nominal current
OUTPUTS = [("ib_cp", "vcp", 2.0e-6), ("ib_vco", "vvco", 4.0e-6), ("ib_tune", "vtun", 1.0e-6)]


def deck(corner):
    vdd = corner["vdd"]
    return f"""* bias bench
.include {corner['header']}
.include {corner['netlist']}
.options method=trap

* supplies ramp from 0 V; vload feeds the client diodes and the enable driver
vsup vdd 0 pwl(0 0 {RAMP:.3e} {vdd})
vload vddl 0 pwl(0 0 {RAMP:.3e} {vdd})

* enable through a kit inverter, low from EN_OFF to EN_ON
ven enin 0 pulse(0 {vdd} {EN_OFF:.3e} 150p 150p {EN_ON - EN_OFF:.3e} 1)
xenp en enin vddl vddl sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xenn en enin 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

xbias vdd 0 en ib_cp ib_vco ib_tune bias

* client input diodes: pump and dac, vco, tune ladder
vcp lcp ib_cp 0
xcp1 lcp lcp vddl vddl sky130_fd_pr__pfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xcp2 lcp lcp vddl vddl sky130_fd_pr__pfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
vvco lvco ib_vco 0
xvco1 lvco lvco vddl vddl sky130_fd_pr__pfet_01v8_lvt w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
vtun ltun ib_tune 0
xtun1 ltun ltun vddl vddl sky130_fd_pr__pfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {MAX_STEP:.3e} {STOP:.3e} 0 {MAX_STEP:.3e}
wrdata bias.txt i(vsup) i(vcp) i(vvco) i(vtun) v(lcp) v(lvco) v(ltun)
.endc
.end
"""


def mean(t, values, start, stop):
    return measure.mean_power(t, values, 1.0, start=start, stop=stop)


def main():
    corner = spice.corner()
    work = corner["dir"]
    vdd = corner["vdd"]
    spice.run(deck(corner), "bias", work)
    data = spice.read_wrdata(work / "bias.txt")
    t = data["time"]

    # settled currents before the enable goes low, and start-up from the ramp
    startup = 0.0
    restart = 0.0
    for name, meter, nominal in OUTPUTS:
        current = data[f"i({meter})"]
        final = mean(t, current, EN_OFF - WINDOW, EN_OFF)
        if final < 0.5 * nominal:
            raise spice.SimulationError(f"{name} sinks {final * 1e6:.3f} uA: the bias did not start")
        spice.figure(f"{name}_ua", final * 1e6)
        # the window mean hides the trapezoidal ringing of these small currents
        grid, smooth = running_mean(t, current, SMOOTH)
        on = grid < EN_OFF
        startup = max(startup, settling_time(grid[on], smooth[on], final, TOLERANCE))
        again = mean(t, current, STOP - WINDOW, STOP)
        restart = max(restart, settling_time(grid, smooth, again, TOLERANCE, start=EN_ON) - EN_ON)

    power = measure.mean_power(t, -data["i(vsup)"], vdd, start=EN_OFF - WINDOW, stop=EN_OFF)
    spice.figure("power_uw", power * 1e6)
    spice.figure("startup_us", startup * 1e6)
    spice.figure("enable_us", restart * 1e6)

    # disabled: outputs and supply current
    off = sum(abs(mean(t, data[f"i({meter})"], EN_ON - WINDOW, EN_ON)) for _, meter, _ in OUTPUTS)
    spice.figure("off_na", off * 1e9)
    spice.figure("off_supply_na", abs(mean(t, data["i(vsup)"], EN_ON - WINDOW, EN_ON)) * 1e9)

    # client node headroom at the settled currents
    for name, node in (("ib_cp", "lcp"), ("ib_vco", "lvco"), ("ib_tune", "ltun")):
        level = mean(t, data[f"v({node})"], EN_OFF - WINDOW, EN_OFF)
        spice.figure(f"{name}_node_v", level)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as exc:
        print(f"bias bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
