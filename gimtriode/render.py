import math
from pathlib import Path

import jinja2

from . import kit
from .design import DesignError
from .sizing import HALVES, SPARE, shown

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
    values.update(swing=number(swing), ibias=f"{number(design.target.ibias * 1e6)}u", step="0.1", iext_max="200u",
                  short_limit=number(0.1 * 2 * swing), y_min=number(vcm - swing), y_max=number(vcm + swing),
                  gate_high=number(vc1 + swing), levels=[number(vc1 - swing), number(vc1), number(vc1 + swing)],
                  z_sign="-1", halvings=7, tran_step="0.2n")
    return values


def mismatch_values(design, record, drive=0.3):
    """Levels of the multiplier's mismatch bench, every one from the sizing record; drive is the full-scale in1,d
    and in2,d, and the full-scale product k drive^2 is printed in mV."""
    levels, half = record.levels, drive / 2
    vref, vc1 = levels["vref"], levels["vc1"]
    return {"design": shown(design.path), "record": shown(design.record_path), "drive": number(drive),
            "vref": number(vref), "vc1": number(vc1), "vc2": number(levels["vc2"]), "vcm": number(levels["vcm"]),
            "in1_high": number(vref + half), "in1_low": number(vref - half), "in2_high": number(vc1 + half),
            "in2_low": number(vc1 - half), "ibias": f"{number(levels['ibias_ua'])}u",
            "cout": f"{number(levels['cout_pf'])}p",
            "full_scale_mv": number(levels["k_per_volt"] * drive ** 2 * 1e3)}


# benches of the multiplier, each rendered from <name>.sp.j2 into benches/<name>.sp
MULTIPLIER_BENCHES = ("dc", "noise", "ac", "tune", "doubler", "fft", "step")

# the dc bench's grid: in1,d in fine steps within each coarser step of in2,d, both over +/- the drive
STEP_IN1 = 0.05
STEP_IN2 = 0.1


def conductance_sum(instance, fingers, model):
    return " + ".join(f"@m.xdut.{instance}{finger}.m{model}[gds]" for finger in range(fingers))


def multiplier_values(design, record, drive=0.3):
    """Levels of the multiplier's benches from the sizing record; the lowest VC2 of the tuning bench is the one at
    which condition (12) keeps only the sizing's spare at the worst locked corner, since M2 cuts off at the
    full-scale output below it."""
    values = mismatch_values(design, record, drive)
    levels, load = record.levels, record.devices["load"]
    lowest = levels["vc2"] - min(record.margins[corner.name]["condition_12"] for corner in kit.CORNERS) + SPARE
    lowest = math.ceil(lowest * 100 - 1e-9) / 100
    values.update(k_target=number(levels["k_per_volt"]), m1_model=record.devices["m1"].model,
                  load_halves_a=conductance_sum("xload.xm2a", load.fingers, load.model),
                  load_halves_b=conductance_sum("xload.xm2b", load.fingers, load.model),
                  step_in1=number(STEP_IN1), step_in2=number(STEP_IN2),
                  vc2_levels=[number(lowest + (levels["vdd"] - lowest) * index / 4) for index in range(5)])
    return values


def dxccii_values(design, record):
    levels = record.levels
    return {"record": shown(design.record_path), "sizes": {role: part(device) for role, device in
                                                          record.conveyor_devices.items()},
            "compensation": [number(levels["compensation_p_um"]), number(levels["compensation_n_um"])]}


def cell_values(design, record):
    devices = record.devices
    values = {"design": shown(design.path), "record": shown(design.record_path), "inverting": True,
              "midpoint": int(record.levels["midpoint_shifters"])}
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
    written += [write("dxccii.spice.j2", dxccii_values(design, record), build / "cells" / "dxccii.spice"),
                write("quad.sp.j2", values, build / "benches" / "quad.sp"),
                write("conveyor.sp.j2", bench, build / "benches" / "conveyor.sp"),
                write("conveyor_offset.sp.j2", bench, build / "benches" / "conveyor_offset.sp"),
                write("conveyor_supply.sp.j2", bench, build / "benches" / "conveyor_supply.sp")]
    written.append(write("mismatch.sp.j2", mismatch_values(design, record), build / "benches" / "mismatch.sp"))
    values = multiplier_values(design, record)
    written += [write(f"{name}.sp.j2", values, build / "benches" / f"{name}.sp") for name in MULTIPLIER_BENCHES]
    return written
