import pytest

from benches import crossings
from benches.logic import BenchError


def fake_bench(monkeypatch, command):
    monkeypatch.setattr(crossings, "bench_entry", lambda name: {"name": name, "command": command})


# figures from a bench's output

def test_figures_parsed_in_order():
    text = "duty_pct = 50.0811\npower_uw = 30.9523\n\nref_spur_dbc = -5.99e1\n"
    assert crossings.parse_figures(text) == [("duty_pct", 50.0811), ("power_uw", 30.9523),
                                             ("ref_spur_dbc", -59.9)]


def test_repeated_figure_kept():
    assert crossings.parse_figures("duty_pct = 49.9\nduty_pct = 50.2\n") == [("duty_pct", 49.9), ("duty_pct", 50.2)]


@pytest.mark.parametrize("text", ["", "\n\n"])
def test_no_figure_fails(text):
    with pytest.raises(BenchError, match="no figure"):
        crossings.parse_figures(text)


@pytest.mark.parametrize("line", ["duty_pct = 50.0x", "duty_pct =", "duty_pct = nan", "duty_pct 50.1",
                                  "lock band: coarse 1, band 20", "duty pct = 50.1"])
def test_garbled_line_fails(line):
    with pytest.raises(BenchError):
        crossings.parse_figures(f"power_uw = 30.9\n{line}\n")


# headers

def test_header_names_the_crossing(tmp_path):
    corner, folder, header, netlist = crossings.prepare("vco", "slow_cold_high_rc", tmp_path)
    text = header.read_text()
    assert folder == tmp_path / "vco" / "slow_cold_high_rc"
    assert "parameters_fet_ss.spice" in text and "corners/ss.spice" in text
    assert "parameters_res_high.spice" in text and "parameters_cap_high.spice" in text
    assert "res_high__cap_high.spice" in text
    assert ".temp -40\n" in text and ".param vdd=1.71\n" in text
    assert ".param MC_MM_SWITCH=0" in text
    assert ".subckt vco " in netlist.read_text()


def test_header_of_the_other_passives(tmp_path):
    _, _, header, _ = crossings.prepare("pfdcp", "fast_cold_high_rc", tmp_path)
    text = header.read_text()
    assert "parameters_fet_ff.spice" in text and "res_high__cap_high.spice" in text
    assert ".temp -40\n" in text and ".param vdd=1.89\n" in text
    _, _, header, _ = crossings.prepare("pfdcp", "fast_hot_low_rc", tmp_path)
    text = header.read_text()
    assert "parameters_fet_ff.spice" in text and "res_low__cap_low.spice" in text
    assert ".temp 85\n" in text and ".param vdd=1.71\n" in text


def test_unknown_crossing_fails():
    with pytest.raises(BenchError, match="no crossing"):
        crossings.crossing("slow_cold")
    assert crossings.main(["tunectl", "slow_cold"]) != 0


def test_unknown_bench_fails():
    with pytest.raises(BenchError, match="no bench"):
        crossings.bench_entry("nobench")


# running a command at a crossing

def test_command_sees_the_crossing(monkeypatch, tmp_path):
    fake_bench(monkeypatch, 'echo "temp_c = $SIGNOFF_TEMP"; echo "vdd_v = $SIGNOFF_VDD"; '
                            'test "$SIGNOFF_PROCESS" = ss; test -f "$SIGNOFF_HEADER"; test -d "$SIGNOFF_DIR"')
    name, figures, _, error = crossings.run_one("fake", "slow_hot_low_rc", tmp_path)
    assert error is None
    assert figures == [("temp_c", 85.0), ("vdd_v", 1.71)]
    assert (tmp_path / "fake" / "slow_hot_low_rc" / "figures.csv").read_text().splitlines()[1] == \
        "slow_hot_low_rc,temp_c,85"


@pytest.mark.parametrize("command, message", [("echo 'duty_pct = 50.1'; exit 1", "exit 1"),
                                              ("echo 'nothing measured' >&2", "no figure"),
                                              ("echo 'duty_pct = fifty'", "no number")])
def test_failed_command_reported(monkeypatch, tmp_path, command, message):
    fake_bench(monkeypatch, command)
    name, figures, _, error = crossings.run_one("fake", "fast_hot_low_rc", tmp_path)
    assert figures is None and message in error


def test_bench_past_its_time_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(crossings, "bench_entry",
                        lambda name: {"name": name, "command": "sleep 30; echo 'duty_pct = 50'", "minutes": 0.01})
    name, figures, _, error = crossings.run_one("fake", "slow_cold_high_rc", tmp_path)
    assert figures is None and "timed out" in error


def test_script_fails_with_its_bench(monkeypatch, tmp_path):
    monkeypatch.setattr(crossings, "OUTPUT", tmp_path)
    fake_bench(monkeypatch, 'echo "temp_c = $SIGNOFF_TEMP"; test "$SIGNOFF_CORNER" != fast_hot_low_rc')
    assert crossings.main(["fake", "slow_cold_high_rc"]) == 0
    assert "| temp_c | -40 |" in (tmp_path / "fake" / "table.md").read_text()
    assert crossings.main(["fake", "slow_cold_high_rc", "fast_hot_low_rc", "--jobs", "2"]) == 1
    assert "| temp_c | -40 | failed |" in (tmp_path / "fake" / "table.md").read_text()


def test_table_marks_a_failed_crossing():
    results = {"slow_cold_high_rc": [("vmid_v", 0.8035)], "fast_hot_low_rc": None}
    table = crossings.table_text("tunectl", results, {"slow_cold_high_rc": 5.0, "fast_hot_low_rc": 1.0})
    assert "| vmid_v | 0.8035 | failed |" in table
