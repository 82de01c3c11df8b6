"""Running ngspice decks from bench scripts and reading what they write."""

import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent


class SimulationError(RuntimeError):
    pass


def signoff_env(name):
    value = os.environ.get("SIGNOFF_" + name)
    if not value:
        raise SimulationError(f"SIGNOFF_{name} is not set; run the bench through signoff")
    return value


def corner(around=()):
    """The run's corner from signoff's environment.

    around names blocks that the bench needs beside its own cells; each one that signoff's netlist
    does not define is taken from its schematic (surrounded).
    """
    folder = Path(signoff_env("DIR"))
    netlist = merged(Path(signoff_env("NETLIST")), folder / "cells_merged.spice")
    return {
        "name": signoff_env("CORNER"),
        "vdd": float(signoff_env("VDD")),
        "temp": float(signoff_env("TEMP")),
        "header": signoff_env("HEADER"),
        "netlist": str(surrounded(netlist, around, folder / "cells_around.spice")),
        "dir": folder,
    }


def replace_whole(target, text):
    """Write the file only if its text changes, and then as a whole.

    Every process of a bench writes these files while others may be reading them.
    """
    target.parent.mkdir(parents=True, exist_ok=True)
    if not target.exists() or target.read_text(errors="replace") != text:
        part = target.with_name(f"{target.name}.{os.getpid()}")
        part.write_text(text)
        os.replace(part, target)
    return target


def defines(text, block):
    return re.search(rf"^\.subckt\s+{re.escape(block)}\s", text, re.M | re.I) is not None


def surrounded(path, blocks, target):
    """The netlist followed by the schematic of each block that it does not define, or the netlist itself
    when it defines them all.

    The schematics are copied in, not included, so that drawn() still reads the netlist's own blocks.
    """
    schematics = [ROOT / "analog" / f"{block}.spice" for block in blocks]
    absent = [str(schematic) for schematic in schematics if not schematic.is_file()]
    if absent:
        raise SimulationError("no schematic " + ", ".join(absent))
    text = path.read_text(errors="replace")
    added = [schematic for block, schematic in zip(blocks, schematics) if not defines(text, block)]
    if not added:
        return path
    parts = [text.rstrip("\n")]
    for schematic in added:
        parts += [f"* {schematic.relative_to(ROOT)}", schematic.read_text(errors="replace").rstrip("\n")]
    return replace_whole(target, "\n".join(parts) + "\n")


DRAWN = ("pfdcp",)
KIT_MOS = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")


def merge_parallel(lines):
    """A flat extracted body with every set of kit transistors of one size on the same four nets made one
    device with m, and dummies (drain, gate and source on one net) left out.

    ngspice evaluates an instance with m once, where a drawn array of units costs one evaluation a unit.
    The junction areas and perimeters are averaged over the set, which keeps their totals.
    """
    groups, order, kept = {}, [], []
    for line in lines:
        words = line.split()
        if len(words) < 6 or line[:1] not in "Xx" or not KIT_MOS.match(words[5]):
            kept.append((None, line))
            continue
        drain, gate, source, bulk, model = words[1:6]
        values = dict(word.split("=", 1) for word in words[6:])
        if drain == gate == source:
            continue
        times = float(values.pop("m", "1"))
        key = (model, tuple(sorted((drain, source))), gate, bulk, values.get("w"), values.get("l"))
        if key not in groups:
            groups[key] = {"name": words[0], "nets": (drain, gate, source, bulk), "count": 0.0, "sums": {}}
            kept.append((key, None))
        group = groups[key]
        group["count"] += times
        for name in ("ad", "as", "pd", "ps"):
            if name in values:
                group["sums"][name] = group["sums"].get(name, 0.0) + times * float(values[name])
        group["rest"] = {name: value for name, value in values.items() if name not in ("ad", "as", "pd", "ps")}
    out = []
    for key, line in kept:
        if key is None:
            out.append(line)
            continue
        group = groups[key]
        count = group["count"]
        sizes = [f"{name}={total / count:.6g}" for name, total in group["sums"].items()]
        sizes += [f"{name}={value}" for name, value in group["rest"].items()]
        out.append(" ".join([group["name"], *group["nets"], key[0], *sizes]) + (f" m={count:g}" if count != 1 else ""))
    return out


