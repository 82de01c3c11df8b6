"""Parameters of the phase-domain model, measured by block simulations at one corner."""

import math
import re
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from model import mash
from sim import cosim, pfdcp_runs, spice, tunectl_decks, vco_sweep, workers
from sim.measure import MeasureError, crossings
from sim.measure import window as measure_window
from sim.pfdcp_measure import line as fitted_line, monotonic, slope_near, zero_crossing
from sim.tunectl_measure import mean_between, settle_time

ROOT = spice.ROOT
REF_HZ = 2e6

COARSE = range(4)
BANDS = range(32)
VCO_VOLTS = [0.55, 0.70, 0.85, 1.00, 1.15]
V_REF = 0.85
VCO_STARTUP = 4
VCO_SETTLE = 2
VCO_COUNT = 4
VOLT_COUNT = 12
VCO_RAMP = 0.5e-9
VCO_STEPS = 40
RATIO_BAND = 16
CHECK_BANDS = [(1, 31), (2, 0)]

PUMP_CODES = [8, 16, 32, 63]
PUMP_VOLTS = np.round(np.arange(0.45, 1.2501, 0.05), 3)
DAC_WORDS = [-32, -16, -8, -1, 0, 1, 8, 16, 31]
DAC_CHECK_CODES = [16, 63]
OUT_V = 0.85

FILTER_START = {"r2": 230e3, "c1": 46e-12, "c2": 1.0e-12, "r3": 130e3, "c3": 1.0e-12}

DETECTOR_HELD_PS = 2000
# beyond the sweep near zero, out to 30 ns, the modulator's reach: its carried error spans
# about +-1.6 vco periods; the ends at 38 ns hold the time errors of the dac's words +31 and -32
DETECTOR_OFFSETS_PS = [-38000, -30000, -20000, -10000, -5000, -2000, 2000, 5000, 10000, 20000, 30000, 38000]
# the pump code at which measure_pump takes the dac's currents
DAC_MEASURED_CODE = 32
# the dac under the modulator's own words: the TX channel of the jitter row and its RX LO, words after the
# modulator's start-up; the model's dac is fitted from the tenth word on, once the words of both signs have run
SEQUENCE_WORDS = 30
SEQUENCE_SKIP = 16
SEQUENCE_FIT_FROM = 9
TIMING_STEP = 50e-12

# block simulations that don't depend on each other run side by side, each ngspice on one thread in a
# folder of its own, while the machine has idle cores for them; the detector's sweeps and the dac's runs each take
# one, and the rest share the fifth
WORKERS = 5

STAGES = ["n0", "n1", "n2", "n3", "n4"]
BIAS_LINES = ["pstarve", "nstarve"]
PROBED = STAGES + BIAS_LINES
LINE_STEP = 0.010
# a line step moves the vco by about 1%, so the lines' run takes four times the surface's points a period; at the
# surface's 40 the pstarve gain scattered from -51 to -61 MHz/V with the tune voltage 2 uV apart
LINE_STEPS = 160
KICK_CHARGE = 2e-15
KICK_EDGE = 10e-12
ISF_KICKS = 24
ISF_SPACING = 3
ISF_STARTUP = 6
ISF_STEPS = 200
FROZEN_POINTS = 16

# the devices of sky130_fd_sc_hd__inv_1
INVERTER = """
.subckt bench_inv a y vdd vss wn=0.65 wp=1.0
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={wn*0.29} ad={wn*0.29} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
xp y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 as={wp*0.29} ad={wp*0.29} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
.ends bench_inv
"""


def header(corner, title):
    return f"* {title} at {corner['name']}\n.include {corner['header']}\n" + spice.block_includes(corner) + INVERTER


def word_lines(prefix, value, bits, supply="vdd"):
    """Kit inverters holding a binary word; each input is a source at the opposite level."""
    lines = []
    for k in range(bits):
        level = 0 if (value >> k) & 1 else supply
        lines.append(f"v{prefix}{k} {prefix}{k}_in 0 {level}")
        lines.append(f"x{prefix}{k} {prefix}{k}_in {prefix}{k} vdd 0 bench_inv")
    return "\n".join(lines)


def word_alters(prefix, value, bits, vdd):
    return [f"alter v{prefix}{k} dc = {0 if (value >> k) & 1 else vdd}" for k in range(bits)]


def printed(log, names):
    values = {}
    for name, value in re.findall(r"^(\w+) = (\S+)", log, re.M):
        if name in names:
            values[name] = float(value)
    missing = [name for name in names if name not in values]
    if missing:
        raise spice.SimulationError(f"the deck printed no {missing[0]}")
    return values


# vco

def vco_frequencies(corner, workdir, points, guesses):
    """Frequency at each (coarse, band, vtune) on the vco bench's circuit, run again where the plan missed."""
    vdd = corner["vdd"]
    result = [None] * len(points)
    pending = list(range(len(points)))
    guesses = list(guesses)
    for round_number in range(vco_sweep.ROUNDS):
        jobs = [(points[k], *vco_sweep._plan(guesses[k], vco_sweep.COUNT_CYCLES)) for k in pending]
        tables = vco_sweep._run_batch(corner, jobs, workdir, f"vco{round_number}", ["v(out)"])
        again = []
        for k, job, data in zip(pending, jobs, tables):
            freq, seen = vco_sweep._count(data, vdd, vco_sweep.COUNT_CYCLES, job[2])
            if freq is None:
                guesses[k] = seen if seen is not None else guesses[k] / 4
                again.append(k)
            else:
                result[k] = float(freq)
        pending = again
        if not pending:
            return result
    raise spice.SimulationError(f"no vco frequency at {points[pending[0]]}")


def plateau_frequency(edges, start, stop):
    """Mean frequency over the rising edges from start to stop, and the change between its halves in percent."""
    inside = edges[(edges >= start) & (edges <= stop)]
    if len(inside) < VCO_COUNT + 1:
        raise MeasureError(f"only {len(inside)} vco edges on a plateau from {start:.3e} s")
    half = len(inside) // 2
    early = half / (inside[half] - inside[0])
    late = (len(inside) - 1 - half) / (inside[-1] - inside[half])
    return (len(inside) - 1) / (inside[-1] - inside[0]), 100.0 * (late / early - 1.0)


def plateaus(first, lengths):
    """Start times of consecutive plateaus, and the end of the last."""
    times = [first]
    for length in lengths:
        times.append(times[-1] + length)
    return times


def staircase_run(corner, workdir, name, coarse, band, vtune, times, step, sources):
    """One transient of the vco bench circuit with some of its code and tune sources stepped."""
    circuit = vco_sweep._circuit(corner)
    for source, points in sources.items():
        old = next((line for line in circuit.splitlines() if line.startswith(source + " ")), None)
        if old is None:
            raise spice.SimulationError(f"the vco bench circuit has no source {source}")
        node = old.split()[1]
        wave = " ".join(f"{t:.6e} {v:.4f}" for t, v in points)
        circuit = circuit.replace(old, f"{source} {node} 0 pwl({wave})")
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "save v(out)"]
    lines += [line for line in vco_sweep._settings((coarse, band, vtune), corner["vdd"])
              if line.split()[1] not in sources]
    lines += [f"tran {step:.4e} {times[-1]:.4e} 0 {step:.4e}", f"wrdata {name}.txt v(out)", ".endc", ".end", ""]
    spice.run(circuit + "\n".join(lines), name, workdir)
    data = spice.read_wrdata(Path(workdir) / f"{name}.txt")
    return crossings(data["time"], data["v(out)"], corner["vdd"] / 2, "rise")


def band_staircase(corner, workdir, coarse, guesses):
    """Every band of one coarse range at the middle voltage, stepped through in one transient."""
    vdd = corner["vdd"]
    start = vco_sweep.EN_DELAY + VCO_STARTUP / (0.9 * guesses[0])
    times = plateaus(start, [(VCO_SETTLE + VCO_COUNT + 1.5) / (0.9 * f) for f in guesses])
    sources = {}
    for bit in range(5):
        points = [(0.0, 0.0)]
        for band in BANDS[1:]:
            level = vdd if band >> bit & 1 else 0.0
            if level != points[-1][1]:
                points += [(times[band], points[-1][1]), (times[band] + VCO_RAMP, level)]
        sources[f"vb{bit}"] = points
    step = 1.0 / (VCO_STEPS * 1.2 * max(guesses))
    edges = staircase_run(corner, workdir, f"bands{coarse}", coarse, 0, V_REF, times, step, sources)
    found = [plateau_frequency(edges, times[b] + VCO_SETTLE / (0.9 * guesses[b]), times[b + 1]) for b in BANDS]
    return [f for f, _ in found], [d for _, d in found]


