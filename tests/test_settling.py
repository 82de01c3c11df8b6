import subprocess

import numpy as np
import pytest

from sim import settling, settling_measure
from sim.measure import MeasureError

VCD = """$date today $end
$version ngspice 45 $end
$timescale 1 ps $end
$var wire 1 ! clk $end
$var wire 1 " fb $end
$enddefinitions $end
$dumpvars
0!
0"
$end
#1000
1!
#2500
0!
1"
#4000
1!
#4100
0"
"""


def test_read_vcd_edges_and_senses(tmp_path):
    path = tmp_path / "run.vcd"
    path.write_text(VCD)
    edges = settling_measure.read_vcd(path)
    assert edges["clk"]["rise"] == pytest.approx([1e-9, 4e-9])
    assert edges["clk"]["fall"] == pytest.approx([2.5e-9])
    assert edges["fb"]["rise"] == pytest.approx([2.5e-9])
    assert edges["fb"]["fall"] == pytest.approx([4.1e-9])


@pytest.mark.parametrize("text", [VCD.replace("$timescale 1 ps $end\n", ""),
                                  VCD.replace("#2500", "#25x0"),
                                  VCD.replace("1!\n#4100", "1?\n#4100"),
                                  VCD.split("$enddefinitions")[0]])
def test_read_vcd_garbled_fails(tmp_path, text):
    path = tmp_path / "run.vcd"
    path.write_text(text)
    with pytest.raises(MeasureError):
        settling_measure.read_vcd(path)


def test_read_vcd_missing_fails(tmp_path):
    with pytest.raises(MeasureError):
        settling_measure.read_vcd(tmp_path / "none.vcd")


def lo_edges(offset_ppm, seconds=30e-6, ripple=0.0):
    period = 1 / (settling.LO_HZ * (1 + offset_ppm * 1e-6))
    edges = np.arange(int(seconds / period)) * period
    return edges + ripple * np.sin(2 * np.pi * settling.REF_HZ * edges)


@pytest.mark.parametrize("offset", [12.5, -3.0])
def test_frequency_error_sign_and_size(offset):
    edges = lo_edges(offset, ripple=30e-12)
    freq, found, _ = settling_measure.frequency_error(edges, 5e-6, 25e-6, settling.LO_HZ)
    assert found == pytest.approx(offset, abs=0.2)
    assert freq == pytest.approx(settling.LO_HZ * (1 + offset * 1e-6), rel=2e-7)


def test_frequency_error_window_too_short_fails():
    with pytest.raises(MeasureError):
        settling_measure.frequency_error(lo_edges(0.0), 5e-6, 5.3e-6, settling.LO_HZ)


def ar1(rng, count, rho):
    noise = np.zeros(count + 400)
    kicks = rng.normal(size=count + 400)
    for k in range(1, len(noise)):
        noise[k] = rho * noise[k - 1] + kicks[k]
    return noise[400:]


@pytest.mark.parametrize("rho", [0.0, 0.5, 0.8])
def test_slope_stderr_matches_the_spread_of_a_correlated_residual(rho):
    # 40 samples a record, as a 20 us window gives in blocks of two reference periods
    rng = np.random.default_rng(7)
    x = np.arange(40, dtype=float)
    slopes, estimates = [], []
    for _ in range(300):
        y = 0.25 * x + ar1(rng, len(x), rho)
        fit = np.polyfit(x, y, 1)
        slopes.append(fit[0])
        estimates.append(settling_measure.slope_stderr(x, y - np.polyval(fit, x)))
    spread = np.std(slopes)
    assert 0.8 < np.median(estimates) / spread < 1.25


def test_slope_stderr_exceeds_white_noise_formula_when_correlated():
    rng = np.random.default_rng(3)
    x = np.arange(40, dtype=float)
    residual = ar1(rng, len(x), 0.9)
    residual -= np.polyval(np.polyfit(x, residual, 1), x)
    white = np.sqrt(np.sum(residual ** 2) / (len(x) - 2) / np.sum((x - x.mean()) ** 2))
    assert settling_measure.slope_stderr(x, residual) > 2 * white


