import dataclasses
import hashlib
import json
import math
import re
from pathlib import Path

from gimtriode import kit, spice

ROOT = Path(__file__).resolve().parent.parent
REPORT = ROOT / "build" / "signoff" / "multiplier" / "report.json"

# the text of a binding row's item: the figure, its unit, the limit, the corner of the worst value, the supply
# where the row sets its own, and for a row over mismatch samples the statistic
ITEM = re.compile(r"^(?P<value>[-+0-9.eE]+)(?: [^\s(]+)? \((?:at most|at least) [^)]*\) at (?P<corner>\w+)"
                  r"(?: vdd=(?P<vdd>[0-9.]+))?(?:, (?P<statistic>\w+) of (?P<samples>\d+) samples)?(?:;|$)")

# the committed files that the sign-off simulates; a report older than any of them is not this design's
SIMULATED = ("benches/", "cells/")


class ReportError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Row:
    figure: str
    value: float
    corner: kit.Corner
    vdd: float
    statistic: str | None
    samples: int | None


def load(wanted, path=REPORT):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no sign-off report to read figure {wanted} from (signoff run "
                          f"signoff/multiplier.toml writes it before the unit tests)")
    try:
        report = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise ReportError(f"{path}: garbled sign-off report, so figure {wanted} cannot be read ({error})") from None
    if not isinstance(report, dict) or not all(isinstance(report.get(part), dict)
                                               for part in ("figures", "inputs", "checks")):
        raise ReportError(f"{path}: garbled sign-off report, so figure {wanted} cannot be read (it lacks its "
                          f"figures, inputs or checks)")
    for name, digest in report["inputs"].items():
        if not name.startswith(SIMULATED):
            continue
        source = ROOT / name
        if not source.is_file() or hashlib.sha256(source.read_bytes()).hexdigest() != digest:
            raise ReportError(f"{path}: the sign-off report is older than {name}, so figure {wanted} is not the "
                              f"design's; signoff run signoff/multiplier.toml writes it again")
    return report


def figure(name, path=REPORT):
    value = load(name, path)["figures"].get(name)
    if value is None:
        raise ReportError(f"{path}: the sign-off report holds no figure {name}")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReportError(f"{path}: figure {name} of the sign-off report is not a number, got {value!r}")
    return float(value)


def row(name, path=REPORT):
    """The figure of a binding row on the schematic, with the corner and statistic that its item of the spec check
    names."""
    wanted = f"spec.{name}.schematic"
    value = figure(wanted, path)
    item = f"{name}/schematic"
    try:
        found = [entry for entry in load(wanted, path)["checks"]["spec"]["items"] if entry.get("name") == item]
    except (KeyError, TypeError, AttributeError):
        raise ReportError(f"{path}: garbled sign-off report, so figure {wanted} cannot be read (the spec check "
                          f"has no list of items)") from None
    if len(found) != 1:
        raise ReportError(f"{path}: the spec check holds {len(found)} items {item} for figure {wanted}, not one")
    text = found[0].get("text")
    match = ITEM.match(text) if isinstance(text, str) else None
    if not match:
        raise ReportError(f"{path}: item {item} of figure {wanted} cannot be read: {text!r}")
    printed = float(match["value"])
    if not math.isclose(printed, value, rel_tol=1e-5, abs_tol=1e-12):
        raise ReportError(f"{path}: item {item} gives {printed:g} where figure {wanted} is {value:g}")
    corners = {corner.name: corner for corner in kit.CORNERS}
    if match["corner"] not in corners:
        raise ReportError(f"{path}: item {item} of figure {wanted} names {match['corner']}, not a locked corner")
    corner = corners[match["corner"]]
    vdd = float(match["vdd"]) if match["vdd"] else corner.vdd
    samples = int(match["samples"]) if match["samples"] else None
    return Row(wanted, value, corner, vdd, match["statistic"], samples)


