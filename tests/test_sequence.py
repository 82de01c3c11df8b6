import math
import shutil
import subprocess
from pathlib import Path

import pytest

from model import calibration, pll, sequence
from test_model import plant

ROOT = Path(__file__).resolve().parent.parent
TESTBENCH = ROOT / "tests" / "sequence" / "sequence_tb.sv"
CHANNEL = 27 * 2**20 + 125829
IF_OFFSET = 477102
TARGET = calibration.target16(CHANNEL, IF_OFFSET)

# lo_dig plants of the testbench (base, coarse step, fine step, forced step, all in Hz) and the path
# each takes through the sequencer
PLANTS = {
    "plain": (15.75e6, 6e6, 0.75e6, 1.1e6),
    "neighbour": (15.0e6, 6e6, 0.75e6, 1.1e6),
    "top_edge": (20.49e6, 1e6, 0.1e6, 1.1e6),
    "bottom_edge": (26.9e6, 6e6, 0.75e6, 1.1e6),
}

# cal_done counted by hand from sequencer.sv and lo_counter.sv: bias 20, seven searches of 23, pick,
# edge and trim 1 each, two trim counts of 77, the division 14 and CLOSED 1; a neighbour count adds 23
# and an edge band's count 29
KNOWN_TOTALS = {"plain": 353, "neighbour": 376, "top_edge": 382, "bottom_edge": 405}


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed")
    return path


