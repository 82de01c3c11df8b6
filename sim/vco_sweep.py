"""Frequency and power of the vco, fed from the real bias, at chosen coarse range, band and tune voltage."""

from pathlib import Path

import numpy as np

from sim import measure, spice

# band and coarse codes both raise the frequency
CODE_RAISES_FREQUENCY = True

SKIP_CYCLES = 1
COUNT_CYCLES = 2
STEPS_PER_CYCLE = 50
EN_DELAY = 1e-9
EDGE = 150e-12
DEFAULT_GUESS_HZ = 25e6
ROUNDS = 4

# next stages on out: divide-by-two, 2/3 cell and retiming flop clock pins (12 gates of
# 1 um / 0.5 um) and 10 fF of wire
LOAD = """xloadp loadout out vaux vaux sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=12 as=0.29 ad=0.29 ps=2.58 pd=2.58
xloadn loadout out 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=12 as=0.145 ad=0.145 ps=1.58 pd=1.58
cwire out 0 10f"""


def _circuit(corner):
    vdd = corner["vdd"]
    return f"""* vco at chosen codes
.include {corner['header']}
.include {corner['netlist']}
.options method=trap

* supplies: vsup feeds bias and vco, vaux the bench's own parts
vsup vdd 0 {vdd}
vaux vaux 0 {vdd}

* bias, with pfet diodes standing in for its other clients
xbias vdd 0 vdd ib_cp ib_vco ib_tune bias
xcp_load ib_cp ib_cp vaux vaux sky130_fd_pr__pfet_01v8_lvt w=2 l=1 m=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xtune_load ib_tune ib_tune vaux vaux sky130_fd_pr__pfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

* enable through a kit inverter
ven enin 0 pulse({vdd} 0 {EN_DELAY:.3e} {EDGE:.3e} {EDGE:.3e} 1 2)
xenp en enin vaux vaux sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xenn en enin 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

* codes and tune voltage, set per point
vtune vtune 0 0.85
vc0 c0 0 0
vc1 c1 0 0
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 0

xvco vdd 0 en vtune ib_vco c0 c1 b0 b1 b2 b3 b4 out vco
{LOAD}
"""


def _settings(point, vdd):
    coarse, band, vtune = point
    if not (0 <= coarse <= 3 and 0 <= band <= 31):
        raise ValueError(f"no such code: coarse {coarse}, band {band}")
    lines = [f"alter vtune dc = {vtune:.6g}"]
    for bit in range(2):
        lines.append(f"alter vc{bit} dc = {vdd if coarse >> bit & 1 else 0}")
    for bit in range(5):
        lines.append(f"alter vb{bit} dc = {vdd if band >> bit & 1 else 0}")
    return lines


def _plan(guess_hz, cycles, skip=SKIP_CYCLES):
    """Stop time and largest step for a run expected near guess_hz."""
    stop = EN_DELAY + 1.15 * (skip + cycles + 1.5) / guess_hz
    step = 1.0 / (STEPS_PER_CYCLE * 1.15 * guess_hz)
    return stop, step


def _run_batch(corner, jobs, workdir, name, vectors):
    """jobs: list of (point, stop, step). Returns one wrdata table a job."""
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             "save " + " ".join(vectors)]
    for k, (point, stop, step) in enumerate(jobs):
        lines += _settings(point, corner["vdd"])
        lines.append(f"tran {step:.4e} {stop:.4e} 0 {step:.4e}")
        lines.append(f"wrdata {name}_{k}.txt " + " ".join(vectors))
        lines.append("destroy all")
    lines += [".endc", ".end", ""]
    spice.run(_circuit(corner) + "\n".join(lines), name, workdir)
    return [spice.read_wrdata(Path(workdir) / f"{name}_{k}.txt") for k in range(len(jobs))]


