import re
from pathlib import Path

import pytest

from sim import spice


def write(tmp_path, text):
    path = tmp_path / "out.dat"
    path.write_text(text)
    return path


def test_read_wrdata_columns(tmp_path):
    path = write(tmp_path, " time v(lo) i(vdd)\n 0 0.1 -2e-4\n 1e-9 1.7 -3e-4\n")
    data = spice.read_wrdata(path)
    assert list(data) == ["time", "v(lo)", "i(vdd)"]
    assert data["v(lo)"][1] == pytest.approx(1.7)
    assert data["i(vdd)"][0] == pytest.approx(-2e-4)


@pytest.mark.parametrize("text", [
    "",
    "time\n0\n1\n",
    " time v(lo)\n 0 0.1\n 1e-9\n",
    " time v(lo)\n 0 0.1\n 1e-9 x\n",
    " time v(lo)\n 0 0.1\n",
])
def test_read_wrdata_refuses_garbled(tmp_path, text):
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(write(tmp_path, text))


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(tmp_path / "none.dat")


def test_figure_refuses_nan(capsys):
    spice.figure("duty_pct", 50.2)
    assert capsys.readouterr().out == "duty_pct = 50.2\n"
    with pytest.raises(spice.SimulationError):
        spice.figure("duty_pct", float("nan"))


def echo_deck(line):
    return f"* log lines\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho \"{line}\"\n.endc\n.end\n"


REVERSED = "Error: time reversal (2.0e-06->1.5e-06) in Icarus Shim VPI!"


def test_run_fails_on_an_error_line(tmp_path):
    spice.run(echo_deck("all quiet"), "quiet", tmp_path)
    with pytest.raises(spice.SimulationError):
        spice.run(echo_deck(REVERSED), "reversed", tmp_path)


def test_settling_runs_count_time_reversals_and_fail_on_other_errors(tmp_path):
    from sim import settling

    _, reversals = settling.run_deck(echo_deck(REVERSED), "reversed", tmp_path)
    assert reversals == pytest.approx([0.5e-6])
    with pytest.raises(spice.SimulationError):
        settling.run_deck(echo_deck(REVERSED + " Error: singular matrix"), "both", tmp_path)


def corner_with(tmp_path, text):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    return {"netlist": str(netlist)}


SCHEMATIC = ".subckt pfd_detector vdd vss\n.ends\n.subckt pfd vdd vss\n.ends\n.subckt cp a\n.ends\n.subckt qdac a\n.ends\n"
EXTRACTED = ".SUBCKT pfdcp vdd vss en\nX0 a b c d sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n.ENDS\n"


def test_a_schematic_netlist_takes_pfdcp_from_its_file_and_keeps_hierarchical_names(tmp_path):
    c = corner_with(tmp_path, SCHEMATIC)
    assert not spice.drawn(c)
    lines = spice.block_includes(c).splitlines()
    assert lines == [f".include {c['netlist']}", f".include {spice.ROOT / 'analog' / 'pfdcp.spice'}"]
    assert spice.detector_node(c, "uq") == "xdut.xpfd.xdet.uq"


def test_an_extracted_pfdcp_takes_its_blocks_schematics_and_flat_names(tmp_path):
    c = corner_with(tmp_path, EXTRACTED)
    assert spice.drawn(c)
    included = spice.block_includes(c).splitlines()
    assert included[0] == f".include {c['netlist']}"
    assert included[1:] == [f".include {spice.ROOT / 'analog' / f'{block}.spice'}" for block in ("pfd", "cp", "qdac")]
    assert spice.detector_node(c, "dq", "xsynth.xpfdcp") == "xsynth.xpfdcp.xpfd_xdet_dq"


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(OSError):
        spice.drawn({"netlist": str(tmp_path / "absent.spice")})


