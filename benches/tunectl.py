"""Forced voltages, precharge and lock leakage of tunectl with the loop filter and the real bias."""

import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sim import spice  # noqa: E402
from sim.measure import MeasureError  # noqa: E402
from sim.tunectl_decks import (LEAK_VOLTS, T_HIGH, T_LOCK, T_LOW, T_PCHG, TOLERANCE, UNITS_IB,  # noqa: E402
                               UNITS_LADDER, common, driver, sequence_deck)
from sim.tunectl_measure import largest_magnitude, mean_between, settle_time  # noqa: E402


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
