import subprocess
import sys
from pathlib import Path

import pytest

from sim import deckcache, spice

CELLS = """* cells
.subckt divider a b vss
* top resistor
r1 a b 1k $ wire included
xlow b vss leg r=1k
.ends divider
.subckt leg p n r=1
r1 p n {r * 1}
.ends
.SUBCKT unused a
r1 a 0 5k
.ENDS
"""

DECK = """* divider
.include {cells}
v1 in 0 1
xd in mid 0
+ divider
.control
op
print v(mid)
wrdata out.txt v(mid)
.endc
.end
"""


@pytest.fixture
def cache(tmp_path, monkeypatch):
    folder = tmp_path / "cache"
    monkeypatch.setattr(deckcache, "CACHE", folder)
    return folder


def netlist(folder, text=CELLS):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "cells.spice"
    path.write_text(text)
    return path


def key(folder, text=CELLS, deck=DECK):
    cells = netlist(folder, text)
    pruned = deckcache.pruned(deck.format(cells=cells), folder)
    return deckcache.deck_key(pruned, folder, spice.SPICEINIT)


def test_the_key_follows_what_the_deck_reaches_and_not_paths_comments_or_unused_cells(tmp_path):
    first = key(tmp_path / "a")
    assert key(tmp_path / "b") == first
    assert key(tmp_path / "c", CELLS.replace("* top resistor", "* another comment")) == first
    assert key(tmp_path / "d", CELLS.replace("r1 a 0 5k", "r1 a 0 6k")) == first
    assert key(tmp_path / "e", CELLS.replace("{r * 1}", "{r * 2}")) != first
    assert key(tmp_path / "f", CELLS.replace("r1 a b 1k", "r1 a b 2k")) != first
    assert key(tmp_path / "g", deck=DECK.replace("v1 in 0 1", "v1 in 0 2")) != first


def test_a_pruned_copy_keeps_the_cells_reached_through_others_sorted(tmp_path):
    cells = netlist(tmp_path)
    deck = deckcache.pruned(DECK.format(cells=cells), tmp_path)
    include = next(line for line in deck.splitlines() if line.startswith(".include"))
    text = (tmp_path / include.split()[1]).read_text()
    assert ".subckt divider" in text and ".subckt leg" in text
    assert "unused" not in text and "*" not in text.replace("{r * 1}", "") and "$" not in text
    assert text.index(".subckt divider") < text.index(".subckt leg")


def test_a_deck_that_loads_code_or_includes_by_a_relative_path_has_no_key(tmp_path):
    assert deckcache.deck_key("* cosim\nadut [a] [b] cosim\n.model cosim d_cosim simulation=\"x.so\"\n.end\n",
                              tmp_path, spice.SPICEINIT) is None
    (tmp_path / "inner.spice").write_text("r1 a 0 1k\n")
    outer = tmp_path / "outer.spice"
    outer.write_text(".include inner.spice\n")
    assert deckcache.deck_key(f"* relative\n.include {outer}\n.end\n", tmp_path, spice.SPICEINIT) is None


def test_a_kit_file_is_keyed_by_its_content(tmp_path, monkeypatch):
    kit = tmp_path / "kit"
    kit.mkdir()
    monkeypatch.setattr(deckcache, "KIT", kit.resolve())
    models = kit / "models.spice"
    models.write_text(".model d1 d is=1e-14\n")
    deck = f"* kit\n.include {models}\nd1 a 0 d1\n.end\n"
    first = deckcache.deck_key(deckcache.pruned(deck, tmp_path), tmp_path, spice.SPICEINIT)
    assert (tmp_path / "models.spice").exists() is False
    models.write_text(".model d1 d is=2e-14\n")
    assert deckcache.deck_key(deckcache.pruned(deck, tmp_path), tmp_path, spice.SPICEINIT) != first


def test_a_file_that_the_deck_reads_is_in_its_key(tmp_path):
    source = tmp_path / "wave.txt"
    source.write_text("0 0\n1 1\n")
    deck = f"* pwl\nv1 a 0 pwl file={source}\n.end\n"
    first = deckcache.deck_key(deck, tmp_path, spice.SPICEINIT)
    source.write_text("0 0\n1 2\n")
    assert deckcache.deck_key(deck, tmp_path, spice.SPICEINIT) != first


