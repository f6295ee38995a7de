# ------------------------------------------------------------------------------
# memo.py    identical fit runs simulated once
# ------------------------------------------------------------------------------
#
# The model and loop benches fit the same blocks at each corner, and a planted
# fault's copy of the project fits them again. A run is kept under
# build/memo by a hash of what ngspice reads for it: the deck, the project
# files that it includes (with their comments and the subcircuits that it
# never instantiates left out), the start-up file's compiled models, the kit
# files that it names and the simulator's version. The kit is taken as fixed,
# so the files that a kit file includes in turn are not read. A run whose hash is kept gets its
# output files copied back instead of simulating again; any change to a block
# that the run holds changes the hash, so that run is simulated anew.

import fcntl
import hashlib
import os
import re
import shutil
import subprocess
import tempfile
from functools import lru_cache
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
STORE = ROOT / "build" / "memo"

_INCLUDE = re.compile(r"""(?i)^\.(include|inc|lib)\s+("[^"]+"|'[^']+'|\S+)(?:\s+(\S+))?\s*$""")
_OSDI    = re.compile(r"""^(pre_osdi|osdi)\s+("[^"]+"|'[^']+'|\S+)\s*$""")
_COSIM   = re.compile(r"""sim_args\s*=\s*\[([^]]*)\]""")


class MemoError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# What a run reads
# ------------------------------------------------------------------------------

def logical_lines(text):
    """Lines with continuations joined, full-line comments and blank lines dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


@lru_cache(maxsize=None)
def _file_digest(path, size, mtime):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def file_digest(path):
    """A file's content hash, computed once for each size and modification time."""
    stat = Path(path).stat()
    return _file_digest(str(path), stat.st_size, stat.st_mtime_ns)


def _path(word, folder):
    path = Path(os.path.expandvars(word.strip("\"'")))
    path = path if path.is_absolute() else Path(folder) / path
    if not path.is_file():
        raise MemoError(f"{path} is read by a run but missing")
    return path


def expand(text, folder, kit, seen=None):
    """The deck's lines with the project's includes read in, and the kit's files named by their content.

    Returns (lines, kit_files): kit_files lists each kit file with its section and content hash. A
    file that is missing raises MemoError.
    """
    seen = set() if seen is None else seen
    lines, kit_files = [], []
    for line in logical_lines(text):
        model = _OSDI.match(line)
        if model:
            lines.append(f"{model[1]} {file_digest(_path(model[2], folder))}")
            continue
        found = _INCLUDE.match(line)
        if not found:
            lines.append(line)
            for arguments in _COSIM.findall(line):
                # a co-simulated design is read from its compiled image
                for word in re.findall(r""""([^"]*)"|'([^']*)'""", arguments):
                    lines.append(f"image {file_digest(_path(word[0] or word[1], folder))}")
            continue
        path = _path(found[2], folder)
        if kit and Path(kit).resolve() in path.resolve().parents:
            kit_files.append(f"{path.resolve().relative_to(Path(kit).resolve())} {found[3] or ''} {file_digest(path)}")
            continue
        if found[1].lower() == "lib":
            raise MemoError(f".lib of {path}, outside the kit, is not read by the memo")
        if path.resolve() in seen:
            continue
        seen.add(path.resolve())
        inner, inner_kit = expand(path.read_text(errors="replace"), path.parent, kit, seen)
        lines += inner
        kit_files += inner_kit
    return lines, kit_files


def split_subcircuits(lines):
    """Top-level lines and each subcircuit's lines by name; ngspice keeps a name's first definition."""
    top, blocks, current = [], {}, None
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise MemoError(f"subcircuit {words[1]} opens inside {current[0]}")
            current = (words[1].lower(), [line])
        elif head == ".ends":
            if current is None:
                raise MemoError(".ends with no subcircuit open")
            blocks.setdefault(current[0], current[1] + [line])
            current = None
        elif current is not None:
            current[1].append(line)
        else:
            top.append(line)
    if current is not None:
        raise MemoError(f"subcircuit {current[0]} is never closed")
    return top, blocks


def used_subcircuits(top, blocks):
    """Names of the subcircuits that the top-level instances reach, through every level."""
    used, pending = set(), [line for line in top if line[0].lower() == "x"]
    while pending:
        line = pending.pop()
        for word in line.lower().replace("=", " ").split()[1:]:
            if word in blocks and word not in used:
                used.add(word)
                pending += [inner for inner in blocks[word][1:-1] if inner[0].lower() == "x"]
    return used


@lru_cache(maxsize=None)
def simulator_version():
    done = subprocess.run(["ngspice", "--version"], capture_output=True, text=True)
    if done.returncode != 0 or "ngspice" not in done.stdout:
        raise MemoError("ngspice --version did not answer")
    return done.stdout.strip()


def start_up(environ):
    """The start-up file's lines that bear on a run: its settings and each compiled model's content."""
    folder = environ.get("SPICE_USERINIT_DIR")
    if not folder:
        return []
    path = Path(folder) / ".spiceinit"
    if not path.is_file():
        raise MemoError(f"{path} is missing")
    lines = []
    for line in logical_lines(path.read_text()):
        words = line.split(None, 1)
        if words[0] == "osdi":
            model = _path(words[1], folder)
            lines.append(f"osdi {model.name} {file_digest(model)}")
        elif not line.startswith("setcs sourcepath"):
            lines.append(line)   # the project's root differs between copies and no run reads it
    return lines


def key(deck, folder, environ):
    """The hash of all that ngspice reads for deck run in folder."""
    lines, kit_files = expand(deck, folder, environ.get("PDK_ROOT"))
    top, blocks = split_subcircuits(lines)
    parts = [simulator_version(), *start_up(environ), *kit_files, *top]
    for name in sorted(used_subcircuits(top, blocks)):
        parts += blocks[name]
    return hashlib.sha256("\n".join(parts).encode()).hexdigest()


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def listing(folder):
    return {path.name: (path.stat().st_mtime_ns, path.stat().st_size) for path in Path(folder).iterdir() if path.is_file()}


def run(deck, folder, name, environ, simulate, store=None):
    """simulate(deck, folder, name, environ) once for each hash; later calls copy its files back.

    simulate writes the deck and its outputs into folder and raises when the run fails, which
    keeps nothing. Returns what simulate returns, or the kept log's text on a copy.
    """
    store = Path(store or STORE)
    folder = Path(folder)
    digest = key(deck, folder, environ)
    kept = store / digest
    store.mkdir(parents=True, exist_ok=True)
    with open(store / f"{digest}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)   # a second bench at the corner waits for the first
        if kept.is_dir():
            (folder / f"{name}.sp").write_text(deck)
            for path in kept.iterdir():
                target = f"{name}.log" if path.name == "run.log" else path.name
                shutil.copyfile(path, folder / target)
            return (folder / f"{name}.log").read_text(errors="replace")
        before = listing(folder)
        answer = simulate(deck, folder, name, environ)
        written = [item for item, stamp in listing(folder).items()
                   if before.get(item) != stamp and item != f"{name}.sp"]
        if f"{name}.log" not in written:
            raise MemoError(f"the run of {name} wrote no log")
        scratch = Path(tempfile.mkdtemp(dir=store))
        for item in written:
            shutil.copyfile(folder / item, scratch / ("run.log" if item == f"{name}.log" else item))
        os.rename(scratch, kept)
        return answer