@pytest.fixture(scope="module")
def rtl(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sequence_rtl")
    image = folder / "sequence_tb.vvp"
    sources = [str(ROOT / line) for line in (ROOT / "rtl" / "logic.f").read_text().split()]
    subprocess.run([tool("iverilog"), "-g2012", "-s", "sequence_tb", "-o", str(image), *sources, str(TESTBENCH)],
                   check=True, capture_output=True, text=True)

    def simulate(name, *extra):
        base, coarse, fine, force = PLANTS[name]
        arguments = [f"+base={base}", f"+coarse={coarse}", f"+fine={fine}", f"+force={force}", *extra]
        result = subprocess.run([tool("vvp"), "-n", str(image), *arguments], check=True, capture_output=True,
                                text=True, timeout=120)
        return parse(result.stdout)

    return simulate


def parse(text):
    """States entered with their cycles, counts with their edges, and at cal_done its edge, the vco code,
    the sequencer's pump code and the pump register."""
    run = {"states": [], "requests": [], "gates": [], "counts": [], "forces": [], "pump": [], "done": None}
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        kind, numbers = fields[0], fields[1:]
        if kind == "state":
            run["states"].append([numbers[1].lower(), int(numbers[0])])
        elif kind == "request":
            run["requests"].append(int(numbers[0]))
        elif kind == "gate":
            run["gates"].append((int(numbers[0]), int(numbers[1])))
        elif kind == "count":
            edge, code, force, long_window, value = numbers
            force = {"100": "lo", "010": "mid", "001": "hi"}[force]
            run["counts"].append((int(edge), int(code), force, int(long_window), int(value)))
        elif kind == "force":
            run["forces"].append((int(numbers[0]), numbers[1]))
        elif kind == "pump":
            run["pump"].append(int(numbers[0]))
        elif kind == "done":
            run["done"] = tuple(int(n) for n in numbers)
        elif kind in ("failed", "timeout", "error"):
            pytest.fail(f"the testbench ended with '{line}'")
        elif "$finish called at" not in line:
            pytest.fail(f"unparsed testbench line '{line}'")
    if run["done"] is None or not run["states"]:
        pytest.fail("the testbench printed no cal_done")
    entered = [edge for _, edge in run["states"]] + [run["done"][0]]
    run["cycles"] = [(name, entered[k + 1] - edge) for k, (name, edge) in enumerate(run["states"])]
    return run


def model_on_counts(run, **held):
    """calibration.run on the RTL's own counts, with the states it enters and their cycles."""
    counts = iter(run["counts"])
    states = []

    def enter(state, cycles, code):
        states.append([state, cycles])

    def measure(code, force, periods, settle):
        _, rtl_code, rtl_force, long_window, value = next(counts)
        assert (code, force, periods) == (rtl_code, rtl_force, 64 if long_window else 16)
        states[-1][1] += calibration.count_cycles(periods, settle)
        return value

    result = calibration.run(TARGET, measure, enter=enter, **held)
    return result, [tuple(state) for state in states]


# the RTL's cycles against the model's, state by state

@pytest.mark.parametrize("name", list(PLANTS))
def test_rtl_cycles_equal_the_model_state_by_state(rtl, name):
    run = rtl(name)
    result, states = model_on_counts(run)
    assert states == run["cycles"]
    assert sum(cycles for _, cycles in states) == run["done"][0] == KNOWN_TOTALS[name]
    assert run["done"][1:3] == (result["code"], result["icp"])
    names = [state for state, _ in states]
    assert ("neighbour" in names) == (name in ("neighbour", "bottom_edge"))
    assert (result["band"] in (0, 31)) == name.endswith("edge")


def test_rtl_count_timing_equals_the_model(rtl):
    run = rtl("bottom_edge")
    rises = [edge for edge, level in run["gates"] if level]
    falls = [edge for edge, level in run["gates"] if not level]
    assert len(run["requests"]) == len(rises) == len(falls) == len(run["counts"]) == 11
    for request, rise, fall, (done, _, force, long_window, _) in zip(run["requests"], rises, falls, run["counts"]):
        periods = 64 if long_window else 16
        settle = calibration.SETTLE_BAND if force == "mid" else calibration.SETTLE_FORCE
        assert rise - request == calibration.gate_offset(settle)
        assert fall - rise == periods
        assert done + 1 - request == calibration.count_cycles(periods, settle)


def test_rtl_forcing_follows_its_request_by_the_output_register(rtl):
    run = rtl("bottom_edge")
    delay = calibration.OUTPUT_REGISTER_CYCLES
    changes = [edge for edge, _ in run["forces"]]
    # the middle voltage from the bias start, low for the edge count on band 0 and the low trim, high
    # for the high trim, and none once the loop closes
    assert [level for _, level in run["forces"]] == ["010", "100", "001", "000"]
    assert changes == [delay, run["requests"][8] + delay, run["requests"][10] + delay, run["done"][0] + delay]
    assert run["pump"] == [run["done"][0] + delay]


@pytest.mark.parametrize("held, total", [({"held_code": 16, "hold_pump": True}, 141),
                                         ({"held_code": 16}, 20 + 1 + 2 * 77 + 14 + 1),
                                         ({"hold_pump": True}, 376 - 2 * 77 - 14)])
def test_rtl_cycles_with_held_codes(rtl, held, total):
    extra = []
    if "held_code" in held:
        extra.append(f"+hold_band={held['held_code']}")
    if held.get("hold_pump"):
        extra.append("+hold_pump=40")
    run = rtl("neighbour", *extra)
    result, states = model_on_counts(run, **held)
    assert states == run["cycles"]
    assert run["done"][0] == total
    assert run["done"][1] == result["code"]
    if held.get("hold_pump"):
        assert result["icp"] is None and run["done"][3] == 40
    else:
        assert run["done"][2] == result["icp"]


# the model's sequence without the RTL

def table(base_hz, coarse_hz, fine_hz, force_hz):
    def measure(code, force, periods, settle):
        hz = base_hz + (code >> 5) * coarse_hz + (code & 31) * fine_hz + {"lo": -1, "mid": 0, "hi": 1}[force] * force_hz
        return math.floor(hz * periods * pll.T_REF)

    return measure


@pytest.mark.parametrize("name", list(PLANTS))
def test_known_totals_with_and_without_neighbour_and_edge(name):
    states = []
    calibration.run(TARGET, table(*PLANTS[name]), enter=lambda state, cycles, code: states.append(cycles))
    counts = []
    calibration.run(TARGET, lambda *request: counts.append(request) or table(*PLANTS[name])(*request))
    total = sum(states) + sum(calibration.count_cycles(periods, settle) for _, _, periods, settle in counts)
    assert total == KNOWN_TOTALS[name]


class Ramp:
    """A plant whose lo_dig edges in each period equal the period's index, so a count shows its periods."""

    def __init__(self):
        self.k = 0

    def period(self, p, q):
        self.k += 1
        return {"lo_edges": self.k - 1}


@pytest.mark.parametrize("periods, settle", [(16, 1), (64, 7)])
def test_count_sums_the_gate_periods_only(periods, settle):
    ramp = Ramp()
    ramp.k = 21
    value = sequence.count(ramp, 11, periods, settle)
    # requested on edge 20: the gate opens on edge 22 + settle and closes periods later
    assert value == sum(range(23 + settle, 23 + settle + periods))
    assert ramp.k == 21 + calibration.count_cycles(periods, settle)


@pytest.mark.parametrize("periods, settle", [(16, 1), (64, 7)])
@pytest.mark.parametrize("force", ["lo", "mid", "hi"])
def test_count_of_a_known_plant(periods, settle, force):
    model = plant()
    synth = pll.Synth(model)
    synth.coarse, synth.band, synth.force, synth.pchg = 1, 20, force, True
    volts = model["tune"][force]
    lo = model["vco"]["middle_hz"][1][20] * (1 + 0.2 * (volts - 0.85)) / 2
    value = sequence.count(synth, 11, periods, settle)
    assert abs(value - lo * periods * pll.T_REF) <= 1


def test_calibrate_decides_as_calibration_run_on_its_counts():
    synth = pll.Synth(plant())
    cal = sequence.calibrate(synth, 27.12e6)
    counts = {(code, force, periods): value for code, force, periods, value in cal["trials"]}
    again = calibration.run(cal["target"], lambda code, force, periods, settle: counts[code, force, periods])
    assert (again["code"], again["icp"], again["trials"]) == (cal["code"], cal["icp"], cal["trials"])
    assert cal["target"] == calibration.target16(sequence.tx_word(27.12e6), sequence.IF_OFFSET)
    assert (synth.coarse << 5 | synth.band, synth.icp) == (cal["code"], cal["icp"])


def test_calibrate_counts_cycles_from_leaving_off():
    synth = pll.Synth(plant())
    synth.period(11, 0)
    cal = sequence.calibrate(synth, 27.12e6)
    assert cal["cycles_to_done"] == sum(cycles for _, cycles in cal["states"])
    assert cal["calibrated_at"] == 1 + 1 + cal["cycles_to_done"] == synth.k
    assert cal["states"][0] == ("bias", calibration.BIAS_CYCLES)
    assert cal["states"][-1] == ("closed", calibration.CLOSED_CYCLES)
    assert synth.force == "hi" and synth.pchg


def test_registered_outputs_delay_the_force_and_the_closing(monkeypatch):
    monkeypatch.setattr(calibration, "OUTPUT_REGISTER_CYCLES", 1)
    ramp = Ramp()
    ramp.force = "mid"
    seen = []
    original = ramp.period
    ramp.period = lambda p, q: seen.append(ramp.force) or original(p, q)
    sequence.count(ramp, 11, 16, 1, "hi")
    assert seen[:2] == ["mid", "hi"] and set(seen[1:]) == {"hi"}
    synth = pll.Synth(plant())
    cal = sequence.calibrate(synth, 27.12e6)
    assert cal["calibrated_at"] == 1 + cal["cycles_to_done"] + 1 == synth.k
