#!/usr/bin/env python3
"""Phase-domain model at one corner, with every parameter from block simulations in this run."""

import json
import math
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import figures, linear, noise, params as blocks, sequence  # noqa: E402
from model.pll import REF_HZ, T_REF, Synth, tune_curve  # noqa: E402
from sim import measure, pfdcp_runs, spice  # noqa: E402
from sim.pfdcp_measure import dac_detector_errors, sequence_errors, worst_magnitude  # noqa: E402

BIT_RATE = 4800
FSK_BITS = 208
FSK_SEED = 7
JITTER_CYCLES = 8192
PULSE_TAIL = 200
TRIM_TARGET = 90e3
SPLIT_FIGURES = ("jitter_ps", "jitter_modulator_ps", "lock_time_us", "fsk_error_pct", "bandwidth_khz",
                 "phase_margin_deg")


def log(*words):
    print(*words, file=sys.stderr, flush=True)


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


# loop gain of one settled channel

def pump_current(params, code, volts):
    pump = params["pump"]
    up = np.interp(code, pump["codes"], pump["up_a"]) * np.interp(volts, pump["volts"], pump["up_volts_a"]) \
        / np.interp(0.85, pump["volts"], pump["up_volts_a"])
    down = np.interp(code, pump["codes"], pump["down_a"]) * np.interp(volts, pump["volts"], pump["down_volts_a"]) \
        / np.interp(0.85, pump["volts"], pump["down_volts_a"])
    return 0.5 * float(up + down)


def vco_gain(params, coarse, band, volts):
    """Slope of the same fitted tune curve that the cycle-by-cycle model runs on."""
    surface = params["vco"]
    middle = surface["middle_hz"][coarse][band]
    return tune_curve(surface["volts"], [middle * r for r in surface["ratios"][coarse]])(volts)[1]


def detector_gain(params, widths):
    detector = params["detector"]
    pump = params["pump"]
    up = pump["up_a"][pump["codes"].index(32)]
    down = pump["down_a"][pump["codes"].index(32)]
    return figures.detector_gain(detector["offsets_s"], detector["correction_c"], up, down, widths)


def loop_gain(params, cal, run):
    volts = run["vtune"]
    ratio = run["word"] / sequence.FRACTION
    icp = pump_current(params, cal["icp"], volts)
    kvco = vco_gain(params, cal["coarse"], cal["band"], volts)
    gain = detector_gain(params, run["synth"].pulses[-PULSE_TAIL:])
    delay = params["timing"]["clk_to_fb_s"]
    fc, margin = linear.loop_figures(icp, gain, kvco, ratio, params["filter"], delay)
    trimmed, _ = linear.loop_figures(icp, 1.0, kvco, ratio, params["filter"], delay)
    return {"fc": fc, "margin": margin, "trim_error_pct": 100 * (trimmed / TRIM_TARGET - 1), "icp": icp,
            "kvco": kvco, "pd_gain": gain, "ratio": ratio}


# runs

def channels(params):
    rows = []
    for index, carrier in enumerate(sequence.TX_CARRIERS_HZ):
        cal, runs = sequence.cold_start(params, carrier, seed=index + 1, cycles=sequence.ACQUIRE_CYCLES)
        for mode, run in runs.items():
            row = {"carrier": carrier, "mode": mode, "cal": cal, "run": run} | loop_gain(params, cal, run)
            if math.isinf(run["lock_s"]):
                log(f"{carrier / 1e6:.3f} MHz {mode}: no lock within {sequence.ACQUIRE_CYCLES} reference periods")
            log(f"{carrier / 1e6:.3f} MHz {mode}: coarse {cal['coarse']} band {cal['band']} icp {cal['icp']}, "
                f"cal_done after {cal['cycles_to_done']} cycles, lock {run['lock_s'] * 1e6:.1f} us, "
                f"vtune {run['vtune']:.3f} V, fc {row['fc'] / 1e3:.1f} kHz, margin {row['margin']:.1f} deg, detector gain {row['pd_gain']:.3f}")
            rows.append(row)
    return rows