def merged(path, target):
    """The netlist with the bodies of the drawn blocks merged (merge_parallel); others as they are.

    Only a flat extraction is merged, so a schematic netlist is returned unchanged.
    """
    text = path.read_text(errors="replace")
    if re.search(r"^\.subckt\s+pfd_detector\s", text, re.M | re.I) or not any(
            re.search(rf"^\.subckt\s+{block}\s", text, re.M | re.I) for block in DRAWN):
        return path
    lines, out, inside = text.splitlines(), [], None
    body = []
    for line in lines:
        words = line.split()
        if words[:1] and words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() in DRAWN:
            inside, body = words[1], []
            out.append(line)
        elif inside and words[:1] and words[0].lower() == ".ends":
            out += merge_parallel(body)
            out.append(line)
            inside = None
        elif inside:
            body.append(line)
        else:
            out.append(line)
    if inside:
        raise SimulationError(f"the netlist's .subckt {inside} has no .ends")
    return replace_whole(target, "\n".join(out) + "\n")


def drawn(c, block="pfdcp"):
    """Whether the corner's netlist holds the block itself, as signoff gives a drawn block's extraction."""
    return defines(Path(c["netlist"]).read_text(errors="replace"), block)


def block_includes(c, blocks=("pfdcp", "pfd", "cp", "qdac")):
    """The corner's netlist, then the schematic of each named block that it does not hold.

    A drawn pfdcp comes extracted and flat, so decks that run the pump or the dac alone take their schematics,
    which give the same operating points as capacitance-only extraction.
    """
    lines = [f".include {c['netlist']}"]
    lines += [f".include {ROOT / 'analog' / f'{block}.spice'}" for block in blocks if not drawn(c, block)]
    return "\n".join(lines) + "\n"


def pfdcp_node(c, path, instance="xdut"):
    """A net inside pfdcp (path as on the schematic, xpfd.xdet.uq) as ngspice names it: flat once extracted."""
    flat = drawn(c) and not drawn(c, "pfd_detector")
    return f"{instance}.{path.replace('.', '_')}" if flat else f"{instance}.{path}"


def detector_node(c, node, instance="xdut"):
    return pfdcp_node(c, f"xpfd.xdet.{node}", instance)


def subckt_body(text, name):
    """Lines of the named .subckt in a netlist's text, or None where it has none."""
    body, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if words[:1] and words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            inside = True
        elif inside and words[:1] and words[0].lower() == ".ends":
            return body
        elif inside:
            body.append(line)
    if inside:
        raise SimulationError(f"the netlist's .subckt {name} has no .ends")
    return None


def pfdcp_device(c, cell, drain, gate, instance="xdut"):
    """The one kit transistor of a block inside pfdcp (cell qdac, instance xqdac) with the named gate and drain nets.

    Returns its name for @NAME[id], its model, multiplier and parameters, its terminals (drain, gate, source,
    bulk) with the block's inner nets named as on the schematic and pfdcp's ports as they are, and whether the
    named drain stands in the source's place. An extraction renumbers its devices, so they are found by their nets.
    """
    block = f"x{cell}"
    text = Path(c["netlist"]).read_text(errors="replace")
    flat = drawn(c) and not drawn(c, "pfd_detector")
    if flat:
        body, prefix, path = subckt_body(text, "pfdcp"), f"{block}_", instance
    else:
        body = subckt_body(text, cell)
        if body is None:
            body = subckt_body((ROOT / "analog" / f"{cell}.spice").read_text(), cell)
        prefix, path = "", f"{instance}.{block}"
    if body is None:
        raise SimulationError(f"the netlist holds neither pfdcp nor {cell}")
    found = []
    for line in body:
        words = line.split("$")[0].split()
        if len(words) < 6 or line[:1] not in "Xx" or not KIT_MOS.match(words[5]):
            continue
        nets = words[1:5]
        if nets[1] == prefix + gate and prefix + drain in (nets[0], nets[2]):
            found.append(words)
    if len(found) != 1:
        raise SimulationError(f"{len(found)} kit transistors of {cell} have gate {gate} and drain {drain}, not one")
    words = found[0]
    values = dict(word.split("=", 1) for word in words[6:])
    model = words[5]
    inner = [net[len(prefix):] if net.startswith(prefix) else net for net in words[1:5]]
    return {"name": f"m.{path}.{words[0].lower()}.m{model}", "model": model, "m": float(values.pop("m", "1")),
            "values": values, "nets": inner, "swapped": words[3] == prefix + drain}


