"""Testbench for the multi-modulus divider."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sim import measure, spice  # noqa: E402
from sim.divider_measure import high_times, lag, ratio  # noqa: E402

KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

F_LOOP = 54.6e6
F_MARGIN = 60.0e6
EDGE = 150e-12
RAMP = 20e-9
POWER_WORD = 11

# the logic's word arrives one retimed clock plus a few ns after out rises
LOGIC_DELAY = 4e-9

# the cells read p between 4 and 11 clock cycles after out rises
SEARCH_CYCLES = 6
SEARCH_STEPS = 6
STEP_FROM, STEP_TO = 7, 8
WORDS = list(range(STEP_FROM, 16)) + list(range(STEP_FROM))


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


def deck(corner, freq, schedule, stop):
    vdd = corner["vdd"]
    period = 1.0 / freq
    bits = "\n".join(
        f"vp{b} ps{b} 0 pwl({bit_pwl(schedule, b, vdd)})\n"
        f"xbuf{b} ps{b} 0 0 vsup vsup p{b} sky130_fd_sc_hd__buf_1\n"
        f"cw_p{b} p{b} 0 5f"
        for b in range(4))
    return f"""* mmd bench
.include {corner['header']}
.include {corner['netlist']}
.include {KIT_CELLS}
.options method=trap

vsup vsup 0 {vdd}
vdut vdd_dut 0 pwl(0 0 {RAMP:.3e} {vdd})

* source and vco level restorer
vsrc src 0 pulse(0 {vdd} {RAMP:.3e} {EDGE:.3e} {EDGE:.3e} {period / 2 - EDGE:.6e} {period:.6e})
xdrv_p clk src vsup vsup sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrv_n clk src 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cclk clk 0 20f

* program word through the logic's output buffers
{bits}

xdut vdd_dut 0 clk p0 p1 p2 p3 out mmd

* data input of the retiming flop (the first stage of sky130_fd_sc_hd__dfxtp_1) and its wire
xload_p dload out vsup vsup sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xload_n dload out 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
cw_out out 0 5f

