#!/usr/bin/env python3
"""Writes the class-A conveyor as first built from its template and the sizes that were typed by hand for it."""
import sys
import tomllib
from pathlib import Path

import jinja2

HERE = Path(__file__).resolve().parent
TEMPLATE = "class_a_built.spice.j2"
SIZES = "class_a_built.toml"

# the devices that the typed sizes name, each by its model in the kit
MODELS = {device: f"sky130_fd_pr__{device}" for device in ("nfet_01v8", "pfet_01v8", "nfet_01v8_lvt", "cap_mim_m3_1")}


def number(value):
    return f"{value:.6g}"


def sizes(path):
    table = tomllib.loads(path.read_text())["conveyor"]["sizes"]
    found = {}
    for role, size in table.items():
        if not (isinstance(size, list) and len(size) == 3 and size[0] in MODELS
                and all(isinstance(x, (int, float)) and x > 0 for x in size[1:])):
            raise SystemExit(f"{path}: {role} must be [device, W, L] with a device of {', '.join(MODELS)}, got {size}")
        device, w, l = size
        found[role] = {"model": MODELS[device], "w": number(w), "l": number(l)}
    return found


def main(out):
    # the settings of gimtriode's own renderer when the conveyor was built
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(HERE), undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True, trim_blocks=True, lstrip_blocks=True)
    text = environment.get_template(TEMPLATE).render(design=f"studies/conveyor/{SIZES}", sizes=sizes(HERE / SIZES))
    Path(out).write_text(text)


if __name__ == "__main__":
    main(sys.argv[1])
