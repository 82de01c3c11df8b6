import math

import pytest

from model import calibration

T_REF = 0.5e-6


def plant(base_hz=25.0e6, coarse_hz=1.6e6, fine_hz=0.1e6, force_hz=None):
    """LO frequency rising with coarse and fine code and with the forced voltage."""
    force_hz = force_hz or {"lo": -0.8e6, "mid": 0.0, "hi": 0.8e6}

    def frequency(code, force):
        return base_hz + (code >> 5) * coarse_hz + (code & 31) * fine_hz + force_hz[force]

    def measure(code, force, periods, settle):
        return math.floor(frequency(code, force) * periods * T_REF)

    return frequency, measure


def test_target_is_the_middle_lo_in_sixteenths():
    channel = 27 * 2**20 + 125829
    expected = (2 * channel - 477102) / 2**20 / 2 * 8 * 16
    assert calibration.target16(channel, 477102) == math.floor(expected)


def test_pump_code_known_answer_and_order():
    assert calibration.pump_code(860, 900) == 58
    assert calibration.pump_code(860, 940) == 29
    with pytest.raises(calibration.CalibrationFailed):
        calibration.pump_code(900, 860)


def test_search_keeps_the_band_nearest_the_target():
    frequency, measure = plant()
    target = int(27.13e6 * 16 * T_REF * 16)
    result = calibration.run(target, measure)
    distances = {code: abs(measure(code, "mid", 16, 1) * 16 - target) for code in range(128)}
    assert distances[result["code"]] == min(distances.values())
    assert result["band"] == result["code"] & 31 and result["coarse"] == result["code"] >> 5
    assert result["trim_low"] < result["trim_high"]
    assert result["icp"] == calibration.pump_code(result["trim_low"], result["trim_high"])


def test_every_fine_band_fast_counts_band_zero():
    # band 0 counts 216 and band 1 counts 217, both against a target of 216.25
    target = 3460
    trials = calibration.run(target, plant(base_hz=27.0e6, fine_hz=0.2e6)[1])["trials"]
    assert [trial[:3] for trial in trials[-4:]] == [(0, "mid", 16), (0, "lo", 16), (0, "lo", 64), (0, "hi", 64)]
    with pytest.raises(calibration.CalibrationFailed, match="below band 0"):
        calibration.run(target, plant(base_hz=28.5e6)[1])


def test_target_above_the_top_band_fails():
    frequency, measure = plant(base_hz=18.0e6)
    with pytest.raises(calibration.CalibrationFailed, match="above band 31"):
        calibration.run(int(27.2e6 * 16 * T_REF * 16), measure)


def test_code_outside_its_range_fails():
    frequency, measure = plant(force_hz={"lo": -0.1e6, "mid": 0.0, "hi": 0.1e6})
    with pytest.raises(calibration.CalibrationFailed, match="outside 8 to 63"):
        calibration.run(int(27.13e6 * 16 * T_REF * 16), measure)


def test_states_are_entered_in_the_rtl_order_with_their_cycles():
    frequency, measure = plant()
    target = int(27.13e6 * 16 * T_REF * 16)
    entered = []
    result = calibration.run(target, measure, enter=lambda state, cycles, code: entered.append((state, cycles, code)))
    assert result == calibration.run(target, measure)
    names = [state for state, _, _ in entered]
    assert names[:2] == ["bias", "search"] and names[-6:] == ["edge", "trim", "trim_low", "trim_high", "divide", "closed"]
    assert dict((state, cycles) for state, cycles, _ in entered) | {"neighbour": 0} == {
        "bias": 20, "search": 0, "neighbour": 0, "pick": 1, "edge": 1, "trim": 1, "trim_low": 0, "trim_high": 0,
        "divide": 14, "closed": 1}
    assert all(code == result["code"] for state, _, code in entered[-6:])


def test_count_cycles_known_answers():
    assert calibration.count_cycles(16, 1) == 23
    assert calibration.count_cycles(64, 7) == 77
    assert calibration.count_cycles(16, 7) == 29
    assert calibration.gate_offset(1) == 3


def test_held_codes_wait_for_the_precharge():
    frequency, measure = plant()
    requests, cycles = [], []
    result = calibration.run(3442, lambda *request: requests.append(request) or measure(*request),
                             enter=lambda state, spent, code: cycles.append((state, spent)), held_code=0x50,
                             hold_pump=True)
    assert requests == [] and result["icp"] is None and result["code"] == 0x50
    assert cycles == [("bias", 20), ("trim", 1), ("closed", 120)]


def test_held_band_trims_on_its_own_code():
    frequency, measure = plant()
    result = calibration.run(3442, measure, held_code=0x45)
    assert [trial[:3] for trial in result["trials"]] == [(0x45, "lo", 64), (0x45, "hi", 64)]
    assert result["icp"] == calibration.pump_code(result["trim_low"], result["trim_high"])


def test_counts_saturate_at_ten_bits():
    frequency, measure = plant(base_hz=60e6)
    with pytest.raises(calibration.CalibrationFailed, match="do not rise"):
        calibration.run(3442, measure, held_code=0x45)