def fsk(params, carrier, seed=FSK_SEED):
    """Errors of the mean LO frequency over the middle half of each bit against the set deviation, in percent."""
    synth = Synth(params, seed=seed)
    sequence.calibrate(synth, carrier)
    tx = sequence.tx_word(carrier)
    lead = sequence.ACQUIRE_CYCLES
    bit_cycles = REF_HZ / BIT_RATE
    total = lead + int(math.ceil(FSK_BITS * bit_cycles)) + 2
    bits = np.random.default_rng(seed).integers(0, 2, FSK_BITS)
    k = np.arange(total)
    index = np.clip(np.floor((k - lead) / bit_cycles).astype(int), 0, FSK_BITS - 1)
    sign = np.where(bits[index] > 0, 1, -1)
    words = np.where(k < lead, tx, tx + sign * sequence.DEVIATION)
    loop = sequence.close_loop(synth, words, total)
    return figures.bit_errors(loop["phase"], T_REF, lead, bit_cycles, bits, sequence.lo_hz(tx),
                              sequence.lo_hz(sequence.DEVIATION))


def jitter_record(params, carrier, seed=1):
    """Timing error of the vco at each reference edge in lock, from the modulator and the loop alone."""
    synth = Synth(params, seed=seed)
    sequence.calibrate(synth, carrier)
    tx = sequence.tx_word(carrier)
    total = sequence.ACQUIRE_CYCLES + JITTER_CYCLES
    loop = sequence.close_loop(synth, tx, total)
    ratio = tx / sequence.FRACTION
    phase = loop["phase"][sequence.ACQUIRE_CYCLES:]
    cycles = np.arange(len(phase))
    return (phase - ratio * cycles) / (ratio * REF_HZ), synth


# noise by source

def jitter_budget(params, row, synth, record):
    for name in ("pump_noise", "edge_noise"):
        if params[name]["code"] != synth.icp:
            raise ValueError(f"{name} was measured at pump code {params[name]['code']}, and the jitter record "
                             f"runs at {synth.icp}")
    f_vco = row["ratio"] * REF_HZ
    transfer = noise.Transfer(row["icp"], row["pd_gain"], row["kvco"], row["ratio"], params["filter"], f_vco,
                              params["timing"]["clk_to_fb_s"])
    freq = np.geomspace(noise.BAND[0], noise.BAND[1], 301)
    sources = {}

    # modulator, dither and every deterministic residue of the loop, from the cycle-by-cycle run
    mod_freq, mod_density = noise.timing_density(record, REF_HZ)
    sources["modulator"] = np.exp(np.interp(np.log(freq), np.log(mod_freq), np.log(np.maximum(mod_density, 1e-40))))

    # vco devices through the loop's high-pass: the ring's stages, and its starve bias lines
    vco = params["vco_noise"]
    for name, key in (("vco_stages", "stage_phase_rad2_per_hz"), ("vco_lines", "line_phase_rad2_per_hz")):
        free = np.exp(np.interp(np.log(freq), np.log(vco["hz"]), np.log(vco[key])))
        sources[name] = free / (2 * np.pi * f_vco) ** 2 * transfer.vco(freq) ** 2

    # the detector's and the retimer's edges, which the loop sees as the reference's timing
    for group in ("detector", "retimer"):
        hz, timing = noise.edge_group_timing(params["edge_noise"], group, REF_HZ)
        log(f"{group}: {noise.jitter(hz, timing) * 1e15:.0f} fs rms on the pump's edges, 1 kHz to 1 MHz")
        timing = np.exp(np.interp(np.log(freq), np.log(hz), np.log(timing)))
        sources[group] = timing * transfer.reference(freq) ** 2

    # pump and dac, each only while it conducts
    pulses = np.asarray(synth.pulses[-JITTER_CYCLES:])
    reset = params["detector"]["reset_s"]
    pump_noise = params["pump_noise"]
    hz = np.asarray(pump_noise["hz"])
    words = np.abs(synth.dac_words[-JITTER_CYCLES:]) if synth.dac_words else np.zeros(1)
    duty_up = (np.mean(np.maximum(pulses, 0)) + reset) / T_REF
    duty_down = (np.mean(np.maximum(-pulses, 0)) + reset) / T_REF
    duty_dac = params["timing"]["win_periods"] / f_vco / T_REF
    current = (noise.duty_cycled(hz, pump_noise["up"], duty_up) + noise.duty_cycled(hz, pump_noise["down"], duty_down)
               + np.mean(words) / 16 * noise.duty_cycled(hz, pump_noise["dac"], duty_dac))
    current = np.exp(np.interp(np.log(freq), np.log(hz), np.log(current)))
    sources["pump"] = current * transfer.current(freq) ** 2

    # filter resistors and the idle blocks on the filter, as a voltage at the tune node
    filt = params["filter"]
    volts = np.exp(np.interp(np.log(freq), np.log(filt["noise_hz"]), np.log(filt["noise_v2_per_hz"])))
    sources["filter"] = volts * transfer.voltage(freq) ** 2

    jitters = {name: noise.jitter(freq, density) for name, density in sources.items()}
    return freq, sources, jitters


