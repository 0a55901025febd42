from pathlib import Path

import jinja2

from . import kit

TEMPLATES = Path(__file__).parent / "templates"


def environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True, trim_blocks=True, lstrip_blocks=True)


def number(value):
    return f"{value:.6g}"


def shown(path):
    try:
        return Path(path).resolve().relative_to(Path.cwd().resolve()).as_posix()
    except ValueError:
        return Path(path).name


def quad_values(design):
    quad = design.quad
    return {"design": shown(design.path), "model": kit.device(quad.device).model,
            "w": number(quad.half_w), "l": number(quad.l), "vcm": number(design.vcm), "vc1": number(design.vc1), "dv": "0.02"}


def conveyor_values(design, swing=0.15):
    values = quad_values(design)
    vcm, vc1 = design.vcm, design.vc1
    values.update(swing=number(swing), ibias="10u", step="0.1", iext_max="1m", short_limit=number(0.1 * 2 * swing),
                  y_low=number(vcm - swing - 0.01), y_high=number(vcm + swing + 0.01),
                  y_min=number(vcm - swing), y_max=number(vcm + swing), gate_high=number(vc1 + swing),
                  levels=[number(vc1 - swing), number(vc1), number(vc1 + swing)])
    return values


def dxccii_values(design):
    sizes = {role: {"model": size.model, "w": number(size.w), "l": number(size.l)}
             for role, size in design.conveyor.sizes.items()}
    return {"design": shown(design.path), "sizes": sizes}


def write(template, values, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(environment().get_template(template).render(**values))
    return path


def netlists(design, build="build"):
    build = Path(build)
    values, conveyor = quad_values(design), conveyor_values(design)
    return [write("triode_quad.spice.j2", values, build / "cells" / "triode_quad.spice"),
            write("dxccii.spice.j2", dxccii_values(design), build / "cells" / "dxccii.spice"),
            write("quad.sp.j2", values, build / "benches" / "quad.sp"),
            write("conveyor.sp.j2", conveyor, build / "benches" / "conveyor.sp"),
            write("conveyor_offset.sp.j2", conveyor, build / "benches" / "conveyor_offset.sp")]
