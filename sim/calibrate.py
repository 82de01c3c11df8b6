"""Band search and pump trim as the sequencer runs them, on the transistor vco and tune control at one corner."""

import math
import sys

from model import calibration
from sim import measure, mmd_decks, spice, tunectl_decks, vco_sweep, workers

REF_HZ = 2e6
REF_PERIOD = 1 / REF_HZ
IF_OFFSET = 477102
LF_INNER = "zero"

# counted after the ring has settled from enable; a two-cycle read is up to 0.13% off, about one code
SKIP_CYCLES = 10
COUNT_CYCLES = 32

FORCES = ("lo", "mid", "hi")
TRIM_PROCESSES = 2
COUNT_MAX = 1023


class CalibrationError(spice.SimulationError):
    pass


def log(*words):
    print(*words, file=sys.stderr, flush=True)


def lo_count(f_vco, periods):
    """The sequencer's count of lo_dig over a gate of `periods` reference periods.

    lo_dig is the vco divided by two. The count is the number of its rising edges in a window of
    periods x 500 ns, which is the floor of f_vco / 2 x periods x 500 ns. The RTL's count can be
    one more, depending on where the first lo_dig edge falls against the synchronised gate, and
    it saturates at 1023 as the counter does.
    """
    if not f_vco > 0:
        raise CalibrationError(f"no count for a vco at {f_vco} Hz")
    return min(math.floor(f_vco * periods / (2 * REF_HZ)), COUNT_MAX)


def channel_word(ratio):
    """The 25-bit channel word (N in bits 24:20, fraction below) of a division ratio."""
    word = round(ratio * 2**20)
    if abs(word - ratio * 2**20) > 1e-6:
        raise ValueError(f"ratio {ratio} is not a whole number of 2^-20")
    return word


def forced_voltages(corner, workdir):
    """The tune control's low, middle and high forced voltages on vtune, from its transistors.

    The deck is the tune-control bench's own sequence: precharge with the middle forced, then
    low, then high, each read over the last microsecond of its window.
    """
    from sim.tunectl_measure import mean_between

    spice.run(tunectl_decks.sequence_deck(corner), "sequence", workdir)
    data = spice.read_wrdata(workdir / "sequence.dat")
    t, vtune, us = data["time"], data["v(vtune)"], 1e-6
    volts = {
        "mid": mean_between(t, vtune, (tunectl_decks.T_LOW - 1) * us, tunectl_decks.T_LOW * us),
        "lo": mean_between(t, vtune, (tunectl_decks.T_HIGH - 1) * us, tunectl_decks.T_HIGH * us),
        "hi": mean_between(t, vtune, (tunectl_decks.T_LOCK - 1) * us, tunectl_decks.T_LOCK * us),
    }
    if not volts["lo"] < volts["mid"] < volts["hi"]:
        raise CalibrationError("the forced voltages do not rise from low to high: "
                               + ", ".join(f"{name} {value:.4f} V" for name, value in volts.items()))
    return volts


def vco_frequencies(corner, workdir, points, guess):
    """Settled frequencies of the transistor vco at (code, volts) points, in one ngspice run."""
    sweep = [(code >> 5, code & calibration.FINE_TOP, volts) for code, volts in points]
    return vco_sweep.frequencies(sweep, workdir, guesses=[guess] * len(sweep), cycles=COUNT_CYCLES,
                                 skip=SKIP_CYCLES, corner=corner)


def codes(target, volts, frequency):
    """The sequencer's band, coarse range and pump code, with frequency(code, force) giving the vco in Hz."""
    def counted(code, force, periods, settle):
        return lo_count(frequency(code, force), periods)

    try:
        return calibration.run(target, counted)
    except calibration.CalibrationFailed as exc:
        raise CalibrationError(f"calibration failed: {exc}") from exc


def checked(result):
    """A pump code outside the sequencer's range fails, as the sequencer fails it; it is never clamped."""
    icp = result["icp"]
    if not calibration.CODE_MIN <= icp <= calibration.CODE_MAX:
        raise CalibrationError(f"calibration failed: pump code {icp} is outside "
                               f"{calibration.CODE_MIN} to {calibration.CODE_MAX}")
    return result


