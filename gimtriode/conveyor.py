import dataclasses
import math

from .design import Size


@dataclasses.dataclass(frozen=True)
class Branch:
    role: str
    size: Size
    current: float
    count: int = 1


@dataclasses.dataclass(frozen=True)
class Follower:
    name: str
    inputs: Branch
    loads: tuple
    tail: tuple
    compensation: Size


@dataclasses.dataclass(frozen=True)
class Model:
    supply: float
    followers: tuple
    outputs: tuple
    copy: Branch


def ratio(sizes, role, diode):
    """Current of a mirror output over its diode's, by W/L."""
    return sizes[role].w / sizes[diode].w * sizes[diode].l / sizes[role].l


def class_a(sizes, ibias):
    """Currents of the class-A conveyor by the mirror ratios of its typed sizes, ibias included in the supply."""
    branch = ibias * ratio(sizes, "bias_sink", "reference")
    tail = branch * ratio(sizes, "tail", "bias_diode")
    fold_p = branch * ratio(sizes, "fold_sink_p", "fold_diode")
    fold_n = branch * ratio(sizes, "fold_sink_n", "fold_diode")
    stage = ibias * ratio(sizes, "sink", "reference")
    bias = ibias + 6 * branch + 2 * branch * ratio(sizes, "equaliser_tail", "bias_diode")
    supply = bias + tail + 2 * (fold_p - tail / 2) + 2 * tail + 2 * (fold_n - tail) + 4 * stage

    # the tail cascode of each difference pair is drawn as two devices side by side
    cascode = sizes["tail_cascode"]
    xp = Follower("xp", Branch("pair", sizes["pair"], tail / 2, 2),
                  (Branch("fold_sink_p", sizes["fold_sink_p"], fold_p, 2),
                   Branch("mirror", sizes["mirror"], fold_p - tail / 2, 2)),
                  (Branch("tail", sizes["tail"], tail),), sizes["compensation"])
    xn = Follower("xn", Branch("difference_pair", sizes["difference_pair"], tail / 2, 4),
                  (Branch("fold_sink_n", sizes["fold_sink_n"], fold_n, 2),
                   Branch("mirror", sizes["mirror"], fold_n - tail, 2)),
                  (Branch("tail", sizes["tail"], tail),
                   Branch("tail_cascode", Size(cascode.device, 2 * cascode.w, cascode.l), tail)),
                  sizes["compensation"])

    # the loop repeats the noise of the X stage into the Z stage, so each Z output carries both stages' noise
    outputs = (Branch("out_source", sizes["out_source"], stage, 2), Branch("sink", sizes["sink"], stage, 2))
    return Model(supply, (xp, xn), outputs, Branch("out_source", sizes["out_source"], stage))


MODELS = {"class_a": class_a}


def model(conveyor, ibias):
    return MODELS[conveyor.choice](conveyor.sizes, ibias)


def mim(size, density, growth):
    return density * (size.w + growth) * (size.l + growth)


def input_noise(follower, tables):
    """Input-referred noise density of a follower in V2/Hz, from the drain noise of its first stage."""
    pair = follower.inputs
    gm = device_point(pair, tables)["gm"]
    total = 0.0
    for branch in (pair,) + follower.loads:
        total += branch.count * tables[branch.size.device].noise(branch.size.l, branch.size.w, branch.current)
    return total / gm ** 2


def offset(follower, tables, matching):
    """Input offset sigma of a follower in V, from the threshold mismatch of its first stage."""
    pair = follower.inputs
    gm = device_point(pair, tables)["gm"]
    total = 0.0
    for branch in (pair,) + follower.loads:
        size = branch.size
        spread = matching(size.device) / math.sqrt(size.w * size.l)
        referred = device_point(branch, tables)["gm"] / gm
        total += branch.count * (spread * referred) ** 2
    return math.sqrt(total)


def device_point(branch, tables, vds=0.5):
    size = branch.size
    return tables[size.device].at_current(size.l, size.w, branch.current, vds)


# whether each Z current is minus its X current, so that the multiplier joins the Zn outputs at outp
INVERTING = {"class_a": False}