.control
set num_threads=1
tran 10p {stop:.6e} 0 {period / 50:.4e}
set wr_singlescale
set wr_vecnames
wrdata mmd.dat v(clk) v(out) v(p0) v(p1) v(p2) v(p3) i(vdut)
.endc
.end
"""


def simulate(corner, name, freq, schedule, stop):
    spice.run(deck(corner, freq, schedule, stop), name, corner["dir"] / name)
    data = spice.read_wrdata(corner["dir"] / name / "mmd.dat")
    half = corner["vdd"] / 2
    data["out_rises"] = measure.crossings(data["time"], data["v(out)"], half, "rise")
    data["clk_rises"] = measure.crossings(data["time"], data["v(clk)"], half, "rise")
    return data


def first_rise(corner, freq, word, name):
    """Time of the first out rise after power-up with a fixed word; later periods are regular."""
    period = 1.0 / freq
    data = simulate(corner, name, freq, [(0.0, word)], RAMP + (2 * (16 + word) + 8) * period)
    rises = data["out_rises"][data["out_rises"] > RAMP + period]
    if len(rises) < 2:
        raise measure.MeasureError(f"out does not run at P = {word}")
    return rises[0]


def sweep(corner, freq, name):
    """Every word in turn, each set one clock period plus LOGIC_DELAY after the out rise that opens its period."""
    period = 1.0 / freq
    words = WORDS
    start = first_rise(corner, freq, words[0], name + "_start")
    schedule = [(0.0, words[0])]
    opens = [start]
    for word in words[1:]:
        opens.append(opens[-1] + (16 + schedule[-1][1]) * period)
        schedule.append((opens[-1] + LOGIC_DELAY + period, word))
    stop = opens[-1] + (16 + words[-1] + 2) * period
    data = simulate(corner, name, freq, schedule, stop)

    rises = data["out_rises"][data["out_rises"] > start - period / 2]
    errors = 0
    for index, word in enumerate(words):
        try:
            if index + 1 >= len(rises):
                raise measure.MeasureError("out stopped")
            found = ratio(rises[index + 1] - rises[index], period)
            if found != 16 + word:
                raise measure.MeasureError(f"ratio {found}")
        except measure.MeasureError as error:
            print(f"mmd at {freq / 1e6:g} MHz, P = {word}: {error}", file=sys.stderr)
            errors += 1
    return errors, data, rises, start


def power_and_timing(corner, data, rises):
    """Power over the period of POWER_WORD, and out timing over every period."""
    index = WORDS.index(POWER_WORD)
    power = measure.mean_power(data["time"], -data["i(vdut)"], corner["vdd"], rises[index], rises[index + 1])
    delay = lag(data["clk_rises"], rises)
    width = high_times(data["time"], data["v(out)"], corner["vdd"] / 2, rises[0], rises[-1])
    return power, float(np.mean(delay)), float(np.min(width))


def step_trial(corner, old, new, start, delay):
    """Change the word from old to new delay after the out rise at start; True if that period takes it."""
    period = 1.0 / F_LOOP
    half = corner["vdd"] / 2
    stop = start + (16 + new + 2) * period
    data = simulate(corner, "step", F_LOOP, [(0.0, old), (start + delay, new)], stop)
    edges = data["out_rises"][data["out_rises"] > start - period / 2]
    if len(edges) < 2 or abs(edges[0] - start) > 0.1 * period:
        raise measure.MeasureError("out moved before the word changed")
    changed = []
    for bit in range(4):
        if ((old ^ new) >> bit) & 1:
            sense = "rise" if (new >> bit) & 1 else "fall"
            moved = measure.crossings(data["time"], data[f"v(p{bit})"], half, sense)
            if len(moved) == 0:
                raise measure.MeasureError(f"p{bit} never changed")
            changed.append(moved[-1])
    return ratio(edges[1] - edges[0], period) == 16 + new, max(changed) - edges[0]


def program_window(corner, old, new, start):
    """Latest delay after an out rise, at the p pins, at which a word change still sets that period.

    The sweep has shown that a word set LOGIC_DELAY after the retimed edge is taken,
    so the search starts there; a change SEARCH_CYCLES clock cycles late must miss.
    """
    period = 1.0 / F_LOOP
    low, high, taken = period + LOGIC_DELAY, SEARCH_CYCLES * period, None
    for _ in range(SEARCH_STEPS):
        middle = (low + high) / 2
        new_taken, delay = step_trial(corner, old, new, start, middle)
        if new_taken:
            low, taken = middle, delay
        else:
            high = middle
    if taken is None:
        early, taken = step_trial(corner, old, new, start, low)
        if not early:
            raise measure.MeasureError(f"the step from P = {old} to {new} is missed at the logic's own delay")
    if high == SEARCH_CYCLES * period:
        raise measure.MeasureError(f"the window reaches past {SEARCH_CYCLES} clock cycles")
    return taken, low


def main():
    corner = spice.corner()
    errors_loop, data, rises, start = sweep(corner, F_LOOP, "sweep_loop")
    errors_margin, _, _, _ = sweep(corner, F_MARGIN, "sweep_margin")
    power, delay, width = power_and_timing(corner, data, rises)
    window, source_delay = program_window(corner, STEP_FROM, STEP_TO, start)

    # the opposite step must hold at the same delay
    back_start = first_rise(corner, F_LOOP, STEP_TO, "hold_back")
    back, _ = step_trial(corner, STEP_TO, STEP_FROM, back_start, source_delay)
    if not back:
        raise measure.MeasureError(f"the step from P = {STEP_TO} to {STEP_FROM} misses the window")

    spice.figure("ratio_errors", errors_loop + errors_margin)
    spice.figure("power_uw", 1e6 * power)
    spice.figure("out_delay_ns", 1e9 * delay)
    spice.figure("out_width_ns", 1e9 * width)
    spice.figure("p_window_ns", 1e9 * window)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"mmd bench: {error}", file=sys.stderr)
        sys.exit(1)
