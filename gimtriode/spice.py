import argparse
import concurrent.futures
import dataclasses
import math
import numbers
import os
import re
import shutil
import subprocess
import sys
import tempfile
import threading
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
DIRECTIVE = re.compile(r"\n[ \t]*(\.(?:inc|lib)[^\n]*)", re.I)
INCLUDE = re.compile(r"^\s*\.inc(?:lude)?\s+(\"[^\"]*\"|'[^']*'|\S+)", re.I)
LIBRARY_CALL = re.compile(r"^\s*\.lib\s+(\"[^\"]*\"|'[^']*'|\S+)\s+(\S+)", re.I)
SECTION_END = re.compile(r"^\s*\.endl\b", re.I)


class SpiceError(Exception):
    pass


class Children:
    """The ngspice runs of one pool, so that a stop can end every running child and start no other."""

    def __init__(self):
        self.lock = threading.Lock()
        self.running = set()
        self.stopped = False

    def call(self, command, folder, stream):
        """The exit code of a command, or None if the pool was stopped before or while it ran."""
        # a session of its own keeps the terminal's Ctrl-C away from the child, so that the stop is ours to make
        with self.lock:
            if self.stopped:
                return None
            child = subprocess.Popen(command, cwd=folder, stdin=subprocess.DEVNULL, stdout=stream,
                                     stderr=subprocess.STDOUT, start_new_session=True)
            self.running.add(child)
        try:
            code = child.wait()
        except BaseException:
            child.kill()
            child.wait()
            raise
        finally:
            with self.lock:
                self.running.discard(child)
        return None if self.stopped else code

    def stop(self):
        with self.lock:
            self.stopped = True
            for child in self.running:
                child.kill()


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


def written(deck_text, corner="tt", temp=None, seed=None):
    """The deck as a run writes it, with the corner's models, the temperature and the seed after the title."""
    header = "" if corner is None else corner_section(corner) + "\n"
    if temp is not None:
        header += f".temp {temp:g}\n"
    if seed is None and corner is not None and corner.endswith("_mm") and not OWN_SEED.search(deck_text):
        seed = SEED
    if seed is not None:
        header += f".option seed={seed}\n"
    title, _, body = deck_text.partition("\n")
    return f"{title}\n{header}{body}"


def included(text, folder):
    """Every file that a deck reads through its .include and .lib lines, nested ones too, each once."""
    found, visited = {}, set()

    def read(path, trail):
        try:
            text = path.read_text(errors="replace")
        except OSError as error:
            where = " in ".join(reversed(trail))
            raise SpiceError(f"{where}: {path} cannot be read ({error.strerror or error})") from None
        found.setdefault(path)
        return text

    def visit(text, folder, trail):
        # a search that starts at a newline is several times faster than one anchored at every line
        for directive in DIRECTIVE.finditer("\n" + text):
            include, call = INCLUDE.match(directive.group(1)), LIBRARY_CALL.match(directive.group(1))
            if include:
                path = (folder / include.group(1).strip("\"'")).resolve()
                if path not in visited:
                    visited.add(path)
                    visit(read(path, trail), path.parent, trail + [str(path)])
            elif call:
                path, section = (folder / call.group(1).strip("\"'")).resolve(), call.group(2).lower()
                if (path, section) not in visited:
                    visited.add((path, section))
                    visit(section_of(read(path, trail), section, path), path.parent, trail + [f"{path} {section}"])

    visit(text, Path(folder), ["the deck"])
    return list(found)


def section_of(text, section, path):
    lines, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if not inside and len(words) == 2 and words[0].lower() == ".lib" and words[1].lower() == section:
            inside = True
        elif inside and SECTION_END.match(line):
            return "\n".join(lines)
        elif inside:
            lines.append(line)
    raise SpiceError(f"{path} has no section {section}" + (" that ends in .endl" if inside else ""))


def first_error(text):
    for line in text.splitlines():
        if TROUBLE.search(line) and not RECOVERED.match(line):
            return line.strip()
    return None


def run(deck_text, folder, name, corner="tt", temp=None, vectors=(), seed=None, children=None):
    at = "no corner" if corner is None else corner
    if isinstance(temp, numbers.Real) and not isinstance(temp, bool) and math.isfinite(temp):
        at += f", {temp:g} C"
    elif temp is not None:
        raise SpiceError(f"deck {name} at {at}: the temperature must be a finite number in C, got {temp!r}")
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
    try:
        text = written(deck_text, corner, temp, seed)
    except kit.KitError as error:
        raise SpiceError(f"{where}: {error}") from None

    # a fresh folder for every run, even for a repeated name
    Path(folder).mkdir(parents=True, exist_ok=True)
    home = Path(tempfile.mkdtemp(prefix=f"{name}-", dir=folder))
    deck = home / f"{name}.sp"
    log = home / f"{name}.log"
    try:
        deck.write_text(text)
        (home / ".spiceinit").write_text(SPICEINIT)
        with log.open("w") as stream:
            try:
                code = (children or Children()).call(["ngspice", "-b", deck.name], home, stream)
            except FileNotFoundError:
                raise SpiceError(f"{where}: ngspice is not on the path (log {log})") from None
    except BaseException as error:
        if not isinstance(error, SpiceError):
            shutil.rmtree(home, ignore_errors=True)
        raise
    if code is None:
        shutil.rmtree(home, ignore_errors=True)
        raise SpiceError(f"{where}: stopped before ngspice finished")
    where = f"deck {deck} at {at} (log {log})"
    if code < 0:
        raise SpiceError(f"{where}: ngspice was killed by signal {-code}")
    output = log.read_text(errors="replace")
    if code != 0:
        error = first_error(output)
        said = f", and its first error line is '{error}'" if error else " and printed no error line"
        raise SpiceError(f"{where}: ngspice exited with {code}{said}")
    figures, trouble = parse(output)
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
    """Each run and its figures as it finishes.

    A stop (Ctrl-C), a failed run or a caller that leaves early ends every run still going: their ngspice
    children are killed, their run folders removed and no waiting run is started. A failed run keeps its folder,
    for the log that its error names.
    """
    runs = list(runs)
    count = min(worker_count(workers), max(len(runs), 1))
    children = Children()
    executor = concurrent.futures.ThreadPoolExecutor(max_workers=count)
    futures, handed = {}, set()
    try:
        for item in runs:
            future = executor.submit(run, item.deck, folder, item.name, item.corner, item.temp, item.vectors,
                                     item.seed, children)
            futures[future] = item
        for future in concurrent.futures.as_completed(futures):
            figures = future.result()
            handed.add(future)
            yield futures[future], figures
    finally:
        for future in futures:
            future.cancel()
        children.stop()
        executor.shutdown(wait=True, cancel_futures=True)

        # a run that finished after the stop is dropped with the rest
        for future in futures:
            if future not in handed and not future.cancelled() and future.exception() is None:
                shutil.rmtree(future.result().folder, ignore_errors=True)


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


def temperature(text):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"must be a finite temperature in C, got {text!r}")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gimtriode.spice", description="run one deck in batch")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt", help="a process section such as ss or tt_mm, or a locked corner")
    parser.add_argument("--temp", type=temperature, help="in C, default: the locked corner's")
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
    except KeyboardInterrupt:
        print(f"spice: {path} stopped", file=sys.stderr)
        return 130
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"log {figures.log}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
