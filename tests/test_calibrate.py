import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from model import calibration
from sim import calibrate

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "tests/calibration"
CHANNEL = 27 * 2**20 + 125829
IF_OFFSET = 477102
TARGET = calibration.target16(CHANNEL, IF_OFFSET)
LEVELS = {"mid": 0, "lo": 1, "hi": 2}
VOLTS = {"lo": 0.65, "mid": 0.85, "hi": 1.05}


def vco(base_hz, coarse_hz=4.0e6, fine_hz=0.25e6, gain_hz_per_v=20e6):
    """A vco whose frequency rises with coarse range, band and forced voltage."""
    def frequency(code, force):
        return (base_hz + (code >> 5) * coarse_hz + (code & 31) * fine_hz
                + gain_hz_per_v * (VOLTS[force] - VOLTS["mid"]))
    return frequency


def neighbour_nearer(inside):
    """The first vco, 4 kHz apart, whose pick is the band above the search's last slow trial.

    Its bands are two counts apart, so that the band above can be the nearer. Inside a coarse range
    the band above is counted as the neighbour; at its top it is the search's own last trial.
    """
    for step in range(1000):
        frequency = vco(38.0e6 + step * 4e3, coarse_hz=8e6, fine_hz=0.5e6)
        result = calibrate.codes(TARGET, VOLTS, frequency)
        count = calibrate.lo_count(frequency(result["code"], "mid"), calibration.SEARCH_PERIODS)
        trials = result["trials"]
        neighbour = trials[7][:2] == (trials[6][0] + 1, "mid")
        if count * 16 > TARGET and (1 <= result["band"] <= 30 and neighbour) == inside:
            return frequency
    raise AssertionError("no vco puts the target nearer the band above")


PLANTS = {
    "middle_band": vco(45.5e6),
    "neighbour_above": neighbour_nearer(inside=True),
    "neighbour_above_at_top": neighbour_nearer(inside=False),
    "every_fine_trial_fast": vco(54.3e6, coarse_hz=3.2e6, fine_hz=0.4e6, gain_hz_per_v=30e6),
}


def tool(name):
    found = shutil.which(name)
    if found is None:
        pytest.fail(f"{name} is not installed; the sequencer can't be run")
    return found


def compiled(tmp_path, top, *sources):
    image = tmp_path / f"{top}.vvp"
    subprocess.run([tool("iverilog"), "-g2012", "-s", top, "-o", str(image), *map(str, sources)], check=True)
    return image


def sequencer(tmp_path, frequency):
    """Band, pump code and trials of rtl/sequencer.sv, with each count from the same vco."""
    rows = np.zeros(1024, dtype=int)
    for long_window, periods in ((0, calibration.SEARCH_PERIODS), (1, calibration.TRIM_PERIODS)):
        for force, level in LEVELS.items():
            for code in range(128):
                rows[long_window << 9 | level << 7 | code] = calibrate.lo_count(frequency(code, force), periods)
    table = tmp_path / "counts.hex"
    table.write_text("\n".join(f"{row:03x}" for row in rows) + "\n")
    image = compiled(tmp_path, "sequencer_tb", BENCHES / "sequencer_tb.sv", ROOT / "rtl/sequencer.sv")
    out = subprocess.run([tool("vvp"), "-n", str(image), f"+table={table}", f"+channel={CHANNEL}",
                          f"+if_offset={IF_OFFSET}"], capture_output=True, text=True, check=True).stdout
    lines = [line.split() for line in out.splitlines()]
    assert not [line for line in lines if line and line[0] == "error:"], out
    found = {"trials": []}
    names = {level: force for force, level in LEVELS.items()}
    for words in lines:
        if words and words[0] == "trial":
            code, level, long_window, count = map(int, words[1:])
            periods = calibration.TRIM_PERIODS if long_window else calibration.SEARCH_PERIODS
            found["trials"].append((code, names[level], periods, count))
        elif words and words[0] in ("band", "icp"):
            found[words[0]] = int(words[1])
        elif words and words[0] in ("done", "failed"):
            found["end"] = words[0]
    return found


@pytest.mark.parametrize("name", list(PLANTS))
def test_bench_calibration_and_sequencer_agree(tmp_path, name):
    frequency = PLANTS[name]
    bench = calibrate.codes(TARGET, VOLTS, frequency)
    rtl = sequencer(tmp_path, frequency)
    assert rtl["end"] == "done"
    assert (rtl["band"], rtl["icp"]) == (bench["code"], bench["icp"])
    assert rtl["trials"] == bench["trials"]


def test_the_three_cases_are_what_they_claim():
    middle = calibrate.codes(TARGET, VOLTS, PLANTS["middle_band"])
    assert 1 <= middle["band"] <= 30 and middle["coarse"] == 1
    for name in ("neighbour_above", "neighbour_above_at_top"):
        above = calibrate.codes(TARGET, VOLTS, PLANTS[name])
        last_slow = max(code for code, force, periods, count in above["trials"]
                        if force == "mid" and count * 16 <= TARGET and code >> 5 == above["coarse"])
        assert above["code"] == last_slow + 1
    assert 1 <= calibrate.codes(TARGET, VOLTS, PLANTS["neighbour_above"])["band"] <= 30
    assert calibrate.codes(TARGET, VOLTS, PLANTS["neighbour_above_at_top"])["band"] == 31
    fast = calibrate.codes(TARGET, VOLTS, PLANTS["every_fine_trial_fast"])
    fine_trials = [count for code, force, periods, count in fast["trials"][2:7]]
    assert all(count * 16 > TARGET for count in fine_trials)
    assert fast["band"] == 0 and (0, "mid", 16) in [trial[:3] for trial in fast["trials"][7:]]


