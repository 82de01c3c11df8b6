"""The closed-loop deck: analog core on transistors, modulator as RTL through d_cosim."""

import os
import re
from pathlib import Path

import numpy as np

from sim import cosim, measure, spice

ROOT = spice.ROOT
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
STEP = 100e-12
EDGE = 150e-12
RESET = 5e-9

# stage outputs of the ring as fractions of the supply, n4 in mid-swing
RING = {"n0": 1.0, "n1": 0.0, "n2": 1.0, "n3": 0.0, "n4": 0.5}
SAVED = ["v(lo)", "v(fb)", "v(ref)", "v(xsynth.clk)", "v(xsynth.vtune)", "v(xsynth.pump)", "i(vdda)",
         "i(v.xsynth.vcharge)"]


def detector_cleared(corner):
    """Both detector flops cleared, slave storage and keeper included, or the operating point may leave one set."""
    return " ".join(f"v({spice.detector_node(corner, node, 'xsynth.xpfdcp')})={level * corner['vdd']:g}"
                    for flop in "ud" for node, level in [(f"{flop}q", 0), (f"x{flop}s1", 1), (f"x{flop}s3", 1)])


def bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


def static_levels(cal, icp_code):
    levels = dict(zip(["c0", "c1"], bits(cal["coarse"], 2)))
    levels.update(zip(["b0", "b1", "b2", "b3", "b4"], bits(cal["band"], 5)))
    levels.update(zip(["i0", "i1", "i2", "i3", "i4", "i5"], bits(icp_code, 6)))
    levels.update(frc_lo=0, frc_mid=0, frc_hi=0, pchg=0)
    return levels


def top_level(workdir):
    """A copy of synth.spice in the work folder, with a 0 V source on the pump output to read its current."""
    text = (ROOT / "analog/synth.spice").read_text()
    pattern = re.compile(r"^(xpfdcp\s.*\s)pump(\s+fb\s+pfdcp\s*)$", re.M)
    text, found = pattern.subn(r"\1pump_out\2\nvcharge pump_out pump 0", text)
    if found != 1:
        raise ValueError("synth.spice has no single pfdcp instance driving the node pump")
    path = Path(workdir) / "synth_metered.spice"
    path.write_text(text)
    return [f".include {path}"]