def test_an_open_subckt_or_a_missing_include_fails_the_pruning(tmp_path):
    with pytest.raises(deckcache.CacheError):
        key(tmp_path / "a", CELLS.replace(".ends divider", ""))
    with pytest.raises(deckcache.CacheError):
        deckcache.pruned(DECK.format(cells=tmp_path / "none.spice"), tmp_path)


def test_a_second_identical_deck_takes_the_first_runs_log_and_files(tmp_path, cache, capfd):
    cells = netlist(tmp_path / "netlist")
    spice.run(DECK.format(cells=cells), "divider", tmp_path / "a")
    first = (tmp_path / "a" / "out.txt").read_text()
    assert "the run of an identical deck" not in capfd.readouterr().err

    log = spice.run(DECK.format(cells=cells), "divider", tmp_path / "b")
    assert "the run of an identical deck" in capfd.readouterr().err
    assert (tmp_path / "b" / "out.txt").read_text() == first
    assert (tmp_path / "b" / "divider.log").read_text() == log
    assert float(first.split()[-1]) == pytest.approx(0.5)


def test_the_pruned_deck_gives_what_the_whole_netlist_gives(tmp_path, cache):
    cells = netlist(tmp_path / "netlist")
    spice.run(DECK.format(cells=cells), "divider", tmp_path / "pruned")
    whole = tmp_path / "whole"
    whole.mkdir()
    (whole / "divider.sp").write_text(DECK.format(cells=cells))
    subprocess.run(["ngspice", "-b", "divider.sp"], cwd=whole, capture_output=True, check=True)
    assert (whole / "out.txt").read_text() == (tmp_path / "pruned" / "out.txt").read_text()


def test_a_failed_run_is_not_kept(tmp_path, cache):
    deck = "* fails\nv1 a 0 1\n.control\nop\necho \"Error: planted\"\n.endc\n.end\n"
    for folder in ("a", "b"):
        with pytest.raises(spice.SimulationError):
            spice.run(deck, "fails", tmp_path / folder)
    assert not [path for path in cache.iterdir() if path.is_dir()]


def test_two_processes_with_one_deck_simulate_it_once(tmp_path, cache):
    cells = netlist(tmp_path / "netlist")
    deck = DECK.format(cells=cells).replace("op\n", "tran 100n 20m\nop\n")
    script = ("import sys; sys.path.insert(0, sys.argv[1]); from pathlib import Path; from sim import spice, deckcache; "
              "deckcache.CACHE = Path(sys.argv[2]); spice.run(Path(sys.argv[3]).read_text(), 'divider', sys.argv[4])")
    (tmp_path / "deck.sp").write_text(deck)
    root = str(Path(deckcache.__file__).resolve().parent.parent)
    runs = [subprocess.Popen([sys.executable, "-c", script, root, str(cache), str(tmp_path / "deck.sp"),
                              str(tmp_path / folder)], stderr=subprocess.PIPE, text=True) for folder in ("a", "b")]
    errors = [run.communicate()[1] for run in runs]
    assert all(run.returncode == 0 for run in runs)
    assert sum("the run of an identical deck" in text for text in errors) == 1
    assert (tmp_path / "a" / "out.txt").read_text() == (tmp_path / "b" / "out.txt").read_text()


def test_only_the_files_that_the_deck_names_are_kept(tmp_path, cache):
    workdir = tmp_path / "run"
    workdir.mkdir()
    (workdir / "command.log").write_text("bench output\n")
    before = deckcache.snapshot(workdir)
    (workdir / "command.log").write_text("bench output\nmore, from another writer\n")
    (workdir / "out.txt").write_text("1 2\n")
    with deckcache.Entry("k" * 64) as entry:
        entry.store("* deck\n.control\nwrdata out.txt v(a)\n.endc\n.end\n", "log\n", workdir, before)
    assert sorted(path.name for path in (cache / ("k" * 64) / "files").iterdir()) == ["out.txt"]
    other = tmp_path / "other"
    other.mkdir()
    with deckcache.Entry("k" * 64) as entry:
        assert entry.fetch(other) == "log\n"
    assert sorted(path.name for path in other.iterdir()) == ["out.txt"]