@pytest.mark.parametrize("f_vco", [54.24e6, 53.1e6, 54.6e6])
def test_count_is_the_lo_over_the_gate(f_vco):
    # the LO is half the vco, and a gate is 16 or 64 periods of 500 ns
    assert calibrate.lo_count(f_vco, 16) == math.floor(f_vco / 2 * 8e-6)
    assert calibrate.lo_count(f_vco, 64) == math.floor(f_vco / 2 * 32e-6)
    assert calibrate.lo_count(54.24e6, 16) == 216
    assert calibrate.lo_count(54.24e6, 64) == 867
    assert calibrate.lo_count(70e6, 64) == 1023


@pytest.mark.parametrize("long_window, periods", [(0, 16), (1, 64)])
@pytest.mark.parametrize("delay_ps", [0, 9000, 23000])
def test_count_matches_the_rtl_counter(tmp_path, long_window, periods, delay_ps):
    # lo_dig at 27.12 MHz: the RTL counts the floor or one more, depending on phase
    half_lo_ps = 18437
    f_vco = 1e12 / half_lo_ps
    image = compiled(tmp_path, "lo_counter_tb", BENCHES / "lo_counter_tb.sv", ROOT / "rtl/lo_counter.sv")
    out = subprocess.run([tool("vvp"), "-n", str(image), f"+half_lo_ps={half_lo_ps}", f"+lo_delay_ps={delay_ps}",
                          f"+long={long_window}"], capture_output=True, text=True, check=True).stdout
    counts = [int(line.split()[1]) for line in out.splitlines() if line.startswith("count ")]
    assert len(counts) == 1, out
    expected = calibrate.lo_count(f_vco, periods)
    assert counts[0] - expected in (0, 1)
    assert expected in (216, 867)


def test_code_check_takes_8_to_63():
    with pytest.raises(calibrate.CalibrationError):
        calibrate.checked({"icp": 64})
    assert calibrate.checked({"icp": 63})["icp"] == 63
    assert calibrate.checked({"icp": 8})["icp"] == 8


@pytest.mark.parametrize("gain_hz_per_v, code", [(2e6, "64 and above"), (50e6, "below 8")])
def test_pump_code_outside_its_range_fails_calibration(gain_hz_per_v, code):
    frequency = vco(45.5e6, gain_hz_per_v=gain_hz_per_v)
    with pytest.raises(calibrate.CalibrationError, match="calibration failed: pump code .* outside 8 to 63"):
        calibrate.codes(TARGET, VOLTS, frequency)


def fake_bench(monkeypatch, frequency, volts=VOLTS):
    """calibrate() with the vco's and tune control's runs replaced by known values."""
    monkeypatch.setattr(calibrate, "forced_voltages", lambda corner, workdir: dict(volts))
    monkeypatch.setattr(calibrate, "TRIM_PROCESSES", 1)

    def frequencies(corner, workdir, points, guess):
        return [frequency(code, next(force for force, v in volts.items() if v == value))
                if value in volts.values() else
                frequency(code, "mid") + 20e6 * (value - volts["mid"]) for code, value in points]

    monkeypatch.setattr(calibrate, "vco_frequencies", frequencies)


def test_bench_calibration_returns_codes_counts_and_start_state(monkeypatch, tmp_path):
    frequency = PLANTS["middle_band"]
    fake_bench(monkeypatch, frequency)
    ratio = CHANNEL / 2**20
    cal = calibrate.calibrate({}, tmp_path, ratio)
    expected = calibrate.codes(TARGET, VOLTS, frequency)
    assert (cal["code"], cal["icp_code"]) == (expected["code"], expected["icp"])
    assert cal["target16"] == TARGET
    assert (cal["trim_low_count"], cal["trim_high_count"]) == (expected["trim_low"], expected["trim_high"])
    assert cal["kvco"] == pytest.approx(20e6)
    assert frequency(cal["code"], "mid") + 20e6 * (cal["vtune"] - VOLTS["mid"]) == pytest.approx(ratio * 2e6)
    for key in ("coarse", "band", "kvco", "vtune", "icp_code", "f_search", "f_lock_mid", "lf_inner"):
        assert key in cal


def test_bench_calibration_fails_rather_than_clamps(monkeypatch, tmp_path):
    fake_bench(monkeypatch, vco(45.5e6, gain_hz_per_v=2e6))
    with pytest.raises(calibrate.CalibrationError, match="calibration failed"):
        calibrate.calibrate({}, tmp_path, CHANNEL / 2**20)
    fake_bench(monkeypatch, vco(80.0e6))
    with pytest.raises(calibrate.CalibrationError, match="calibration failed: .*below band 0"):
        calibrate.calibrate({}, tmp_path, CHANNEL / 2**20)


def test_channel_word_of_a_ratio():
    assert calibrate.channel_word(CHANNEL / 2**20) == CHANNEL
    with pytest.raises(ValueError):
        calibrate.channel_word(27.1234567)
