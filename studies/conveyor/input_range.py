#!/usr/bin/env python3
import argparse
import shutil
import sys
import tempfile
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from gimtriode import design as design_file  # noqa: E402
from gimtriode import render, sizing, spice  # noqa: E402

CASES = (("tt", 27, 1.8), ("ss", -40, 1.71), ("sf", -40, 1.71), ("fs", -40, 1.71), ("ff", 85, 1.71))

CONTROL = """
.control
dc vy {low} {high} 0.005
let gain_p = deriv(v(xp))
let gain_n = deriv(v(xn))
wrdata range.txt gain_p gain_n
let points = length(gain_p)
print points
.endc
.end
"""


def closes(y, error, start):
    """The first Y above start at which the error passes 1 %, or None."""
    above = numpy.flatnonzero((y >= start - 1e-9) & (error > 0.01))
    return None if above.size == 0 else float(y[above[0]])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="studies/conveyor/input_range.py")
    parser.add_argument("candidate")
    parser.add_argument("--workers", type=int)
    args = parser.parse_args(argv)
    folder = Path(tempfile.mkdtemp(prefix="input_range."))
    loaded = design_file.load(ROOT / "designs" / "multiplier.toml")
    record = sizing.read(loaded.record_path)
    vcm = loaded.target.vcm
    cells = folder / "cells"
    render.write("triode_quad.spice.j2", render.quad_values(loaded, record), cells / "triode_quad.spice")
    shutil.copyfile(args.candidate, cells / "dxccii.spice")
    circuit = render.environment().get_template("conveyor_circuit.j2").render(**render.conveyor_values(loaded, record))
    control = CONTROL.format(low=vcm, high=vcm + 0.3)

    def deck(vdd):
        return spice.deck(f"conveyor input range\n{circuit}{control}", cells, vdd)

    runs = [spice.Run(deck(vdd), f"{process}_{temp}", process, temp, vectors=("range.txt",)) for process, temp, vdd in CASES]
    found = {run.name: figures for run, figures in spice.pool(runs, folder / "runs", args.workers)}
    print("| case | Xp follower leaves 1 % at Y = | Xn follower leaves 1 % at Y = |")
    print("|---|---|---|")
    for process, temp, vdd in CASES:
        vectors = found[f"{process}_{temp}"].vectors["range.txt"]
        y = numpy.asarray(vectors[next(iter(vectors))])
        marks = [closes(y, numpy.abs(numpy.asarray(vectors[name]) - sign), vcm) for name, sign in (("gain_p", 1), ("gain_n", -1))]
        text = [f"{mark:.3f} V" if mark is not None else f"above {vcm + 0.3:.2f} V" for mark in marks]
        print(f"| {process}, {temp} C, {vdd} V | {text[0]} | {text[1]} |")


if __name__ == "__main__":
    main()
