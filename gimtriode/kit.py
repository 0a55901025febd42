import dataclasses
import functools
import os
import re
from pathlib import Path


class KitError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Device:
    name: str
    polarity: str
    w_min: float
    l_min: float
    w_max: float = 100.0
    l_max: float = 100.0

    @property
    def model(self):
        return f"sky130_fd_pr__{self.name}"


DEVICES = {
    "nfet_01v8": Device("nfet_01v8", "n", 0.42, 0.15),
    "nfet_01v8_lvt": Device("nfet_01v8_lvt", "n", 0.42, 0.15),
    "pfet_01v8": Device("pfet_01v8", "p", 0.42, 0.15),
}

PROCESSES = ("tt", "ff", "ss", "sf", "fs")


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float


# the locked corners of the specification, and the crossings of its ranges (1.71 V to 1.89 V, -40 C to 85 C)
CORNERS = (Corner("tt", "tt", 27, 1.8), Corner("ss_hot", "ss", 85, 1.71), Corner("ff_cold", "ff", -40, 1.89),
           Corner("sf", "sf", 27, 1.8), Corner("fs", "fs", 27, 1.8))
CROSSINGS = (Corner("ss_cold", "ss", -40, 1.71), Corner("sf_cold", "sf", -40, 1.71),
             Corner("fs_cold", "fs", -40, 1.71), Corner("ff_hot", "ff", 85, 1.71),
             Corner("sf_low_supply", "sf", 27, 1.71), Corner("sf_hot", "sf", 85, 1.71))

# nominal area capacitance of cap_mim_m3_1 and the growth of each side in the kit's model
MIM_DENSITY = 2e-15
MIM_GROWTH = 0.15


@dataclasses.dataclass(frozen=True)
class Kit:
    name: str
    root: Path

    @property
    def model_library(self):
        return self.root / "libs.tech" / "combined" / "sky130.lib.spice"

    @property
    def magicrc(self):
        return self.root / "libs.tech" / "magic" / f"{self.name}.magicrc"

    @property
    def magic_tech(self):
        return self.root / "libs.tech" / "magic" / f"{self.name}.tech"

    @property
    def klayout_drc(self):
        return self.root / "libs.tech" / "klayout" / "drc" / f"{self.name}_mr.drc"

    def section(self, process, mismatch=False):
        if process not in PROCESSES:
            raise KitError(f"unknown process corner '{process}': the kit has {', '.join(PROCESSES)}")
        return f"{process}_mm" if mismatch else process

    def lib_line(self, process, mismatch=False):
        return f".lib {self.model_library} {self.section(process, mismatch)}"

    def matching(self, name):
        """Threshold mismatch of a device in V um: sigma of one device is this over sqrt(W L)."""
        device(name)
        figures = _matching(self.model_library.parent / "continuous" / "models_global.spice")
        if name not in figures:
            raise KitError(f"the kit's models give no threshold mismatch of {name}")
        return figures[name]


@functools.cache
def _matching(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise KitError(f"the kit's matching figures cannot be read: {error}") from None
    found = re.findall(r"^\+\s*sw_mm_vth0_sky130_fd_pr__(\w+)\s*=\s*([-+0-9.eE]+)", text, re.M)
    return {name: float(value) for name, value in found}


def pdk_root():
    value = os.environ.get("PDK_ROOT")
    if not value:
        raise KitError("PDK_ROOT is not set: it must name the folder that holds the sky130A kit")
    root = Path(value)
    if not root.is_dir():
        raise KitError(f"PDK_ROOT names {root}, which is not a folder")
    return root


def find(name="sky130A"):
    root = pdk_root() / name
    if not root.is_dir():
        raise KitError(f"kit '{name}' not found: looked for the folder {root}")
    kit = Kit(name, root)
    for path in (kit.model_library, kit.magicrc):
        if not path.is_file():
            raise KitError(f"kit '{name}' is incomplete: looked for {path}")
    return kit


def device(name):
    try:
        return DEVICES[name]
    except KeyError:
        raise KitError(f"unknown device '{name}': the devices are {', '.join(DEVICES)}") from None


def check_size(name, w, l):
    part = device(name)
    for what, value, low, high in (("W", w, part.w_min, part.w_max), ("L", l, part.l_min, part.l_max)):
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise KitError(f"{name}: {what} must be a number in um, got {value!r}")
        if value < low - 1e-9:
            raise KitError(f"{name}: {what} = {value} um is under the kit's minimum of {low} um")
        if value > high + 1e-9:
            raise KitError(f"{name}: {what} = {value} um is over the kit's maximum of {high} um")
    return part