def volt_staircase(corner, workdir, coarse, band, guess):
    """One band over the tune voltages, stepped through in one transient."""
    slowest, fastest = 0.85 * guess, 1.15 * guess
    start = vco_sweep.EN_DELAY + VCO_STARTUP / slowest
    times = plateaus(start, [(VCO_SETTLE + VOLT_COUNT + 1.5) / slowest] * len(VCO_VOLTS))
    points = [(0.0, VCO_VOLTS[0])]
    for k, volts in enumerate(VCO_VOLTS[1:], start=1):
        points += [(times[k], VCO_VOLTS[k - 1]), (times[k] + VCO_RAMP, volts)]
    step = 1.0 / (VCO_STEPS * fastest)
    edges = staircase_run(corner, workdir, f"volts{coarse}_{band}", coarse, band, V_REF, times, step, {"vtune": points})
    found = [plateau_frequency(edges, times[k] + VCO_SETTLE / slowest, times[k + 1]) for k in range(len(VCO_VOLTS))]
    return [f for f, _ in found], [d for _, d in found]


def measure_vco(corner, workdir):
    """Every band at the middle voltage, and the tune curve of one band a coarse range.

    The tune curve of a coarse range is taken as the same ratio to the middle voltage's frequency
    on every band of that range; two more bands check it.
    """
    workdir = Path(workdir)
    anchors = [(c, b, V_REF) for c in COARSE for b in (0, 16, 31)]
    found = dict(zip(anchors, vco_frequencies(corner, workdir / "anchors", anchors, [40e6] * len(anchors))))

    middle, ratios, drifts = [], [], []
    for c in COARSE:
        guesses = vco_sweep.period_guesses(found, [(c, b, V_REF) for b in BANDS])
        freq, drift = band_staircase(corner, workdir, c, guesses)
        middle.append(freq)
        drifts += drift
        curve, drift = volt_staircase(corner, workdir, c, RATIO_BAND, freq[RATIO_BAND])
        ratios.append([f / curve[VCO_VOLTS.index(V_REF)] for f in curve])
        drifts += drift
    surface = {"volts": VCO_VOLTS, "middle_hz": middle, "ratios": ratios}

    errors = []
    for c, b in CHECK_BANDS:
        curve, _ = volt_staircase(corner, workdir, c, b, middle[c][b])
        errors += [100.0 * (vco_frequency(surface, c, b, v) / f - 1.0) for v, f in zip(VCO_VOLTS, curve)]
    return surface | {"separable_error_pct": max(errors, key=abs), "plateau_drift_pct": max(drifts, key=abs)}


def vco_frequency(surface, coarse, band, vtune):
    return surface["middle_hz"][coarse][band] * float(np.interp(vtune, surface["volts"], surface["ratios"][coarse]))


# tune control

def measure_tunectl(corner, workdir):
    """Forced voltages, their settling and the precharge, from the tunectl bench's sequence deck."""
    here = dict(corner, dir=Path(workdir))
    spice.run(tunectl_decks.sequence_deck(here), "sequence", workdir)
    w = spice.read_wrdata(Path(workdir) / "sequence.dat")
    t, vtune = w["time"], w["v(vtune)"]
    us = 1e-6
    vmid = mean_between(t, vtune, (tunectl_decks.T_LOW - 1) * us, tunectl_decks.T_LOW * us)
    vlo = mean_between(t, vtune, (tunectl_decks.T_HIGH - 1) * us, tunectl_decks.T_HIGH * us)
    vhi = mean_between(t, vtune, (tunectl_decks.T_LOCK - 1) * us, tunectl_decks.T_LOCK * us)
    tolerance = tunectl_decks.TOLERANCE
    step = settle_time(t, vtune, vhi, tolerance, tunectl_decks.T_HIGH * us, tunectl_decks.T_LOCK * us)
    fin = settle_time(t, w["v(fin)"], vmid, tolerance, tunectl_decks.T_PCHG * us, tunectl_decks.T_LOW * us)
    fout = settle_time(t, w["v(fout)"], vmid, tolerance, tunectl_decks.T_PCHG * us, tunectl_decks.T_LOW * us)
    zero = settle_time(t, w["v(xlf.zero)"], vmid, tolerance, tunectl_decks.T_PCHG * us, tunectl_decks.T_LOW * us)
    # first-order equivalents of the measured settling
    force_tau = step / math.log(abs(vhi - vlo) / tolerance)
    precharge = max(fin, fout)
    return {
        "lo": vlo, "mid": vmid, "hi": vhi,
        "force_tau_s": force_tau,
        "precharge_s": precharge,
        "precharge_tau_s": precharge / math.log(vmid / tolerance),
        "precharge_zero_s": zero,
    }


# pump and dac

def pump_deck(corner, code=DAC_MEASURED_CODE):
    vdd = corner["vdd"]
    return header(corner, "pump and dac currents") + f"""
vsup vdd 0 {vdd}
xbias vdd 0 vdd ib ib_vco ib_tune bias
xlv ib_vco ib_vco vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 m=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xlt ib_tune ib_tune vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 m=5 as=1.16 ad=1.16 ps=8.58 pd=8.58
vupin upin 0 {vdd}
vdnin dnin 0 0
vwinin winin 0 {vdd}
xu1 upin upb vdd 0 bench_inv
xu2 upb up vdd 0 bench_inv
xd1 dnin dnb vdd 0 bench_inv
xd2 dnb dn vdd 0 bench_inv
xw1 winin win vdd 0 bench_inv
{word_lines('i', code, 6)}
{word_lines('q', 0, 6)}
xcp vdd 0 vdd up upb dn dnb i0 i1 i2 i3 i4 i5 ib out cp
xqdac vdd 0 vdd win q0 q1 q2 q3 q4 q5 i0 i1 i2 i3 i4 i5 ib out qdac
vout out 0 {OUT_V}
.options method=trap
"""


