#!/usr/bin/env python3
"""Plot the dc bench's curve families and their derivatives from the dc.txt that one run of it wrote."""
import argparse
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from gimtriode import sim, spice  # noqa: E402


def families(path):
    vectors = spice.read_vectors(path)
    first, second = sim.grid(sim.STEP_IN1), sim.grid(sim.STEP_IN2)
    if len(vectors["out"]) != len(first) * len(second):
        raise SystemExit(f"{path}: the sweep does not hold {len(first)} by {len(second)} points")
    out = numpy.asarray(vectors["out"]).reshape(len(second), len(first))
    return first, second, out


def main(argv=None):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    parser = argparse.ArgumentParser(prog="scripts/plot_dc_families.py")
    parser.add_argument("vectors", type=Path, help="dc.txt written by the dc bench")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--title", required=True)
    args = parser.parse_args(argv)
    in1, in2, out = families(args.vectors)

    # the converse family takes in1,d at the coarse steps of in2,d
    coarse = [numpy.flatnonzero(numpy.isclose(in1, level))[0] for level in in2]
    figure, axes = pyplot.subplots(2, 2, figsize=(9, 6.5), sharex=True)
    for row, level in enumerate(in2):
        axes[0, 0].plot(in1, out[row] * 1e3, label=f"{level:+.1f} V")
        axes[1, 0].plot(in1, numpy.gradient(out[row], in1) * 1e3)
    for column, index in enumerate(coarse):
        axes[0, 1].plot(in2, out[:, index] * 1e3, label=f"{in1[index]:+.1f} V")
        axes[1, 1].plot(in2, numpy.gradient(out[:, index], in2) * 1e3)
    axes[0, 0].set(ylabel="Vout,d (mV)", title="against in1,d at in2,d")
    axes[0, 1].set(title="against in2,d at in1,d")
    axes[1, 0].set(xlabel="in1,d (V)", ylabel="dVout,d / din (mV/V)")
    axes[1, 1].set(xlabel="in2,d (V)")
    for axis in axes.flat:
        axis.grid(True, linewidth=0.4)
    axes[0, 0].legend(fontsize=7, ncol=2)
    axes[0, 1].legend(fontsize=7, ncol=2)
    figure.suptitle(args.title, fontsize=10)
    figure.tight_layout()
    figure.savefig(args.out, dpi=64)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