def plot(path, freq, sources, f_lo, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    total = sum(sources.values())
    for name, density in sources.items():
        ax.semilogx(freq, noise.lo_phase_noise_dbc(density, f_lo), label=name)
    ax.semilogx(freq, noise.lo_phase_noise_dbc(total, f_lo), "k", linewidth=2, label="total")
    ax.set_xlabel("offset from the LO (Hz)")
    ax.set_ylabel("L(f) at the LO (dBc/Hz)")
    ax.set_title(f"needlo LO phase noise by source, model estimate, {corner}")
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=8)
    fig.text(0.99, 0.01, "made by benches/model.py (make phase-noise)", ha="right", va="bottom", fontsize=7)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def loop_figures(params, corner, report, plot_path=None):
    """The model's rows on one set of parameters, each given to report as it is found: bandwidth, margin and
    lock time over the channels, FSK error on the slowest channel and jitter at the middle one."""
    found = Reported(report)
    rows = channels(params)
    fc = [row["fc"] for row in rows]
    found["bandwidth_khz"] = figures.worst_bandwidth(fc) / 1e3
    found["bandwidth_min_khz"] = min(fc) / 1e3
    found["bandwidth_max_khz"] = max(fc) / 1e3
    found["phase_margin_deg"] = measure.worst([row["margin"] for row in rows], "min")
    found["trim_error_pct"] = max((row["trim_error_pct"] for row in rows), key=abs)
    found["pd_gain_lock_pct"] = 100 * measure.worst([row["pd_gain"] for row in rows], "min")
    locks = [row["run"]["lock_s"] for row in rows]
    longest = max(locks)
    if math.isinf(longest):
        longest = (max(row["cal"]["calibrated_at"] for row in rows) + sequence.ACQUIRE_CYCLES) * T_REF
        log("a channel did not lock; lock_time_us is the run's length, a lower bound")
    found["lock_time_us"] = longest * 1e6
    volts = [row["run"]["vtune"] for row in rows]
    found["vtune_min_v"] = min(volts)
    found["vtune_max_v"] = max(volts)

    # FSK on the channel with the lowest bandwidth
    slowest = min(rows, key=lambda row: row["fc"])
    errors = fsk(params, slowest["carrier"])
    found["fsk_error_pct"] = float(np.max(np.abs(errors)))
    found["fsk_bits"] = len(errors)
    log(f"FSK at {slowest['carrier'] / 1e6:.3f} MHz: rms error {np.sqrt(np.mean(errors ** 2)):.2f} %, "
        f"{int(np.sum(np.abs(errors) > 5))} bits beyond 5 %")

    # jitter at the middle channel
    record, synth = jitter_record(params, sequence.NOISE_CARRIER_HZ)
    row = next(r for r in rows if r["carrier"] == sequence.NOISE_CARRIER_HZ and r["mode"] == "tx")
    freq, sources, jitters = jitter_budget(params, row, synth, record)
    total = math.sqrt(sum(j ** 2 for j in jitters.values()))
    log("jitter is an estimate from device noise (.noise at the cycle's points) and simulated sensitivities")
    found["jitter_ps"] = total * 1e12
    for name, value in jitters.items():
        found[f"jitter_{name}_ps"] = value * 1e12
    if plot_path is not None:
        plot(plot_path, freq, sources, row["ratio"] * REF_HZ / 2, corner["name"])
    return dict(found)


class Reported(dict):
    """A dict that hands every figure to report as it is set, so that figures found before a later failure
    are printed."""

    def __init__(self, report):
        super().__init__()
        self.report = report

    def __setitem__(self, name, value):
        super().__setitem__(name, value)
        self.report(name, value)


def split(corner, work, params):
    """The model's rows with the detector and the dac each from the extraction or the schematic."""
    schematic = spice.schematic_corner(corner, work / "schematic")
    detector = work / "schematic" / "detector"
    found = blocks.side_by_side(blocks.pfdcp_calls(schematic, work / "schematic", detector, blocks.DAC_MEASURED_CODE))
    drawn = {"detector": params["detector"], "dac": params["dac"]}
    sketched = {"detector": blocks.detector_curve(blocks.joined_sweep(found["near"], found["far"]), params["pump"],
                                                  blocks.DAC_MEASURED_CODE),
                "dac": found["dac"]}
    spice.figure("schematic_pd_gain_small_pct", 100 * sketched["detector"]["pd_gain"])
    for word, value in zip(sketched["dac"]["words"], sketched["dac"]["charge_c"]):
        if word:
            spice.figure(f"schematic_qdac_charge_{'m' if word < 0 else 'p'}{abs(word)}_fc", value * 1e15)
    sets = {"extracted": drawn, "xdet_sdac": {"detector": drawn["detector"], "dac": sketched["dac"]},
            "sdet_xdac": {"detector": sketched["detector"], "dac": drawn["dac"]}, "schematic": sketched}
    for name, parts in sets.items():
        log(f"model with the detector and the dac of {name}")
        loop_figures(params | parts, corner, lambda key, value, name=name: spice.figure(f"{name}_{key}", value)
                     if key in SPLIT_FIGURES else None)