def bench_run(bench, corner, wanted, vectors=(), path=REPORT):
    """The figures that a bench of the sign-off printed at a locked corner, with the vector files it wrote."""
    load(f"{bench} at {corner}", path)
    folder = Path(path).parent / "spec" / bench / corner
    log = folder / "run.log"
    if not log.is_file():
        raise ReportError(f"{log}: the sign-off ran no {bench} bench at {corner}, so {', '.join(wanted)} cannot be "
                          f"read")
    figures, trouble = spice.parse(log.read_text(errors="replace"))
    if trouble:
        raise ReportError(f"{log}: the sign-off's {bench} run at {corner} reports '{trouble[0]}'")
    missing = [name for name in wanted if name not in figures]
    if missing:
        raise ReportError(f"{log}: the sign-off's {bench} run at {corner} printed no {', '.join(missing)}")
    read = {}
    for name in vectors:
        try:
            read[name] = spice.read_vectors(folder / name)
        except (OSError, ValueError) as error:
            raise ReportError(f"{folder / name}: the sign-off's {bench} run at {corner} wrote no readable {name} "
                              f"({getattr(error, 'strerror', None) or error})") from None
    return spice.Figures(figures, folder, log, read)


# damaged copies of the report, for the tests that a figure which cannot be read fails

def without_report(report, name):
    return None


def garbled(report, name):
    return "{\"figures\": {\"spec."


def without_inputs(report, name):
    del report["inputs"]


def without_spec_items(report, name):
    del report["checks"]["spec"]["items"]


def without_figure(report, name):
    del report["figures"][f"spec.{name}.schematic"]


def figure_as_text(report, name):
    report["figures"][f"spec.{name}.schematic"] = str(report["figures"][f"spec.{name}.schematic"])


def doubled_figure(report, name):
    report["figures"][f"spec.{name}.schematic"] *= 2


def without_item(report, name):
    items = report["checks"]["spec"]["items"]
    items[:] = [entry for entry in items if entry.get("name") != f"{name}/schematic"]


def item_of(report, name):
    return next(entry for entry in report["checks"]["spec"]["items"] if entry.get("name") == f"{name}/schematic")


def garbled_item(report, name):
    item_of(report, name)["text"] = "\x01\x17 garbled"


def unknown_corner(report, name):
    item = item_of(report, name)
    item["text"] = re.sub(r"\) at \w+", ") at nowhere", item["text"], count=1)


def stale_bench(report, name):
    bench = next(key for key in report["inputs"] if key.startswith("benches/"))
    report["inputs"][bench] = "0" * 64


DAMAGES = {
    "no report": (without_report, r"no sign-off report to read figure spec\.{name}\.schematic"),
    "garbled report": (garbled, r"garbled sign-off report, so figure spec\.{name}\.schematic"),
    "no inputs": (without_inputs, r"garbled sign-off report, so figure spec\.{name}\.schematic .*lacks its figures"),
    "no spec items": (without_spec_items,
                      r"figure spec\.{name}\.schematic cannot be read \(the spec check has no list of items"),
    "no figure": (without_figure, r"holds no figure spec\.{name}\.schematic"),
    "figure as text": (figure_as_text, r"figure spec\.{name}\.schematic of the sign-off report is not a number"),
    "figure apart from its item": (doubled_figure,
                                   r"item {name}/schematic gives .* where figure spec\.{name}\.schematic"),
    "no item": (without_item, r"holds 0 items {name}/schematic for figure spec\.{name}\.schematic"),
    "garbled item": (garbled_item, r"item {name}/schematic of figure spec\.{name}\.schematic cannot be read"),
    "unknown corner": (unknown_corner, r"item {name}/schematic of figure spec\.{name}\.schematic names nowhere"),
    "stale report": (stale_bench, r"older than benches/\S+, so figure spec\.{name}\.schematic"),
}


def damaged(folder, damage, name):
    """A copy of the report in folder with one damage done to the row's figure, and the words its failure says."""
    change, says = DAMAGES[damage]
    path = Path(folder) / "report.json"
    report = load(f"spec.{name}.schematic")
    text = change(report, name)
    if change is not without_report:
        path.write_text(text if isinstance(text, str) else json.dumps(report))
    return path, says.format(name=re.escape(name))
