#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import klayout.db as db

LAYERS = {
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon1": (66, 44),
    "li1": (67, 20),
    "met1": (68, 20),
    "nwell": (64, 20),
    "psdm": (94, 20),
    "nsdm": (93, 44),
    "lvtn": (125, 44),
}

DBU = 0.001
WIDTH = 0.34
CUT = 0.17
PITCH = 0.34
FULL = ("tap", "psdm", "li1", "met1")

# ordinary ring outline
OUTER = (0.0, 0.0, 11.90, 6.12)

# top side cut, 0.35 um
GAP = (6.00, 6.35)

# Contact edge spacings of 0.99 and 1.01 um, either side of twice the 0.50 um reach.
PITCH_INSIDE = 1.16
PITCH_PAST = 1.18


def units(value):
    return round(value / DBU)


def box(x1, y1, x2, y2):
    return db.Box(units(x1), units(y1), units(x2), units(y2))


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.index = {name: self.layout.layer(*number) for name, number in LAYERS.items()}

    def cell(self, name):
        return self.layout.create_cell(name)

    def add(self, cell, name, shape):
        cell.shapes(self.index[name]).insert(shape)

    def ring(self, cell, outer=OUTER, layers=FULL, contacts=True, pitch=PITCH, cuts=()):
        x1, y1, x2, y2 = outer
        shape = db.Region(box(x1, y1, x2, y2)) - db.Region(box(x1 + WIDTH, y1 + WIDTH, x2 - WIDTH, y2 - WIDTH))
        for cut in cuts:
            shape -= db.Region(box(*cut))
        for name in layers:
            # psdm enclosure
            self.add(cell, name, shape.sized(units(0.125)) if name == "psdm" else shape)
        if contacts:
            for x, y in centres(x1 + WIDTH / 2, y1 + WIDTH / 2, x2 - WIDTH / 2, y2 - WIDTH / 2, pitch):
                square = db.Region(box(x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2))
                if (square - shape).is_empty():
                    self.add(cell, "licon1", square)
        return shape

    def devices(self, cell, x1, y1, x2, y2, implant=True):
        middle = (x1 + x2) / 2
        for left, right in ((x1, middle - 0.5), (middle + 0.5, x2)):
            self.diffusion(cell, left, y1, right, y2, implant)

    def diffusion(self, cell, x1, y1, x2, y2, implant=True):
        self.add(cell, "diff", box(x1, y1, x2, y2))
        if implant:
            self.add(cell, "lvtn", box(x1 - 0.18, y1 - 0.18, x2 + 0.18, y2 + 0.18))
        # centre gate
        centre = (x1 + x2) / 2
        self.add(cell, "poly", box(centre - 0.25, y1 - 0.13, centre + 0.25, y2 + 0.13))

    def write(self, path):
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        # Write beside the target and rename, because tests in other processes may read it meanwhile.
        partial = path.with_name(f".{path.name}.{os.getpid()}")
        self.layout.write(str(partial), options)
        os.replace(partial, path)
        return path


def replace(path, data):
    partial = path.with_name(f".{path.name}.{os.getpid()}")
    partial.write_bytes(data)
    os.replace(partial, path)
    return path


def centres(x1, y1, x2, y2, pitch):
    corners = ((x1, y1), (x2, y1), (x2, y2), (x1, y2))
    points = []
    for (ax, ay), (bx, by) in zip(corners, corners[1:] + corners[:1]):
        length = abs(bx - ax) + abs(by - ay)
        steps = max(1, int(length / pitch + 1e-6))
        points += [(ax + (bx - ax) * k / steps, ay + (by - ay) * k / steps) for k in range(steps)]
    return points


def interior(outer, margin):
    x1, y1, x2, y2 = outer
    inset = WIDTH + margin
    return x1 + inset, y1 + inset, x2 - inset, y2 - inset


def quad(**ring):
    drawing = Drawing()
    top = drawing.cell("triode_quad")
    drawing.ring(top, **ring)
    drawing.devices(top, *interior(ring.get("outer", OUTER), 1.0))
    return drawing


def closed():
    return quad()


def gap():
    return quad(cuts=[(GAP[0], OUTER[3] - WIDTH, GAP[1], OUTER[3])])