def detector_figures(params, icp):
    """The detector and pump near zero phase with the dac word zero: the gain, again at a quarter of the step
    and in the reverse order of offsets, and the monotonic charge."""
    detector, quarter, reverse = params["detector"], params["detector_quarter"], params["detector_reverse"]
    gain = detector["pd_gain"]
    spice.figure("pd_gain_pct", 100 * gain)
    spice.figure("pd_gain_quarter_pct", 100 * quarter["pd_gain"])
    spice.figure("pd_gain_step_change_pct", 100 * abs(quarter["pd_gain"] / gain - 1))
    spice.figure("pd_gain_reverse_pct", 100 * reverse["pd_gain"])
    spice.figure("pd_gain_order_change_pct", 100 * abs(reverse["pd_gain"] - gain))
    spice.figure("pd_monotonic", 1.0 if detector["monotonic"] and quarter["monotonic"] else 0.0)
    spice.figure("pd_step_ps", detector["step_s"] * 1e12)
    spice.figure("pd_quarter_step_ps", quarter["step_s"] * 1e12)
    spice.figure("pd_zero_ps", detector["zero_s"] * 1e12)
    log(f"detector gain near zero {100 * gain:.2f} % of Icp, {100 * quarter['pd_gain']:.2f} % at a quarter of the "
        f"step, {100 * reverse['pd_gain']:.2f} % in the reverse order of offsets")


def dac_figures(params, icp):
    """The dac's window charge per word, each after a settled cycle, and its gain error against Icp Tvco / 16 a code
    at the gain row's words, again at a quarter of the step."""
    windows = params["dac_windows"]
    errors = [pfdcp_runs.dac_errors(params[name], icp) for name in ("dac_windows", "dac_quarter")]
    spice.figure("qdac_gain_error_pct", abs(worst_magnitude(errors[0])))
    spice.figure("qdac_gain_step_change_pct", max(abs(a - b) for a, b in zip(*errors)))
    spice.figure("qdac_window_ns", windows["window_s"] * 1e9)
    for word, value in zip(windows["words"], windows["charge_c"]):
        if word:
            spice.figure(f"qdac_charge_{'m' if word < 0 else 'p'}{abs(word)}_fc", value * 1e15)
    for code, error, again in zip(pfdcp_runs.DAC_CODES, *errors):
        log(f"qdac gain error at q {code:+d}: {error:.2f} %, {again:.2f} % at a quarter of the step")

    # against the detector's charge for the same time error, from the sweeps with the dac word zero
    detector = params["detector"]
    words = [word for word in windows["words"] if word]
    charges = [q for word, q in zip(windows["words"], windows["charge_c"]) if word]
    try:
        against = dac_detector_errors(words, charges, detector["offsets_s"], detector["charge_c"], detector["zero_s"],
                                      pfdcp_runs.T_CLK / 16)
    except measure.MeasureError as error:
        # no row holds this figure (qdac_detector_ratio in signoff/pending), so where the sweeps do not reach a word's
        # time error the figure is left out, said here, and the model's rows still run
        log(f"qdac_detector_error_pct not measured: {error}")
        return
    spice.figure("qdac_detector_error_pct", abs(worst_magnitude(against)))
    log("dac charge against the detector's for the same time error, %: "
        + ", ".join(f"{word:+d} {error:.2f}" for word, error in zip(words, against)))


