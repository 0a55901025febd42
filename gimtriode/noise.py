import dataclasses
import math

from .equations import number, positive

BOLTZMANN = 1.380649e-23
KELVIN = 273.15


@dataclasses.dataclass(frozen=True)
class Parts:
    temp: float
    r_m2: float
    g1: float
    shifter: float
    followers: tuple
    z_output: float


def _density(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
        raise ValueError(f"{name} must be a noise density of at least zero, got {value!r}")
    return float(value)


def terms(parts):
    """Differential output noise densities in V2/Hz, term by term.

    The shifters of in1p and in1n reach the X terminals of one conveyor each, and the vref shifter moves
    VCM under both, so its noise counts four times. The midpoint shifter moves both outputs alike.
    """
    four_kt = 4 * BOLTZMANN * (number("temperature", parts.temp) + KELVIN)
    r_m2, g1 = positive("R_M2", parts.r_m2), positive("G1", parts.g1)
    shifter, z_output = _density("shifter noise", parts.shifter), _density("Z output noise", parts.z_output)
    if len(parts.followers) != 2:
        raise ValueError(f"a conveyor has two followers, got {len(parts.followers)}")
    followers = sum(_density("follower noise", value) for value in parts.followers)
    return {
        "load M2": four_kt * r_m2,
        "M1 and M1'": 2 * four_kt * g1 * r_m2 ** 2,
        "level shifters": (2 * g1 * r_m2) ** 2 * 6 * shifter,
        "X followers": 2 * (g1 * r_m2) ** 2 * followers,
        "Z outputs": 4 * z_output * (r_m2 / 2) ** 2,
    }


def density(parts):
    """Differential output noise density in V/rtHz."""
    return math.sqrt(sum(terms(parts).values()))