def pump_control(vdd):
    """Up alone, down alone and the dac alone, over codes and words; then both pump halves over the output."""
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]

    def state(up, down, window):
        return [f"alter vupin dc = {vdd if up else 0}", f"alter vdnin dc = {vdd if down else 0}",
                f"alter vwinin dc = {0 if window else vdd}"]

    lines += state(False, False, False) + ["op", "let idle = i(vout)", "echo \"idle = $&idle\""]
    for code in PUMP_CODES:
        lines += word_alters("i", code, 6, vdd)
        for name, up, down in (("up", True, False), ("down", False, True)):
            lines += state(up, down, False) + ["op", f"let {name}{code} = i(vout)", f"echo \"{name}{code} = $&{name}{code}\""]
    for code in [32] + DAC_CHECK_CODES:
        lines += word_alters("i", code, 6, vdd)
        words = DAC_WORDS if code == 32 else [-16, 16]
        for word in words:
            tag = f"dac{code}_{'m' if word < 0 else 'p'}{abs(word)}"
            lines += word_alters("q", word & 63, 6, vdd) + state(False, False, True)
            lines += ["op", f"let {tag} = i(vout)", f"echo \"{tag} = $&{tag}\""]
    lines += word_alters("q", 0, 6, vdd) + word_alters("i", 32, 6, vdd)
    lines += state(True, False, False)
    lines += [f"dc vout {PUMP_VOLTS[0]} {PUMP_VOLTS[-1]} 0.05", "let iup = i(vout)", "wrdata up_sweep.txt iup"]
    lines += state(False, True, False)
    lines += [f"dc vout {PUMP_VOLTS[0]} {PUMP_VOLTS[-1]} 0.05", "let idn = -i(vout)", "wrdata down_sweep.txt idn"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def measure_pump(corner, workdir):
    """Pump and dac currents into the filter node, from transistor operating points."""
    vdd = corner["vdd"]
    log = spice.run(pump_deck(corner) + pump_control(vdd), "pump", workdir)
    names = ["idle"] + [f"{side}{code}" for code in PUMP_CODES for side in ("up", "down")]
    dac_names = {}
    for code in [32] + DAC_CHECK_CODES:
        for word in (DAC_WORDS if code == 32 else [-16, 16]):
            dac_names[code, word] = f"dac{code}_{'m' if word < 0 else 'p'}{abs(word)}"
    values = printed(log, names + list(dac_names.values()))
    idle = values["idle"]
    up = [values[f"up{code}"] - idle for code in PUMP_CODES]
    down = [idle - values[f"down{code}"] for code in PUMP_CODES]
    if min(up + down) <= 0:
        raise MeasureError("a pump half gives no current into its side")
    sweep_up = spice.read_wrdata(Path(workdir) / "up_sweep.txt")
    sweep_down = spice.read_wrdata(Path(workdir) / "down_sweep.txt")
    volts = [float(v) for v in sweep_up["v-sweep"]] if "v-sweep" in sweep_up else list(PUMP_VOLTS)
    up_volts = [float(x) for x in sweep_up["iup"]]
    down_volts = [float(x) for x in sweep_down["idn"]]
    if len(up_volts) != len(volts) or len(down_volts) != len(volts):
        raise MeasureError("the pump sweeps differ in length")

    # dac: current into the filter against the word, at code 32
    words = np.array(DAC_WORDS, dtype=float)
    currents = np.array([values[dac_names[32, w]] - idle for w in DAC_WORDS])
    slope, offset = np.polyfit(words, currents, 1)
    residual = currents - (slope * words + offset)
    checks = {code: (values[dac_names[code, 16]] - values[dac_names[code, -16]]) / 32.0 / slope
              for code in DAC_CHECK_CODES}
    unit = 0.5 * (up[PUMP_CODES.index(32)] + down[PUMP_CODES.index(32)]) / 32
    return {
        "codes": PUMP_CODES,
        "up_a": up,
        "down_a": down,
        "volts": volts,
        "up_volts_a": up_volts,
        "down_volts_a": down_volts,
        "unit_a": unit,
        "leak_a": idle,
        "dac_words": DAC_WORDS,
        "dac_a": [float(x) for x in currents],
        "dac_slope_a": float(slope),
        "dac_offset_a": float(offset),
        "dac_linearity_lsb": float(np.max(np.abs(residual)) / abs(slope)),
        "dac_code_ratio": {str(code): float(ratio * 32 / code) for code, ratio in checks.items()},
    }


# loop filter

def filter_deck(corner):
    """The filter in place: pump, dac and tunectl idle on its input, tunectl and the vco tune gate on its output."""
    vdd = corner["vdd"]
    return header(corner, "loop filter in place") + f"""
vsup vdd 0 {vdd}
xbias vdd 0 vdd ib ib_vco ib_tune bias
vlow low 0 0
vhigh high 0 {vdd}
xcp vdd 0 vdd low high low high low low low low low high ib pump cp
xqdac vdd 0 vdd low low low low low low low low low low low low high ib pump qdac
xtune vdd 0 ib_tune low low low low pump fout vtune tunectl
xlf 0 pump fout lf
xvco vdd 0 vdd vtune ib_vco low high low low low low high clk vco
cw_pump pump 0 4f
cw_fout fout 0 3f
cw_vtune vtune 0 3f
* the bench holds the pump node at 0.85 V through a choke, so the dc point is defined
vhold hold 0 {OUT_V}
lhold hold pump 1e9
iac 0 pump dc 0 ac 1
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
ac dec 10 1e3 1e8
let zin_re = real(v(pump))
let zin_im = imag(v(pump))
let h_re = real(v(vtune)/v(pump))
let h_im = imag(v(vtune)/v(pump))
wrdata filter_ac.txt zin_re zin_im h_re h_im
noise v(vtune) iac dec 10 1e2 1e8
setplot noise1
wrdata filter_noise.txt onoise_spectrum
.endc
.end
"""


def filter_response(values, s):
    r2, c1, c2, r3, c3 = values
    y_zero = 1.0 / (r2 + 1.0 / (s * c1))
    y_out = 1.0 / (r3 + 1.0 / (s * c3))
    z_in = 1.0 / (s * c2 + y_zero + y_out)
    return z_in, 1.0 / (1.0 + s * r3 * c3)


def fit_filter(freq, z_in, h):
    """R2, C1, C2, R3 and C3 that reproduce the measured input impedance and output transfer."""
    s = 2j * np.pi * np.asarray(freq)
    names = ["r2", "c1", "c2", "r3", "c3"]
    start = np.array([FILTER_START[n] for n in names])

    def residual(logs):
        model_z, model_h = filter_response(np.exp(logs), s)
        return np.concatenate([np.log(model_z / z_in).view(float), np.log(model_h / h).view(float)])

    fit = least_squares(residual, np.log(start), x_scale=1.0)
    values = np.exp(fit.x)
    error = float(np.max(np.abs(residual(fit.x))))
    return dict(zip(names, (float(v) for v in values))), error


def measure_filter(corner, workdir):
    spice.run(filter_deck(corner), "filter", workdir)
    ac = spice.read_wrdata(Path(workdir) / "filter_ac.txt")
    freq = ac["frequency"]
    z_in = ac["zin_re"] + 1j * ac["zin_im"]
    h = ac["h_re"] + 1j * ac["h_im"]
    values, error = fit_filter(freq, z_in, h)
    noise = spice.read_wrdata(Path(workdir) / "filter_noise.txt")
    return values | {
        "fit_error": error,
        "noise_hz": [float(x) for x in noise["frequency"]],
        "noise_v2_per_hz": [float(x) ** 2 for x in noise["onoise_spectrum"]],
    }


def side_by_side(calls):
    """Independent block simulations, {name: (function, *args)}, WORKERS at a time while cores are idle (sim.workers)."""
    return workers.side_by_side(calls, WORKERS, workers.idle_cores)


def plant_calls(corner, workdir, vco=None):
    """The block simulations of the plant, longest first; the vco's only where no surface is given."""
    workdir = Path(workdir)
    calls = {} if vco is not None else {"vco": (measure_vco, corner, workdir / "vco")}
    return calls | {
        "pump": (measure_pump, corner, workdir / "pump"),
        "timing": (measure_timing, corner, workdir / "timing"),
        "filter": (measure_filter, corner, workdir / "filter"),
        "tune": (measure_tunectl, corner, workdir / "tunectl"),
    }


def assemble_plant(corner, found, vco=None):
    plant = {
        "corner": corner["name"],
        "vdd": corner["vdd"],
        "temp": corner["temp"],
        "ref_hz": REF_HZ,
        "vco": found["vco"] if vco is None else vco,
        "tune": found["tune"],
        "pump": found["pump"],
        "filter": found["filter"],
        "timing": found["timing"],
    }
    tune = plant["tune"]
    tune["precharge_ohm"] = precharge_resistance(plant["filter"], tune["mid"], tune["precharge_s"])
    return plant


def measure_plant(corner, workdir, vco=None):
    """What the logic bench needs: vco surface, forced voltages and precharge, pump and dac, filter.

    A vco surface measured elsewhere (one band's, from band_surface) may be given in place of the
    whole bank's.
    """
    return assemble_plant(corner, side_by_side(plant_calls(corner, workdir, vco)), vco)


def pfdcp_calls(corner, workdir, detector_dir, code=32, checks=False):
    """The block simulations of the detector and the dac, longest first, after the detector's timing, which
    places every run's held spans.

    With checks, the sweep near zero has its fitted cycles run again at a quarter of the step, the same sweep
    runs in the reverse order of offsets, the dac's gain row words run again at a quarter of the step, and the
    dac runs under the modulator's own words at a TX and an RX channel.
    """
    workdir, detector_dir = Path(workdir), Path(detector_dir)
    delays = pfdcp_runs.detector_timing(corner, detector_dir / "timing")
    calls = {"near": (checked_sweep if checks else near_sweep, corner, detector_dir, delays, code),
             "dac": (measure_dac, corner, workdir / "dac", delays),
             "far": (far_sweep, corner, detector_dir / "far", delays, code)}
    if checks:
        calls = {f"sequence_{name}": (measure_sequence, corner, workdir / f"sequence_{name}", delays, words)
                 for name, words in sequence_channels().items()} | calls
        calls |= {"reverse": (near_sweep, corner, detector_dir / "reverse", delays, code, 1, True),
                  "dac_quarter": (measure_dac, corner, workdir / "dac_quarter", delays, DAC_MEASURED_CODE, 4,
                                  pfdcp_runs.DAC_CODES)}
    return calls


def assemble_pfdcp(found, pump, code=32, checks=False):
    """The detector's curve under "detector" and the dac's window charge per word under "dac".

    With checks, the dac under "dac" is the one that the modulator's own words give (sequence_table), the runs
    of single windows stand under "dac_windows" and "dac_quarter", and the sequences under "dac_sequence";
    the quarter-step and reverse-order sweeps stand under "detector_quarter" and "detector_reverse".
    """
    parts = {"detector": detector_curve(joined_sweep(found["near"], found["far"]), pump, code), "dac": found["dac"]}
    if checks:
        parts["dac_windows"] = found["dac"]
        parts["dac_sequence"] = {name: found[f"sequence_{name}"] for name in sequence_channels()}
        parts["dac"] = sequence_table(list(parts["dac_sequence"].values()), found["dac"])
        icp = 0.5 * (pump["up_a"][pump["codes"].index(code)] + pump["down_a"][pump["codes"].index(code)])
        quarter, reverse = found["near"]["quarter"], found["reverse"]
        parts["detector"]["monotonic"] = monotonic(found["near"]["charge_c"])
        parts["detector_quarter"] = quarter | {
            "pd_gain": fitted_line(quarter["offsets_s"], quarter["charge_c"])[0] / icp,
            "monotonic": monotonic(quarter["charge_c"])}
        parts["detector_reverse"] = {"pd_gain": small_gain(reverse) / icp, "step_s": reverse["step_s"],
                                     "monotonic": monotonic(reverse["charge_c"])}
        parts["dac_quarter"] = found["dac_quarter"]
    return parts


def measure_plant_and_detector(corner, workdir, detector_dir, vco=None, code=32, checks=False):
    """The plant, with the detector and the dac of assemble_pfdcp.

    The dac's runs and the detector's sweeps are the longest block simulations, and they need nothing
    from the others, so they start first and run beside them; the curve takes the pump's currents afterwards.
    """
    found = side_by_side(pfdcp_calls(corner, workdir, detector_dir, code, checks) | plant_calls(corner, workdir, vco))
    plant = assemble_plant(corner, found, vco)
    return plant | assemble_pfdcp(found, plant["pump"], code, checks)


def measure_pfdcp(corner, workdir, code=32):
    """The pump, and the detector and the dac with their checks, alone."""
    workdir = Path(workdir)
    found = side_by_side(pfdcp_calls(corner, workdir, workdir / "detector", code, True)
                         | {"pump": (measure_pump, corner, workdir / "pump")})
    return {"pump": found["pump"]} | assemble_pfdcp(found, found["pump"], code, True)


def small_gain(sweep):
    """Charge slope within the sweep's span of its zero, from offsets in increasing order."""
    zero = zero_crossing(sweep["offsets_s"], sweep["charge_c"])
    return slope_near(sweep["offsets_s"], sweep["charge_c"], zero, sweep["span_s"])


def band_surface(coarse, band, volts, hz):
    """A vco surface that holds one band's tune curve, measured elsewhere; every other band is unknown (nan)."""
    volts = [float(v) for v in volts]
    hz = np.asarray(hz, dtype=float)
    if len(volts) != len(hz) or len(hz) < 4 or not np.all(np.isfinite(hz)) or np.any(np.diff(volts) <= 0):
        raise MeasureError("the band's tune curve needs four or more finite points at rising voltages")
    middle = float(hz[len(hz) // 2])
    unknown = [[math.nan] * len(BANDS) for _ in COARSE]
    unknown[coarse][band] = middle
    ratios = [[math.nan] * len(volts) for _ in COARSE]
    ratios[coarse] = [float(f / middle) for f in hz]
    return {"volts": volts, "middle_hz": unknown, "ratios": ratios}


def precharge_resistance(values, vmid, settle, tolerance=0.010):
    """Source resistance of the precharge that brings the pump node within tolerance of vmid in the measured time."""
    from model.pll import Loop

    def settle_time(ohm):
        loop = Loop(values, precharge_ohm=ohm)
        v = np.zeros(3)
        g = loop.drive(0.0, vmid)
        t, h = 0.0, settle / 200
        while abs(v[Loop.PUMP] - vmid) > tolerance:
            v, _ = loop.precharged.step(v, g, h)
            t += h
            if t > 100 * settle:
                return math.inf
        return t

    low, high = math.log(10.0), math.log(1e6)
    for _ in range(40):
        middle = 0.5 * (low + high)
        if settle_time(math.exp(middle)) > settle:
            high = middle
        else:
            low = middle
    return math.exp(0.5 * (low + high))


# detector timing

def timing_deck(corner, clk_hz, cycles):
    """The pfdcp with the vco clock and the divider output every eight clock periods, pump and dac idle."""
    vdd = corner["vdd"]
    period = 1.0 / clk_hz
    edge = 150e-12
    div = [(0.0, 0.0)]
    for m in range(cycles):
        rise = (8 * m + 4) * period + 0.3 * period
        div += [(rise, 0.0), (rise + edge, vdd), (rise + 3 * period, vdd), (rise + 3 * period + edge, 0.0)]
    stop = (8 * cycles + 4) * period
    wave = " ".join(f"{t:.6e} {v:g}" for t, v in div)
    return header(corner, "retimer and window") + f"""
vsup vdd 0 {vdd}
vclk clk_in 0 pulse({vdd} 0 0 {edge} {edge} {period / 2 - edge:.6e} {period:.6e})
xck clk_in clk vdd 0 bench_inv wn=1 wp=2
vdiv div_in 0 pwl({wave})
xdv1 div_in div_b vdd 0 bench_inv
xdv2 div_b div vdd 0 bench_inv
vref ref 0 0
xdut vdd 0 0 ref div clk 0 0 0 0 0 0 0 0 0 0 0 0 vdd out fb pfdcp
vout out 0 {OUT_V}
cfb fb 0 5f
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {TIMING_STEP:.3e} {stop:.6e} 0 {TIMING_STEP:.3e}
wrdata timing.txt v(clk) v(fb) v(xdut.win)
.endc
.end
"""


def measure_timing(corner, workdir, clk_hz=54e6, cycles=2):
    """Retimed feedback delay after the clock edge, and the dac window's start and length in clock periods."""
    spice.run(timing_deck(corner, clk_hz, cycles), "timing", workdir)
    data = spice.read_wrdata(Path(workdir) / "timing.txt")
    t, half = data["time"], corner["vdd"] / 2
    clk = crossings(t, data["v(clk)"], half, "rise")
    fb = crossings(t, data["v(fb)"], half, "rise")
    win_rise = crossings(t, data["v(xdut.win)"], half, "rise")
    win_fall = crossings(t, data["v(xdut.win)"], half, "fall")
    if len(fb) < cycles - 1:
        raise MeasureError(f"only {len(fb)} feedback edges from {cycles} divider pulses")
    period = 1.0 / clk_hz
    delays, starts, lengths = [], [], []
    for edge in fb[1:]:
        before = clk[clk < edge]
        opens = win_rise[win_rise > edge]
        if len(before) == 0 or len(opens) == 0:
            raise MeasureError("no clock edge before, or no window after, a feedback edge")
        closes = win_fall[win_fall > opens[0]]
        if len(closes) == 0:
            raise MeasureError("the window never closes")
        delays.append(edge - before[-1])
        starts.append((opens[0] - edge) / period)
        lengths.append((closes[0] - opens[0]) / period)
    return {"clk_to_fb_s": float(np.mean(delays)), "win_delay_periods": float(np.mean(starts)),
            "win_periods": float(np.mean(lengths)), "clk_hz": clk_hz}


# detector charge against phase

def sweep_record(run):
    """Each cycle's offset and whole charge of a sweep near zero phase, in increasing offset, with the pulses of
    its cycle nearest to where up and dn rise together and the largest step across them."""
    cycles, offsets, charges = pfdcp_runs.sweep_points(run)
    level = int(cycles[sorted(pfdcp_runs.OFFSETS_PS).index(0)])
    return {
        "offsets_s": [float(x) for x in offsets],
        "charge_c": [float(q) for q in charges],
        "zero_pulse_s": list(run["edges"][level]["pulse"]),
        "step_s": run["largest_step"],
        "span_s": pfdcp_runs.GAIN_SPAN,
    }


def near_sweep(corner, workdir, delays, code=32, step_scale=1, reverse=False):
    """The sweep near zero phase, with the dac word zero, in the order of its offsets or the reverse; delays are
    the detector's timing (pfdcp_runs.detector_timing)."""
    workdir = Path(workdir)
    run, _ = pfdcp_runs.centred_sweep(corner, workdir, delays, pfdcp_runs.PULSE_STEP / step_scale,
                                      pfdcp_runs.MAX_STEP / step_scale, code, reverse)
    return sweep_record(run)


def quarter_sweep(corner, workdir, delays, code=32, shift=0):
    """Every cycle of the sweep near zero again at a quarter of the step, with its offsets moved by shift (ps)."""
    run = pfdcp_runs.sweep_at(corner, Path(workdir), delays, shift, pfdcp_runs.PULSE_STEP / 4, pfdcp_runs.MAX_STEP,
                              code)
    return {"offsets_s": [float(x) for x in run["offsets"]], "charge_c": [float(q) for q in run["cycle_charges"]],
            "step_s": run["largest_step"]}


def checked_sweep(corner, workdir, delays, code=32):
    """The sweep near zero phase, with the offsets and charges of its fitted cycles under "quarter" from the same
    sweep at a quarter of the step. The quarter-step run starts beside the sweep, and is run again after it only
    where the sweep had to be moved to centre its zero (pfdcp_runs.centre_by_moves)."""
    workdir = Path(workdir)
    found = workers.side_by_side({
        "sweep": (pfdcp_runs.sweep_at, corner, workdir / "step", delays, 0, pfdcp_runs.PULSE_STEP, pfdcp_runs.MAX_STEP,
                  code),
        "quarter": (quarter_sweep, corner, workdir / "quarter", delays, code)}, 2)
    run, shift = pfdcp_runs.centre_by_moves(corner, workdir, delays, found["sweep"], pfdcp_runs.PULSE_STEP,
                                            pfdcp_runs.MAX_STEP, code)
    quarter = quarter_sweep(corner, workdir / "quarter_shifted", delays, code, shift) if shift else found["quarter"]
    fitted = pfdcp_runs.small_phase_gain(run, 1.0)["cycles"]
    return sweep_record(run) | {"quarter": {"offsets_s": [quarter["offsets_s"][m] for m in fitted],
                                            "charge_c": [quarter["charge_c"][m] for m in fitted],
                                            "step_s": quarter["step_s"]}}


def far_sweep(corner, workdir, delays, code=32, step_scale=1):
    """The model's longer offsets, out to the modulator's reach, with the dac word zero, after a settled cycle at
    the sweep's centre and a reference period apart as in the loop, because the pump's charge depends on the
    time since its last pulse. Pulses up to DETECTOR_HELD_PS are held to the bench's step, and longer ones
    are left to the simulator's own step control."""
    workdir = Path(workdir)
    middle = pfdcp_runs.centre(delays)
    settle = pfdcp_runs.SETTLE
    plan = [(middle, 0)] * settle + [(middle + ps, 0) for ps in DETECTOR_OFFSETS_PS]
    held = [settle + k for k, ps in enumerate(DETECTOR_OFFSETS_PS) if abs(ps) <= DETECTOR_HELD_PS]
    run = pfdcp_runs.run_sweep(corner, workdir, delays, pfdcp_runs.PULSE_STEP / step_scale,
                               pfdcp_runs.MAX_STEP / step_scale, code, cycles=held, plan=plan)
    cycles = range(settle, len(plan))
    return {"offsets_s": [float(run["offsets"][m]) for m in cycles],
            "charge_c": [float(run["cycle_charges"][m]) for m in cycles],
            "step_s": run["largest_step"]}


def joined_sweep(near, far):
    """The sweep that detector_curve takes: the cycles of both runs, and the near run's alone for the gain."""
    return {
        "offsets_s": near["offsets_s"] + far["offsets_s"],
        "charge_c": near["charge_c"] + far["charge_c"],
        "small_offsets_s": near["offsets_s"],
        "small_charge_c": near["charge_c"],
        "span_s": near["span_s"],
        "zero_pulse_s": near["zero_pulse_s"],
        "step_s": max(near["step_s"], far["step_s"]),
    }


def detector_curve(sweep, pump, code):
    """The detector's curve from its sweep, with the pump's DC charge taken out, and its gain near zero net
    charge as the pfdcp bench takes it: the slope within span_s of the sweep's zero, over the mean pump current.

    The points are sorted by offset, so the curve does not depend on the order of the sweep's cycles.
    """
    offsets = np.asarray(sweep["offsets_s"], dtype=float)
    charges = np.asarray(sweep["charge_c"], dtype=float)
    if offsets.shape != charges.shape or offsets.ndim != 1 or len(offsets) < 3:
        raise MeasureError("the detector's sweep needs three or more paired cycles")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges))):
        raise MeasureError("a detector offset or charge is not finite")
    order = np.argsort(offsets)
    offsets, charges = offsets[order], charges[order]
    if np.any(np.diff(offsets) <= 0):
        raise MeasureError("two detector offsets coincide")
    up = float(np.interp(code, pump["codes"], pump["up_a"]))
    down = float(np.interp(code, pump["codes"], pump["down_a"]))
    small = np.argsort(np.asarray(sweep["small_offsets_s"], dtype=float))
    small_offsets = np.asarray(sweep["small_offsets_s"], dtype=float)[small]
    small_charges = np.asarray(sweep["small_charge_c"], dtype=float)[small]
    zero = zero_crossing(small_offsets, small_charges)
    slope = slope_near(small_offsets, small_charges, zero, sweep["span_s"])
    up_rise, up_fall, down_rise, down_fall = sweep["zero_pulse_s"]
    return {
        "offsets_s": [float(o) for o in offsets],
        "charge_c": [float(q) for q in charges],
        "correction_c": [float(q - (up if o > 0 else down) * o) for o, q in zip(offsets, charges)],
        "pd_gain": float(slope / (0.5 * (up + down))),
        "zero_s": float(zero),
        "reset_s": min(up_fall - up_rise, down_fall - down_rise),
        "step_s": sweep["step_s"],
        "code": code,
    }