def calibrate(corner, workdir, ratio, channel=None, if_offset=IF_OFFSET):
    """Codes from the sequencer's algorithm on the transistor vco, with the tune control's forced voltages.

    The target is the sequencer's, for the channel word of `ratio` and the IF offset. The gain and
    lock voltage that come back set a run's starting state only, not its codes.
    """
    started = spice.cpu_seconds()
    channel = channel_word(ratio) if channel is None else channel
    target = calibration.target16(channel, if_offset)
    f_tx = ratio * REF_HZ
    guess = target / 16 / (16 * REF_PERIOD) * 2

    volts = forced_voltages(corner, workdir / "tunectl")
    log("calibration: forced " + ", ".join(f"{name} {volts[name]:.4f} V" for name in FORCES))

    # search trials one at a time, and both trim voltages of a band side by side
    found = {}
    runs = iter(range(10**6))

    def frequency(code, force):
        if (code, force) not in found:
            if force == "mid":
                found[code, force] = vco_frequencies(corner, workdir / f"vco{next(runs)}", [(code, volts[force])],
                                                   guess)[0]
            else:
                pair = {name: (vco_frequencies, corner, workdir / f"vco{next(runs)}", [(code, volts[name])], guess)
                        for name in ("lo", "hi")}
                for name, value in workers.side_by_side(pair, TRIM_PROCESSES).items():
                    found[code, name] = value[0]
        return found[code, force]

    result = checked(codes(target, volts, frequency))
    code = result["code"]
    for trial_code, force, periods, count in result["trials"]:
        log(f"calibration trial: code {trial_code} (coarse {trial_code >> 5}, band {trial_code & 31}) at {force}, "
            f"{periods} periods, count {count}, vco {found[trial_code, force] / 1e6:.4f} MHz")
    log(f"calibration: target {target / 16:.4f} counts over {calibration.SEARCH_PERIODS} periods, code {code}, "
        f"trim counts {result['trim_low']} and {result['trim_high']}, pump code {result['icp']}")

    # gain between the forced voltages, then the lock voltage by secant
    f_low, f_high = found[code, "lo"], found[code, "hi"]
    kvco = (f_high - f_low) / (volts["hi"] - volts["lo"])
    if not kvco > 0:
        raise CalibrationError(f"calibration failed: vco gain is not positive ({kvco:.4g} Hz/V)")
    v_est = volts["lo"] + (f_tx - f_low) / kvco
    f_est = vco_frequencies(corner, workdir / "lock", [(code, v_est)], f_tx)[0]
    v_lock = v_est + (f_tx - f_est) / kvco
    if not all(math.isfinite(x) for x in (v_est, f_est, v_lock)):
        raise measure.MeasureError("the lock voltage's secant gave no finite value")

    return {
        "code": code,
        "coarse": result["coarse"],
        "band": result["band"],
        "icp_code": result["icp"],
        "target16": target,
        "trim_low_count": result["trim_low"],
        "trim_high_count": result["trim_high"],
        "trials": result["trials"],
        "v_lo": volts["lo"],
        "v_mid": volts["mid"],
        "v_hi": volts["hi"],
        "kvco": kvco,
        "vtune": v_lock,
        "f_search": found[code, "mid"] if (code, "mid") in found else f_low + kvco * (volts["mid"] - volts["lo"]),
        "f_lock_mid": f_low + kvco * (volts["mid"] - volts["lo"]),
        "lf_inner": LF_INNER,
        "cal_cpu_s": spice.cpu_seconds() - started,
    }


def mmd_delay(corner, workdir, freq=54.24e6, word=11):
    """Clock-to-output delay of the transistor divider at this corner, for its behavioural stand-in."""
    import numpy as np

    from sim.divider_measure import lag

    here = dict(corner, dir=workdir)
    period = 1.0 / freq
    data = mmd_decks.simulate(here, "delay", freq, [(0.0, word)], mmd_decks.RAMP + (3 * (16 + word) + 8) * period)
    rises = data["out_rises"][data["out_rises"] > mmd_decks.RAMP + period]
    if len(rises) < 2:
        raise spice.SimulationError("the divider gave no output for its delay")
    return float(np.median(lag(data["clk_rises"], rises)))
