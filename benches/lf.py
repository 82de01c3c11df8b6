"""Testbench of the loop filter in place, loaded by the tune control in lock and the vco's tune gate."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sim import spice  # noqa: E402
from sim.measure import MeasureError  # noqa: E402

OUT_V = 0.85
POINTS = {"10khz": 10e3, "90khz": 90e3, "1mhz": 1e6}


def deck(c):
    vdd = c["vdd"]
    return f"""* loop filter in place at {c['name']}
.include {c['header']}
.include {c['netlist']}
vsup vdd 0 {vdd}
vlow low 0 0
vhigh high 0 {vdd}

* bias, with the pump's input diode on its own output
xbias vdd 0 vdd ib ib_vco ib_tune bias
xib ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 m=5 as=1.16 ad=1.16 ps=8.58 pd=8.58

* filter, tune control in lock and the vco on the tune node
xlf 0 pump fout lf
xtune vdd 0 ib_tune low low low low pump fout vtune tunectl
xvco vdd 0 vdd vtune ib_vco low high low low low low high clk vco

* loads: pump and qdac junctions, top-level wire
cpump pump 0 26f
cw_pump pump 0 4f
cw_fout fout 0 3f
cw_vtune vtune 0 3f

* the pump node is held at its lock voltage through a choke, so the dc point is defined
vhold hold 0 {OUT_V}
lhold hold pump 1e9
iac 0 pump dc 0 ac 1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
ac dec 40 1e3 1e7
let z_re = real(v(pump))
let z_im = imag(v(pump))
wrdata filter_z.txt z_re z_im
.endc
.end
"""


def impedance_at(freq, z_re, z_im, at):
    """Magnitude and phase (degrees) of an impedance at one frequency, interpolated on a log scale."""
    freq, z_re, z_im = (np.asarray(values, dtype=float) for values in (freq, z_re, z_im))
    if not freq.shape == z_re.shape == z_im.shape or freq.ndim != 1 or len(freq) < 2:
        raise MeasureError("an impedance needs two or more paired points")
    z = z_re + 1j * z_im
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(z))) or np.any(np.diff(freq) <= 0):
        raise MeasureError("the frequencies do not increase, or a point is not finite")
    if not freq[0] <= at <= freq[-1]:
        raise MeasureError(f"{at:g} Hz lies outside the sweep")
    x = np.log(freq)
    magnitude = np.exp(np.interp(np.log(at), x, np.log(np.abs(z))))
    phase = np.interp(np.log(at), x, np.unwrap(np.angle(z)))
    return float(magnitude), float(np.degrees(phase))


def main():
    c = spice.corner()
    spice.run(deck(c), "filter", c["dir"])
    data = spice.read_wrdata(c["dir"] / "filter_z.txt")
    for name, at in POINTS.items():
        magnitude, phase = impedance_at(data["frequency"], data["z_re"], data["z_im"], at)
        spice.figure(f"z_{name}_kohm", magnitude / 1e3)
        spice.figure(f"z_{name}_deg", phase)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasureError) as error:
        print(f"lf bench failed: {error}", file=sys.stderr)
        sys.exit(1)