# dac window charge against its word

def measure_dac(corner, workdir, delays, code=DAC_MEASURED_CODE, step_scale=1, words=pfdcp_runs.DAC_WORDS):
    """The dac's window charge into out at each word, each window after a settled cycle, with the cycle of the
    detector's sweep."""
    workdir = Path(workdir)
    return dac_table(pfdcp_runs.dac_windows(corner, workdir, delays, words, pfdcp_runs.PULSE_STEP / step_scale,
                                            code=code))


def dac_table(run):
    """The model's dac: window charge against word, sorted, with word zero at zero charge, at the run's pump
    code and window length."""
    words = [int(w) for w in run["words"]]
    charges = [float(q) for q in run["charge_c"]]
    if len(words) != len(charges) or len(words) < 2:
        raise MeasureError("the dac's run needs a charge for each of two or more words")
    if 0 in words or len(set(words)) != len(words):
        raise MeasureError("the dac's words must be distinct and not zero")
    if not all(math.isfinite(q) for q in charges):
        raise MeasureError("a dac window charge is not finite")
    window, code = float(run["window_s"]), int(run["code"])
    if not (math.isfinite(window) and window > 0) or not 1 <= code <= 63:
        raise MeasureError("the dac's window length or pump code is out of range")
    if min(words) > 0 or max(words) < 0:
        raise MeasureError("the dac's words must have both signs")
    points = sorted(zip(words + [0], charges + [0.0]))
    return {"words": [w for w, _ in points], "charge_c": [q for _, q in points], "window_s": window,
            "code": code}


