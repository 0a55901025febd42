#!/usr/bin/env python3
import argparse
import dataclasses
import shutil
import statistics
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from gimtriode import design as design_file  # noqa: E402
from gimtriode import render, sizing, spice  # noqa: E402

LOCKED = (("tt", 27, 1.8), ("ss", 85, 1.71), ("ss", 85, 1.8), ("ff", -40, 1.89), ("ff", -40, 1.8), ("sf", 27, 1.8),
          ("fs", 27, 1.8))
CROSSINGS = (("ss", -40, 1.71), ("sf", -40, 1.71), ("fs", -40, 1.71), ("ff", 85, 1.71))
FIGURES = ("supply_ua", "offset_mv", "xgain_err_pct", "zgain_err_pct", "xbw_mhz", "xpeak_db", "xres_ohm",
           "peak_m1_ua", "peak_ratio", "ringing_pct")


def decks(candidate, quad_w, quad_l, folder):
    loaded = design_file.load(ROOT / "designs" / "multiplier.toml")
    record = sizing.read(loaded.record_path)
    if quad_w or quad_l:
        m1 = record.devices["m1"]
        m1 = dataclasses.replace(m1, w=quad_w or m1.w, l=quad_l or m1.l)
        record = dataclasses.replace(record, devices={**record.devices, "m1": m1})

    # the candidate stands in the cell folder under the name its subcircuit has
    cells = folder / "cells"
    render.write("triode_quad.spice.j2", render.quad_values(loaded, record), cells / "triode_quad.spice")
    shutil.copyfile(candidate, cells / "dxccii.spice")

    # every candidate of the study copies the X current to Z without inversion
    values = render.conveyor_values(loaded, record)
    values["z_sign"] = "1"

    def deck(template, vdd):
        bench = render.write(template, values, folder / template.removesuffix(".j2"))
        return spice.deck(bench.read_text(), cells, vdd)

    return lambda vdd: deck("conveyor.sp.j2", vdd), deck("conveyor_offset.sp.j2", 1.8)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="studies/conveyor/bench.py")
    parser.add_argument("candidate")
    parser.add_argument("--quad-w", type=float)
    parser.add_argument("--quad-l", type=float)
    parser.add_argument("--crossings", action="store_true")
    parser.add_argument("--seeds", type=int, default=0)
    parser.add_argument("--offset-only", action="store_true")
    parser.add_argument("--workers", type=int)
    args = parser.parse_args(argv)
    folder = Path(tempfile.mkdtemp(prefix="conveyor_bench."))
    deck, offset_deck = decks(args.candidate, args.quad_w, args.quad_l, folder)

    cases = () if args.offset_only else CROSSINGS if args.crossings else LOCKED
    runs = [spice.Run(deck(vdd), f"{process}_{temp}_{vdd}", process, temp) for process, temp, vdd in cases]
    runs += [spice.Run(offset_deck, f"seed_{seed}", "tt_mm", 27, seed=seed) for seed in range(1, args.seeds + 1)]
    results = {run.name: figures for run, figures in spice.pool(runs, folder / "runs", args.workers)}

    print("| case | " + " | ".join(FIGURES) + " |")
    print("|---" * (len(FIGURES) + 1) + "|")
    for process, temp, vdd in cases:
        figures = results[f"{process}_{temp}_{vdd}"]
        print(f"| {process}, {temp} C, {vdd} V | " + " | ".join(f"{figures.get(name, float('nan')):.4g}" for name in FIGURES) + " |")
    if args.seeds:
        offsets = [results[f"seed_{seed}"]["offset_mv"] for seed in range(1, args.seeds + 1)]
        print(f"\noffset over {args.seeds} seeds at tt: sigma {statistics.stdev(offsets):.3f} mV, "
              f"mean {statistics.mean(offsets):.3f} mV, from {min(offsets):.3f} to {max(offsets):.3f} mV")


if __name__ == "__main__":
    main()
