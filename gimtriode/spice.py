import argparse
import concurrent.futures
import dataclasses
import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy

from . import kit

# one thread a run, the compatibility mode that the kit's models are written for, and wrdata files with a
# header of vector names and the scale written once
SPICEINIT = ("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
             "set wr_vecnames\nset wr_singlescale\n")

# the mismatch sections draw new samples on every start unless ngspice is given a seed
SEED = 17

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)(?:\s+\w+\s*=.*)?\s*$")
TROUBLE = re.compile(r"\berror\b|could not find|no such vector|no such command|not available or has zero length"
                     r"|\bfailed\b|\baborted\b|\binterrupted\b|\bfatal\b|timestep too small|singular matrix", re.I)

# ngspice goes on to its next homotopy after these, and reports an error of its own if the last one fails
RECOVERED = re.compile(r"^\s*Warning: (Dynamic gmin|source) stepping failed\s*$", re.I)
OWN_LIBRARY = re.compile(r"^\s*\.lib\b", re.I | re.M)
OWN_INCLUDE = re.compile(r"^\s*\.include\b", re.I | re.M)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.I | re.M)
KIT_PREFIX = "sky130_fd_pr__"
OWN_SEED = re.compile(r"^\s*\.options?\b.*\bseed\s*=", re.I | re.M)
PLAIN_NAME = re.compile(r"[\w.-]+")


class SpiceError(Exception):
    pass


class Figures(dict):
    def __init__(self, values, folder, log, vectors=None):
        super().__init__(values)
        self.folder = folder
        self.log = log
        self.vectors = vectors or {}


@dataclasses.dataclass(frozen=True)
class Run:
    deck: str
    name: str
    corner: str | None = "tt"
    temp: float | None = None
    vectors: tuple = ()
    seed: int | None = None


def lib_line(process, mismatch=False):
    return kit.find().lib_line(process, mismatch)


def corner_section(corner):
    process, mismatch = (corner[:-3], True) if corner.endswith("_mm") else (corner, False)
    return lib_line(process, mismatch)


def parse(text):
    figures, trouble = {}, []
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                value = math.nan
            if math.isfinite(value):
                figures[match.group(1)] = value
            else:
                trouble.append(f"{match.group(1)} is not a number: {match.group(2)}")
        elif TROUBLE.search(line) and not RECOVERED.match(line):
            trouble.append(line.strip())
    return figures, trouble


def read_vectors(path):
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise ValueError("it is empty")
    names = lines[0].split()
    if not names or all(is_number(name) for name in names):
        raise ValueError("it has no header line of vector names")
    if len(set(names)) != len(names):
        raise ValueError("a vector name stands twice in its header")
    rows = [line for line in lines[1:] if line.strip()]
    if not rows:
        raise ValueError("it holds no rows")
    try:
        values = numpy.loadtxt(rows, ndmin=2)
    except ValueError as error:
        raise ValueError(f"a line is not a row of numbers ({error})") from None
    if values.shape[1] != len(names):
        raise ValueError(f"it names {len(names)} vectors but holds {values.shape[1]} columns")
    if not numpy.isfinite(values).all():
        raise ValueError("it holds a value that is not a number")
    return {name: values[:, column] for column, name in enumerate(names)}


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def run(deck_text, folder, name, corner="tt", temp=None, vectors=(), seed=None):
    at = "no corner" if corner is None else corner
    if temp is not None:
        at += f", {temp:g} C"
    where = f"deck {name} at {at}"
    if not PLAIN_NAME.fullmatch(name):
        raise SpiceError(f"{where}: a run name is a plain file name, got {name!r}")
    for vector_file in vectors:
        if not PLAIN_NAME.fullmatch(vector_file) or vector_file in (f"{name}.sp", f"{name}.log", ".spiceinit"):
            raise SpiceError(f"{where}: a vector file is a plain file name of its own, got {vector_file!r}")
    if OWN_LIBRARY.search(deck_text):
        raise SpiceError(f"{where}: the deck holds a .lib line of its own, the models come from the corner")
    # ngspice draws new samples on every start for a seed of 0, as it does for none
    if seed is not None and (isinstance(seed, bool) or not isinstance(seed, int) or seed < 1):
        raise SpiceError(f"{where}: a seed is a whole number of at least 1, got {seed!r}")
    if seed is not None and OWN_SEED.search(deck_text):
        raise SpiceError(f"{where}: the deck sets a seed of its own and the run gives another")
    if corner is None:
        header = ""
    else:
        try:
            header = corner_section(corner) + "\n"
        except kit.KitError as error:
            raise SpiceError(f"{where}: {error}") from None
    if temp is not None:
        header += f".temp {temp:g}\n"
    if seed is None and corner is not None and corner.endswith("_mm") and not OWN_SEED.search(deck_text):
        seed = SEED
    if seed is not None:
        header += f".option seed={seed}\n"

    # a fresh folder for every run, even for a repeated name
    Path(folder).mkdir(parents=True, exist_ok=True)
    home = Path(tempfile.mkdtemp(prefix=f"{name}-", dir=folder))
    title, _, body = deck_text.partition("\n")
    deck = home / f"{name}.sp"
    deck.write_text(f"{title}\n{header}{body}")
    (home / ".spiceinit").write_text(SPICEINIT)
    log = home / f"{name}.log"

    with log.open("w") as stream:
        try:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=home, stdin=subprocess.DEVNULL,
                                  stdout=stream, stderr=subprocess.STDOUT)
        except FileNotFoundError:
            raise SpiceError(f"{where}: ngspice is not on the path (log {log})") from None
    where = f"deck {deck} at {at} (log {log})"
    if done.returncode < 0:
        raise SpiceError(f"{where}: ngspice was killed by signal {-done.returncode}")
    if done.returncode != 0:
        raise SpiceError(f"{where}: ngspice exited with {done.returncode}")
    figures, trouble = parse(log.read_text(errors="replace"))
    if trouble:
        raise SpiceError(f"{where}: {trouble[0]}")
    if not figures:
        raise SpiceError(f"{where}: the deck printed no 'name = value' line")
    read = {}
    for vector_file in vectors:
        path = home / vector_file
        if not path.is_file():
            raise SpiceError(f"{where}: the deck wrote no vector file {vector_file}")
        try:
            read[vector_file] = read_vectors(path)
        except ValueError as error:
            raise SpiceError(f"{where}: vector file {vector_file} cannot be read, {error}") from None
    return Figures(figures, home, log, read)