def sequence_channels():
    """The modulator's cancellation words after its start-up, at the TX channel of the jitter row and its RX LO."""
    from model import sequence

    tx = sequence.tx_word(sequence.NOISE_CARRIER_HZ)
    return {name: modulator_words(word) for name, word in (("tx", tx), ("rx", tx - sequence.IF_OFFSET))}


def modulator_words(word, count=SEQUENCE_WORDS, skip=SEQUENCE_SKIP):
    """The dac words that the modulator gives for a channel word N.F (in fraction LSB), as the loop's RTL does."""
    n_int, frac = divmod(int(word), 1 << 20)
    run = mash.run(frac, skip + count, n_int=n_int, cancel_delay=cosim.CANCEL_DELAY)
    return [int(q) for q in run.q[skip:]]


def measure_sequence(corner, workdir, delays, words, code=DAC_MEASURED_CODE, step_scale=1):
    """The dac's window charge in every cycle of a run of the modulator's words, a reference period apart."""
    return pfdcp_runs.sequence_windows(corner, Path(workdir), delays, words, code=code,
                                       pulse_step=pfdcp_runs.PULSE_STEP / step_scale) | {"code": code}


def sign_gains(runs, start=SEQUENCE_FIT_FROM):
    """Charge per word of each sign under the modulator's words, a least-squares line through zero over every
    run's windows from the start-th on: {"positive": C, "negative": C}."""
    words, charges = [], []
    for run in runs:
        if len(run["words"]) != len(run["charge_c"]):
            raise MeasureError("a sequence needs one charge for each word")
        words += [int(w) for w in run["words"][start:]]
        charges += [float(q) for q in run["charge_c"][start:]]
    words, charges = np.asarray(words, dtype=float), np.asarray(charges, dtype=float)
    if not np.all(np.isfinite(charges)):
        raise MeasureError("a window charge of the sequence is not finite")
    gains = {}
    for name, side in (("positive", words > 0), ("negative", words < 0)):
        if np.count_nonzero(side) < 2:
            raise MeasureError(f"the sequences hold fewer than two {name} words from word {start + 1} on")
        gains[name] = float(np.sum(words[side] * charges[side]) / np.sum(words[side] ** 2))
    return gains


def sequence_table(runs, windows):
    """The model's dac from the modulator's own words: each sign's fitted charge per word (sign_gains) out to
    full scale, at the window length and pump code of the run of single windows."""
    if any(int(run["code"]) != int(windows["code"]) for run in runs):
        raise MeasureError("the sequences and the single windows ran at different pump codes")
    gains = sign_gains(runs)
    return {"words": [-32, 0, 31], "charge_c": [-32 * gains["negative"], 0.0, 31 * gains["positive"]],
            "window_s": windows["window_s"], "code": windows["code"]}


# noise of the pump and dac while they conduct

PUMP_NOISE_STATES = {"up": (True, False, False, 0), "down": (False, True, False, 0), "dac": (False, False, True, 16)}