def test_parallel_units_become_one_device_and_dummies_leave():
    body = [
        "X0 a g vdd vdd sky130_fd_pr__pfet_01v8 ad=1.0 pd=4 as=1.0 ps=4 w=4 l=2",
        "X1 vdd g a vdd sky130_fd_pr__pfet_01v8 ad=3.0 pd=8 as=3.0 ps=8 w=4 l=2",
        "X2 a g vdd vdd sky130_fd_pr__pfet_01v8 ad=1.0 pd=4 as=1.0 ps=4 w=4 l=1",
        "X3 b g vdd vdd sky130_fd_pr__pfet_01v8 ad=1.0 pd=4 as=1.0 ps=4 w=4 l=2",
        "X4 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=1.0 pd=4 as=1.0 ps=4 w=4 l=2",
        "C0 a b 1.5f",
    ]
    out = spice.merge_parallel(body)
    assert len(out) == 4
    merged = out[0].split()
    assert merged[:6] == ["X0", "a", "g", "vdd", "vdd", "sky130_fd_pr__pfet_01v8"]
    values = dict(word.split("=") for word in merged[6:])
    assert float(values["m"]) == 2
    assert float(values["ad"]) == pytest.approx(2.0)
    assert float(values["ps"]) == pytest.approx(6.0)
    assert out[1].startswith("X2 ") and " m=" not in out[1]
    assert out[2].startswith("X3 ")
    assert out[3] == "C0 a b 1.5f"


def test_a_schematic_netlist_is_not_merged(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(SCHEMATIC)
    assert spice.merged(path, tmp_path / "out.spice") == path


def test_an_extracted_block_is_merged_and_an_open_body_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt pfdcp a b vdd\nX0 a b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1\n"
                    "X1 a b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1\n.ends\n")
    text = spice.merged(path, tmp_path / "out.spice").read_text()
    assert "X0 a b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 m=2" in text
    assert "X1 " not in text
    path.write_text(".subckt pfdcp a b vdd\nX0 a b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1\n")
    with pytest.raises(spice.SimulationError):
        spice.merged(path, tmp_path / "out.spice")


AROUND = ("bias", "lf", "vco", "tunectl")


def subckt_count(text, block):
    return len(re.findall(rf"^\.subckt\s+{block}\s", text, re.M | re.I))


