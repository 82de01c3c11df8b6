"""Self-checking bench of the logic around the phase-domain model, its reset test and its synthesis."""

import argparse
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
import tomllib
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sim import workers  # noqa: E402

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
COMBINED = PDK / "libs.tech" / "combined"
LIBERTY = PDK / "libs.ref" / "sky130_fd_sc_hd" / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
BENCH = ROOT / "tests" / "logic"
RTL_FILES = ROOT / "rtl" / "logic.f"
TOP = "needlo_logic"
CORNER_NAMES = ["typical", "slow", "fast"]
# the three corners' plants side by side, each with its blocks side by side while the machine has idle cores
MODEL_WORKERS = 3

RES_CAP = {None: "nom", "high": "high", "low": "low"}
RES_CAP_FILE = {None: "typical", "high": "high", "low": "low"}


class BenchError(RuntimeError):
    pass


def log(text):
    print(text, file=sys.stderr, flush=True)


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not installed")
    return path


# corners

def corner_table():
    limits = tomllib.loads((ROOT / "signoff" / "needlo.limits.toml").read_text())
    table = {c["name"]: c for c in limits.get("corner", [])}
    missing = [name for name in CORNER_NAMES if name not in table]
    if missing:
        raise BenchError(f"the limits file has no corner {missing[0]}")
    return table


def header_text(corner):
    process = corner["process"]
    res = RES_CAP[corner.get("res")]
    cap = RES_CAP[corner.get("cap")]
    rescap = f"res_{RES_CAP_FILE[corner.get('res')]}__cap_{RES_CAP_FILE[corner.get('cap')]}"
    lines = [f"* {corner['name']}"]
    lines += [f".param {name}" for name in
              ("MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1", "process_mc_factor=1", "mismatch_factor=1")]
    continuous = COMBINED / "continuous"
    lines += [f".include {continuous / name}" for name in
              (f"parameters_fet_{process}.spice", f"parameters_res_{res}.spice", f"parameters_cap_{cap}.spice",
               "models_global.spice", "models_fet.spice", "models_bjt.spice", "models_diodes.spice",
               "models_resistors.spice", "models_capacitors.spice")]
    lines += [f".include {COMBINED / 'corners' / (process + '.spice')}",
              f".include {COMBINED / 'corners' / process / 'specialized_cells.spice'}",
              f".include {COMBINED / 'rescap' / (rescap + '.spice')}",
              f".include {COMBINED / 'rescap' / (rescap + '__lin.spice')}",
              ".option seed=1",
              f".temp {corner['temp']}",
              f".param vdd={corner['vdd']}"]
    for line in lines:
        match = re.match(r"\.include (\S+)", line)
        if match and not Path(match.group(1)).exists():
            raise BenchError(f"the kit file {match.group(1)} is missing")
    return "\n".join(lines) + "\n"


def netlist_text():
    config = tomllib.loads((ROOT / "signoff" / "needlo.toml").read_text())
    cells = config["library"]["cells"]
    # the drawn pfdcp's schematic is a parent of three blocks in files of their own
    cells = [part for cell in cells for part in ([cell, "pfd", "cp", "qdac"] if cell == "pfdcp" else [cell])]
    parts = ["* analog cells of the synthesizer"]
    for cell in cells:
        path = ROOT / "analog" / f"{cell}.spice"
        if not path.exists():
            raise BenchError(f"{path} is missing")
        parts.append(f"* {cell}\n" + path.read_text())
    return "\n".join(parts) + "\n"


def make_corner(name, workdir):
    corner = corner_table()[name]
    folder = Path(workdir) / name
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    netlist = folder / "cells.spice"
    header.write_text(header_text(corner))
    netlist.write_text(netlist_text())
    return {"name": name, "vdd": float(corner["vdd"]), "temp": float(corner["temp"]),
            "header": str(header), "netlist": str(netlist), "dir": folder}


def measure_corner(name, workdir):
    from model import params

    corner = make_corner(name, workdir)
    started = cpu_seconds()
    plant = params.measure_plant(corner, corner["dir"] / "plant")
    json.loads(json.dumps(plant))
    return name, plant, cpu_seconds() - started


def measure_plants(workdir):
    plants, cpu = {}, 0.0
    found = workers.side_by_side({name: (measure_corner, name, workdir) for name in CORNER_NAMES}, MODEL_WORKERS,
                                 workers.idle_cores)
    for name, plant, seconds in found.values():
        plants[name] = plant
        cpu += seconds
        log(f"plant measured at {name} in {seconds:.0f} s of CPU")
    return plants, cpu


# synthesis

