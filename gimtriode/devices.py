import dataclasses
import math

from . import kit

# no finger is wider than this, and every finger width lies on this grid (um)
FINGER_WIDTH = 10.0
GRID = 0.01


@dataclasses.dataclass(frozen=True)
class Device:
    device: str
    w: float
    l: float
    fingers: int = 1

    @property
    def finger_w(self):
        return self.w / self.fingers

    @property
    def model(self):
        return kit.device(self.device).model


def on_grid(value):
    return round(round(value / GRID) * GRID, 6)


def fingered(device, w, l):
    fingers = max(1, math.ceil(w / FINGER_WIDTH - 1e-9))
    finger = max(on_grid(w / fingers), kit.device(device).w_min)
    return Device(device, round(finger * fingers, 6), l, fingers)


def reach(table, gm_id, current, area, vds):
    """The shortest table length at which a device at gm_id carrying current reaches the gate area, or None."""
    for l in table.lengths:
        w = current / table.at_gm_id(gm_id, float(l), vds).id_w
        if w * l >= area and w >= kit.device(table.device).w_min:
            return fingered(table.device, w, float(l))
    return None