def pump_noise_codes(corner, workdir, codes):
    """Noise current into the held output, and its DC current, with up on, down on and the dac on at word 16,
    at each pump code in turn in one run."""
    vdd = corner["vdd"]
    codes = [int(code) for code in codes]
    if not codes or len(set(codes)) != len(codes) or not all(1 <= code <= 63 for code in codes):
        raise MeasureError(f"pump noise needs distinct codes from 1 to 63, not {codes}")
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for code in codes:
        lines += word_alters("i", code, 6, vdd) + word_alters("q", 0, 6, vdd)
        lines += ["alter vupin dc = 0", "alter vdnin dc = 0", f"alter vwinin dc = {vdd}"]
        lines += ["op", f"let i_idle{code} = i(vout)", f"echo \"i_idle{code} = $&i_idle{code}\""]
        for name, (up, down, window, word) in PUMP_NOISE_STATES.items():
            tag = f"{name}{code}"
            lines += [f"alter vupin dc = {vdd if up else 0}", f"alter vdnin dc = {vdd if down else 0}",
                      f"alter vwinin dc = {0 if window else vdd}"]
            lines += word_alters("q", word, 6, vdd)
            lines += ["op", f"let i_{tag} = i(vout)", f"echo \"i_{tag} = $&i_{tag}\""]
            # an op between noise runs shifts ngspice's plot numbers, so the spectrum is taken as the plot
            # before the integrated one that each run leaves current
            lines += ["noise v(sense) vnin dec 5 1e2 1e9", "setplot previous",
                      f"wrdata noise_{tag}.txt onoise_spectrum"]
    deck = pump_deck(corner) + "hsense sense 0 vout 1\nvnin nin 0 dc 0 ac 1\n" + "\n".join(lines) + "\n.endc\n.end\n"
    log = spice.run(deck, "pump_noise", workdir)
    values = printed(log, [f"i_{name}{code}" for code in codes for name in ["idle", *PUMP_NOISE_STATES]])
    result = {}
    hz = None
    for code in codes:
        found = {}
        for name in PUMP_NOISE_STATES:
            data = spice.read_wrdata(Path(workdir) / f"noise_{name}{code}.txt")
            if hz is None:
                hz = [float(x) for x in data["frequency"]]
            elif len(data["frequency"]) != len(hz) or not np.allclose(data["frequency"], hz):
                raise MeasureError("the pump's noise runs differ in frequency")
            found[name] = [float(x) ** 2 for x in data["onoise_spectrum"]]
            found[f"{name}_a"] = abs(values[f"i_{name}{code}"] - values[f"i_idle{code}"])
        result[code] = found
    return hz, result


def pump_noise(corner, workdir, code):
    """Pump and dac noise at one pump code, the code that the loop runs at."""
    hz, found = pump_noise_codes(corner, workdir, [code])
    return {"hz": hz, "code": int(code)} | found[int(code)]


# timing noise of the detector's and the retimer's edges

# the edges that start the pump's pulses, each from its input through every node that it switches;
# the reset ends both pulses together, so its own timing noise cancels but for the pump's mismatch
EDGE_PATHS = {
    "up": ("ref", ["refb", "refd", "xus1", "uq", "upb", "up"]),
    "down": ("clk", ["x", "xa", "xd", "sn", "aq", "fa", "fbb", "fbd", "xds1", "dq", "dnb", "dn"]),
}
RETIMER_NODES = {"x", "xa", "xd", "sn", "aq", "fa", "fbb", "fbd"}
EDGE_STEP = 8e-12
EDGE_MAX_STEP = 0.5e-9
EDGE_CLOCKS = 3
# the down path from the clock edge to dn took 2.4 ns on the first extracted layout at typical, 1.0 ns on the schematic
EDGE_SPAN = (-0.3e-9, 4e-9)
EDGE_AGREE = (1e-12, 0.05)
EDGE_CLK_HZ = 54e6
BENCH_NODES = {"0", "vdd", "ref", "div", "clk", "ref_in", "div_in", "clk_in", "ib", "ib_vco", "ib_tune", "out",
               "fb", "sense", "nin", "envelope", "stepping"} | {f"{p}{k}" for p in "iq" for k in range(6)} \
    | {f"{p}{k}_in" for p in "iq" for k in range(6)}


