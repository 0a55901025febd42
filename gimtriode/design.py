import dataclasses
import tomllib
from pathlib import Path

from . import kit


class DesignError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Quad:
    device: str
    w: float
    l: float
    halves: int

    @property
    def half_w(self):
        return self.w / self.halves


@dataclasses.dataclass(frozen=True)
class Size:
    device: str
    w: float
    l: float

    @property
    def model(self):
        return f"sky130_fd_pr__{CAPACITOR}" if self.device == CAPACITOR else kit.device(self.device).model


@dataclasses.dataclass(frozen=True)
class Conveyor:
    choice: str
    k: float
    sizes: dict


@dataclasses.dataclass(frozen=True)
class Design:
    path: Path
    block: str
    kit: str
    vcm: float
    vc1: float
    quad: Quad
    conveyor: Conveyor


CHOICES = {
    "class_a": {"reference", "bias_sink", "bias_diode", "cascode_diode_n", "cascode_diode_p", "tail_diode", "tail",
                "fold_cascode_diode", "fold_diode", "tail_cascode", "pair", "difference_pair", "fold_sink_p",
                "fold_sink_n", "fold_cascode", "mirror", "mirror_cascode",
                "out_source", "out_cascode", "sink_cascode", "sink", "equaliser_tail", "equaliser_pair", "equaliser_load",
                "nulling", "compensation"},
}
CAPACITOR = "cap_mim_m3_1"


KEYS = {
    "": {"block", "kit", "core", "quad", "conveyor"},
    "conveyor": {"choice", "k", "sizes"},
    "core": {"vcm", "vc1"},
    "quad": {"device", "w", "l", "halves"},
}


def _number(table, key, where):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DesignError(f"{where}: '{key}' must be a number, got {value!r}")
    return float(value)


def _table(data, name, where):
    value = data.get(name)
    if not isinstance(value, dict):
        raise DesignError(f"{where}: the table [{name}] is missing")
    unknown = sorted(set(value) - KEYS[name])
    if unknown:
        raise DesignError(f"{where}: unknown key [{name}] {', '.join(unknown)}")
    missing = sorted(KEYS[name] - set(value))
    if missing:
        raise DesignError(f"{where}: [{name}] lacks {', '.join(missing)}")
    return value


def load(path):
    path = Path(path)
    where = str(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise DesignError(f"{where}: no such specification file") from None
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{where}: not valid TOML ({error})") from None
    unknown = sorted(set(data) - KEYS[""])
    if unknown:
        raise DesignError(f"{where}: unknown key {', '.join(unknown)}")
    for key in ("block", "kit"):
        if not isinstance(data.get(key), str):
            raise DesignError(f"{where}: '{key}' must be a name")

    core = _table(data, "core", where)
    vcm, vc1 = _number(core, "vcm", where), _number(core, "vc1", where)
    if not 0 < vcm < vc1:
        raise DesignError(f"{where}: the core levels need 0 < vcm < vc1, got vcm = {vcm} V and vc1 = {vc1} V")

    table = _table(data, "quad", where)
    halves = table["halves"]
    if isinstance(halves, bool) or not isinstance(halves, int) or halves != 2:
        raise DesignError(f"{where}: [quad] halves must be 2 for the ABBA row, got {halves!r}")
    quad = Quad(str(table["device"]), _number(table, "w", where), _number(table, "l", where), halves)
    try:
        kit.check_size(quad.device, quad.half_w, quad.l)
    except kit.KitError as error:
        raise DesignError(f"{where}: [quad] {error}") from None
    return Design(path, data["block"], data["kit"], vcm, vc1, quad, _conveyor(data, where))


def _size(role, entry, where):
    if not (isinstance(entry, list) and len(entry) == 3 and isinstance(entry[0], str)):
        raise DesignError(f"{where}: [conveyor.sizes] {role} must be [device, W, L], got {entry!r}")
    device, w, l = entry
    if device == CAPACITOR:
        for what, value in (("W", w), ("L", l)):
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not 1 <= value <= 30:
                raise DesignError(f"{where}: [conveyor.sizes] {role}: a {CAPACITOR} {what} runs from 1 um to 30 um, "
                                  f"got {value!r}")
    else:
        try:
            kit.check_size(device, w, l)
        except kit.KitError as error:
            raise DesignError(f"{where}: [conveyor.sizes] {role}: {error}") from None
    return Size(device, float(w), float(l))


def _conveyor(data, where):
    table = _table(data, "conveyor", where)
    choice = table["choice"]
    if choice not in CHOICES:
        raise DesignError(f"{where}: [conveyor] choice '{choice}' does not exist: the choices are {', '.join(CHOICES)}")
    sizes = table["sizes"]
    if not isinstance(sizes, dict):
        raise DesignError(f"{where}: [conveyor.sizes] must be a table")
    unknown, missing = sorted(set(sizes) - CHOICES[choice]), sorted(CHOICES[choice] - set(sizes))
    if unknown:
        raise DesignError(f"{where}: unknown key [conveyor.sizes] {', '.join(unknown)}")
    if missing:
        raise DesignError(f"{where}: [conveyor.sizes] lacks {', '.join(missing)}")
    k = _number(table, "k", where)
    if k <= 0:
        raise DesignError(f"{where}: [conveyor] k must be positive, got {k} /V")
    return Conveyor(choice, k, {role: _size(role, entry, where) for role, entry in sizes.items()})