@pytest.mark.parametrize("x, residual", [(np.arange(5.0), np.ones(5)),
                                         (np.arange(20.0), np.full(20, np.nan)),
                                         (np.arange(20.0)[::-1], np.sin(np.arange(20.0))),
                                         (np.arange(20.0), np.zeros(20))])
def test_slope_stderr_bad_input_fails(x, residual):
    with pytest.raises(MeasureError):
        settling_measure.slope_stderr(x, residual)


def modulated_edges(phase, cycles=30, period=1 / 54.24e6, fsk_cycle=None):
    """Clock edges, feedback edges from the modulator's words, and reference edges that the
    detector sees phase[k] ahead of each feedback edge once the modulator's displacement is out."""
    words, _, carried, _ = settling.modulator(cycles, fsk_cycle)
    counts = np.concatenate(([40], 40 + np.cumsum(16 + words[:-1])))
    clk = np.arange(counts[-1] + 60) * period
    fb = clk[counts] + 1e-12
    ref = fb - carried * period - phase
    return clk, fb, ref, words, carried


@pytest.mark.parametrize("fsk_cycle", [None, 12])
def test_detector_phase_removes_the_modulator_displacement(fsk_cycle):
    phase = np.linspace(20e-9, -2e-9, 30)
    clk, fb, ref, words, carried = modulated_edges(phase, fsk_cycle=fsk_cycle)
    ref_edges, fb_edges, raw, corrected = settling_measure.detector_phase(ref, fb, clk, carried)
    assert corrected == pytest.approx(phase, abs=1e-13)
    assert np.max(np.abs(raw - phase)) > 10e-9
    assert settling_measure.count_check(fb, clk, words) == 0


def test_count_check_sees_a_wrong_period():
    clk, fb, _, words, _ = modulated_edges(np.zeros(30))
    wrong = words.copy()
    wrong[7] += 1
    assert settling_measure.count_check(fb, clk, wrong) == 1


def test_detector_phase_without_feedback_edge_in_reach_fails():
    clk, fb, ref, _, carried = modulated_edges(np.zeros(30))
    with pytest.raises(MeasureError):
        settling_measure.detector_phase(ref + 300e-9, fb, clk, carried)


def test_window_errors_and_words():
    period = 18.4e-9
    clk = np.arange(100) * period
    fb = clk[[10, 40]] + 1e-12
    rises = clk[[11, 41]] + 1e-12
    falls = clk[[13, 43]] + 1e-12
    assert settling_measure.window_errors(fb, clk, rises, falls) == 0
    assert settling_measure.window_errors(fb, clk, rises, falls + period) == 2
    edges = {"b1": {"rise": np.array([1e-9]), "fall": np.array([])},
             "b0": {"rise": np.array([1e-9, 5e-9]), "fall": np.array([3e-9])}}
    assert list(settling_measure.words_after(edges, ["b1", "b0"], [0.5e-9, 1.5e-9, 4e-9, 6e-9], 0)) == [0, -1, -2, -1]
    with pytest.raises(MeasureError):
        settling_measure.words_after(edges, ["b2", "b0"], [1e-9], 0)


def test_modulator_trace_follows_the_fsk_step():
    words, _, carried, frac = settling.modulator(200, fsk_cycle=50)
    assert list(frac[48:52]) == [settling.FRAC] * 2 + [settling.FRAC + settling.DEVIATION] * 2
    assert np.mean(words[50:]) + 11 > np.mean(words[:50]) + 11
    assert np.all(np.abs(carried) < 4)