def schematic_corner(corner, workdir):
    """The corner with the schematic of pfdcp, its wire estimates included, in place of its extraction."""
    text = Path(corner["netlist"]).read_text(errors="replace")
    kept, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if words[:2] and words[0].lower() == ".subckt" and words[1].lower() == "pfdcp":
            inside = True
        elif inside and words[:1] and words[0].lower() == ".ends":
            inside = False
            continue
        if not inside:
            kept.append(line)
    if inside or len(kept) == len(text.splitlines()):
        raise SimulationError("the corner's netlist holds no whole extracted pfdcp to replace")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    path = workdir / "cells_schematic_pfdcp.spice"
    path.write_text("\n".join(kept) + "\n")
    return dict(corner, netlist=str(path))


ERROR = re.compile(r"\berror\b|doAnalyses|simulation\(s\) aborted|Timestep too small", re.I)


SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"


def run(deck, name, workdir, timeout=3600, tolerated=None):
    """Write deck as NAME.sp in workdir, run ngspice in batch mode, return the log text.

    Any error line fails the run, except what the pattern tolerated matches within a line.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(SPICEINIT)
    path = workdir / f"{name}.sp"
    path.write_text(deck)
    text, code = simulate(path, timeout)
    bad = failures(text, tolerated)
    if code != 0 or bad:
        raise SimulationError(f"ngspice failed on {path}: " + "; ".join(bad[:3] or [f"exit {code}"]))
    return text


def simulate(path, timeout):
    """ngspice on a deck in its folder: the log's text and the exit code."""
    log = path.with_suffix(".log")
    used, started = cpu_seconds(), time.time()
    with open(log, "w") as out:
        proc = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, stdout=out,
                              stderr=subprocess.STDOUT, timeout=timeout)
    print(f"ngspice {path}: {cpu_seconds() - used:.1f} CPU s, {time.time() - started:.1f} s", file=sys.stderr,
          flush=True)
    return log.read_text(errors="replace"), proc.returncode


def failures(text, tolerated=None):
    return [line for line in text.splitlines()
            if ERROR.search(tolerated.sub("", line) if tolerated else line) and "No error" not in line]


def cpu_seconds():
    """CPU time of the finished child processes, such as ngspice runs."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def read_wrdata(path):
    """Columns of a file written by wrdata with wr_singlescale and wr_vecnames set."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path} was not written")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if len(names) < 2:
        raise SimulationError(f"{path} has no vector names")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(names):
            raise SimulationError(f"{path}:{number} has {len(fields)} fields, not {len(names)}")
        try:
            rows.append([float(x) for x in fields])
        except ValueError as exc:
            raise SimulationError(f"{path}:{number} is not numeric") from exc
    if len(rows) < 2:
        raise SimulationError(f"{path} holds fewer than two rows")
    data = np.array(rows)
    return {name: data[:, k] for k, name in enumerate(names)}


def figure(name, value, fmt="{:.6g}"):
    """Print one figure in the form that signoff reads."""
    value = float(value)
    if not np.isfinite(value):
        raise SimulationError(f"figure {name} is not finite")
    print(f"{name} = " + fmt.format(value), flush=True)