def _count(data, vdd, cycles, step, skip=SKIP_CYCLES):
    """Frequency over cycles after skip cycles, or the reason to run again with a new plan."""
    t, v = data["time"], data["v(out)"]
    edges = measure.window(measure.crossings(t, v, vdd / 2, "rise"), start=EN_DELAY)
    if len(edges) >= 2:
        seen = (len(edges) - 1) / (edges[-1] - edges[0])
    else:
        seen = None
    if len(edges) < skip + cycles + 1:
        return None, seen
    first, last = edges[skip], edges[skip + cycles]
    freq = measure.frequency(t, v, vdd / 2, start=first - 1e-13, stop=last + 1e-13, least_cycles=cycles)
    if step * STEPS_PER_CYCLE * freq > 1.0:
        return None, freq
    return freq, freq


def frequencies(points, workdir, guesses=None, cycles=COUNT_CYCLES, skip=SKIP_CYCLES, corner=None):
    """Frequency in Hz at each (coarse, band, vtune) point, from one transient a point.

    A guess per point sets the run's length and step. A point whose run is too short for
    the counted cycles after the skipped ones, or too coarse in time for what it ran at, is
    run again. corner is the caller's, or else the run's own from signoff.
    """
    corner = spice.corner() if corner is None else corner
    vdd = corner["vdd"]
    points = [tuple(p) for p in points]
    guesses = list(guesses) if guesses is not None else [DEFAULT_GUESS_HZ] * len(points)
    if len(guesses) != len(points):
        raise ValueError("one guess a point")
    result = [None] * len(points)
    pending = list(range(len(points)))
    for round_number in range(ROUNDS):
        jobs = [(points[k], *_plan(guesses[k], cycles, skip)) for k in pending]
        tables = _run_batch(corner, jobs, workdir, f"sweep{round_number}", ["v(out)"])
        again = []
        for k, job, data in zip(pending, jobs, tables):
            freq, seen = _count(data, vdd, cycles, job[2], skip)
            if freq is not None:
                result[k] = freq
                continue
            # plan again from what was seen; with fewer than two edges, run four times longer
            guesses[k] = seen if seen is not None else guesses[k] / 4
            again.append(k)
        pending = again
        if not pending:
            return result
    stuck = ", ".join(str(points[k]) for k in pending[:4])
    raise spice.SimulationError(f"no frequency after {ROUNDS} runs at {stuck}")


def lock_power(point, workdir, guess=None, cycles=16):
    """Frequency and supply power of vco and bias together, over counted cycles at one point."""
    corner = spice.corner()
    vdd = corner["vdd"]
    guess = guess or DEFAULT_GUESS_HZ
    for round_number in range(ROUNDS):
        stop, step = _plan(guess, cycles)
        data = _run_batch(corner, [(tuple(point), stop, step)], workdir, f"power{round_number}",
                          ["v(out)", "i(vsup)"])[0]
        freq, seen = _count(data, vdd, cycles, step)
        if freq is not None:
            edges = measure.window(measure.crossings(data["time"], data["v(out)"], vdd / 2, "rise"),
                                   start=EN_DELAY)
            start, stop = edges[SKIP_CYCLES], edges[SKIP_CYCLES + cycles]
            power = measure.mean_power(data["time"], -data["i(vsup)"], vdd, start=start, stop=stop)
            return freq, power
        guess = seen if seen is not None else guess / 4
    raise spice.SimulationError(f"no power figure after {ROUNDS} runs at {point}")


def period_guesses(anchors, points):
    """Frequency guesses by linear interpolation of the period over the band, from measured
    anchors {(coarse, band, vtune): Hz}, for points of the same coarse range and tune voltage."""
    guesses = []
    for coarse, band, vtune in points:
        known = sorted((b, 1.0 / f) for (c, b, v), f in anchors.items() if c == coarse and v == vtune)
        if len(known) < 2:
            guesses.append(DEFAULT_GUESS_HZ)
            continue
        bands, periods = zip(*known)
        guesses.append(1.0 / float(np.interp(band, bands, periods)))
    return guesses
