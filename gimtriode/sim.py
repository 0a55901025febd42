import dataclasses
from pathlib import Path

import numpy

from . import kit, render, spice
from .sizing import SWING

# in1,d is swept within each step of in2,d, both over the full scale of 2 x SWING
FULL = 2 * SWING
STEP_IN1 = render.STEP_IN1
STEP_IN2 = render.STEP_IN2


class SimError(spice.SpiceError):
    pass


@dataclasses.dataclass(frozen=True)
class Result:
    corner: kit.Corner
    k: float
    error_pct: float
    supply_ua: float
    supply_peak_ua: float
    noise_nv: float
    vcm: float
    g1_us: float
    r_m2_ohm: float
    bench_k: float
    bench_error_pct: float
    logs: tuple


def corners(names):
    """Locked corners by name or by process (tt, ff, ss, sf, fs), in the order given."""
    chosen = []
    for name in names:
        found = [corner for corner in kit.CORNERS if name in (corner.name, corner.process)]
        if not found:
            listed = ", ".join(f"{corner.name} ({corner.process})" for corner in kit.CORNERS)
            raise SimError(f"unknown corner '{name}': the locked corners are {listed}")
        if found[0] not in chosen:
            chosen.append(found[0])
    return chosen


def grid(step):
    count = round(2 * FULL / step) + 1
    return numpy.round(numpy.linspace(-FULL, FULL, count), 9)


def decks(build, corner):
    """The dc and noise benches that gimtriode netlist rendered into build/benches, fed from the corner's supply."""
    cells = Path(build) / "cells"
    return {name: spice.deck((Path(build) / "benches" / f"{name}.sp").read_text(), cells, corner.vdd)
            for name in ("dc", "noise")}


def fit(in1, in2, out):
    """Least-squares k of out = k in1 in2, and the largest distance from it over k times the full-scale product."""
    in1, in2, out = (numpy.asarray(values, dtype=float) for values in (in1, in2, out))
    if not (in1.shape == in2.shape == out.shape) or in1.ndim != 1 or len(in1) < 2:
        raise SimError("the dc grid needs equal columns of at least two points")
    if not (numpy.isfinite(in1).all() and numpy.isfinite(in2).all() and numpy.isfinite(out).all()):
        raise SimError("the dc grid holds a value that is not a number")
    product = in1 * in2
    scale = float(numpy.dot(product, product))
    if scale <= 0:
        raise SimError("the dc grid has no point with both inputs away from zero")
    k = float(numpy.dot(product, out)) / scale
    if k == 0:
        raise SimError("the fitted k is zero, so the DC error has no scale")
    return k, float(numpy.max(numpy.abs(out - k * product)) / abs(k * FULL ** 2) * 100)


def dc_figures(figures, where):
    try:
        vectors = figures.vectors["dc.txt"]
        out, drawn = vectors["out"], vectors["drawn"]
        sweep = vectors["v-sweep"]
    except KeyError as error:
        raise SimError(f"{where}: the dc deck wrote no vector {error}") from None
    first, second = grid(STEP_IN1), grid(STEP_IN2)
    if len(out) != len(first) * len(second) or not numpy.allclose(sweep, numpy.tile(first, len(second)), atol=1e-9):
        raise SimError(f"{where}: the dc sweep does not hold {len(first)} by {len(second)} points")
    in2 = numpy.repeat(second, len(first))
    k, error = fit(sweep, in2, out)
    return k, error, float(numpy.max(drawn)) * 1e6


def run(design, record, chosen, build="build", workers=None):
    build = Path(build)
    render.netlists(design, record, build)
    jobs = []
    for corner in chosen:
        for name, text in decks(build, corner).items():
            vectors = ("dc.txt",) if name == "dc" else ()
            jobs.append(spice.Run(text, f"{name}_{corner.name}", corner.process, corner.temp, vectors))
    done = {(job.name): figures for job, figures in spice.pool(jobs, build / "sim", workers)}
    return [result(corner, done[f"dc_{corner.name}"], done[f"noise_{corner.name}"]) for corner in chosen]


def result(corner, dc, noisy):
    """The figures of one corner from the runs of its dc and noise decks."""
    where = f"dc deck at {corner.name} (log {dc.log})"
    for name in ("supply_ua", "vcm_v", "g1_us", "r_m2_ohm", "k_per_volt", "error_pct"):
        if name not in dc:
            raise SimError(f"{where}: the deck printed no {name}")
    if "onoise_1mhz_nv" not in noisy:
        raise SimError(f"noise deck at {corner.name} (log {noisy.log}): the deck printed no onoise_1mhz_nv")
    k, error, peak = dc_figures(dc, where)
    return Result(corner, k, error, dc["supply_ua"], peak, noisy["onoise_1mhz_nv"], dc["vcm_v"], dc["g1_us"],
                  dc["r_m2_ohm"], dc["k_per_volt"], dc["error_pct"], (dc.log, noisy.log))


# figures of the dc and noise decks beside the sizing record's prediction for the same corner
COMPARED = (("k", "k_per_volt", "k (1/V)", ".4f"), ("noise_nv", "noise_nv", "noise at 1 MHz (nV/rtHz)", ".1f"),
            ("supply_ua", "supply_ua", "supply (uA)", ".1f"), ("g1_us", "g1_us", "G1 (uS)", ".2f"),
            ("r_m2_ohm", "r_m2_ohm", "R_M2 (Ohm)", ".0f"), ("vcm", "vcm", "VCM (V)", ".4f"))


def miss(predicted, simulated):
    """Signed miss of a prediction in percent of the simulated figure."""
    for what, value in (("predicted", predicted), ("simulated", simulated)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not numpy.isfinite(value) or value <= 0:
            raise SimError(f"the {what} figure must be a positive number, got {value!r}")
    return (predicted / simulated - 1) * 100


def table(results, record):
    """Figures by corner; each compared figure as ngspice / predicted (signed miss of the prediction)."""
    rows = [("figure",) + tuple(f"{result.corner.name} ({result.corner.vdd:g} V, {result.corner.temp:g} C)"
                                for result in results)]
    rows.append(("DC error (%)",) + tuple(f"{result.error_pct:.2f}" for result in results))
    rows.append(("largest supply (uA)",) + tuple(f"{result.supply_peak_ua:.1f}" for result in results))
    for field, name, label, spec in COMPARED:
        cells = []
        for result in results:
            value, predicted = getattr(result, field), record.predictions[result.corner.name][name]
            cells.append(f"{format(value, spec)} / {format(predicted, spec)} ({miss(predicted, value):+.1f} %)")
        rows.append((label,) + tuple(cells))
    widths = [max(len(row[c]) for row in rows) for c in range(len(rows[0]))]
    lines = ["  ".join(cell.ljust(width) if c == 0 else cell.rjust(width)
                       for c, (cell, width) in enumerate(zip(row, widths))) for row in rows]
    return "\n".join(lines + ["compared figures: ngspice / predicted by the sizing record (miss of the prediction)"])