def run_oscillator(tmp_path, points, stop):
    volts = [0.6, 0.8, 1.0, 1.2]
    freqs = [50e6, 52e6, 54.5e6, 57e6]
    source = " ".join(f"{t:.6e} {v:g}" for t, v in points)
    deck = "\n".join(["* vco stand-in", f"vctl ctl 0 pwl({source})", *settling.vco_model("ctl", "clk", volts, freqs),
                      ".control", "set num_threads=1", f"tran 1n {stop:.6e} 0 {settling.MAX_STEP:.3e}",
                      "eprvcd clk > osc.vcd", ".endc", ".end", ""])
    (tmp_path / "osc.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "osc.sp"], cwd=tmp_path, capture_output=True, check=True)
    rises = settling_measure.read_vcd(tmp_path / "osc.vcd")["clk"]["rise"]
    grid = np.linspace(0, stop, 2_000_001)
    freq = np.interp(np.interp(grid, *zip(*points)), volts, freqs)
    cycles = np.concatenate(([0.0], np.cumsum((freq[1:] + freq[:-1]) / 2 * np.diff(grid))))
    # the oscillator starts low, so rise k comes at k + 1/2 cycles
    expected = np.interp(np.arange(len(rises)) + 0.5, cycles, grid)
    return rises, expected


def test_vco_stand_in_holds_its_table_frequency(tmp_path):
    rises, expected = run_oscillator(tmp_path, [(0, 0.9), (6.01e-6, 0.9)], 6.01e-6)
    assert len(rises) == len(expected) == int(6.01e-6 * 53.25e6 - 0.5) + 1
    assert np.max(np.abs(rises - expected)) < 2e-12


def test_vco_stand_in_integrates_a_ramp(tmp_path):
    rises, expected = run_oscillator(tmp_path, [(0, 0.8), (2e-6, 0.8), (6e-6, 1.0), (8e-6, 1.0)], 8e-6)
    assert len(rises) == len(expected)
    # within a hundredth of a cycle after a 2.5 MHz ramp
    assert np.max(np.abs(rises - expected)) < 0.01 / 54.5e6


RETIMER = 1.234e-9


def feedback_record(edges=66, stop_after_last=1.0e-9):
    event = 1e-6 + 0.5e-6 * np.arange(edges)
    stop = event[-1] + stop_after_last
    detector = event + RETIMER
    return event, detector[detector < stop], stop


def test_detector_edges_may_end_inside_the_retimer_delay_of_the_stop():
    # the transmit edge channel at slow: the last event-driven edge came within the retimer's delay of the stop
    event, detector, stop = feedback_record()
    assert len(event) == 66 and len(detector) == 65
    assert settling_measure.detector_follows(detector, event, RETIMER, stop) == 65
    event, detector, stop = feedback_record(stop_after_last=2e-9)
    assert settling_measure.detector_follows(detector, event, RETIMER, stop) == 66


@pytest.mark.parametrize("missing", [0, 30, 64])
def test_detector_edge_missing_before_the_stop_fails(missing):
    event, detector, stop = feedback_record()
    with pytest.raises(MeasureError):
        settling_measure.detector_follows(np.delete(detector, missing), event, RETIMER, stop)


@pytest.mark.parametrize("shift", [100e-12, -100e-12])
def test_detector_edge_off_its_delay_fails(shift):
    event, detector, stop = feedback_record(stop_after_last=2e-9)
    detector = detector.copy()
    detector[40] += shift
    with pytest.raises(MeasureError, match="do not follow"):
        settling_measure.detector_follows(detector, event, RETIMER, stop)


def test_detector_edges_beyond_the_event_driven_ones_fail():
    event, detector, stop = feedback_record(stop_after_last=2e-9)
    with pytest.raises(MeasureError):
        settling_measure.detector_follows(np.append(detector, stop - 0.1e-9), event, RETIMER, stop + 1e-9)
    with pytest.raises(MeasureError):
        settling_measure.detector_follows(detector, [], RETIMER, stop)


def test_timing_deck_carries_the_clock_load_as_capacitance(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt pfdcp vdd vss\n.ends\n")
    corner = {"name": "typical", "vdd": 1.8, "header": "header.spice", "netlist": str(netlist)}
    deck = settling.timing_deck(corner, 54.24e6, 20e-12, 3.2e-15)
    assert "cload clk 0 3.2000e-15" in deck
    assert "cw_clk clk 0 15f" in deck
    assert not any(line.startswith("r") for line in deck.splitlines())
    assert not any(line.startswith(("xlobuf", "xmmd", "xlb")) for line in deck.splitlines())
    load = settling.clock_load_deck(corner, 54.24e6, 20e-12)
    assert "xlobuf vdd 0 clk lo lo_dig lobuf" in load and "xmmd vdd 0 clk p0 p1 p2 p3 div mmd" in load
    assert "vload drv clk 0" in load