def hairline():
    return quad(cuts=[(OUTER[2] - WIDTH, 3.00, OUTER[2], 3.01)])


def two_gaps(left, right):
    x1, y1, x2, y2 = OUTER
    return quad(cuts=[(x1, 3.0, x1 + WIDTH, 3.0 + left), (x2 - WIDTH, 3.0, x2, 3.0 + right)])


def corner_touch():
    x1, y1, x2, y2 = OUTER
    return quad(cuts=[(x2 - WIDTH, y1, x2, y1 + WIDTH), (x1, y2 - WIDTH, x1 + WIDTH, y2)])


def outside(side):
    drawing = quad()
    top = drawing.layout.cell("triode_quad")
    x = OUTER[0] - 4.0 if side == "left" else OUTER[2] + 1.0
    drawing.diffusion(top, x, 2.0, x + 3.0, 4.0)
    return drawing


def sparse(pitch):
    outer = (0.0, 0.0, 6 * pitch + WIDTH, 3 * pitch + WIDTH)
    drawing = Drawing()
    top = drawing.cell("triode_quad")
    drawing.ring(top, outer=outer, pitch=pitch)
    drawing.devices(top, *interior(outer, 0.6))
    return drawing


def nwell_ring():
    drawing = quad()
    top = drawing.layout.cell("triode_quad")
    drawing.add(top, "nwell", box(-0.5, -0.5, OUTER[2] + 0.5, OUTER[3] + 0.5))
    return drawing


def nsdm_side():
    drawing = quad()
    top = drawing.layout.cell("triode_quad")
    drawing.add(top, "nsdm", box(-0.2, -0.2, WIDTH + 0.1, OUTER[3] + 0.2))
    return drawing


def subcell():
    drawing = Drawing()
    top = drawing.cell("triode_quad")
    ring = drawing.cell("quad_ring")
    devices = drawing.cell("quad_devices")
    drawing.ring(ring)
    drawing.devices(devices, *interior(OUTER, 1.0))
    shift = db.Trans(db.Vector(units(20.0), units(10.0)))
    top.insert(db.CellInstArray(ring.cell_index(), shift))
    top.insert(db.CellInstArray(devices.cell_index(), shift))
    return drawing


def no_lvt():
    drawing = Drawing()
    top = drawing.cell("triode_quad")
    drawing.ring(top)
    drawing.devices(top, *interior(OUTER, 1.0), implant=False)
    return drawing


def other_cell():
    drawing = Drawing()
    top = drawing.cell("triode_pair")
    drawing.ring(top)
    drawing.devices(top, *interior(OUTER, 1.0))
    return drawing


CASES = {
    "closed": closed,
    "gap": gap,
    "hairline": hairline,
    "two_gaps_narrow_left": lambda: two_gaps(0.35, 1.00),
    "two_gaps_narrow_right": lambda: two_gaps(1.00, 0.35),
    "corner_touch": corner_touch,
    "outside_left": lambda: outside("left"),
    "outside_right": lambda: outside("right"),
    "bare_tap": lambda: quad(layers=("tap", "psdm")),
    "no_met1": lambda: quad(layers=("tap", "psdm", "li1")),
    "no_psdm": lambda: quad(layers=("tap", "li1", "met1")),
    "no_contacts": lambda: quad(contacts=False),
    "pitch_inside": lambda: sparse(PITCH_INSIDE),
    "pitch_past": lambda: sparse(PITCH_PAST),
    "nwell_ring": nwell_ring,
    "nsdm_side": nsdm_side,
    "subcell": subcell,
    "no_lvt": no_lvt,
    "other_cell": other_cell,
}


def draw(directory):
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    paths = {name: case().write(directory / f"{name}.gds") for name, case in CASES.items()}

    # unreadable files
    paths["garbled"] = replace(directory / "garbled.gds", b"this is not a GDS stream\n")
    whole = paths["closed"].read_bytes()
    paths["truncated"] = replace(directory / "truncated.gds", whole[: len(whole) // 2])
    return paths


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    directory = Path(argv[0]) if argv else Path(__file__).resolve().parent
    for path in draw(directory).values():
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