def synthesise(workdir, files=RTL_FILES, top=TOP):
    """Cell count of the logic mapped to sky130hd; fails on a latch or any synthesis error."""
    tool("yosys")
    if not LIBERTY.exists():
        raise BenchError(f"{LIBERTY} is missing")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    stat = workdir / "synth_stat.txt"
    script = "; ".join([
        f"read_slang -f {files} --top {top}",
        f"read_liberty -lib {LIBERTY}",
        f"synth -flatten -top {top}",
        "select -assert-none t:$_DLATCH* t:$_SR_* t:$dlatch t:$adlatch t:$sr t:$dlatchsr",
        f"dfflibmap -liberty {LIBERTY}",
        f"abc -liberty {LIBERTY}",
        "opt_clean -purge",
        "select -assert-none t:*__dl*",
        "check -assert",
        f"tee -o {stat} stat -liberty {LIBERTY}",
    ])
    result = subprocess.run(["yosys", "-p", script], cwd=ROOT, capture_output=True, text=True,
                            env={**os.environ, "TMPDIR": "/tmp"})
    (workdir / "yosys.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        problem = [line for line in (result.stdout + result.stderr).splitlines() if "ERROR" in line]
        raise BenchError("synthesis failed: " + (problem[0] if problem else f"exit {result.returncode}"))
    match = re.search(r"^\s*(\d+)\s+\S+\s+cells\s*$", stat.read_text(), re.M)
    if not match:
        raise BenchError(f"no cell count in {stat}")
    return int(match.group(1))


# reset test

def reset_unknowns(workdir):
    """Output bits that are x or z after reset, with the clocks running and with lo_dig and fb still."""
    tool("iverilog")
    tool("vvp")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    image = workdir / "reset_tb.vvp"
    sources = [str(ROOT / line) for line in RTL_FILES.read_text().split()]
    build = subprocess.run(["iverilog", "-g2012", "-s", "reset_tb", "-o", str(image),
                            *sources, str(BENCH / "reset_tb.sv")], capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError("the reset test does not build: " + build.stderr[-500:])
    counts = []
    for clocks in (1, 0):
        run = subprocess.run(["vvp", "-n", str(image), f"+clocks={clocks}"], capture_output=True, text=True,
                             cwd=workdir)
        (workdir / f"reset_{clocks}.log").write_text(run.stdout + run.stderr)
        found = re.findall(r"^unknown outputs after reset \((.+)\): (\d+)$", run.stdout, re.M)
        if run.returncode != 0 or len(found) != 1:
            raise BenchError(f"the reset test with +clocks={clocks} gave no result (exit {run.returncode})")
        counts += found
    for case, count in counts:
        log(f"reset, {case}: {count} unknown output bits")
    return sum(int(count) for _, count in counts)


# cases around the model

def run_cases(plants, workdir, synth_module="model.pll", testcase=None, root=ROOT, environment=None):
    """Passed and failed cases; root holds the rtl/ to build, which a fault test points at a patched copy."""
    from cocotb_tools.runner import get_runner

    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    plants_file = workdir / "plants.json"
    plants_file.write_text(json.dumps(plants))
    root = Path(root)
    sources = [root / line for line in (root / "rtl" / "logic.f").read_text().split()] + [BENCH / "logic_tb.sv"]
    runner = get_runner("icarus")
    runner.build(sources=sources, hdl_toplevel="logic_tb", build_dir=workdir / "sim_build",
                 timescale=("1ps", "1ps"), always=True, log_file=workdir / "build.log")
    results = workdir / "results.xml"
    if results.exists():
        results.unlink()
    # the runner hands its own sys.path to the simulator's Python
    if str(BENCH) not in sys.path:
        sys.path.insert(0, str(BENCH))
    # The runner exits when a case fails; the results file then says which, and a run that wrote
    # none fails in read_results.
    try:
        runner.test(test_module="cases", hdl_toplevel="logic_tb", build_dir=workdir / "sim_build",
                    test_dir=workdir, results_xml=str(results), test_filter=testcase, seed=1,
                    extra_env={"LOGIC_PLANTS": str(plants_file), "LOGIC_SYNTH": synth_module,
                               **(environment or {})},
                    log_file=workdir / "cases.log")
    except SystemExit:
        pass
    return read_results(results)


def read_results(path):
    """Passed and failed case names from cocotb's JUnit file; an error or a skip counts as a failure."""
    if not Path(path).exists():
        raise BenchError(f"{path} was not written")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise BenchError(f"{path} can't be read: {error}") from error
    cases = tree.getroot().iter("testcase")
    failed, passed = [], []
    for case in cases:
        name = case.get("name")
        if case.find("failure") is not None or case.find("error") is not None or case.find("skipped") is not None:
            failed.append(name)
        else:
            passed.append(name)
    if not failed and not passed:
        raise BenchError(f"{path} holds no case")
    return passed, failed


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cases", help="run only the cases whose names match this pattern, and print no failures")
    args = parser.parse_args()

    workdir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    workdir.mkdir(parents=True, exist_ok=True)
    started = time.time()
    try:
        cells = synthesise(workdir / "synth")
        unknowns = reset_unknowns(workdir / "reset")
        plants, model_cpu = measure_plants(workdir / "plants")
        passed, failed = run_cases(plants, workdir / "cases", testcase=args.cases)
    except (BenchError, OSError, subprocess.SubprocessError) as error:
        log(f"logic bench: {error}")
        sys.exit(1)

    for name in failed:
        log(f"failed case: {name}")
    log(f"{len(passed)} cases passed, {len(failed)} failed; plant measurement {model_cpu:.0f} s of CPU")
    print(f"cells = {cells}")
    print(f"reset_unknowns = {unknowns}")
    # a run of some cases only must not stand for the bench
    if not args.cases:
        print(f"failures = {len(failed)}")
    print(f"cpu_s = {cpu_seconds():.0f}")
    log(f"wall time {time.time() - started:.0f} s")


if __name__ == "__main__":
    main()