def deck(corner, cal, icp_code, ref_delay, stop, cosim_dir, workdir, step=STEP):
    vdd = corner["vdd"]
    lines = [
        "* needlo closed loop",
        f".include {corner['header']}",
        *spice.block_includes(corner, ("pfdcp",)).splitlines(),
        *top_level(workdir),
        f".include {STDCELLS}",
        "* trtol stays at the 1 that the xspice parts set, because at 7 the divider miscounts",
        ".options method=trap klu",
        "",
        "* supplies: analog core apart from the logic's drivers",
        f"vdda vdda 0 {vdd}",
        f"vddl vddl 0 {vdd}",
        "",
        "xsynth vdda 0 en ref c0 c1 b0 b1 b2 b3 b4 i0 i1 i2 i3 i4 i5 q0 q1 q2 q3 q4 q5",
        "+ p0 p1 p2 p3 frc_lo frc_mid frc_hi pchg lo lo_dig fb synth",
        "",
        "* mixer input, and the clock pins of the counter and of the logic",
        "clo lo 0 200f",
        "xcountp count_ck lo_dig vddl vddl sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15",
        "xcountn count_ck lo_dig 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
        "cw_lo_dig lo_dig 0 3f",
        "xfbp fb_ck fb vddl vddl sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15",
        "xfbn fb_ck fb 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15",
        "cw_fb fb 0 5f",
        "",
        "* enabled from the start, and the logic's reset",
        f"ven en_src 0 {vdd}",
        "xben en_src 0 0 vddl vddl en sky130_fd_sc_hd__buf_2",
        f"vrst rst_src 0 pwl(0 0 {RESET:.3e} 0 {RESET + EDGE:.4e} {vdd})",
        "xbrst rst_src 0 0 vddl vddl rst_n sky130_fd_sc_hd__buf_2",
        "",
        "* reference from the crystal oscillator's buffer",
    ]
    if ref_delay is None:
        lines.append("vref ref_src 0 0")
    else:
        high = 0.5 / 2e6 - EDGE
        lines.append(f"vref ref_src 0 pulse(0 {vdd} {ref_delay:.6e} {EDGE} {EDGE} {high:.6e} 500n)")
    lines += ["xbref ref_src 0 0 vddl vddl ref sky130_fd_sc_hd__buf_2", "",
              "* codes from the register block through a buf_1's output resistance"]
    for name, level in static_levels(cal, icp_code).items():
        lines.append(f"v{name} {name}_src 0 {vdd if level else 0}")
        lines.append(f"r{name} {name}_src {name} 2k")
    lines += ["", "* modulator"]
    lines += cosim.instance(cosim_dir, clock="fb", reset="rst_n", supply="vddl")
    for name in ["p0", "p1", "p2", "p3", "q0", "q1", "q2", "q3", "q4", "q5"]:
        lines.append(f"xb{name} logic_{name} 0 0 vddl vddl {name} sky130_fd_sc_hd__buf_2")
    ic = cal["vtune"]
    ring = " ".join(f"v(xsynth.xvco.{node})={level * vdd:.3f}" for node, level in RING.items())
    lines += [
        "",
        "* filter at the lock voltage, detector cleared",
        f".ic v(xsynth.pump)={ic:.4f} v(xsynth.fout)={ic:.4f} v(xsynth.vtune)={ic:.4f} "
        f"v(xsynth.xlf.{cal['lf_inner']})={ic:.4f}",
        f".ic {detector_cleared(corner)}",
        "",
        "* a snapshot of the running ring, since a start from enable takes hundreds of ns to settle",
        f".ic {ring}",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
        "save " + " ".join(SAVED),
        f"tran {step:.3e} {stop:.6e} 0 {step:.3e}",
        "wrdata loop.dat " + " ".join(SAVED),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run(corner, workdir, cal, icp_code, ref_delay, stop, step=STEP):
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    image = cosim.build(workdir / "cosim")
    # signoff's time-out for the bench bounds this run; the whole loop takes hours
    log = spice.run(deck(corner, cal, icp_code, ref_delay, stop, image, workdir, step), "loop", workdir,
                    timeout=12 * 3600)
    if "IC on non-existent node" in log:
        raise spice.SimulationError("an initial condition names a node that the circuit no longer has")
    data = spice.read_wrdata(workdir / "loop.dat")
    data["v(vtune)"] = data.pop("v(xsynth.vtune)")
    data["v(pump)"] = data.pop("v(xsynth.pump)")
    data["v(clk)"] = data.pop("v(xsynth.clk)")
    data["i(charge)"] = data.pop("i(v.xsynth.vcharge)")
    return data


def phase_errors(ref_edges, fb_edges):
    """Feedback edge minus the nearest reference edge, for each reference edge; positive is late."""
    ref_edges = np.asarray(ref_edges)
    fb_edges = np.asarray(fb_edges)
    if len(ref_edges) == 0 or len(fb_edges) == 0:
        raise measure.MeasureError("no reference or feedback edges")
    nearest = np.searchsorted(fb_edges, ref_edges)
    errors = []
    for ref, k in zip(ref_edges, nearest):
        candidates = [fb_edges[j] for j in (k - 1, k) if 0 <= j < len(fb_edges)]
        errors.append(min(candidates, key=lambda edge: abs(edge - ref)) - ref)
    return np.array(errors)


def period_counts(t, fb, clk, level):
    """Feedback rising edges, and the VCO rising edges in each period between two of them."""
    fb_edges = measure.crossings(t, fb, level)
    clk_edges = measure.crossings(t, clk, level)
    if len(fb_edges) < 2:
        raise measure.MeasureError(f"only {len(fb_edges)} feedback edges")
    if len(clk_edges) < 2:
        raise measure.MeasureError("the vco does not run")
    counts = (np.searchsorted(clk_edges, fb_edges[1:], side="right")
              - np.searchsorted(clk_edges, fb_edges[:-1], side="right"))
    return fb_edges, counts


def count_errors(counts, ratios, reset_ratio):
    """Periods whose count of VCO cycles differs from the ratio set at the feedback edge that opened them.

    counts[j] and ratios[j] belong to the period after feedback edge j from reset. The first
    period may also hold the reset ratio, in case the first word came too late to be read.
    """
    counts = np.asarray(counts)
    ratios = np.asarray(ratios)
    if counts.ndim != 1 or len(counts) < 3:
        raise measure.MeasureError("too few feedback periods to count")
    if not np.issubdtype(counts.dtype, np.integer) or np.any(counts < 1):
        raise measure.MeasureError("a period count is not a whole number of vco cycles")
    if ratios.ndim != 1 or len(ratios) < len(counts):
        raise measure.MeasureError("fewer modulator words than feedback periods")
    wrong = counts != ratios[:len(counts)]
    wrong[0] &= counts[0] != reset_ratio
    return int(np.count_nonzero(wrong))


def count_error_ppm(counts, ratios, reset_ratio):
    """Frequency error that the counts imply, |sum of counts - sum of words| over the sum of words."""
    counts = np.asarray(counts)
    expected = np.array(ratios[:len(counts)], dtype=float)
    if len(counts) == 0 or len(expected) < len(counts):
        raise measure.MeasureError("fewer modulator words than feedback periods")
    if counts[0] == reset_ratio:
        expected[0] = reset_ratio
    return float(abs(np.sum(counts) - np.sum(expected)) / np.sum(expected) * 1e6)


def predict_feedback_from_start(clk_edges, first_feedback, vco_period, ratios):
    """Feedback edges from the first one, ratios[j] vco edges apart.

    The vco edges of the start-up run are used as they are, and extrapolated past its end at the
    lock period. Every feedback edge keeps the first one's delay after its vco edge.
    """
    clk_edges = np.asarray(clk_edges, dtype=float)
    ratios = np.asarray(ratios)
    if vco_period <= 0 or len(ratios) == 0 or np.any(ratios < 1):
        raise measure.MeasureError("a vco period or a divider ratio is not positive")
    origin = int(np.searchsorted(clk_edges, first_feedback, side="right")) - 1
    if origin < 0:
        raise measure.MeasureError("the first feedback edge comes before every vco edge")
    delay = first_feedback - clk_edges[origin]
    if delay > vco_period:
        raise measure.MeasureError("the first feedback edge lies more than a vco period after its vco edge")
    index = origin + np.concatenate(([0], np.cumsum(ratios)))
    last = len(clk_edges) - 1
    inside = np.minimum(index, last)
    return clk_edges[inside] + (index - inside) * vco_period + delay


def reference_grid(predicted, displacement, vco_period, ref_period, phase_error):
    """Reference edges, one for each predicted feedback edge, phase_error ahead of their mean grid.

    The grid is fitted to the feedback edges with the modulator's displacement taken out. The
    first feedback edge comes in the vco's start-up and is left out of the fit.
    """
    predicted = np.asarray(predicted, dtype=float)
    displacement = np.asarray(displacement, dtype=float)
    if len(predicted) < 2 or len(displacement) < len(predicted):
        raise measure.MeasureError("too few predicted edges or modulator words for a reference grid")
    slots = np.arange(len(predicted))
    origin = np.mean(predicted[1:] - vco_period * displacement[1:len(predicted)] - slots[1:] * ref_period)
    return origin - phase_error + slots * ref_period


def pair_edges(ref_edges, fb_edges, ref_period):
    """Index of the feedback edge nearest each reference edge; each must lie within a quarter period."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if len(ref_edges) == 0 or len(fb_edges) == 0:
        raise measure.MeasureError("no reference or feedback edges")
    index = np.argmin(np.abs(fb_edges[None, :] - ref_edges[:, None]), axis=1)
    if np.any(np.abs(fb_edges[index] - ref_edges) > ref_period / 4):
        raise measure.MeasureError("a reference edge has no feedback edge within a quarter period")
    if len(set(index.tolist())) != len(index):
        raise measure.MeasureError("two reference edges share one feedback edge")
    return index


def correction(t, current, ref_edges, fb_edges, displacement, dac_word, vco_period, pump_amps, ref_period):
    """Phase error of every reference edge and the net pump charge, both with the modulator taken out.

    displacement[j] is the modulator's known phase of feedback edge j in vco periods, and
    dac_word[j] the word that the dac meets at that edge. The pump charge carries the whole
    displacement and the dac cancels all but its 1/16-period residue, so only that residue is
    removed from the charge.
    """
    pairs = pair_edges(ref_edges, fb_edges, ref_period)
    displacement = np.asarray(displacement, dtype=float)
    dac_word = np.asarray(dac_word, dtype=float)
    if len(displacement) <= pairs[-1] or len(dac_word) <= pairs[-1]:
        raise measure.MeasureError("fewer modulator words than feedback edges")
    phase = fb_edges[pairs] - ref_edges - vco_period * displacement[pairs]
    t, current = measure._checked(t, current)
    start, stop = max(ref_edges[0] - ref_period / 2, t[0]), ref_edges[-1] + ref_period / 2
    if stop > t[-1]:
        raise measure.MeasureError("the charge window runs past the waveform's end")
    grid = np.concatenate(([start], t[(t > start) & (t < stop)], [stop]))
    charge = float(np.trapezoid(np.interp(grid, t, current), grid))
    residue = pump_amps * vco_period * float(np.sum(displacement[pairs] - dac_word[pairs] / 16))
    return phase, charge - residue


def correction_right(phase, charge):
    """1 when the net charge has the sign of the summed phase error (late feedback pumps up), else 0."""
    phase = np.asarray(phase, dtype=float)
    if len(phase) == 0 or not np.all(np.isfinite(phase)) or not np.isfinite(charge):
        raise measure.MeasureError("no finite phase error or charge")
    total = float(np.sum(phase))
    return 1 if total * charge > 0 else 0


def step_agreement(counts, charge, reference_counts, reference_charge):
    """1 or 0 for equal period counts, and the net charge's difference from the reference run in percent."""
    counts = [int(c) for c in counts]
    reference_counts = [int(c) for c in reference_counts]
    if not counts or not reference_counts:
        raise measure.MeasureError("a run has no period counts")
    if not (np.isfinite(charge) and np.isfinite(reference_charge)) or reference_charge == 0:
        raise measure.MeasureError("a net charge is not finite, or the reference's is zero")
    return (1 if counts == reference_counts else 0), abs(charge - reference_charge) / abs(reference_charge) * 100


def settling_time(t, lo, level, f_target, start, limit_ppm, span=5e-6):
    """First time after which every LO frequency over a span-long sliding window stays within the limit."""
    edges = measure.window(measure.crossings(t, lo, level), start=start)
    per = int(round(span * f_target))
    if len(edges) <= per:
        raise measure.MeasureError("too few LO edges to judge settling")
    ends = edges[per:]
    freqs = per / (ends - edges[:-per])
    bad = np.nonzero(np.abs(freqs / f_target - 1) * 1e6 > limit_ppm)[0]
    if len(bad) == 0:
        return float(ends[0])
    if bad[-1] + 1 >= len(ends):
        return float("inf")
    return float(ends[bad[-1] + 1])


def plot(path, t, data, phase, ref_edges, corner, label="fb - ref, less modulator (ns)"):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True, dpi=100)
    keep = slice(None, None, max(1, len(t) // 4000))
    top.plot(t[keep] * 1e6, data["v(vtune)"][keep], lw=0.8)
    top.set_ylabel("vtune (V)")
    top.set_title(f"closed loop on transistors, {corner['name']} corner, 27.12 MHz", fontsize=9)
    bottom.plot(ref_edges[:len(phase)] * 1e6, phase * 1e9, ".", ms=2)
    bottom.set_ylabel(label)
    bottom.set_xlabel("time (us)")
    for axis in (top, bottom):
        axis.grid(True, lw=0.3)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
