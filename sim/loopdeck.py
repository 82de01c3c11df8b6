"""The closed-loop deck: analog core on transistors, modulator as RTL through d_cosim."""

import os
from pathlib import Path

import numpy as np

from sim import cosim, measure, spice

ROOT = spice.ROOT
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
STEP = 0.37e-9
EDGE = 150e-12

STATIC = ["c0", "c1", "b0", "b1", "b2", "b3", "b4", "i0", "i1", "i2", "i3", "i4", "i5",
          "frc_lo", "frc_mid", "frc_hi", "pchg"]
SAVED = ["v(lo)", "v(fb)", "v(ref)", "v(xsynth.clk)", "v(xsynth.vtune)", "v(xsynth.pump)", "i(vdda)"]


def bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


def static_levels(cal, icp_code):
    levels = dict(zip(["c0", "c1"], bits(cal["coarse"], 2)))
    levels.update(zip(["b0", "b1", "b2", "b3", "b4"], bits(cal["band"], 5)))
    levels.update(zip(["i0", "i1", "i2", "i3", "i4", "i5"], bits(icp_code, 6)))
    levels.update(frc_lo=0, frc_mid=0, frc_hi=0, pchg=0)
    return levels


def top_level(workdir, cal, stand_ins):
    """synth.spice, or a copy in the work folder with behavioural stand-ins for some blocks."""
    if not stand_ins:
        return [f".include {ROOT / 'analog/synth.spice'}"]
    text = (ROOT / "analog/synth.spice").read_text()
    lines = []
    for block in stand_ins:
        if block not in BEHAVIOURAL:
            raise ValueError(f"no behavioural stand-in for {block}")
        marker = f" {block}\n"
        if marker not in text:
            raise ValueError(f"synth.spice has no instance of {block}")
        text = text.replace(marker, f" {block}_behavioural {BEHAVIOURAL[block](cal)}\n")
        lines.append(f".include {ROOT / 'benches/behavioural' / (block + '_behavioural.spice')}")
    path = Path(workdir) / "synth_stand_ins.spice"
    path.write_text(text)
    return lines + [f".include {path}"]


# stand-ins for the plan's fallback, with the parameters fitted at this corner
BEHAVIOURAL = {
    "vco": lambda cal: f"f_mid={cal['f_lock_mid']:.6e} kvco={cal['kvco']:.6e}",
    "lobuf": lambda cal: "",
    "mmd": lambda cal: f"delay={cal['mmd_delay']:.4e}",
    "pfdcp": lambda cal: "",
}


def deck(corner, cal, icp_code, ref_delay, stop, cosim_dir, workdir, stand_ins=()):
    vdd = corner["vdd"]
    lines = [
        "* needlo closed loop",
        f".include {corner['header']}",
        f".include {corner['netlist']}",
        *([] if "pfdcp" in stand_ins else [f".include {ROOT / 'analog/pfdcp.spice'}"]),
        *top_level(workdir, cal, stand_ins),
        f".include {STDCELLS}",
        "* xspice would cut trtol to 1 and triple the points; looser than ngspice's defaults the divider miscounts",
        ".options method=trap xtrtol=7 klu",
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
        "* enable, after the supplies",
        f"ven en_src 0 pwl(0 0 10n 0 {10e-9 + EDGE:.4g} {vdd})",
        "xben en_src 0 0 vddl vddl en sky130_fd_sc_hd__buf_2",
        "",
        "* reference from the crystal oscillator's buffer",
    ]
    if ref_delay is None:
        lines.append("vref ref_src 0 0")
    else:
        high = 0.5 / 2e6 - EDGE
        lines.append(f"vref ref_src 0 pulse(0 {vdd} {ref_delay:.6e} {EDGE} {EDGE} {high:.6e} 500n)")
    lines += ["xbref ref_src 0 0 vddl vddl ref sky130_fd_sc_hd__buf_2", "",
              "* codes from the register block, static, through a buf_1's output resistance"]
    for name, level in static_levels(cal, icp_code).items():
        lines.append(f"v{name} {name}_src 0 {vdd if level else 0}")
        lines.append(f"r{name} {name}_src {name} 2k")
    lines += ["", "* modulator"]
    lines += cosim.instance(cosim_dir, clock="fb", reset="en", supply="vddl")
    for name in ["p0", "p1", "p2", "p3", "q0", "q1", "q2", "q3", "q4", "q5"]:
        lines.append(f"xb{name} logic_{name} 0 0 vddl vddl {name} sky130_fd_sc_hd__buf_2")
    ic = cal["vtune"]
    lines += [
        "",
        "* filter at the predicted lock voltage",
        f".ic v(xsynth.pump)={ic:.4f} v(xsynth.fout)={ic:.4f} v(xsynth.vtune)={ic:.4f} "
        f"v(xsynth.xlf.{cal['lf_inner']})={ic:.4f}",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
        "save " + " ".join(SAVED),
        f"tran {STEP:.3e} {stop:.6e} 0 {STEP:.3e}",
        "wrdata loop.dat " + " ".join(SAVED),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run(corner, workdir, cal, icp_code, ref_delay, stop, stand_ins=()):
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    image = cosim.build(workdir / "cosim")
    # signoff's time-out for the bench bounds this run; the whole loop takes hours
    spice.run(deck(corner, cal, icp_code, ref_delay, stop, image, workdir, stand_ins), "loop", workdir,
              timeout=4 * 3600)
    data = spice.read_wrdata(workdir / "loop.dat")
    data["v(vtune)"] = data.pop("v(xsynth.vtune)")
    data["v(pump)"] = data.pop("v(xsynth.pump)")
    data["v(clk)"] = data.pop("v(xsynth.clk)")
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


def count_errors(t, fb, clk, level, expected, shifts=8):
    """Feedback periods whose count of VCO cycles differs from the expected ratios.

    The first periods after reset carry the reset word, so the expected trace is matched
    at its best offset, up to shifts cycles.
    """
    fb_edges = measure.crossings(t, fb, level)
    clk_edges = measure.crossings(t, clk, level)
    counts = np.array([np.count_nonzero((clk_edges > a) & (clk_edges <= b))
                       for a, b in zip(fb_edges[:-1], fb_edges[1:])])
    if len(counts) < 3:
        raise measure.MeasureError("too few feedback periods to count")
    expected = np.asarray(expected)
    if len(expected) < len(counts) + shifts:
        raise measure.MeasureError("the expected trace is shorter than the run")
    return min(int(np.count_nonzero(counts != expected[shift:shift + len(counts)])) for shift in range(shifts))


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


def plot(path, t, data, phase, ref_edges, corner, stand_ins):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True, dpi=100)
    keep = slice(None, None, max(1, len(t) // 4000))
    top.plot(t[keep] * 1e6, data["v(vtune)"][keep], lw=0.8)
    top.set_ylabel("vtune (V)")
    kind = "transistors" if not stand_ins else "behavioural " + ", ".join(stand_ins)
    top.set_title(f"closed loop, {kind}, {corner['name']} corner, 27.12 MHz", fontsize=9)
    bottom.plot(ref_edges[:len(phase)] * 1e6, phase * 1e9, ".", ms=2)
    bottom.set_ylabel("fb - ref (ns)")
    bottom.set_xlabel("time (us)")
    for axis in (top, bottom):
        axis.grid(True, lw=0.3)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