def sequence_figures(params, icp):
    """The dac under the modulator's own words: every window against its word's charge from the run of single
    windows, and the charge per word of each sign that the model takes."""
    windows = params["dac_windows"]
    worst = []
    for name, run in params["dac_sequence"].items():
        errors = sequence_errors(run["words"], run["charge_c"], windows["words"], windows["charge_c"])
        worst.append(worst_magnitude(errors))
        spice.figure(f"qdac_sequence_{name}_error_pct", abs(worst[-1]))
        log(f"dac under the words of {name}, word, window charge (fC) and error against the single window (%): "
            + ", ".join(f"{w:+d} {q * 1e15:.2f} {e:+.1f}" for w, q, e in
                        zip([w for w in run["words"] if w], [q for w, q in zip(run["words"], run["charge_c"]) if w],
                            errors)))
    spice.figure("qdac_sequence_error_pct", abs(worst_magnitude(worst)))
    unit = icp * pfdcp_runs.T_CLK / 16
    gains = blocks.sign_gains(params["dac_sequence"].values())
    for name, gain in gains.items():
        spice.figure(f"qdac_sequence_{name}_gain_pct", -100 * gain / unit)
    log(f"the model's dac, fitted from word {blocks.SEQUENCE_FIT_FROM + 1} of each sequence on: "
        + ", ".join(f"{name} words {-gain * 1e15:.3f} fC a word" for name, gain in gains.items())
        + f", against {unit * 1e15:.3f} fC for Icp Tvco / 16")


def blocks_only(corner, work, started):
    """The detector's and the dac's rows alone, for the block's runs at the crossings."""
    params = blocks.measure_pfdcp(corner, work / "blocks")
    pump = params["pump"]
    icp32 = 0.5 * (pump["up_a"][pump["codes"].index(32)] + pump["down_a"][pump["codes"].index(32)])
    spice.figure("icp_ua", icp32 * 1e6)
    detector_figures(params, icp32)
    dac_figures(params, icp32)
    sequence_figures(params, icp32)
    spice.figure("cpu_s", cpu_seconds() - started)


def sequence_quarter(corner, work, started):
    """The dac under the modulator's own words at the pulse step and at a quarter of it (no row: make target)."""
    delays = pfdcp_runs.detector_timing(corner, work / "timing")
    calls = {f"{name}_{scale}": (blocks.measure_sequence, corner, work / f"{name}_{scale}", delays, words,
                                 blocks.DAC_MEASURED_CODE, scale)
             for name, words in blocks.sequence_channels().items() for scale in (1, 4)}
    found = blocks.side_by_side(calls)
    worst = 0.0
    for name in blocks.sequence_channels():
        at_step, at_quarter = found[f"{name}_1"]["charge_c"], found[f"{name}_4"]["charge_c"]
        changes = [abs(a - b) for a, b in zip(at_step, at_quarter)]
        spice.figure(f"qdac_sequence_{name}_step_change_fc", max(changes) * 1e15)
        worst = max(worst, max(changes))
        log(f"{name}: word, window charge at the step and at a quarter of it (fC): " + ", ".join(
            f"{w:+d} {a * 1e15:.2f} {b * 1e15:.2f}" for w, a, b in zip(found[f"{name}_1"]["words"], at_step,
                                                                      at_quarter)))
    spice.figure("qdac_sequence_step_change_fc", worst * 1e15)
    spice.figure("cpu_s", cpu_seconds() - started)


def main():
    corner = spice.corner()
    work = corner["dir"]
    started = cpu_seconds()
    if sys.argv[1:] == ["blocks"]:
        blocks_only(corner, work, started)
        return
    if sys.argv[1:] == ["sequence_quarter"]:
        sequence_quarter(corner, work, started)
        return

    params = blocks.measure(corner, work / "blocks")
    (work / "params.json").write_text(json.dumps(params, indent=1))
    measured = cpu_seconds()
    log(f"block simulations: {measured - started:.0f} CPU s")
    pump = params["pump"]
    icp32 = 0.5 * (pump["up_a"][pump["codes"].index(32)] + pump["down_a"][pump["codes"].index(32)])
    spice.figure("icp_ua", icp32 * 1e6)
    # the dac's current into the filter for a word of +1, against the pump's unit; the design sinks on a positive word
    spice.figure("dac_unit_ratio", -pump["dac_slope_a"] / (icp32 / 32))
    detector_figures(params, icp32)
    dac_figures(params, icp32)
    sequence_figures(params, icp32)
    spice.figure("vco_separable_error_pct", params["vco"]["separable_error_pct"])
    spice.figure("precharge_us", params["tune"]["precharge_s"] * 1e6)

    if sys.argv[1:] == ["split"]:
        split(corner, work, params)
    elif sys.argv[1:]:
        raise SystemExit(f"unknown argument {sys.argv[1]!r}; use split, blocks, sequence_quarter or none")
    else:
        loop_figures(params, corner, spice.figure, work / "phase_noise.png")
    spice.figure("cpu_s", cpu_seconds() - started)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, blocks.MeasureError, sequence.CalibrationFailed,
            figures.FigureError, ValueError, KeyError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
