from ..design import DesignError
from ..sizing import HALVES, shown

CELL = "triode_quad"
PORTS = ("g1", "g1p", "xpa", "xna", "xpb", "xnb", "vss")
GROUND = "vss"
GRID = 5

# Magic's transistor type for each device the quad can take
DEVICE_TYPES = {"nfet_01v8_lvt": "nfetlvt"}

# name, gate, top and bottom end of each device along the row
ROW = (
    ("dum0", "vss", "vss", "vss"),
    ("m1a", "g1", "xpa", "xna"),
    ("m1pa", "g1p", "xpb", "xnb"),
    ("m1pb", "g1p", "xpb", "xnb"),
    ("m1b", "g1", "xpa", "xna"),
    ("dum1", "vss", "vss", "vss"),
)

# met2 tracks, nearest the row first
ABOVE = ("xpa", "xpb", "g1")
BELOW = ("xna", "xnb", "g1p")

# sizes and clearances, nm
CUT = 170
DIFF_OVER_CUT = 60
CUT_TO_GATE = 80
END = DIFF_OVER_CUT + CUT + CUT_TO_GATE
LI_OVER_CUT = 80
M1_OVER_CUT = 30
M1_OVER_CUT_END = 60
GATE_CUT_TO_DIFF = 350
GATE_CUT_INSET = 100
POLY_OVER_CUT = 80
POLY_TO_DIFF = 100
POLY_OVERHANG = 150
POLY_GAP = 250
VIA = 260
TRACK = 400
TRACK_GAP = 300
ROW_TO_TRACK = 300
RING = 410
TAP_OVER_CUT = 120
RING_TO_ROW = 350

# paint order: base layers first, then the contacts that join them
LAYERS = ("ndiff", "psd", "poly", "nfetlvt", "li", "met1", "met2", "ndc", "pc", "psc", "mcon", "via1")


class LayoutError(DesignError):
    pass


def nanometres(value, what):
    scaled = round(value * 1000)
    if abs(value * 1000 - scaled) > 1e-6 or scaled % GRID:
        raise LayoutError(f"{CELL}: {what} = {value} um is off the {GRID} nm grid")
    return scaled


def um(value):
    return f"{value / 1000:.3f}um"


class Drawing:
    def __init__(self):
        self.shapes = {layer: [] for layer in LAYERS}
        self.labels = []

    def paint(self, layer, x1, y1, x2, y2):
        if x2 <= x1 or y2 <= y1 or any(value % GRID for value in (x1, y1, x2, y2)):
            raise LayoutError(f"{CELL}: {layer} box {x1} {y1} {x2} {y2} (nm) is empty or off the grid")
        self.shapes[layer].append((x1, y1, x2, y2))

    def label(self, name, layer, box):
        self.labels.append((name, layer, box))

    def bounds(self):
        boxes = [box for shapes in self.shapes.values() for box in shapes]
        return (min(b[0] for b in boxes), min(b[1] for b in boxes),
                max(b[2] for b in boxes), max(b[3] for b in boxes))

    def tcl(self, header):
        lines = [header, "drc off", f"load {CELL}", ""]
        for layer in LAYERS:
            if not self.shapes[layer]:
                continue
            lines.append(f"# {layer}")
            for box in self.shapes[layer]:
                lines.append(f"box values {' '.join(um(v) for v in box)}")
                lines.append(f"paint {layer}")
            lines.append("")
        lines.append("# ports")
        for name, layer, box in sorted(self.labels, key=lambda item: PORTS.index(item[0])):
            lines.append(f"box values {' '.join(um(v) for v in box)}")
            lines.append(f"label {name} c {layer}")
            lines.append(f"port make {PORTS.index(name) + 1}")
            lines.append(f"port use {'ground' if name == GROUND else 'signal'}")
            lines.append("port class inout")
        lines += ["", "# views", "select top cell", f"cellname filepath {CELL} ../mag", "save",
                  f"gds write ../gds/{CELL}.gds", "quit -noprompt", ""]
        return "\n".join(lines)


def tracks(names, start, step):
    """Map each net to the (bottom, top) of its met2 track."""
    spans = {}
    for index, name in enumerate(names):
        edge = start + step * index * (TRACK + TRACK_GAP)
        spans[name] = (edge, edge + TRACK) if step > 0 else (edge - TRACK, edge)
    return spans


