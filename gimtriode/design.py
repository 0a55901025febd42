import dataclasses
import math
import tomllib
from pathlib import Path

from . import kit


class DesignError(Exception):
    pass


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
    sizes: dict


@dataclasses.dataclass(frozen=True)
class Target:
    k: float
    vdd: float
    vcm: float
    vc1: float
    vc2: float
    load: float
    cout: float
    ibias: float


@dataclasses.dataclass(frozen=True)
class Design:
    path: Path
    block: str
    kit: str
    target: Target
    triode: str
    conveyor: Conveyor

    @property
    def record_path(self):
        return self.path.with_name(f"{self.path.stem}.sizes.toml")


CHOICES = {
    "class_a": {"reference", "bias_sink", "bias_diode", "cascode_diode_n", "cascode_diode_p", "tail_diode", "tail",
                "fold_cascode_diode", "fold_diode", "tail_cascode", "pair", "difference_pair", "fold_sink_p",
                "fold_sink_n", "fold_cascode", "mirror", "mirror_cascode",
                "out_source", "out_cascode", "sink_cascode", "sink", "equaliser_tail", "equaliser_pair", "equaliser_load",
                "nulling", "compensation"},
}
CAPACITOR = "cap_mim_m3_1"


KEYS = {
    "": {"block", "kit", "target", "triode", "conveyor"},
    "conveyor": {"choice", "sizes"},
    "target": {"k", "vdd", "vcm", "vc1", "vc2", "load", "cout", "ibias"},
    "triode": {"device"},
}


def _number(table, key, where, what=None):
    value = table.get(key)
    what = what or f"'{key}'"
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DesignError(f"{where}: {what} must be a finite number, got {value!r}")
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
        data = tomllib.loads(path.read_text(encoding="utf-8"))
    except FileNotFoundError:
        raise DesignError(f"{where}: no such specification file") from None
    except IsADirectoryError:
        raise DesignError(f"{where}: a folder, not a specification file") from None
    except UnicodeDecodeError:
        raise DesignError(f"{where}: not UTF-8 text, so not a specification file") from None
    except OSError as error:
        raise DesignError(f"{where}: cannot be read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{where}: not valid TOML ({error})") from None
    unknown = sorted(set(data) - KEYS[""])
    if unknown:
        raise DesignError(f"{where}: unknown key {', '.join(unknown)}")
    for key in ("block", "kit"):
        if not isinstance(data.get(key), str):
            raise DesignError(f"{where}: '{key}' must be a name")
    triode = _table(data, "triode", where)["device"]
    try:
        part = kit.device(triode)
    except kit.KitError as error:
        raise DesignError(f"{where}: [triode] {error}") from None
    if part.polarity != "n":
        raise DesignError(f"{where}: [triode] device {triode} is not an NMOS device")
    return Design(path, data["block"], data["kit"], _target(data, where), triode, _conveyor(data, where))


def _target(data, where):
    table = _table(data, "target", where)
    values = {key: _number(table, key, where) for key in sorted(KEYS["target"])}
    for key, unit in (("k", "/V"), ("vdd", "V"), ("load", "Ohm"), ("cout", "F"), ("ibias", "A")):
        if values[key] <= 0:
            raise DesignError(f"{where}: [target] {key} must be positive, got {table[key]} {unit}")
    for key in ("vc1", "vc2"):
        if values[key] > values["vdd"]:
            raise DesignError(f"{where}: [target] {key} = {table[key]} V is above vdd = {table['vdd']} V")
    if not 0 < values["vcm"] < values["vc1"]:
        raise DesignError(f"{where}: [target] the core levels need 0 < vcm < vc1, got vcm = {table['vcm']} V and "
                          f"vc1 = {table['vc1']} V")
    return Target(**values)


def _size(role, entry, where):
    if not (isinstance(entry, list) and len(entry) == 3 and isinstance(entry[0], str)):
        raise DesignError(f"{where}: [conveyor.sizes] {role} must be [device, W, L], got {entry!r}")
    device, w, l = entry
    for what, value in (("W", w), ("L", l)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise DesignError(f"{where}: [conveyor.sizes] {role}: {what} must be a finite number in um, got {value!r}")
    if device == CAPACITOR:
        for what, value in (("W", w), ("L", l)):
            if not 1 <= value <= 30:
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
    return Conveyor(choice, {role: _size(role, entry, where) for role, entry in sizes.items()})
