"""Forced voltages, precharge and lock leakage of tunectl with the loop filter and the real bias."""

import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sim import spice  # noqa: E402
from sim.measure import MeasureError  # noqa: E402
from sim.tunectl_measure import largest_magnitude, mean_between, settle_time  # noqa: E402

# sequence, in microseconds
BIAS_WAIT = 10.0
PRECHARGE = 80.0
FORCE = 5.0
LOCK = 10.0
T_PCHG = BIAS_WAIT
T_LOW = T_PCHG + PRECHARGE
T_HIGH = T_LOW + FORCE
T_LOCK = T_HIGH + FORCE
T_END = T_LOCK + LOCK

UNITS_LADDER = 32
UNITS_IB = 5
TOLERANCE = 0.010
LEAK_VOLTS = (0.70, 0.85, 1.00)


def common(c):
    return f"""* tunectl with lf and bias
.include {c['header']}
.include {c['netlist']}

* supplies, tunectl on its own source for its current
vddb vddb 0 pwl(0 0 1u {c['vdd']})
vddt vddt 0 pwl(0 0 1u {c['vdd']})

* bias and its other clients' input diodes
xbias vddb 0 en ib_cp ib_vco ib_tune bias
xcp ib_cp ib_cp vddb vddb sky130_fd_pr__pfet_01v8_lvt w=1 l=4 m=5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdac ib_cp ib_cp vddb vddb sky130_fd_pr__pfet_01v8_lvt w=1 l=4 m=5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xvco ib_vco ib_vco vddb vddb sky130_fd_pr__pfet_01v8_lvt w=1 l=4 m=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
vib ib ib_tune 0

* device under test
xtune vddt 0 ib frc_lo frc_mid frc_hi pchg fin fout vtune tunectl
xlf 0 fin fout lf

* loads: pump and qdac junctions, vco tuning gate, top-level wire
cpump fin 0 26f
xgate vtune 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
cw_fin fin 0 4f
cw_fout fout 0 3f
cw_vtune vtune 0 3f
"""


def driver(name, pulse):
    """A logic input: a source with 150 ps edges through a kit inverter."""
    return (f"v{name} {name}_n 0 {pulse}\n"
            f"x{name}p {name} {name}_n vddb vddb sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58\n"
            f"x{name}n {name} {name}_n 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42\n")


def window(vdd, start, stop):
    """Inverted pulse, so the inverter output is high from start to stop (microseconds)."""
    return f"pwl(0 {vdd} {start}u {vdd} {start + 1.5e-4}u 0 {stop}u 0 {stop + 1.5e-4}u {vdd})"


def sequence_deck(c):
    vdd = c["vdd"]
    deck = common(c)
    deck += "\n* logic\n"
    deck += driver("en", window(vdd, 0.5, 1e3))
    deck += driver("pchg", window(vdd, T_PCHG, T_LOCK))
    deck += driver("frc_mid", window(vdd, T_PCHG, T_LOW))
    deck += driver("frc_lo", window(vdd, T_LOW, T_HIGH))
    deck += driver("frc_hi", window(vdd, T_HIGH, T_LOCK))
    deck += f"""
* kit value of r_force at this corner
vrk rk_top 0 1
xrk1 rk_top rk_mid 0 sky130_fd_pr__res_high_po_0p35 l=30.44
xrk2 rk_mid rk_bot 0 sky130_fd_pr__res_high_po_0p35 l=30.44
vrk_bot rk_bot 0 0

.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(fin) v(fout) v(vtune) v(xlf.zero) i(vddt) i(vib) i(vrk_bot)
tran 5n {T_END}u 0 20n uic
wrdata sequence.dat v(fin) v(fout) v(vtune) v(xlf.zero) i(vddt) i(vib) i(vrk_bot)
.endc
.end
"""
    return deck


