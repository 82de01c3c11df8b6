import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)


def need(name):
    if shutil.which(name) is None:
        pytest.fail(f"{name} is not installed, so this check cannot run")


# corner headers

SLOW = {"name": "slow", "process": "ss", "vdd": 1.71, "temp": 85, "res": "high", "cap": "high"}
TYPICAL = {"name": "typical", "process": "tt", "vdd": 1.8, "temp": 27}
FAST = {"name": "fast", "process": "ff", "vdd": 1.89, "temp": -40, "res": "low", "cap": "low"}


def test_header_of_each_corner():
    slow = logic.header_text(SLOW)
    assert "parameters_fet_ss.spice" in slow and "parameters_res_high.spice" in slow
    assert "parameters_cap_high.spice" in slow and "rescap/res_high__cap_high__lin.spice" in slow
    assert "corners/ss/specialized_cells.spice" in slow
    assert ".temp 85\n" in slow and ".param vdd=1.71\n" in slow

    typical = logic.header_text(TYPICAL)
    assert "parameters_fet_tt.spice" in typical and "parameters_res_nom.spice" in typical
    assert "rescap/res_typical__cap_typical.spice" in typical and "_ss" not in typical

    fast = logic.header_text(FAST)
    assert "parameters_fet_ff.spice" in fast and "parameters_cap_low.spice" in fast
    assert ".temp -40\n" in fast and "res_low__cap_low.spice" in fast


def test_header_refuses_a_process_the_kit_lacks():
    with pytest.raises(logic.BenchError):
        logic.header_text(dict(TYPICAL, process="xx"))


def test_corners_come_from_the_limits_file():
    table = logic.corner_table()
    assert table["slow"]["temp"] == 85 and table["fast"]["vdd"] == 1.89


# the cases' results file

RESULTS = """<testsuites><testsuite name="cases">
<testcase name="a" classname="cases"/>
<testcase name="b" classname="cases"><failure message="no lock"/></testcase>
<testcase name="c" classname="cases"><error message="crash"/></testcase>
<testcase name="d" classname="cases"/>
</testsuite></testsuites>
"""


def test_results_count_failures_and_errors(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS)
    passed, failed = logic.read_results(path)
    assert passed == ["a", "d"]
    assert failed == ["b", "c"]


@pytest.mark.parametrize("text", [None, "", "<testsuites><testsuite/></testsuites>", "<testsuites><testcase"])
def test_results_missing_or_garbled(tmp_path, text):
    path = tmp_path / "results.xml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(logic.BenchError):
        logic.read_results(path)


# synthesis and reset

def test_synthesis_counts_cells_and_refuses_a_latch(tmp_path):
    need("yosys")
    flop = tmp_path / "flop.sv"
    flop.write_text("module flop (input logic c, d, output logic q);\n"
                    "  always_ff @(posedge c) q <= d;\nendmodule\n")
    latch = tmp_path / "latch.sv"
    latch.write_text("module latch (input logic g, d, output logic q);\n"
                     "  always_latch if (g) q <= d;\nendmodule\n")
    for name, source in (("flop", flop), ("latch", latch)):
        (tmp_path / f"{name}.f").write_text(f"{source}\n")
    assert logic.synthesise(tmp_path / "a", tmp_path / "flop.f", "flop") == 1
    with pytest.raises(logic.BenchError):
        logic.synthesise(tmp_path / "b", tmp_path / "latch.f", "latch")


def test_logic_synthesises_and_resets_to_known_outputs(tmp_path):
    need("yosys")
    need("iverilog")
    assert logic.synthesise(tmp_path / "synth") > 1000
    assert logic.reset_unknowns(tmp_path / "reset") == 0