def cores():
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


def worker_count(workers=None):
    if workers is None:
        return cores()
    if isinstance(workers, bool) or not isinstance(workers, int) or workers < 1:
        raise SpiceError(f"the worker count must be a whole number of at least 1, got {workers!r}")
    return workers


def pool(runs, folder, workers=None):
    runs = list(runs)
    count = min(worker_count(workers), max(len(runs), 1))
    with concurrent.futures.ThreadPoolExecutor(max_workers=count) as executor:
        futures = {executor.submit(run, item.deck, folder, item.name, item.corner, item.temp, item.vectors,
                                   item.seed): item for item in runs}
        try:
            for future in concurrent.futures.as_completed(futures):
                yield futures[future], future.result()
        finally:
            for future in futures:
                future.cancel()


def instances(text):
    """Names of the subcircuits that the x lines of a netlist instantiate, in order."""
    names = []
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        if nodes and nodes[-1] not in names:
            names.append(nodes[-1])
    return names


def cells_of(text, cells):
    """The cell files of every own subcircuit that a netlist reaches, the deepest first."""
    cells, found, defined = Path(cells), [], set(SUBCKT.findall(text))

    def visit(name, trail):
        if name.startswith(KIT_PREFIX) or name in defined:
            return
        path = cells / f"{name}.spice"
        if path in found:
            return
        if not path.is_file():
            raise SpiceError(f"{' in '.join(reversed(trail + [name]))}: no cell file {path} for subcircuit {name}")
        for inner in instances(path.read_text()):
            visit(inner, trail + [name])
        found.append(path)

    for name in instances(text):
        visit(name, [])
    return found


def deck(bench, cells, vdd):
    """A bench made runnable for a supply: .param vdd and an .include of each cell it needs, after the title.

    The committed benches carry neither, because the sign-off supplies both; the project's own runs add them here.
    """
    if isinstance(vdd, bool) or not isinstance(vdd, (int, float)) or not math.isfinite(vdd) or vdd <= 0:
        raise SpiceError(f"the supply must be a positive number of volts, got {vdd!r}")
    if OWN_INCLUDE.search(bench):
        raise SpiceError("the bench includes a file of its own, so its cells cannot be chosen for it")
    title, _, body = bench.partition("\n")
    lines = [title, f".param vdd={vdd:g}"] + [f".include {path.resolve()}" for path in cells_of(bench, cells)]
    return "\n".join(lines) + "\n" + body


def locked(corner):
    """The locked corner named by a corner or its process, for the supply and temperature of a run."""
    process = corner[:-3] if corner.endswith("_mm") else corner
    for candidate in kit.CORNERS:
        if process in (candidate.name, candidate.process):
            return candidate
    return None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gimtriode.spice", description="run one deck in batch")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt", help="a process section such as ss or tt_mm, or a locked corner")
    parser.add_argument("--temp", type=float, help="default: the locked corner's")
    parser.add_argument("--vdd", type=float, help="default: the locked corner's")
    parser.add_argument("--cells", default="cells", help="folder of the cells that the deck instantiates")
    parser.add_argument("--folder", default="build/spice")
    args = parser.parse_args(argv)
    path = Path(args.deck)
    chosen = locked(args.corner)
    process = args.corner
    if chosen is not None and args.corner == chosen.name:
        process = chosen.process
    temp = args.temp if args.temp is not None else (chosen.temp if chosen else None)
    vdd = args.vdd if args.vdd is not None else (chosen.vdd if chosen else 1.8)
    try:
        figures = run(deck(path.read_text(), args.cells, vdd), args.folder, path.stem, process, temp)
    except (OSError, SpiceError) as error:
        print(f"spice: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"log {figures.log}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
