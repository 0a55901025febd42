import argparse
import math
import re
import subprocess
import sys
import tempfile
from pathlib import Path

from . import kit

# one thread a run, and the compatibility mode that the kit's models are written for
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)(?:\s+\w+\s*=.*)?\s*$")
TROUBLE = re.compile(r"\berror\b|could not find|no such vector|no such command|not available or has zero length"
                     r"|\bfailed\b|\baborted\b|\binterrupted\b|\bfatal\b|timestep too small|singular matrix", re.I)
OWN_LIBRARY = re.compile(r"^\s*\.lib\b", re.I | re.M)


class SpiceError(Exception):
    pass


class Figures(dict):
    def __init__(self, values, folder, log):
        super().__init__(values)
        self.folder = folder
        self.log = log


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
        elif TROUBLE.search(line):
            trouble.append(line.strip())
    return figures, trouble


def run(deck_text, folder, name, corner="tt", temp=None):
    at = "no corner" if corner is None else corner
    if temp is not None:
        at += f", {temp:g} C"
    where = f"deck {name} at {at}"
    if not re.fullmatch(r"[\w.-]+", name):
        raise SpiceError(f"{where}: a run name is a plain file name, got {name!r}")
    if OWN_LIBRARY.search(deck_text):
        raise SpiceError(f"{where}: the deck holds a .lib line of its own, the models come from the corner")
    if corner is None:
        header = ""
    else:
        try:
            header = corner_section(corner) + "\n"
        except kit.KitError as error:
            raise SpiceError(f"{where}: {error}") from None
    if temp is not None:
        header += f".temp {temp:g}\n"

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
    return Figures(figures, home, log)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gimtriode.spice", description="run one deck in batch")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--folder", default="build/spice")
    args = parser.parse_args(argv)
    deck = Path(args.deck)
    try:
        figures = run(deck.read_text(), args.folder, deck.stem, args.corner, args.temp)
    except (OSError, SpiceError) as error:
        print(f"spice: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"log {figures.log}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
