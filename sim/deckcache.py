"""Runs of identical decks shared between benches.

A deck is keyed by what ngspice reads: its text, with every included file in place of its path, the
simulator and its start-up files, and any other file that the deck names. The model, pfdcp and spur
benches run several decks that are the same up to the paths of their includes (the dac's windows, the
detector's timing and sweep, the calibration), and the logic bench measures the model's plant with the
same vco decks as the model bench. The first run of a key stores its log and the files that it wrote, and
a later run of the same key copies them. A failed run is never stored.

Project netlists are included as copies that hold only the subcircuits that the deck reaches, without
comments, so that unused cells and comments do not split keys; ngspice reads those copies, so the key is
exactly its input.
"""

import fcntl
import hashlib
import os
import re
import shutil
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CACHE = ROOT / "build" / "spice_cache"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")).resolve()

INCLUDE = re.compile(r"^(\s*\.(?:include|inc|lib)\s+)(\S+)(.*)$", re.I)
# code or data loaded at run time that the key does not follow
UNCACHED = re.compile(r"\bd_cosim\b|^\s*(?:source|load|codemodel|pre_codemodel|osdi|pre_osdi)\b", re.I | re.M)
# an inline comment as ngspice reads it: a $ between blanks
INLINE = re.compile(r"\s\$(\s.*)?$")
BRACED = re.compile(r"\{[^}]*\}|'[^']*'|\"[^\"]*\"")

_hashes = {}


class CacheError(RuntimeError):
    pass


class Uncacheable(CacheError):
    """A deck that reads what its key can't follow; it runs every time."""


def file_hash(path):
    """sha256 of a file's bytes, kept for the process while its size and time stay."""
    path = Path(path)
    stat = path.stat()
    mark = (str(path.resolve()), stat.st_size, stat.st_mtime_ns)
    if mark not in _hashes:
        digest = hashlib.sha256()
        with open(path, "rb") as handle:
            for block in iter(lambda: handle.read(1 << 20), b""):
                digest.update(block)
        _hashes[mark] = digest.hexdigest()
    return _hashes[mark]


def simulator_id():
    """The ngspice binary, its start-up script and its code models."""
    binary = shutil.which("ngspice")
    if binary is None:
        raise CacheError("ngspice is not on PATH")
    binary = Path(binary).resolve()
    prefix = binary.parent.parent
    parts = [binary] + sorted((prefix / "share" / "ngspice" / "scripts").glob("spinit")) \
        + sorted((prefix / "lib" / "ngspice").glob("*.cm"))
    home = Path(os.environ.get("HOME", "/nonexistent")) / ".spiceinit"
    if home.is_file():
        parts.append(home)
    return "|".join(f"{part}:{file_hash(part)}" for part in parts)


def logical_lines(lines):
    """Physical lines grouped into statements, a + line joining the one before."""
    groups = []
    for line in lines:
        if line.lstrip().startswith("+") and groups:
            groups[-1].append(line)
        else:
            groups.append([line])
    return groups


def read_lines(text):
    """The lines that ngspice reads, without comment lines, blank lines and inline comments."""
    kept = []
    for line in text.splitlines():
        line = INLINE.sub("", line).rstrip()
        if line.strip() and not line.lstrip().startswith("*"):
            kept.append(line)
    return kept


def instance_cell(statement):
    """The subcircuit that an X statement instantiates, lower case, or None for any other statement."""
    text = " ".join(part.lstrip().lstrip("+") for part in statement)
    if text[:1] not in "xX":
        return None
    words = [word for word in BRACED.sub(" ", text).split() if "=" not in word and word.lower() != "params:"]
    return words[-1].lower() if len(words) >= 2 else None


def split_subckts(lines):
    """(statements outside any subcircuit, {name: statements of its definition}, in the text's order)."""
    outside, blocks, name = [], {}, None
    for statement in logical_lines(lines):
        words = statement[0].split()
        head = words[0].lower() if words else ""
        if head == ".subckt" and name is not None:
            raise CacheError(f".subckt {name} holds another .subckt or has no .ends")
        if head == ".subckt":
            if len(words) < 2:
                raise CacheError(f"a .subckt without a name: {statement[0]!r}")
            name = words[1].lower()
            blocks[name] = [statement]
        elif name is not None:
            blocks[name].append(statement)
            if head == ".ends":
                name = None
        else:
            outside.append(statement)
    if name is not None:
        raise CacheError(f".subckt {name} has no .ends")
    return outside, blocks


def reached(roots, blocks):
    """Names of the subcircuits in blocks that the roots reach, through the instances in each definition."""
    found, queue = set(), [name for name in roots if name in blocks]
    while queue:
        name = queue.pop()
        if name in found:
            continue
        found.add(name)
        for statement in blocks[name][1:]:
            cell = instance_cell(statement)
            if cell in blocks and cell not in found:
                queue.append(cell)
    return found


def resolve(path, workdir):
    path = Path(path.strip("'\""))
    return path if path.is_absolute() else Path(workdir) / path


def kit_file(path):
    try:
        Path(path).resolve().relative_to(KIT)
        return True
    except ValueError:
        return False


