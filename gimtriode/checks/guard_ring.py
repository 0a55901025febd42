import sys
from pathlib import Path

try:
    import klayout.db as db
except ImportError:
    db = None

LAYERS = {
    "diff": (65, 20),
    "tap": (65, 44),
    "licon1": (66, 44),
    "li1": (67, 20),
    "met1": (68, 20),
    "nwell": (64, 20),
    "psdm": (94, 20),
    "nsdm": (93, 44),
    "lvtn": (125, 44),
}

# Every point of the ring must lie within this distance (um) of a licon1 contact
# on the ring, so neighbouring contacts may be at most twice this far apart.
CONTACT_REACH = 0.5

# gap search closing distances (um)
GAP_STEPS = (0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2)

# Square closing (mode 2) bridges straight cuts exactly. Chamfered closing (mode 0)
# is tried next because only it bridges two ring parts that meet at a corner point.
CLOSING_MODES = (2, 0)

GDS_HEADER = b"\x00\x06\x00\x02"


class GuardRingError(Exception):
    pass


def read(gds_path, cell):
    if db is None:
        raise GuardRingError("the klayout Python module is not installed (pip install klayout)")
    path = Path(gds_path)
    if not path.is_file():
        raise GuardRingError(f"{path}: no such GDS file")
    with path.open("rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise GuardRingError(f"{path}: not a GDS file (no GDS header record)")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise GuardRingError(f"{path}: cannot read GDS ({error})") from None
    top = layout.cell(cell)
    if top is None:
        names = ", ".join(sorted(each.name for each in layout.each_cell())) or "none"
        raise GuardRingError(f"{path}: no cell '{cell}' (cells: {names})")
    return layout, top


def region(layout, top, name):
    index = layout.find_layer(*LAYERS[name])
    shapes = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
    # Keep polygons that touch only at a corner apart, because a point contact does not close a ring.
    shapes.min_coherence = True
    return shapes.merged()


def encloses(ring, diffusion):
    ring = ring.dup()
    ring.min_coherence = True
    return (diffusion - ring.merged().holes()).is_empty()


def close(shapes, distance, mode):
    closed = shapes.sized(distance, mode).sized(-distance, mode)
    closed.min_coherence = True
    return closed.merged()


def closings(shapes, dbu):
    yield shapes
    for distance in GAP_STEPS:
        for mode in CLOSING_MODES:
            yield close(shapes, round(distance / dbu), mode)


def pieces(shapes):
    found = [db.Region(polygon) for polygon in shapes.each()]
    return sorted(found, key=lambda piece: (piece.bbox().left, piece.bbox().bottom))


def place(point, dbu):
    return f"({point.x * dbu:.2f}, {point.y * dbu:.2f})"


def span(box, dbu):
    return f"from {place(box.p1, dbu)} to {place(box.p2, dbu)} um"


def joined(words):
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


class Layers:
    def __init__(self, layout, top):
        self.dbu = layout.dbu
        for name in LAYERS:
            setattr(self, name, region(layout, top, name))
        # counted ring
        self.ptap = ((self.tap & self.psdm) - self.nwell - self.nsdm).merged()
        self.plated = (self.ptap & self.li1 & self.met1).merged()
        contacts = self.licon1 & self.plated
        reach = round(CONTACT_REACH / self.dbu)
        self.ring = (self.plated & contacts.sized(reach)).merged()
        self.ring.min_coherence = True
        self.lvt = (self.diff & self.lvtn).merged()

    def shortfall(self, piece):
        lacks = [name for name in ("psdm", "li1", "met1") if not (piece - getattr(self, name)).is_empty()]
        if not (piece & self.plated).is_empty():
            lacks.append(f"licon1 contacts within {CONTACT_REACH:.2f} um")
        under = [name for name in ("nwell", "nsdm") if not (piece & getattr(self, name)).is_empty()]
        words = []
        if lacks:
            words.append("lacks " + joined(lacks))
        if under:
            words.append("lies under " + joined(under))
        return " and ".join(words)


def diagnose(layers, diffusion, cell):
    dbu = layers.dbu
    for closed in closings(layers.tap, dbu):
        if not encloses(closed, diffusion):
            continue
        outline = next(db.Region(polygon) for polygon in closed.each() if encloses(db.Region(polygon), diffusion))
        # Join bridge parts that meet at a point. The chamfered closing bridges a corner contact
        # with two such triangles, and neither alone is needed to close the outline.
        bridges = outline - layers.tap
        bridges.min_coherence = False
        gaps = [(piece, None) for piece in pieces(bridges.merged())]
        weak = [(piece, layers.shortfall(piece)) for piece in pieces((outline & layers.tap) - layers.ring)]
        candidates = gaps + weak
        needed = [(piece, text) for piece, text in candidates if not encloses(outline - piece, diffusion)]
        problems = []
        for piece, text in needed or candidates:
            box = piece.bbox()
            if text is None:
                problems.append(f"guard ring missing in {cell}: gap at {place(box.center(), dbu)} um")
            else:
                problems.append(f"guard ring missing in {cell}: tap {span(box, dbu)} {text}")
        if problems:
            return problems
        break
    centre = place(diffusion.bbox().center(), dbu)
    return [f"guard ring missing in {cell}: lvt diffusion at {centre} um is not inside a closed ring"]


def inspect(gds_path, cell):
    layout, top = read(gds_path, cell)
    layers = Layers(layout, top)
    diffusions = pieces(layers.lvt)
    if not diffusions:
        return [f"guard ring missing in {cell}: the cell has no lvt diffusion (diff under lvtn) to guard"], 0
    problems = {}
    for diffusion in diffusions:
        if encloses(layers.ring, diffusion):
            continue
        for problem in diagnose(layers, diffusion, cell):
            problems.setdefault(problem)
    return list(problems), len(diffusions)


def check(gds_path, cell="triode_quad"):
    return inspect(gds_path, cell)[0]


def run(gds_path, cell="triode_quad"):
    try:
        problems, count = inspect(gds_path, cell)
    except GuardRingError as error:
        print(f"gimtriode: {error}", file=sys.stderr)
        return 2
    for problem in problems:
        print(problem)
    if problems:
        return 1
    noun = "diffusion" if count == 1 else "diffusions"
    print(f"guard ring closed round every lvt diffusion of {cell} ({count} {noun})")
    return 0