def strap(drawing, net, x1, x2, low, high, tracks_there, edge):
    """Run met1 from the contacts (low, high) to the net's track, or to the ring edge for vss."""
    up = edge > high
    if net in tracks_there:
        track = tracks_there[net]
        far = track[1] if up else track[0]
    elif net == GROUND:
        track, far = None, edge
    else:
        raise LayoutError(f"{CELL}: net '{net}' has no track on that side of the row")
    drawing.paint("met1", x1, low if up else far, x2, far if up else high)
    if track:
        middle = (track[0] + track[1]) // 2
        inset = max(0, min(M1_OVER_CUT, (x2 - x1 - VIA) // 2))
        drawing.paint("via1", x1 + inset, middle - VIA // 2, x2 - inset, middle + VIA // 2)


def draw(m1):
    if m1.fingers != HALVES:
        raise LayoutError(f"{CELL}: M1 is drawn as {HALVES} halves a side in the ABBA row, got {m1.fingers}")
    try:
        gate_type = DEVICE_TYPES[m1.device]
    except KeyError:
        raise LayoutError(f"{CELL}: no drawing for device '{m1.device}', only {', '.join(DEVICE_TYPES)}") from None
    try:
        width = nanometres(m1.finger_w, "W")
    except LayoutError:
        raise LayoutError(f"{CELL}: W = {m1.w:g} um a side is {m1.finger_w:g} um a half, off the {GRID} nm grid") from None
    length = nanometres(m1.l, "L")

    gate_bottom, gate_top = END, END + length
    row_top = gate_top + END
    head_right = width + GATE_CUT_TO_DIFF + CUT + POLY_OVER_CUT
    pitch = head_right + POLY_GAP + POLY_OVERHANG
    above = tracks(ABOVE, row_top + ROW_TO_TRACK, 1)
    below = tracks(BELOW, -ROW_TO_TRACK, -1)
    ring_box = (-POLY_OVERHANG - RING_TO_ROW - RING,
                min(span[0] for span in below.values()) - RING_TO_ROW - RING,
                (len(ROW) - 1) * pitch + head_right + RING_TO_ROW + RING,
                max(span[1] for span in above.values()) + RING_TO_ROW + RING)

    drawing = Drawing()
    for index, (_, gate, top, bottom) in enumerate(ROW):
        left = index * pitch
        right = left + width

        # diffusion and gate
        drawing.paint("ndiff", left, 0, right, row_top)
        drawing.paint("poly", left - POLY_OVERHANG, gate_bottom, left + head_right, gate_top)
        drawing.paint(gate_type, left, gate_bottom, right, gate_top)

        # gate contact column beside the diffusion, on a taller poly head where the gate is short
        cut_left = right + GATE_CUT_TO_DIFF
        head = (cut_left, gate_bottom + GATE_CUT_INSET, cut_left + CUT, gate_top - GATE_CUT_INSET)
        if head[3] - head[1] < CUT:
            middle = gate_bottom + length // (2 * GRID) * GRID
            head = (cut_left, middle - CUT // 2, cut_left + CUT, middle + CUT // 2)
            drawing.paint("poly", right + POLY_TO_DIFF, head[1] - POLY_OVER_CUT,
                          left + head_right, head[3] + POLY_OVER_CUT)
        drawing.paint("pc", *head)
        drawing.paint("li", head[0], head[1] - LI_OVER_CUT, head[2], head[3] + LI_OVER_CUT)
        drawing.paint("mcon", *head)
        tracks_there, edge = (below, ring_box[1]) if gate in below else (above, ring_box[3])
        strap(drawing, gate, head[0] - M1_OVER_CUT_END, head[2] + M1_OVER_CUT_END,
              head[1] - M1_OVER_CUT_END, head[3] + M1_OVER_CUT_END, tracks_there, edge)

        # source and drain contact rows, the top end wired up and the bottom end down
        for net, low, tracks_there, edge in ((top, row_top - DIFF_OVER_CUT - CUT, above, ring_box[3]),
                                             (bottom, DIFF_OVER_CUT, below, ring_box[1])):
            cuts = (left + DIFF_OVER_CUT, low, right - DIFF_OVER_CUT, low + CUT)
            drawing.paint("ndc", *cuts)
            drawing.paint("li", cuts[0] - LI_OVER_CUT, cuts[1], cuts[2] + LI_OVER_CUT, cuts[3])
            drawing.paint("mcon", *cuts)
            strap(drawing, net, left, right, cuts[1] - M1_OVER_CUT, cuts[3] + M1_OVER_CUT, tracks_there, edge)

    # met2 tracks across the cell, each labelled at its left end
    for name, (low, high) in {**above, **below}.items():
        drawing.paint("met2", ring_box[0], low, ring_box[2], high)
        drawing.label(name, "met2", (ring_box[0], low, ring_box[0] + TRACK, high))

    ring(drawing, *ring_box)
    return drawing


def ring(drawing, left, bottom, right, top):
    sides = ((left, bottom, right, bottom + RING), (left, top - RING, right, top),
             (left, bottom + RING, left + RING, top - RING), (right - RING, bottom + RING, right, top - RING))
    for box in sides:
        for layer in ("psd", "li", "met1"):
            drawing.paint(layer, *box)
    inset = TAP_OVER_CUT
    cuts = ((left + inset, bottom + inset, right - inset, bottom + inset + CUT),
            (left + inset, top - inset - CUT, right - inset, top - inset),
            (left + inset, bottom + inset, left + inset + CUT, top - inset),
            (right - inset - CUT, bottom + inset, right - inset, top - inset))
    for box in cuts:
        drawing.paint("psc", *box)
        drawing.paint("mcon", *box)
    drawing.label(GROUND, "met1", (left, bottom, left + RING, bottom + RING))


def tcl(design, record):
    header = f"# generated by gimtriode layout from gimtriode/layout/quad.py and {shown(design.record_path)}"
    return draw(record.devices["m1"]).tcl(header)
