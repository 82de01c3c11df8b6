import pytest

from sim import calibrate


def test_pump_code_known_answer():
    # fc = 32 x 200 nA x 230 kOhm x 11 MHz/V / (2 pi 27.12) = 95 kHz, so 90 kHz needs code 30
    assert calibrate.pump_code(27.12, 11e6) == 30


def test_pump_code_follows_gain_inversely():
    assert calibrate.pump_code(27.12, 5.5e6) == 61
    assert calibrate.pump_code(27.12, 22e6) == 15


def test_pump_code_saturates():
    assert calibrate.pump_code(27.12, 1e6) == 63
    assert calibrate.pump_code(27.12, 200e6) == 8
