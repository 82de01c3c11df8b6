"""Block benches at the crossings of process, supply, temperature and passives, outside CI."""

import argparse
import csv
import math
import os
import re
import resource
import signal
import subprocess
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.logic import BenchError, header_text, netlist_text  # noqa: E402

CONFIG = ROOT / "signoff" / "needlo.toml"
OUTPUT = ROOT / "build" / "crossings"
SEED = 1
DEFAULT_MINUTES = 30

CROSSINGS = {
    "slow_cold_high_rc": {"process": "ss", "vdd": 1.71, "temp": -40, "res": "high", "cap": "high"},
    "fast_hot_low_rc": {"process": "ff", "vdd": 1.71, "temp": 85, "res": "low", "cap": "low"},
    "fast_cold_high_rc": {"process": "ff", "vdd": 1.89, "temp": -40, "res": "high", "cap": "high"},
    "slow_hot_low_rc": {"process": "ss", "vdd": 1.71, "temp": 85, "res": "low", "cap": "low"},
}

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S*)\s*$")


def log(text):
    print(text, file=sys.stderr, flush=True)


def crossing(name):
    if name not in CROSSINGS:
        raise BenchError(f"no crossing {name}; the crossings are {', '.join(CROSSINGS)}")
    return {"name": name, **CROSSINGS[name]}


def bench_entry(name, config_path=CONFIG):
    config = tomllib.loads(Path(config_path).read_text())
    for bench in config.get("bench", []):
        if bench.get("name") == name:
            if "command" not in bench:
                raise BenchError(f"bench {name} has no command")
            if "no_corners" in bench:
                raise BenchError(f"bench {name} runs at no corner")
            return bench
    raise BenchError(f"{config_path} has no bench {name}")


def parse_figures(text):
    """(name, value) pairs of a bench's standard output, where every line must be a figure."""
    figures = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = FIGURE.match(line.strip())
        if match is None:
            raise BenchError(f"line {number} of the output is not a figure: {line!r}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise BenchError(f"line {number} of the output has no number: {line!r}") from None
        if not math.isfinite(value):
            raise BenchError(f"line {number} of the output is not finite: {line!r}")
        figures.append((match.group(1), value))
    if not figures:
        raise BenchError("the bench printed no figure")
    return figures


def environment(corner, header, netlist, folder, base=None):
    env = dict(os.environ if base is None else base)
    env.update({
        "SIGNOFF_CORNER": corner["name"],
        "SIGNOFF_PROCESS": corner["process"],
        "SIGNOFF_VDD": str(corner["vdd"]),
        "SIGNOFF_TEMP": str(corner["temp"]),
        "SIGNOFF_SEED": str(SEED),
        "SIGNOFF_HEADER": str(header),
        "SIGNOFF_NETLIST": str(netlist),
        "SIGNOFF_DIR": str(folder),
    })

    # the benches' commands call python3 from PATH, which must be the interpreter that runs this script
    env["PATH"] = str(Path(sys.executable).parent) + os.pathsep + env.get("PATH", "")
    return env


def prepare(bench, name, output=OUTPUT):
    corner = crossing(name)
    folder = Path(output) / bench / name
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    netlist = folder / "cells.spice"
    header.write_text(header_text(corner))
    netlist.write_text(netlist_text())
    return corner, folder, header, netlist


def run_one(bench, name, output=OUTPUT):
    """Run the bench at one crossing: (crossing, figures or None, CPU seconds, error text)."""
    entry = bench_entry(bench)
    corner, folder, header, netlist = prepare(bench, name, output)
    minutes = entry.get("minutes", DEFAULT_MINUTES)
    started = resource.getrusage(resource.RUSAGE_CHILDREN)

    # the bench runs in a process group of its own, so a time-out ends its ngspice runs too
    proc = subprocess.Popen(["bash", "-e", "-o", "pipefail", "-c", entry["command"]], cwd=ROOT,
                            env=environment(corner, header, netlist, folder), stdout=subprocess.PIPE,
                            stderr=subprocess.PIPE, text=True, start_new_session=True)
    try:
        stdout, stderr = proc.communicate(timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        os.killpg(proc.pid, signal.SIGKILL)
        stdout, stderr = proc.communicate()
        (folder / "command.log").write_text(stdout + stderr)
        return name, None, cpu_since(started), f"timed out after {minutes} minutes"
    seconds = cpu_since(started)
    (folder / "command.log").write_text(stdout + stderr)
    if proc.returncode != 0:
        tail = stderr.strip().splitlines()[-1:] or ["no message"]
        return name, None, seconds, f"exit {proc.returncode}: {tail[0]}"
    try:
        figures = parse_figures(stdout)
    except BenchError as error:
        return name, None, seconds, str(error)
    write_csv(folder / "figures.csv", [(name, figure, value) for figure, value in figures])
    return name, figures, seconds, None


def cpu_since(started):
    now = resource.getrusage(resource.RUSAGE_CHILDREN)
    return now.ru_utime + now.ru_stime - started.ru_utime - started.ru_stime


# results

def write_csv(path, rows):
    with open(path, "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["crossing", "figure", "value"])
        for name, figure, value in rows:
            writer.writerow([name, figure, f"{value:.6g}"])


def table_text(bench, results, seconds):
    """Markdown table of figures by crossing, in the order the bench printed them."""
    names = list(results)
    order = []
    for figures in results.values():
        for figure, _ in figures or []:
            if figure not in order:
                order.append(figure)
    lines = [f"# {bench} at the crossings", "",
             "| Figure | " + " | ".join(names) + " |",
             "|---" * (len(names) + 1) + "|"]
    for figure in order:
        cells = []
        for name in names:
            values = [f"{value:.4g}" for key, value in results[name] or [] if key == figure]
            cells.append(", ".join(values) if results[name] is not None else "failed")
        lines.append(f"| {figure} | " + " | ".join(cells) + " |")
    lines.append("| CPU time of the run (s) | " + " | ".join(f"{seconds[name]:.0f}" for name in names) + " |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench")
    parser.add_argument("crossings", nargs="*", help="default: all four")
    parser.add_argument("--jobs", type=int, default=1, help="crossings run at once")
    args = parser.parse_args(argv)
    names = args.crossings or list(CROSSINGS)
    try:
        bench_entry(args.bench)
        for name in names:
            crossing(name)
    except BenchError as error:
        log(f"crossings: {error}")
        return 2

    results, seconds, failures = {}, {}, []
    with ProcessPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        jobs = [pool.submit(run_one, args.bench, name, OUTPUT) for name in names]
        for job in jobs:
            name, figures, cpu, error = job.result()
            results[name], seconds[name] = figures, cpu
            log(f"{args.bench} at {name}: " + (f"{len(figures)} figures" if error is None else f"failed, {error}")
                + f", {cpu:.0f} s of CPU")
            if error is not None:
                failures.append(name)

    folder = OUTPUT / args.bench
    write_csv(folder / "figures.csv",
              [(name, figure, value) for name in names for figure, value in results[name] or []])
    table = table_text(args.bench, results, seconds)
    (folder / "table.md").write_text(table)
    print(table, end="")
    log(f"{args.bench}: {sum(seconds.values()):.0f} s of CPU at {len(names)} crossings")
    if failures:
        log(f"{args.bench} failed at {', '.join(failures)}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