def subckt(text, name):
    """Ports and body of a subcircuit in a netlist's text."""
    match = re.search(rf"^\.subckt {name} (.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if match is None:
        raise spice.SimulationError(f"the netlist holds no {name} subcircuit")
    return match.group(1).split(), match.group(2)


def instance_nodes(line):
    """Nodes of one device or instance line; the kit's devices take four, a capacitor two."""
    words = line.split("$")[0].split()
    if not words or words[0][0].lower() not in "xcr":
        return []
    if words[0][0].lower() in "cr":
        return words[1:3]
    plain = [w for w in words[1:] if "=" not in w]
    return plain[:-1]


def inner_nodes(ports, body):
    found = []
    for line in body.splitlines():
        for node in instance_nodes(line):
            if node not in ports and node not in found:
                found.append(node)
    return found


def reconnect(body, instance, nodes, cell):
    """A body with one instance line's nodes extended and its cell renamed."""
    lines = body.splitlines()
    index = next((k for k, line in enumerate(lines) if line.split()[:1] == [instance]), None)
    if index is None:
        raise spice.SimulationError(f"no instance {instance} to bring nodes out of")
    old = instance_nodes(lines[index])
    lines[index] = " ".join([instance, *old, *nodes, cell])
    return "\n".join(lines)


def pfdcp_probe(corner):
    """Copies of pfdcp, pfd and pfd_detector with every inner node brought out, and the probed node names."""
    netlist = Path(corner["netlist"]).read_text()
    if spice.drawn(corner):
        return flat_probe(corner, netlist)
    det_ports, det_body = subckt(netlist, "pfd_detector")
    pfd_ports, pfd_body = subckt(netlist, "pfd")
    top_ports, top_body = subckt((ROOT / "analog" / "pfdcp.spice").read_text(), "pfdcp")
    det_inner = inner_nodes(det_ports, det_body)
    pfd_inner = inner_nodes(pfd_ports, pfd_body)
    top_inner = inner_nodes(top_ports, top_body)
    probed = top_inner + pfd_inner + det_inner
    if len(set(probed)) != len(probed) or set(probed) & BENCH_NODES:
        raise spice.SimulationError("a probed node of the detector shares its name with another node")
    text = f".subckt pfd_detector_probe {' '.join(det_ports + det_inner)}{det_body}.ends pfd_detector_probe\n"
    body = reconnect(pfd_body, "xdet", det_inner, "pfd_detector_probe")
    text += f".subckt pfd_probe {' '.join(pfd_ports + pfd_inner + det_inner)}{body}\n.ends pfd_probe\n"
    body = reconnect(top_body, "xpfd", pfd_inner + det_inner, "pfd_probe")
    text += f".subckt pfdcp_probe {' '.join(top_ports + probed)}{body}\n.ends pfdcp_probe\n"
    instance = f"xdut vdd 0 vdd ref div clk {' '.join(f'i{k}' for k in range(6))} " \
               f"{' '.join(f'q{k}' for k in range(6))} ib out fb {' '.join(probed)} pfdcp_probe"
    return text, instance, probed


def flat_probe(corner, netlist):
    """The extracted pfdcp with the inner nodes of its detector, retimer and top level brought out, each under
    its name in its own block (xpfd_xdet_uq as uq), as the schematic's copies bring them out."""
    ports, body = subckt(netlist, "pfdcp")
    inner = [node for node in inner_nodes(ports, body) if node != "0" and not node.startswith(("xcp_", "xqdac_"))]
    probed = [re.sub(r"^(xpfd_)?(xdet_)?", "", node) for node in inner]
    if len(set(probed)) != len(probed) or set(probed) & BENCH_NODES:
        raise spice.SimulationError("a probed node of the extracted detector shares its name with another node")
    text = f".subckt pfdcp_probe {' '.join(ports + inner)}{body}.ends pfdcp_probe\n"
    instance = f"xdut vdd 0 vdd ref div clk {' '.join(f'i{k}' for k in range(6))} " \
               f"{' '.join(f'q{k}' for k in range(6))} ib out fb {' '.join(probed)} pfdcp_probe"
    return text, instance, probed


def edge_deck(corner, code, step):
    """One feedback edge and one reference edge on the detector, with the pump and dac as its load.

    The reference, the divider output and the vco clock come from sources through kit inverters, and
    a source holds the pump's output at OUT_V.
    """
    vdd = corner["vdd"]
    period = 1.0 / EDGE_CLK_HZ
    edge = 150e-12
    probe, instance, probed = pfdcp_probe(corner)
    div_rise = (EDGE_CLOCKS - 1) * period + 1.5e-9
    centre = EDGE_CLOCKS * period
    stop = centre + 6e-9
    div = f"pwl(0 {vdd} {div_rise - edge:.6e} {vdd} {div_rise:.6e} 0)"
    ref = f"pwl(0 {vdd} {centre - edge:.6e} {vdd} {centre:.6e} 0)"
    stepping = pfdcp_runs.step_source([(centre + EDGE_SPAN[0], centre + EDGE_SPAN[1])], step)
    saved = " ".join(f"v({node})" for node in ["ref", "div", "clk", "fb"] + probed)
    return header(corner, "detector and retimer edges") + probe + f"""
vsup vdd 0 {vdd}
xbias vdd 0 vdd ib ib_vco ib_tune bias
xlv ib_vco ib_vco vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 m=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xlt ib_tune ib_tune vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 m=5 as=1.16 ad=1.16 ps=8.58 pd=8.58
vclk clk_in 0 pulse({vdd} 0 0 {edge} {edge} {period / 2 - edge:.6e} {period:.6e})
xck clk_in clk vdd 0 bench_inv wn=1 wp=2
vdiv div_in 0 {div}
xdiv div_in div vdd 0 bench_inv
vref ref_in 0 {ref}
xref ref_in ref vdd 0 bench_inv
{word_lines('i', code, 6)}
{word_lines('q', 0, 6)}
{instance}
cfb fb 0 5f
vout out 0 {OUT_V}
{stepping}
.ic v(uq)=0 v(dq)=0 v(xum1)=0 v(xdm1)=0 v(xus1)={vdd} v(xds1)={vdd}
.options method=trap klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1n {stop:.6e} 0 {EDGE_MAX_STEP:.4e}
wrdata edges.txt {saved}
.endc
.end
""", centre, probed


def edge_crossings(data, vdd, centre):
    """Each path's input and node crossings, in order, alternating from the input's rising edge."""
    t = data["time"]
    found = {}
    for path, (source, nodes) in EDGE_PATHS.items():
        rises = crossings(t, data[f"v({source})"], vdd / 2, "rise")
        rises = rises[rises > centre + EDGE_SPAN[0]]
        if len(rises) == 0:
            raise MeasureError(f"no {source} edge on the {path} path")
        times = [(source, float(rises[0]))]
        for k, node in enumerate(nodes):
            sense = "fall" if k % 2 == 0 else "rise"
            after = crossings(t, data[f"v({node})"], vdd / 2, sense)
            after = after[after > times[-1][1]]
            if len(after) == 0 or after[0] > centre + EDGE_SPAN[1]:
                raise MeasureError(f"node {node} does not {sense} within the {path} edge's window")
            times.append((node, float(after[0])))
        found[path] = times
    return found


def frozen_edge_deck(corner, code, probed, frozen):
    """The detector held at each node's crossing in turn; each output is the noise current into that node."""
    vdd = corner["vdd"]
    probe, instance, _ = pfdcp_probe(corner)
    held = ["ref", "div", "clk", "fb"] + probed
    first = frozen[0][1]
    lines = [f"vh_{name} {name} 0 dc {first[name]:.6f}" for name in held]
    lines += [f"hs_{node} s_{node} 0 vh_{node} 1" for node, _ in frozen]
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for node, levels in frozen:
        control += [f"alter vh_{name} dc = {levels[name]:.6f}" for name in held]
        control += ["op", f"let held_{node} = i(vh_{node})", f"echo \"held_{node} = $&held_{node}\""]
        control += [f"noise v(s_{node}) vnin dec 5 1e2 1e9", "setplot previous",
                    f"wrdata frozen_{node}.txt onoise_spectrum"]
    return header(corner, "detector held at each edge node's crossing") + probe + f"""
vsup vdd 0 {vdd}
xbias vdd 0 vdd ib ib_vco ib_tune bias
xlv ib_vco ib_vco vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 m=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xlt ib_tune ib_tune vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 m=5 as=1.16 ad=1.16 ps=8.58 pd=8.58
{word_lines('i', code, 6)}
{word_lines('q', 0, 6)}
{instance}
vout out 0 {OUT_V}
vnin nin 0 dc 0 ac 1
""" + "\n".join(lines + control) + "\n.endc\n.end\n"


def edge_run(corner, workdir, code, step):
    deck, centre, probed = edge_deck(corner, code, step)
    spice.run(deck, "edges", workdir)
    data = spice.read_wrdata(Path(workdir) / "edges.txt")
    return data, edge_crossings(data, corner["vdd"], centre), probed


def measure_edge_noise(corner, workdir, code):
    """Device noise of every node that the up and down edges pass through, held at its threshold crossing.

    A noise current i into a node while its driver charges it with the current I moves its crossing
    by the charge over I, and a shift passes unchanged down the chain of gates. Each node therefore
    takes the noise that its own devices put into it, with every node of the detector held by a
    source at its voltage at that node's crossing (the held source's DC current is I), over the
    window from its driver's crossing to its own. Noise before that window is restored by the
    driver. The edges come from a transient at EDGE_STEP, and its stage delays must agree with a
    rerun at a quarter of the step.
    """
    workdir = Path(workdir)
    vdd = corner["vdd"]
    data, found, probed = edge_run(corner, workdir / "quarter", code, EDGE_STEP / 4)
    _, coarse, _ = edge_run(corner, workdir / "step", code, EDGE_STEP)
    for path, times in found.items():
        rough_times = coarse[path]
        for (node, fine), (_, before), (_, rough), (_, rough_before) in zip(times[1:], times, rough_times[1:],
                                                                             rough_times):
            delay, again = fine - before, rough - rough_before
            if abs(delay - again) > max(EDGE_AGREE[0], EDGE_AGREE[1] * delay):
                raise MeasureError(f"the delay to {node} is {again * 1e12:.2f} ps at the step and "
                                   f"{delay * 1e12:.2f} ps at a quarter of it")

    points, frozen = [], []
    for path, times in found.items():
        for (node, when), (driver, before) in zip(times[1:], times):
            levels = {name: float(np.interp(when, data["time"], data[f"v({name})"]))
                      for name in ["ref", "div", "clk", "fb"] + probed}
            levels[node] = vdd / 2
            slope = np.gradient(data[f"v({node})"], data["time"])
            points.append({"path": path, "node": node, "driver": driver,
                           "group": "retimer" if node in RETIMER_NODES else "detector",
                           "crossing_s": when, "window_s": when - before,
                           "slew_v_per_s": float(abs(np.interp(when, data["time"], slope)))})
            frozen.append((node, levels))
    log = spice.run(frozen_edge_deck(corner, code, probed, frozen), "frozen", workdir)
    currents = printed(log, [f"held_{node}" for node, _ in frozen])
    hz = None
    for point in points:
        node = point["node"]
        spectrum = spice.read_wrdata(workdir / f"frozen_{node}.txt")
        if hz is None:
            hz = [float(x) for x in spectrum["frequency"]]
        elif len(spectrum["frequency"]) != len(hz) or not np.allclose(spectrum["frequency"], hz):
            raise MeasureError("the frozen edge runs differ in frequency")
        point["current_a"] = abs(currents[f"held_{node}"])
        if not point["current_a"] > 0:
            raise MeasureError(f"no current charges {node} at its crossing")
        point["density_a2_per_hz"] = [float(x) ** 2 for x in spectrum["onoise_spectrum"]]
    return {"hz": hz, "code": int(code), "points": points}


# vco phase noise from its impulse sensitivity and the device noise at frozen points of the cycle

def probe_circuit(corner):
    """The vco bench circuit with the ring's five stage nodes brought out of a copy of the vco."""
    netlist = Path(corner["netlist"]).read_text()
    match = re.search(r"^\.subckt vco (.*?)$(.*?)^\.ends", netlist, re.M | re.S | re.I)
    if match is None:
        raise spice.SimulationError("the netlist holds no vco subcircuit")
    ports = match.group(1).split()
    probe = f".subckt vco_probe {' '.join(ports + PROBED)}{match.group(2)}.ends vco_probe\n"
    circuit = vco_sweep._circuit(corner)
    instance = next((line for line in circuit.splitlines() if line.startswith("xvco ")), None)
    if instance is None or not instance.endswith(" vco"):
        raise spice.SimulationError("the vco bench circuit has no vco instance")
    circuit = circuit.replace(instance, instance[:-len(" vco")] + " " + " ".join(PROBED) + " vco_probe")
    return circuit + probe


def isf_deck(corner, coarse, band, vtune, stop, step, kicks):
    """Two transients, without and with charge kicks into the first stage node."""
    edge = KICK_EDGE
    points = [(0.0, 0.0)]
    for when in kicks:
        points += [(when, 0.0), (when + edge, KICK_CHARGE / edge), (when + 2 * edge, 0.0)]
    wave = " ".join(f"{t:.6e} {i:.6e}" for t, i in points)
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             "save " + " ".join(f"v({n})" for n in PROBED)]
    lines += vco_sweep._settings((coarse, band, vtune), corner["vdd"])
    lines += [f"tran {step:.4e} {stop:.6e} 0 {step:.4e}", "wrdata isf_free.txt " + " ".join(f"v({n})" for n in PROBED),
              "destroy all", "alter ikick dc = 0", f"alter @ikick[pwl] = [ {wave} ]",
              f"tran {step:.4e} {stop:.6e} 0 {step:.4e}", "wrdata isf_kicked.txt v(n0)", ".endc", ".end", ""]
    return probe_circuit(corner) + "ikick 0 n0 pwl(0 0 1 0)\n" + "\n".join(lines)


def frozen_deck(corner, coarse, band, vtune, levels, weights, lines_v):
    """The ring held at one point of its cycle; output is the sensitivity-weighted sum of the held nodes' currents.

    The starve bias lines are held too, so that their noise, common to every stage, is left to the
    frequency-modulation path.
    """
    lines = [f"vhold{j} {node} 0 dc {levels[j]:.6f}" for j, node in enumerate(STAGES)]
    lines += [f"vline_{node} {node} 0 dc {value:.6f}" for node, value in zip(BIAS_LINES, lines_v)]
    controls = " ".join(f"vhold{j}" for j in range(len(STAGES)))
    gains = " ".join(f"{w:.6e}" for w in weights)
    lines += [f"hsense sense 0 poly({len(STAGES)}) {controls} 0 {gains}", "vnin nin 0 dc 0 ac 1"]
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    control += vco_sweep._settings((coarse, band, vtune), corner["vdd"])
    control += ["noise v(sense) vnin dec 5 1e2 1e9", "setplot noise1", "wrdata frozen.txt onoise_spectrum",
                ".endc", ".end", ""]
    return probe_circuit(corner) + "\n".join(lines) + "\n" + "\n".join(control)


