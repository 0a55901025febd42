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
class Design:
    path: Path
    block: str
    kit: str
    vcm: float
    vc1: float
    quad: Quad


KEYS = {
    "": {"block", "kit", "core", "quad"},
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
    return Design(path, data["block"], data["kit"], vcm, vc1, quad)