def lock_deck(c):
    vdd = c["vdd"]
    deck = common(c)
    deck += "\n* logic, all low in lock\n"
    deck += driver("en", "dc 0")
    for name in ("pchg", "frc_mid", "frc_lo", "frc_hi"):
        deck += driver(name, f"dc {vdd}")
    steps = "\n".join(
        f"alter vfin dc={v}\nalter vfout dc={v}\nop\n"
        f"echo \"leak {v} $&i(vfin) $&i(vfout) $&i(vddt)\"" for v in LEAK_VOLTS)
    deck = deck.replace(f"vddb vddb 0 pwl(0 0 1u {vdd})", f"vddb vddb 0 {vdd}")
    deck = deck.replace(f"vddt vddt 0 pwl(0 0 1u {vdd})", f"vddt vddt 0 {vdd}")
    deck += f"""
* filter held by the bench
vfin fin 0 0.85
vfout fout 0 0.85

.options method=trap abstol=1e-15 gmin=1e-15
.control
set num_threads=1
{steps}
.endc
.end
"""
    return deck


def parse_leak(log):
    rows = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 5 and words[0] == "leak":
            rows[float(words[1])] = [float(x) for x in words[2:]]
    if sorted(rows) != sorted(LEAK_VOLTS):
        raise MeasureError("the lock run printed no leakage for every filter voltage")
    return rows


def main():
    c = spice.corner()
    work = c["dir"]

    # lock: leakage into the filter and supply current
    log = spice.run(lock_deck(c), "lock", work)
    rows = parse_leak(log)
    # source currents flow into their positive node, so the filter loses -i(vfin) - i(vfout)
    leak = largest_magnitude([-(rows[v][0] + rows[v][1]) for v in LEAK_VOLTS])
    power_lock = -rows[0.85][2] * c["vdd"]

    # sequence: precharge with the middle forced, then low, high and lock
    spice.run(sequence_deck(c), "sequence", work)
    w = spice.read_wrdata(work / "sequence.dat")
    t = w["time"]
    us = 1e-6
    vmid = mean_between(t, w["v(vtune)"], (T_LOW - 1) * us, T_LOW * us)
    vlo = mean_between(t, w["v(vtune)"], (T_HIGH - 1) * us, T_HIGH * us)
    vhi = mean_between(t, w["v(vtune)"], (T_LOCK - 1) * us, T_LOCK * us)
    ib = mean_between(t, w["i(vib)"], T_PCHG * us + 20 * us, T_LOCK * us)
    r_force = 1.0 / mean_between(t, w["i(vrk_bot)"], T_PCHG * us, T_LOCK * us)
    expected = UNITS_LADDER * (ib / UNITS_IB) * r_force
    step = vhi - vlo

    settle = [settle_time(t, w[name], vmid, TOLERANCE, T_PCHG * us, T_LOW * us)
              for name in ("v(fin)", "v(fout)")]
    zero = settle_time(t, w["v(xlf.zero)"], vmid, TOLERANCE, T_PCHG * us, T_LOW * us)
    wake = settle_time(t, w["v(vtune)"], vmid, TOLERANCE, T_PCHG * us, T_LOW * us)
    active = -mean_between(t, w["i(vddt)"], (T_LOW - 1) * us, T_LOW * us) * c["vdd"]

    spice.figure("vlo_v", vlo)
    spice.figure("vmid_v", vmid)
    spice.figure("vhi_v", vhi)
    spice.figure("step_v", step)
    spice.figure("step_error_pct", 100 * (step - expected) / expected)
    spice.figure("precharge_us", max(settle) / us)
    spice.figure("precharge_zero_us", zero / us)
    spice.figure("wake_us", wake / us)
    spice.figure("lock_leak_na", leak * 1e9)
    spice.figure("power_lock_nw", power_lock * 1e9)
    spice.figure("power_active_uw", active * 1e6)
    spice.figure("ib_ua", ib * 1e6)
    spice.figure("r_force_kohm", r_force / 1e3)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice cpu {used.ru_utime + used.ru_stime:.1f} s", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasureError, KeyError) as exc:
        print(f"tunectl bench: {exc}", file=sys.stderr)
        sys.exit(1)
