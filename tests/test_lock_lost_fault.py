import importlib.util
import shutil
import subprocess
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCH = ROOT / "tests" / "faults" / "lock_lost_low.patch"
LOSS_CASES = ["lost_lock_held_off/corner=typical", "reference_stops/corner=typical"]

spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)


def plant():
    """A plant with the design's values: 32 bands of 2.5% steps, about 11 MHz/V of tune gain, a 200 nA pump unit."""
    volts = [0.55, 0.70, 0.85, 1.00, 1.15]
    codes = [8, 16, 32, 63]
    unit = 200e-9
    return {
        "vco": {"volts": volts,
                "middle_hz": [[f0 * 1.025 ** band for band in range(32)] for f0 in (27e6, 39e6, 47e6, 69e6)],
                "ratios": [[1 + 0.2 * (v - 0.85) for v in volts] for _ in range(4)]},
        "tune": {"lo": 0.65, "mid": 0.85, "hi": 1.05, "force_tau_s": 20e-9, "precharge_s": 1.2e-6,
                 "precharge_ohm": 3e3},
        "pump": {"codes": codes, "up_a": [c * unit for c in codes], "down_a": [c * unit for c in codes],
                 "volts": [0.45, 0.85, 1.25], "up_volts_a": [6.4e-6] * 3, "down_volts_a": [6.4e-6] * 3,
                 "unit_a": unit, "leak_a": 0.0, "dac_slope_a": -unit, "dac_offset_a": 0.0},
        "filter": {"r2": 230e3, "c1": 46e-12, "c2": 1.0e-12, "r3": 130e3, "c3": 1.0e-12},
        "timing": {"clk_to_fb_s": 0.4e-9, "win_delay_periods": 1.0, "win_periods": 2.0},
    }


def loss_cases(tmp_path, patched):
    """Failure messages by case of the loss cases on a copy of rtl/, patched or not."""
    for name in ("iverilog", "vvp", "patch"):
        if shutil.which(name) is None:
            pytest.fail(f"{name} is not installed, so this check cannot run")
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    if patched:
        subprocess.run(["patch", "-p1", "-d", str(copy), "-i", str(PATCH)], check=True, capture_output=True)
    # the calibration time against the model is the bench's check; only the loss checks are wanted here
    logic.run_cases({"typical": plant()}, tmp_path / "cases", testcase="|".join(LOSS_CASES), root=copy,
                    environment={"LOGIC_COMPARE_TIME": "0"})
    tree = ElementTree.parse(tmp_path / "cases" / "results.xml")
    messages = {}
    for case in tree.getroot().iter("testcase"):
        problem = case.find("failure")
        if problem is None:
            problem = case.find("error")
        messages[case.get("name")] = None if problem is None else problem.get("message", "")
    assert sorted(messages) == sorted(LOSS_CASES), f"the run held {sorted(messages)}"
    return messages


def test_patch_says_it_is_a_test_bug():
    assert PATCH.read_text().startswith("Deliberate test bug")


def test_loss_cases_pass_on_the_design(tmp_path):
    messages = loss_cases(tmp_path, patched=False)
    assert all(message is None for message in messages.values()), messages


def test_loss_cases_fail_with_lost_tied_low(tmp_path):
    messages = loss_cases(tmp_path, patched=True)
    for name, message in messages.items():
        assert message is not None and "no lost lock" in message, f"{name}: {message}"
