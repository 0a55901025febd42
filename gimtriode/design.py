import dataclasses
import hashlib
import json
import math
import tomllib
from pathlib import Path

from . import kit


class DesignError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Conveyor:
    xbw: float
    offset: float
    supply: float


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
    digest: str = ""

    @property
    def record_path(self):
        return self.path.with_name(f"{self.path.stem}.sizes.toml")


# the blocks that the tool sizes, renders and draws
BLOCKS = ("multiplier",)

KEYS = {
    "": {"block", "kit", "target", "triode", "conveyor"},
    "conveyor": {"xbw", "offset", "supply"},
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
    missing = sorted(KEYS[""] - set(data))
    # a missing table alone is named by the table's own check below
    if {"block", "kit"} & set(missing):
        raise DesignError(f"{where}: the specification lacks {', '.join(missing)}")
    for key in ("block", "kit"):
        if not isinstance(data.get(key), str):
            raise DesignError(f"{where}: '{key}' must be a name, got {data[key]!r}")
    if data["block"] not in BLOCKS:
        raise DesignError(f"{where}: block '{data['block']}' is not one that the tool builds: it builds "
                          f"{', '.join(BLOCKS)}")
    triode = _table(data, "triode", where)["device"]
    try:
        part = kit.device(triode)
    except kit.KitError as error:
        raise DesignError(f"{where}: [triode] {error}") from None
    if part.polarity != "n":
        raise DesignError(f"{where}: [triode] device {triode} is not an NMOS device")
    return Design(path, data["block"], data["kit"], _target(data, where), triode, _conveyor(data, where),
                  digest(data))


def digest(data):
    """SHA-256 of a specification's content, so that its comments and layout may change without a new sizing."""
    return hashlib.sha256(json.dumps(data, sort_keys=True).encode()).hexdigest()


# the supply range of the specification, and the capacitance across the outputs that the benches write in pF
VDD_RANGE = (1.71, 1.89)
COUT_RANGE = (1e-15, 1e-9)


def _target(data, where):
    table = _table(data, "target", where)
    values = {key: _number(table, key, where) for key in sorted(KEYS["target"])}
    for key, unit in (("k", "/V"), ("vdd", "V"), ("load", "Ohm"), ("cout", "F"), ("ibias", "A")):
        if values[key] <= 0:
            raise DesignError(f"{where}: [target] {key} must be positive, got {table[key]} {unit}")
    for key, unit, (low, high) in (("vdd", "V", VDD_RANGE), ("cout", "F", COUT_RANGE)):
        if not low <= values[key] <= high:
            raise DesignError(f"{where}: [target] {key} = {table[key]} {unit} is outside the range that the tool "
                              f"sizes for, {low:g} {unit} to {high:g} {unit}")
    for key in ("vc1", "vc2"):
        if values[key] > values["vdd"]:
            raise DesignError(f"{where}: [target] {key} = {table[key]} V is above vdd = {table['vdd']} V")
    if not 0 < values["vcm"] < values["vc1"]:
        raise DesignError(f"{where}: [target] the core levels need 0 < vcm < vc1, got vcm = {table['vcm']} V and "
                          f"vc1 = {table['vc1']} V")
    return Target(**values)


def _conveyor(data, where):
    table = _table(data, "conveyor", where)
    values = {key: _number(table, key, where) for key in sorted(KEYS["conveyor"])}
    for key, unit in (("xbw", "Hz"), ("offset", "V"), ("supply", "A")):
        if values[key] <= 0:
            raise DesignError(f"{where}: [conveyor] {key} must be positive, got {table[key]} {unit}")
    return Conveyor(**values)
