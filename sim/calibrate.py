"""Band search, gain measurement and pump code, as the logic will run them, on the vco bench's circuit."""

import math

from sim import spice, vco_sweep

REF_HZ = 2e6
RX_OFFSET = 477102
V_MID = 0.85
V_LOW = 0.70
V_HIGH = 1.00
UNIT_A = 200e-9
R2_OHM = 230e3
FC_HZ = 90e3
LF_INNER = "zero"


def pump_code(ratio, kvco):
    """Pump code that puts the unity-gain frequency at FC_HZ, fc = Icp R2 Kvco / (2 pi N)."""
    code = round(2 * math.pi * ratio * FC_HZ / (UNIT_A * R2_OHM * kvco))
    return min(63, max(8, code))


def calibrate(corner, workdir, ratio):
    f_tx = ratio * REF_HZ
    f_rx = (ratio - RX_OFFSET / 2**20) * REF_HZ
    target = (f_tx + f_rx) / 2

    def freq(coarse, band, vtune):
        return vco_sweep.frequencies([(coarse, band, vtune)], workdir, guesses=[target])[0]

    # coarse range, then fine band, MSB first, at the middle voltage
    rising = vco_sweep.CODE_RAISES_FREQUENCY
    coarse = 0
    for bit in (1, 0):
        trial = coarse | (1 << bit)
        if (freq(trial, 16, V_MID) <= target) == rising:
            coarse = trial
    band = 0
    found = {}
    for bit in (4, 3, 2, 1, 0):
        trial = band | (1 << bit)
        found[trial] = freq(coarse, trial, V_MID)
        if (found[trial] <= target) == rising:
            band = trial

    # neighbouring band, keep the nearer
    if band not in found:
        found[band] = freq(coarse, band, V_MID)
    neighbour = band + 1
    if neighbour <= 31:
        found[neighbour] = freq(coarse, neighbour, V_MID)
        if abs(found[neighbour] - target) < abs(found[band] - target):
            band = neighbour

    # gain over the settled window, then the lock voltage by secant
    f_low, f_high = (freq(coarse, band, v) for v in (V_LOW, V_HIGH))
    kvco = (f_high - f_low) / (V_HIGH - V_LOW)
    if kvco <= 0:
        raise ValueError(f"vco gain is not positive: {kvco}")
    v_est = V_LOW + (f_tx - f_low) / kvco
    f_est = freq(coarse, band, v_est)
    v_lock = v_est + (f_tx - f_est) / kvco

    return {
        "coarse": coarse,
        "band": band,
        "kvco": kvco,
        "vtune": v_lock,
        "icp_code": pump_code(ratio, kvco),
        "f_search": found[band],
        "f_lock_mid": f_low + kvco * (V_MID - V_LOW),
        "lf_inner": LF_INNER,
    }


def mmd_delay(corner, workdir, freq=54.24e6, word=11):
    """Clock-to-output delay of the transistor divider at this corner, for its behavioural stand-in."""
    import importlib.util

    import numpy as np

    from sim.divider_measure import lag

    spec = importlib.util.spec_from_file_location("mmd_bench", spice.ROOT / "benches/mmd.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    here = dict(corner, dir=workdir)
    period = 1.0 / freq
    data = bench.simulate(here, "delay", freq, [(0.0, word)], bench.RAMP + (3 * (16 + word) + 8) * period)
    rises = data["out_rises"][data["out_rises"] > bench.RAMP + period]
    if len(rises) < 2:
        raise spice.SimulationError("the divider gave no output for its delay")
    return float(np.median(lag(data["clk_rises"], rises)))