def bias_line_gains(corner, workdir, coarse, band, vtune, bias, guess):
    """Vco frequency change per volt on each starve bias line, from one transient that steps the held lines."""
    vdd = corner["vdd"]
    slowest = 0.9 * guess
    plateau = (VCO_SETTLE + VCO_COUNT + 1.5) / slowest
    start = vco_sweep.EN_DELAY + VCO_STARTUP / slowest
    steps = []
    for k in range(len(BIAS_LINES)):
        for sign in (-1, 1):
            steps.append([value + (sign * LINE_STEP if j == k else 0.0) for j, value in enumerate(bias)])
    times = plateaus(start, [plateau] * len(steps))
    sources = []
    for j, node in enumerate(BIAS_LINES):
        points = [(0.0, steps[0][j])]
        for k in range(1, len(steps)):
            points += [(times[k], steps[k - 1][j]), (times[k] + VCO_RAMP, steps[k][j])]
        wave = " ".join(f"{t:.6e} {v:.6f}" for t, v in points)
        sources.append(f"vline_{node} {node} 0 pwl({wave})")
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "save v(out)"]
    lines += vco_sweep._settings((coarse, band, vtune), vdd)
    step = 1.0 / (LINE_STEPS * 1.2 * guess)
    lines += [f"tran {step:.4e} {times[-1]:.6e} 0 {step:.4e}", "wrdata lines.txt v(out)", ".endc", ".end", ""]
    spice.run(probe_circuit(corner) + "\n".join(sources) + "\n" + "\n".join(lines), "lines", workdir)
    data = spice.read_wrdata(Path(workdir) / "lines.txt")
    edges = crossings(data["time"], data["v(out)"], vdd / 2, "rise")
    freq = [plateau_frequency(edges, times[k] + VCO_SETTLE / slowest, times[k + 1])[0] for k in range(len(steps))]
    return [(freq[2 * k + 1] - freq[2 * k]) / (2 * LINE_STEP) for k in range(len(BIAS_LINES))]


def bias_line_noise(corner, workdir, coarse, band, vtune, gains):
    """Frequency noise density in Hz^2/Hz that the starve bias lines carry, at the ring's operating point."""
    weights = " ".join(f"{g:.6e}" for g in gains)
    controls = " ".join(f"{node} 0" for node in BIAS_LINES)
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    control += vco_sweep._settings((coarse, band, vtune), corner["vdd"])
    control += ["noise v(fm) vnin dec 5 1e2 1e9", "setplot noise1", "wrdata line_noise.txt onoise_spectrum",
                ".endc", ".end", ""]
    deck = (probe_circuit(corner) + f"efm fm 0 poly({len(BIAS_LINES)}) {controls} 0 {weights}\n"
            + "vnin nin 0 dc 0 ac 1\n" + "\n".join(control))
    spice.run(deck, "line_noise", workdir)
    data = spice.read_wrdata(Path(workdir) / "line_noise.txt")
    return np.asarray(data["frequency"]), np.asarray(data["onoise_spectrum"]) ** 2


def measure_vco_noise(corner, workdir, coarse, band, vtune):
    """Free-running vco phase noise density in rad^2/Hz at the vco, from the sensitivity and frozen-point noise."""
    workdir = Path(workdir)
    vdd = corner["vdd"]
    guess = 54e6
    period = 1.0 / guess
    first = vco_sweep.EN_DELAY + ISF_STARTUP * period
    stop = first + (ISF_KICKS * ISF_SPACING + 3) * period
    step = period / ISF_STEPS

    # free run for the edge times, then kicks placed from them
    spice.run(isf_deck(corner, coarse, band, vtune, stop, step, []), "isf_plan", workdir)
    free = spice.read_wrdata(workdir / "isf_free.txt")
    t = free["time"]
    rises = measure_window(crossings(t, free["v(n0)"], vdd / 2, "rise"), first)
    if len(rises) < ISF_KICKS * ISF_SPACING + 2:
        raise MeasureError(f"only {len(rises)} ring periods in the sensitivity run")
    period = float(np.mean(np.diff(rises[-ISF_KICKS * ISF_SPACING:])))
    phases = np.arange(ISF_KICKS) / ISF_KICKS
    kicks = [rises[k * ISF_SPACING] + phases[k] * period for k in range(ISF_KICKS)]
    spice.run(isf_deck(corner, coarse, band, vtune, stop, step, kicks), "isf", workdir)
    free = spice.read_wrdata(workdir / "isf_free.txt")
    kicked = spice.read_wrdata(workdir / "isf_kicked.txt")
    base = crossings(free["time"], free["v(n0)"], vdd / 2, "rise")
    moved = crossings(kicked["time"], kicked["v(n0)"], vdd / 2, "rise")
    count = min(len(base), len(moved))
    shift = moved[:count] - base[:count]
    sensitivity = []
    for k, when in enumerate(kicks):
        before = np.searchsorted(base, when) - 1
        after = before + ISF_SPACING
        if before < 0 or after >= count:
            raise MeasureError("a kick has no edge before or after it")
        sensitivity.append(-2 * np.pi * (shift[after] - shift[before]) / period / KICK_CHARGE)
    sensitivity = np.array(sensitivity)

    # delays of the other stages' rising edges after the first stage's
    delays = []
    for node in STAGES:
        edges = crossings(free["time"], free[f"v({node})"], vdd / 2, "rise")
        ref = base[len(base) // 2]
        later = edges[edges >= ref]
        delays.append(float((later[0] - ref) % period))

    # frozen points: stage voltages at equal steps of the cycle, with each node's weight
    cycle_start = base[len(base) // 2]
    late = free["time"] > cycle_start
    bias = [float(np.mean(free[f"v({node})"][late])) for node in BIAS_LINES]
    density = None
    for m in range(FROZEN_POINTS):
        when = cycle_start + m * period / FROZEN_POINTS
        levels = [float(np.interp(when, free["time"], free[f"v({node})"])) for node in STAGES]
        weights = [float(np.interp(((m / FROZEN_POINTS) - delays[j] / period) % 1.0,
                                   np.append(phases, 1.0), np.append(sensitivity, sensitivity[0])))
                   for j in range(len(STAGES))]
        spice.run(frozen_deck(corner, coarse, band, vtune, levels, weights, bias), f"frozen{m}", workdir)
        data = spice.read_wrdata(workdir / "frozen.txt")
        spectrum = np.asarray(data["onoise_spectrum"]) ** 2
        density = spectrum if density is None else density + spectrum
    freq = np.asarray(data["frequency"])
    rate = density / FROZEN_POINTS
    gains = bias_line_gains(corner, workdir, coarse, band, vtune, bias, 1.0 / period)
    line_hz, line_density = bias_line_noise(corner, workdir, coarse, band, vtune, gains)
    if not np.allclose(line_hz, freq):
        raise MeasureError("the two noise runs differ in frequency")
    return {
        "hz": [float(x) for x in freq],
        "phase_rad2_per_hz": [float(x) for x in (rate + (2 * np.pi) ** 2 * line_density) / (2 * np.pi * freq) ** 2],
        "stage_phase_rad2_per_hz": [float(x) for x in rate / (2 * np.pi * freq) ** 2],
        "line_phase_rad2_per_hz": [float(x) for x in line_density / freq ** 2],
        "line_gains_hz_per_v": gains,
        "isf_rad_per_c": [float(x) for x in sensitivity],
        "period_s": period,
        "stage_delays_s": delays,
    }


def measure(corner, workdir):
    """Every parameter of the model; the vco's noise is taken on the band and at the voltage where the
    middle channel locks in the model, and the pump's, the dac's and the detector's at its trimmed code."""
    from model import sequence

    workdir = Path(workdir)
    params = measure_plant_and_detector(corner, workdir, workdir / "detector", checks=True)
    cal, runs = sequence.cold_start(params, sequence.NOISE_CARRIER_HZ, cycles=sequence.ACQUIRE_CYCLES)
    vtune = runs["tx"]["vtune"]
    params |= side_by_side({
        "edge_noise": (measure_edge_noise, corner, workdir / "edge_noise", cal["icp"]),
        "vco_noise": (measure_vco_noise, corner, workdir / "vco_noise", cal["coarse"], cal["band"], vtune),
        "pump_noise": (pump_noise, corner, workdir / "pump_noise", cal["icp"])})
    params["vco_noise"] |= {"coarse": cal["coarse"], "band": cal["band"], "vtune": vtune}
    return params
