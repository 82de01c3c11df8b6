import importlib.util
import json
import os
import tempfile
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def load_cases():
    """The cases module, which reads its plants when imported; the variable is put back afterwards,
    since the logic bench's runs pass their own."""
    plants = Path(tempfile.mkdtemp()) / "plants.json"
    plants.write_text(json.dumps({}))
    before = os.environ.get("LOGIC_PLANTS")
    os.environ["LOGIC_PLANTS"] = str(plants)
    try:
        spec = importlib.util.spec_from_file_location("logic_cases", ROOT / "tests" / "logic" / "cases.py")
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
    finally:
        if before is None:
            del os.environ["LOGIC_PLANTS"]
        else:
            os.environ["LOGIC_PLANTS"] = before
    return module


cases = load_cases()


def test_nearest_band_of_known_counts():
    # target 3442 sixteenths is 215.125 counts
    assert cases.nearest_band({0x32: 214, 0x33: 218}, 3442) == 0x32
    assert cases.nearest_band({0x32: 211, 0x33: 216}, 3442) == 0x33


def test_nearest_band_in_either_order_and_on_a_tie():
    assert cases.nearest_band({0x33: 218, 0x32: 214}, 3442) == 0x32
    assert cases.nearest_band({0x33: 216, 0x32: 214}, 16 * 215) == 0x32
    assert cases.nearest_band({0x32: 214, 0x33: 216}, 16 * 215) == 0x32


def test_nearest_band_of_nothing_fails():
    with pytest.raises(ValueError):
        cases.nearest_band({}, 3442)


def test_calibration_cycles_by_state_and_phase():
    states = [cases.BIAS] * 3 + [cases.SEARCH] * 5 + [cases.CLOSED]
    phases = [0, 0, 0, 1, 2, 2, 3, 0, 0]
    records = [{"state": s, "phase": p} for s, p in zip(states, phases)] + [{"state": cases.CLOSED, "phase": 0}]
    by_state, by_phase = cases.calibration_cycles(records, {"start": 0, "end": 9})
    assert by_state == {"BIAS": 3, "SEARCH": 5, "CLOSED": 1}
    assert by_phase == {"decide": 5, "settle": 1, "gate": 2, "drain": 1}


@pytest.mark.parametrize("span", [{"start": 0, "end": None}, {"start": 5, "end": 2}, {"start": 0, "end": 99}])
def test_calibration_cycles_of_an_unfinished_or_garbled_span_fails(span):
    with pytest.raises(ValueError):
        cases.calibration_cycles([{"state": 0, "phase": 0}] * 10, span)


def test_plant_count_follows_the_band_and_the_forced_voltage():
    class Plant:
        forced = {"lo": 0.65, "mid": 0.85, "hi": 1.05}

        def vco(self, v):
            return (54e6 * (1 + 0.2 * (v - 0.85)) * (1.025 ** self.band), 0.0)

    plant = Plant()
    assert cases.plant_count(plant, 0x40, "mid", 16) == pytest.approx(216.0)
    assert cases.plant_count(plant, 0x41, "mid", 16) == pytest.approx(216.0 * 1.025)
    assert cases.plant_count(plant, 0x40, "hi", 64) == pytest.approx(864.0 * 1.04)
    assert plant.coarse == 2