def pruned(deck, workdir):
    """The deck with each project netlist that it includes replaced by a copy in workdir that holds its
    statements outside subcircuits and the subcircuits that the deck reaches, sorted by name, all without
    comments. Kit files stay as they are."""
    workdir = Path(workdir)
    lines = deck.splitlines()
    projects = {}
    for number, line in enumerate(lines):
        match = INCLUDE.match(line)
        if not match or match.group(1).strip().lower() == ".lib":
            continue
        path = resolve(match.group(2), workdir)
        if not path.is_file():
            raise CacheError(f"the deck includes {path}, which is missing")
        if kit_file(path):
            continue
        text = path.read_text(errors="replace")
        if any((m := INCLUDE.match(inner)) and not Path(m.group(2).strip("'\"")).is_absolute()
               for inner in text.splitlines()):
            raise Uncacheable(f"{path} includes a file by a relative path")
        projects[number] = (path, split_subckts(read_lines(text)))

    deck_outside, deck_blocks = split_subckts(lines[1:])
    blocks = dict(deck_blocks)
    roots = [instance_cell(statement) for statement in deck_outside]
    for path, (outside, defined) in projects.values():
        roots += [instance_cell(statement) for statement in outside]
        for name, block in defined.items():
            blocks.setdefault(name, block)
    used = reached([root for root in roots if root], blocks)

    for number, (path, (outside, defined)) in projects.items():
        kept = [line for statement in outside for line in statement]
        for name in sorted(defined):
            if name in used:
                kept += [line for statement in defined[name] for line in statement]
        text = "\n".join(kept) + "\n"
        digest = hashlib.sha256(text.encode()).hexdigest()[:16]
        copy = workdir / f"{path.stem}.{digest}.spice"
        if not copy.is_file() or copy.read_text() != text:
            part = copy.with_name(f"{copy.name}.{os.getpid()}")
            part.write_text(text)
            os.replace(part, copy)
        match = INCLUDE.match(lines[number])
        lines[number] = f"{match.group(1)}{copy.name}{match.group(3)}"
    return "\n".join(lines) + ("\n" if deck.endswith("\n") else "")


def content_key(path, seen=()):
    """Hash of a file with each file that it includes in its path's place. A relative include, which ngspice
    may look for in several folders, makes the deck uncacheable."""
    path = Path(path)
    if kit_file(path):
        return file_hash(path)
    if path in seen:
        raise CacheError(f"{path} includes itself")
    digest = hashlib.sha256()
    for line in path.read_text(errors="replace").splitlines():
        match = INCLUDE.match(line)
        if match:
            inner = Path(match.group(2).strip("'\""))
            if not inner.is_absolute():
                raise Uncacheable(f"{path} includes {inner} by a relative path")
            if not inner.is_file():
                raise CacheError(f"{path} includes {inner}, which is missing")
            line = f"{match.group(1)}<{content_key(inner, (*seen, path))}>{match.group(3)}"
        digest.update(line.encode() + b"\n")
    return digest.hexdigest()


def deck_key(deck, workdir, spiceinit):
    """The key of a deck run in workdir, or None where the deck loads what the key can't follow."""
    if UNCACHED.search(deck):
        return None
    workdir = Path(workdir)
    digest = hashlib.sha256()
    digest.update(simulator_id().encode() + b"\n" + spiceinit.encode() + b"\n")
    try:
        for line in deck.splitlines():
            match = INCLUDE.match(line)
            if match:
                path = resolve(match.group(2), workdir)
                if not path.is_file():
                    raise CacheError(f"the deck includes {path}, which is missing")
                line = f"{match.group(1)}<{content_key(path)}>{match.group(3)}"
            else:
                # any other file that a line names is read by the run, or written over by it
                for word in re.split(r"[\s=(),'\"{}]+", line):
                    path = resolve(word, workdir) if word and len(word) < 256 else None
                    if path is not None and path.is_file():
                        line += f" <{word}:{file_hash(path)}>"
            digest.update(line.encode() + b"\n")
    except Uncacheable:
        return None
    return digest.hexdigest()


def snapshot(workdir):
    return {entry.name: (entry.stat().st_size, entry.stat().st_mtime_ns)
            for entry in os.scandir(workdir) if entry.is_file()}


class Entry:
    """One key's stored run, under a lock that another process with the same key waits on."""

    def __init__(self, key, cache=None):
        self.key = key
        self.cache = Path(cache or CACHE)
        self.folder = self.cache / key

    def __enter__(self):
        self.cache.mkdir(parents=True, exist_ok=True)
        self.lock = open(self.cache / f"{self.key}.lock", "w")
        fcntl.flock(self.lock, fcntl.LOCK_EX)
        return self

    def __exit__(self, *exc):
        fcntl.flock(self.lock, fcntl.LOCK_UN)
        self.lock.close()

    def fetch(self, workdir):
        """The stored log, with the stored files copied into workdir, or None where the key has no run."""
        log = self.folder / "log"
        if not log.is_file():
            return None
        for path in sorted((self.folder / "files").iterdir()):
            target = Path(workdir) / path.name
            part = target.with_name(f"{target.name}.{os.getpid()}")
            shutil.copyfile(path, part)
            os.replace(part, target)
        return log.read_text(errors="replace")

    def store(self, deck, log_text, workdir, before):
        """Keep the log and every file of workdir that the run made or changed and that the deck names; a file
        that the deck does not name is another writer's."""
        named = set(re.split(r"[\s=(),'\"{}]+", deck))
        after = snapshot(workdir)
        made = [name for name, mark in after.items() if before.get(name) != mark and name in named]
        part = self.cache / f".{self.key}.{os.getpid()}"
        shutil.rmtree(part, ignore_errors=True)
        (part / "files").mkdir(parents=True)
        for name in made:
            shutil.copyfile(Path(workdir) / name, part / "files" / name)
        (part / "log").write_text(log_text)
        if self.folder.exists():
            shutil.rmtree(part)
        else:
            os.rename(part, self.folder)
