from pathlib import Path

import jinja2

from . import conveyor, kit
from .design import DesignError
from .sizing import HALVES, shown

TEMPLATES = Path(__file__).parent / "templates"


def environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True, trim_blocks=True, lstrip_blocks=True)


def number(value):
    return f"{value:.6g}"


def part(device):
    return {"model": device.model, "w": number(device.finger_w), "l": number(device.l), "fingers": device.fingers}


def quad_values(design, record):
    target, m1 = design.target, record.devices["m1"]
    if m1.fingers != HALVES:
        raise DesignError(f"{shown(design.record_path)}: M1 is drawn as {HALVES} halves a side, got {m1.fingers}")
    return {"design": shown(design.path), "record": shown(design.record_path), "m1": part(record.devices["m1"]),
            "vcm": number(target.vcm), "vc1": number(target.vc1), "dv": "0.02"}


def conveyor_values(design, record, swing=0.15):
    values = quad_values(design, record)
    vcm, vc1 = design.target.vcm, design.target.vc1
    values.update(swing=number(swing), ibias=f"{number(design.target.ibias * 1e6)}u", step="0.1", iext_max="1m",
                  short_limit=number(0.1 * 2 * swing), y_low=number(vcm - swing - 0.01),
                  y_high=number(vcm + swing + 0.01), y_min=number(vcm - swing), y_max=number(vcm + swing),
                  gate_high=number(vc1 + swing), levels=[number(vc1 - swing), number(vc1), number(vc1 + swing)])
    return values


def dxccii_values(design):
    sizes = {role: {"model": size.model, "w": number(size.w), "l": number(size.l)}
             for role, size in design.conveyor.sizes.items()}
    return {"design": shown(design.path), "sizes": sizes}


def cell_values(design, record):
    devices = record.devices
    values = {"design": shown(design.path), "record": shown(design.record_path),
              "inverting": conveyor.INVERTING[design.conveyor.choice]}
    values.update({name: part(device) for name, device in devices.items()})
    values["sink"] = values["shifter_sink"]
    return values


def write(template, values, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(environment().get_template(template).render(**values))
    return path


def netlists(design, record, build="build"):
    kit.find(design.kit)
    build = Path(build)
    cells = cell_values(design, record)
    values, bench = quad_values(design, record), conveyor_values(design, record)
    written = [write("triode_quad.spice.j2", values, build / "cells" / "triode_quad.spice")]
    written += [write(f"{cell}.spice.j2", cells, build / "cells" / f"{cell}.spice")
                for cell in ("triode_load", "level_shifter", "multiplier")]
    written += [write("dxccii.spice.j2", dxccii_values(design), build / "cells" / "dxccii.spice"),
                write("quad.sp.j2", values, build / "benches" / "quad.sp"),
                write("conveyor.sp.j2", bench, build / "benches" / "conveyor.sp"),
                write("conveyor_offset.sp.j2", bench, build / "benches" / "conveyor_offset.sp")]
    return written