def test_blocks_missing_from_the_netlist_come_from_their_schematics_once(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(EXTRACTED)
    target = tmp_path / "around.spice"
    out = spice.surrounded(path, AROUND, target)
    assert out == target
    text = out.read_text()
    assert text.startswith(EXTRACTED)
    for block in AROUND:
        assert subckt_count(text, block) == 1
    assert spice.drawn({"netlist": str(out)})
    assert spice.surrounded(path, AROUND, target).read_text() == text


def test_a_block_that_the_netlist_defines_keeps_its_own(tmp_path):
    path = tmp_path / "cells.spice"
    own = ".subckt bias vdd vss en ib_cp ib_vco ib_tune\n.ends\n.SUBCKT VCO vdd vss\n.ends\n"
    path.write_text(EXTRACTED + own)
    text = spice.surrounded(path, AROUND, tmp_path / "around.spice").read_text()
    assert subckt_count(text, "bias") == 1 and subckt_count(text, "vco") == 1
    assert ".subckt bias vdd vss en ib_cp ib_vco ib_tune\n.ends\n" in text
    assert subckt_count(text, "lf") == 1 and subckt_count(text, "tunectl") == 1
    schematics = (spice.ROOT / "analog" / f"{block}.spice" for block in AROUND)
    path.write_text(EXTRACTED + "".join(schematic.read_text() for schematic in schematics))
    assert spice.surrounded(path, AROUND, tmp_path / "whole.spice") == path
    assert not (tmp_path / "whole.spice").exists()


def test_a_block_with_no_schematic_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(EXTRACTED + ".subckt nosuchblock a\n.ends\n")
    with pytest.raises(spice.SimulationError, match="nosuchblock"):
        spice.surrounded(path, ("bias", "nosuchblock"), tmp_path / "around.spice")


def test_the_corner_takes_the_blocks_around_from_their_schematics(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(EXTRACTED)
    for name, value in (("DIR", tmp_path), ("NETLIST", netlist), ("CORNER", "typical"), ("VDD", "1.8"),
                        ("TEMP", "27"), ("HEADER", tmp_path / "header.spice")):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    assert spice.corner()["netlist"] == str(tmp_path / "cells_merged.spice")
    around = spice.corner(around=AROUND)
    assert around["netlist"] == str(tmp_path / "cells_around.spice")
    text = Path(around["netlist"]).read_text()
    assert [subckt_count(text, block) for block in ("pfdcp", *AROUND)] == [1] * 5


FLAT_DAC = """.subckt pfdcp vdd vss out
X7 xqdac_ys0 xqdac_gsd0 xqdac_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
X8 vss xqdac_vbn xqdac_ys1 vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=2
X9 xqdac_ys0 xqdac_vbn vss vss sky130_fd_pr__nfet_01v8 ad=0.29 as=0.29 w=1 l=2
X10 xqdac_yp0 xqdac_vbpq vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2
C1 xqdac_ys0 vss 1f
.ends
"""


def test_a_dac_unit_is_found_by_its_nets_on_a_flat_extraction(tmp_path):
    c = corner_with(tmp_path, FLAT_DAC)
    sink = spice.pfdcp_device(c, "qdac", "ys0", "vbn")
    assert sink["name"] == "m.xdut.x9.msky130_fd_pr__nfet_01v8"
    assert sink["nets"] == ["ys0", "vbn", "vss", "vss"]
    assert sink["values"] == {"ad": "0.29", "as": "0.29", "w": "1", "l": "2"}
    assert sink["m"] == 1 and not sink["swapped"]
    swapped = spice.pfdcp_device(c, "qdac", "ys1", "vbn")
    assert swapped["swapped"] and swapped["m"] == 2
    assert spice.pfdcp_device(c, "qdac", "yp0", "vbpq")["model"] == "sky130_fd_pr__pfet_01v8"


def test_a_dac_unit_keeps_its_hierarchical_name_on_the_schematic(tmp_path):
    c = corner_with(tmp_path, SCHEMATIC.replace(".subckt qdac a\n.ends\n", ".subckt qdac vdd vss\n"
                    "xs0 ys0 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 $ 1 units\n.ends\n"))
    sink = spice.pfdcp_device(c, "qdac", "ys0", "vbn")
    assert sink["name"] == "m.xdut.xqdac.xs0.msky130_fd_pr__nfet_01v8"
    assert sink["values"] == {"w": "1", "l": "2", "as": "0.29"}


@pytest.mark.parametrize("drain, gate", [("ys0", "vgn"), ("ys2", "vbn")])
def test_a_dac_unit_that_is_not_there_fails(tmp_path, drain, gate):
    with pytest.raises(spice.SimulationError):
        spice.pfdcp_device(corner_with(tmp_path, FLAT_DAC), "qdac", drain, gate)


def test_two_devices_on_a_unit_nets_or_an_open_body_fail(tmp_path):
    twice = FLAT_DAC.replace("C1 ", "X11 xqdac_ys0 xqdac_vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2\nC1 ")
    with pytest.raises(spice.SimulationError):
        spice.pfdcp_device(corner_with(tmp_path, twice), "qdac", "ys0", "vbn")
    with pytest.raises(spice.SimulationError):
        spice.pfdcp_device(corner_with(tmp_path, FLAT_DAC.replace(".ends\n", "")), "qdac", "ys0", "vbn")


def test_schematic_corner_drops_the_extracted_pfdcp_only(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt bias a b\nr1 a b 1\n.ends\n.subckt pfdcp vdd vss\nc1 vdd vss 1f\n.ends pfdcp\n"
                       ".subckt lf vss in out\nr1 in out 1\n.ends lf\n")
    corner = {"name": "typical", "netlist": str(netlist)}
    text = Path(spice.schematic_corner(corner, tmp_path / "s")["netlist"]).read_text()
    assert ".subckt pfdcp" not in text and "c1 vdd vss" not in text
    assert ".subckt bias" in text and ".subckt lf" in text and ".ends lf" in text
    netlist.write_text(".subckt bias a b\nr1 a b 1\n.ends\n")
    with pytest.raises(spice.SimulationError):
        spice.schematic_corner(corner, tmp_path / "t")
