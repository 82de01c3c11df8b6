#!/usr/bin/env python3
"""Ring vco fed from the bias: band coverage, overlap, gain, step and power at one corner."""

import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sim import measure, spice, vco_sweep  # noqa: E402

RANGE_LOW = 53.0e6
RANGE_HIGH = 54.6e6
CENTRE = 53.8e6
V_LOW = 0.70
V_MID = 0.85
V_HIGH = 1.00
COARSE = range(4)
BANDS = range(32)


def log(*words):
    print(*words, file=sys.stderr, flush=True)


def meets(span):
    return span[0] <= RANGE_HIGH and span[1] >= RANGE_LOW


def merged(spans):
    """Continuous intervals covered by a set of (low, high) spans."""
    out = []
    for low, high in sorted(spans):
        if out and low <= out[-1][1]:
            out[-1][1] = max(out[-1][1], high)
        else:
            out.append([low, high])
    return out


def cover(spans):
    """The merged interval that overlaps the range the most, or the nearest one when none does."""
    def overlap(interval):
        return min(interval[1], RANGE_HIGH) - max(interval[0], RANGE_LOW)
    return max(merged(spans), key=overlap)


def band_overlaps(spans):
    """Overlap of bands b and b + 1 of one coarse range, as a share of the narrower span, in percent."""
    found = {}
    for coarse in COARSE:
        for band in BANDS[:-1]:
            first, second = spans[coarse, band], spans[coarse, band + 1]
            if not (meets(first) or meets(second)):
                continue
            common = min(first[1], second[1]) - max(first[0], second[0])
            narrower = min(first[1] - first[0], second[1] - second[0])
            if narrower <= 0:
                raise measure.MeasureError(f"band {coarse}/{band} or its neighbour has no positive span")
            found[coarse, band] = 100.0 * common / narrower
    return found


def band_steps(middle, spans):
    """Relative step between neighbouring bands near the range, in percent."""
    steps = {}
    for coarse in COARSE:
        for band in BANDS[:-1]:
            if meets(spans[coarse, band]) or meets(spans[coarse, band + 1]):
                steps[coarse, band] = 100.0 * abs(middle[coarse, band + 1] / middle[coarse, band] - 1.0)
    return steps


def main():
    corner = spice.corner()
    work = corner["dir"]

    # anchors at the ends of each coarse range set the run lengths of the sweep
    anchor_points = [(c, b, V_MID) for c in COARSE for b in (BANDS[0], BANDS[-1])]
    anchors = dict(zip(anchor_points, vco_sweep.frequencies(anchor_points, work / "anchors")))
    log("anchors (MHz): " + ", ".join(f"{p[0]}/{p[1]} {f / 1e6:.2f}" for p, f in anchors.items()))

    # every coarse range and band at both ends of the tune window
    points = [(c, b, v) for c in COARSE for b in BANDS for v in (V_LOW, V_HIGH)]
    guesses = vco_sweep.period_guesses(anchors, [(c, b, V_MID) for c, b, _ in points])
    freq = dict(zip(points, vco_sweep.frequencies(points, work / "sweep", guesses)))

    spans = {(c, b): (min(freq[c, b, V_LOW], freq[c, b, V_HIGH]), max(freq[c, b, V_LOW], freq[c, b, V_HIGH]))
             for c in COARSE for b in BANDS}
    middle = {(c, b): (freq[c, b, V_LOW] + freq[c, b, V_HIGH]) / 2 for c in COARSE for b in BANDS}
    for c in COARSE:
        log(f"coarse {c} (MHz at 0.70 / 1.00 V): " +
            " ".join(f"{freq[c, b, V_LOW] / 1e6:.2f}/{freq[c, b, V_HIGH] / 1e6:.2f}" for b in BANDS))

    low, high = cover(spans.values())
    spice.figure("cover_low_mhz", low / 1e6)
    spice.figure("cover_high_mhz", high / 1e6)

    overlaps = band_overlaps(spans)
    if not overlaps:
        raise measure.MeasureError("no band reaches 53.0 to 54.6 MHz, so no overlap can be judged")
    worst_pair = min(overlaps, key=overlaps.get)
    log(f"least overlap at coarse {worst_pair[0]}, bands {worst_pair[1]} and {worst_pair[1] + 1}")
    spice.figure("band_overlap_pct", measure.worst(overlaps.values(), "min"))
    spice.figure("band_step_pct", measure.worst(band_steps(middle, spans).values(), "max"))

    # gain and power where the band search would settle: coarse bits at band 16, then the nearest band
    coarse = 0
    for bit in (2, 1):
        if middle[coarse | bit, 16] <= CENTRE:
            coarse |= bit
    lock = min(((coarse, b) for b in BANDS), key=lambda key: abs(middle[key] - CENTRE))
    kvco = (freq[(*lock, V_HIGH)] - freq[(*lock, V_LOW)]) / (V_HIGH - V_LOW)
    f_lock, power = vco_sweep.lock_power((*lock, V_MID), work / "power", guess=middle[lock])
    log(f"lock band: coarse {lock[0]}, band {lock[1]}, {f_lock / 1e6:.3f} MHz at {V_MID} V")
    spice.figure("kvco_mhz_per_v", kvco / 1e6)
    spice.figure("power_uw", power * 1e6)
    spice.figure("lock_coarse", lock[0])
    spice.figure("lock_band", lock[1])
    spice.figure("lock_mhz", f_lock / 1e6)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    log(f"ngspice cpu time: {usage.ru_utime + usage.ru_stime:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as exc:
        print(f"vco bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
