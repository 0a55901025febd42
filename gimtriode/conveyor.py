import dataclasses
import math

from . import kit
from .design import DesignError
from .devices import FINGER_WIDTH, Device, fingered, on_grid


class ConveyorError(DesignError):
    pass


# class-A: the X sink and the fold's share to Z each idle above the M1 peak at ff_cold by this factor, which is the
# conveyor_peak row's 1.25 with room for the loop gain lost as the output device starves and for the peak's
# prediction error
PEAK_FACTOR = 1.4

# every device gated by ibias shares the reference diode's length and current density, so that the mirrors match,
# and sits in moderate inversion; the long channel gives the fold sinks the area that the offset asks for
NMOS_LENGTH = 4.0
NMOS_GM_ID = 14.0

# vr, the drain level of every sink, is the reference's gate less the gate of a follower at this fraction of the
# density, so that it tracks the saturation voltage of the sinks over the corners
VR_RATIO = 16

# every device gated by pb shares the bias diode's length and density, long for output resistance and matching
PMOS_LENGTH = 2.0
PMOS_GM_ID = 10.0

# the pairs' tails have a diode of their own near weak inversion, so that a tail keeps its current with little room
# under vdd, where the pair on vcm carrying most of its tail at the top of the input range puts its source; there a
# tail settles to within 1 % of its current at 0.2 V at any length, so a length of 4 um keeps the area down
TAIL_LENGTH = 4.0
TAIL_GM_ID = 16.0

# the output device runs in weak inversion at the shortest length, so that its gm is high and its gate low
OUTPUT_LENGTH = 0.15
OUTPUT_GM_ID = 22.0

# cascodes and the fold's common-gate device: short, and the sink cascodes in weak inversion for headroom
CASCODE_LENGTH = 0.5
CASCODE_GM_ID = 20.0
PMOS_CASCODE_GM_ID = 12.0
FOLD_GATE_GM_ID = 10.0

# the pairs: current per device; the Xp pair is short and wide, in weak inversion, so that its gate loads X
# little, and the area of both comes from the offset target
PAIR_CURRENT = 5e-6
PAIR_LENGTH = 1.0

# the difference stage's pairs see the whole input swing, and at the top of the range the device on vcm carries
# most of its tail, so that the tail's source sits at vcm plus that device's gate-source voltage; the pairs are
# therefore short and wide, at no less than this gm/ID at balance, and as wide as the offset target's area asks
DIFFERENCE_LENGTH = 2.0
DIFFERENCE_GM_ID = 14.0
MIRROR_CURRENT = 5e-6
MIRROR_LENGTH = 2.0
MIRROR_GM_ID = 8.0

# share of the offset variance left to the pairs, the rest to the fold sinks and the mirrors
PAIR_SHARE = 0.7

# every mirror is drawn in unit fingers of a UNITS-th of ibias, and the replica of the fold runs at REPLICA_UNITS
UNITS = 4
REPLICA_UNITS = 2
REGULATOR_PAIR_GM_ID = 14.0
REGULATOR_LENGTH = 4.0

# the fold sinks and the PMOS mirror each keep this much drain-source voltage under their cascodes
FOLD_DRAIN = 0.25

# the loop crosses over this far above the X bandwidth target, unless that brings it within this ratio of the X
# node's pole; the fold nodes and the mirror add poles of their own that the crossover has to clear, and on the
# schematic the Xn follower peaked by 10 dB at a ratio of 4, 4 dB at 6 and 2 dB at 8 ("DXCCII conveyor", section
# "Attempts")
CROSSOVER_MARGIN = 1.25
X_POLE_RATIO = 8.0

# parasitic capacitance of the first stage's output node besides the compensation capacitor, and of an X node
# besides M1 and the pair (F); the pair's gate capacitance counts by this share, as its source follows X in part
OUTPUT_NODE = 30e-15
X_NODE = 40e-15
BOOTSTRAP = 0.5

# MIM sides run from 1 um to 30 um
MIM_SIDE = (1.0, 30.0)


@dataclasses.dataclass(frozen=True)
class Bias:
    ibias: float
    vcm: float
    swing: float
    peak: float
    m1: Device
    triode: str


@dataclasses.dataclass(frozen=True)
class Conveyor:
    sizes: dict
    currents: dict
    compensation: float


ROLES = ("reference", "sink", "replica_sink", "vr_sink", "bias_sink", "fold_sink_p", "fold_sink_n", "vr_follower",
         "bias_diode", "fold_source", "tail", "tail_diode", "bias_source", "regulator_tail", "sink_cascode",
         "replica_cascode", "fold_gate", "replica_gate", "regulator_pair", "regulator_load", "fold_cascode",
         "mirror_cascode", "mirror", "fold_cascode_diode", "mirror_cascode_diode", "pair", "difference_pair", "output")


def width(table, l, gm_id, current, vds, vsb=0.0):
    """A device of the table's kind at L = l and this gm/ID carrying the current."""
    return fingered(table.device, current / table.at_gm_id(gm_id, l, vds, vsb).id_w, l)


def x_pole(sizes, branches, at, bias, role):
    """Pole of an X node: the output device's gm over M1's half of the quad and the pair's bootstrapped gate."""
    m1 = bias.m1
    channel = at[bias.triode].point(m1.l, 1.0, 0.05, bias.vcm)["cgg"] / at[bias.triode].width * m1.w / 2
    pair = at["pfet_01v8"].at_current(sizes[role].l, sizes[role].w, branches["pair"], 0.5)["cgg"]
    output = at["nfet_01v8_lvt"].at_current(sizes["output"].l, sizes["output"].w, branches["sink"], 0.5, bias.vcm)
    return output["gm"] / (2 * math.pi * (channel + BOOTSTRAP * pair + X_NODE))


def mim_side(capacitance):
    side = math.sqrt(capacitance / kit.MIM_DENSITY) - kit.MIM_GROWTH
    if not MIM_SIDE[0] <= side <= MIM_SIDE[1]:
        raise ConveyorError(f"the compensation capacitor of {capacitance * 1e15:.0f} fF needs a MIM side of "
                            f"{side:.2f} um, outside {MIM_SIDE[0]:g} um to {MIM_SIDE[1]:g} um")
    return on_grid(side)


def mim(side, density=kit.MIM_DENSITY, growth=kit.MIM_GROWTH):
    return density * (side + growth) ** 2


def counts(bias):
    """Unit fingers of every mirrored branch, each unit carrying a UNITS-th of ibias."""
    unit = bias.ibias / UNITS
    sink = math.ceil(PEAK_FACTOR * bias.peak / unit - 1e-9)
    pair = max(1, round(PAIR_CURRENT / unit))
    mirror = max(1, round(MIRROR_CURRENT / unit))
    return {"reference": UNITS, "sink": sink, "fold_source": 2 * sink, "replica": REPLICA_UNITS, "vr": 1, "bias": 1,
            "regulator": 1, "pair": pair, "tail": 2 * pair, "mirror": mirror, "fold_sink_p": pair + mirror,
            "fold_sink_n": 2 * pair + mirror}


def currents(bias):
    unit = bias.ibias / UNITS
    return {role: count * unit for role, count in counts(bias).items()}


def supply(branches):
    """Supply current of one conveyor, ibias included, branch by branch from vdd."""
    return (branches["reference"] + branches["vr"] + branches["replica"] + 4 * branches["bias"]
            + 3 * branches["regulator"] + 3 * branches["tail"] + 4 * branches["mirror"] + 2 * branches["fold_source"])


def highest_peak(targets, bias):
    """The largest M1 peak whose sink, drawn in whole units, keeps the conveyor within its supply share."""
    unit = bias.ibias / UNITS
    fixed = supply({**currents(bias), "fold_source": 0.0, "sink": 0.0})
    sinks = math.floor((targets.supply - fixed) / (4 * unit) + 1e-9)
    return sinks * unit / PEAK_FACTOR


def units(device, unit, count, l):
    """count unit devices of width unit, each split into equal fingers no wider than FINGER_WIDTH."""
    split = math.ceil(unit / FINGER_WIDTH - 1e-9)
    return Device(device, round(on_grid(unit / split) * split * count, 6), l, split * count)


def design(targets, bias, at, matching):
    """Sizes of the pass-through conveyor at the typical corner's tables."""
    branches, count = currents(bias), counts(bias)
    total = supply(branches)
    # the share is compared in whole units of current, so that a sum of units equal to it is not refused
    if total > targets.supply * (1 + 1e-9):
        raise ConveyorError(f"the conveyor's supply of {total * 1e6:.1f} uA is over its share of "
                            f"{targets.supply * 1e6:.1f} uA: the M1 peak of {bias.peak * 1e6:.1f} uA at ff_cold "
                            f"allows at most {highest_peak(targets, bias) * 1e6:.1f} uA")
    nfet, pfet, lvt = at["nfet_01v8"], at["pfet_01v8"], at["nfet_01v8_lvt"]
    unit = bias.ibias / UNITS
    sizes = {}

    # ibias-gated devices, every one a number of equal unit fingers
    finger = on_grid(unit / nfet.at_gm_id(NMOS_GM_ID, NMOS_LENGTH, 0.15).id_w)
    for role, branch in (("reference", "reference"), ("sink", "sink"), ("replica_sink", "replica"),
                         ("vr_sink", "vr"), ("bias_sink", "bias"), ("fold_sink_p", "fold_sink_p"),
                         ("fold_sink_n", "fold_sink_n")):
        sizes[role] = units("nfet_01v8", finger, count[branch], NMOS_LENGTH)
    sizes["vr_follower"] = units("nfet_01v8", finger, VR_RATIO * count["vr"], NMOS_LENGTH)

    # pb-gated devices likewise
    finger = on_grid(unit / pfet.at_gm_id(PMOS_GM_ID, PMOS_LENGTH, 0.7).id_w)
    for role, branch in (("bias_diode", "replica"), ("fold_source", "fold_source"),
                         ("bias_source", "bias"), ("regulator_tail", "regulator")):
        sizes[role] = units("pfet_01v8", finger, count[branch], PMOS_LENGTH)

    # the tails and their diode, in unit fingers; the Xn gain follows the ratio of the two tails of its difference
    # stage
    finger = on_grid(unit / pfet.at_gm_id(TAIL_GM_ID, TAIL_LENGTH, 0.3).id_w)
    sizes["tail"] = units("pfet_01v8", finger, count["tail"], TAIL_LENGTH)
    sizes["tail_diode"] = units("pfet_01v8", finger, count["bias"], TAIL_LENGTH)

    # the sink cascodes and the fold's common-gate devices, with their replicas in the bias branch
    finger = on_grid(unit / nfet.at_gm_id(CASCODE_GM_ID, CASCODE_LENGTH, 0.2, 0.1).id_w)
    sizes["sink_cascode"] = units("nfet_01v8", finger, count["sink"], CASCODE_LENGTH)
    sizes["replica_cascode"] = units("nfet_01v8", finger, count["replica"], CASCODE_LENGTH)
    finger = on_grid(unit / pfet.at_gm_id(FOLD_GATE_GM_ID, CASCODE_LENGTH, 0.5).id_w)
    sizes["fold_gate"] = units("pfet_01v8", finger, count["sink"], CASCODE_LENGTH)
    sizes["replica_gate"] = units("pfet_01v8", finger, count["replica"], CASCODE_LENGTH)

    # regulators and first-stage cascodes
    sizes["regulator_pair"] = width(pfet, REGULATOR_LENGTH, REGULATOR_PAIR_GM_ID, branches["regulator"] / 2, 0.5)
    sizes["regulator_load"] = width(nfet, REGULATOR_LENGTH * 2, NMOS_GM_ID, branches["regulator"] / 2, 0.5)
    sizes["fold_cascode"] = width(nfet, CASCODE_LENGTH, CASCODE_GM_ID, branches["mirror"], 0.5, FOLD_DRAIN)
    sizes["mirror_cascode"] = width(pfet, CASCODE_LENGTH, PMOS_CASCODE_GM_ID, branches["mirror"], 0.5)
    sizes["mirror"] = width(pfet, MIRROR_LENGTH, MIRROR_GM_ID, branches["mirror"], FOLD_DRAIN)

    # cascode gate diodes, each placing its cascode's source FOLD_DRAIN from its rail
    sizes["fold_cascode_diode"] = diode(nfet, sizes["fold_cascode"], branches["mirror"], branches["bias"])
    sizes["mirror_cascode_diode"] = diode(pfet, sizes["mirror_cascode"], branches["mirror"], branches["bias"])

    # pairs from the offset target, three of them: one in the Xp follower and two in the Xn difference stage,
    # whose pairs are no narrower than DIFFERENCE_GM_ID allows
    spread = math.sqrt(PAIR_SHARE * targets.offset ** 2 / 3 / 2)
    area = (matching("pfet_01v8") / spread) ** 2
    sizes["pair"] = fingered("pfet_01v8", area / PAIR_LENGTH, PAIR_LENGTH)
    narrowest = branches["pair"] / pfet.at_gm_id(DIFFERENCE_GM_ID, DIFFERENCE_LENGTH, 0.5).id_w
    sizes["difference_pair"] = fingered("pfet_01v8", max(narrowest, area / DIFFERENCE_LENGTH), DIFFERENCE_LENGTH)

    # the output device, and each follower's compensation from its pair's gm and a crossover that keeps clear of
    # the X node's pole
    sizes["output"] = width(lvt, OUTPUT_LENGTH, OUTPUT_GM_ID, branches["sink"], 0.5, bias.vcm)
    sides = []
    for role in ("pair", "difference_pair"):
        gm = pfet.at_current(sizes[role].l, sizes[role].w, branches["pair"], 0.5)["gm"]
        crossover = min(CROSSOVER_MARGIN * targets.xbw, x_pole(sizes, branches, at, bias, role) / X_POLE_RATIO)
        sides.append(mim_side(gm / (2 * math.pi * crossover) - OUTPUT_NODE))
    side = tuple(sides)
    return Conveyor(sizes, branches, side)


def diode(table, cascode, current, branch):
    """A diode carrying the branch current whose gate sits FOLD_DRAIN above its cascode's gate-source voltage."""
    vgs = table.at_current(cascode.l, cascode.w, current, 0.5, FOLD_DRAIN)["vgs"] + FOLD_DRAIN
    for l in table.lengths:
        w = branch / (table.point(float(l), vgs, vgs)["id"] / table.width)
        if kit.device(table.device).w_min <= w <= FINGER_WIDTH:
            return fingered(table.device, w, float(l))
    raise ConveyorError(f"no length of {table.device} gives a diode of {vgs:.3f} V at {branch * 1e6:.3g} uA")


@dataclasses.dataclass(frozen=True)
class Branch:
    role: str
    size: Device
    current: float
    count: int = 1


@dataclasses.dataclass(frozen=True)
class Follower:
    name: str
    inputs: Branch
    loads: tuple
    tail: tuple


def followers(conveyor):
    sizes, branches = conveyor.sizes, conveyor.currents
    mirror = Branch("mirror", sizes["mirror"], branches["mirror"], 2)
    xp = Follower("xp", Branch("pair", sizes["pair"], branches["pair"], 2),
                  (Branch("fold_sink_p", sizes["fold_sink_p"], branches["fold_sink_p"], 2), mirror),
                  (Branch("tail", sizes["tail"], branches["tail"]),))
    xn = Follower("xn", Branch("difference_pair", sizes["difference_pair"], branches["pair"], 4),
                  (Branch("fold_sink_n", sizes["fold_sink_n"], branches["fold_sink_n"], 2), mirror),
                  (Branch("tail", sizes["tail"], branches["tail"]),))
    return xp, xn


def outputs(conveyor):
    """The devices whose drain noise reaches each Z output: the fold source, and the X and Z sinks."""
    sizes, branches = conveyor.sizes, conveyor.currents
    return (Branch("fold_source", sizes["fold_source"], branches["fold_source"], 2),
            Branch("sink", sizes["sink"], branches["sink"], 4))


def device_point(branch, tables, vds=0.5, vsb=0.0):
    size = branch.size
    return tables[size.device].at_current(size.l, size.w, branch.current, vds, vsb)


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


def current_spread(branch, tables, matching, vds=0.5):
    """Sigma of a mirror device's current over its current, from its threshold mismatch."""
    point = device_point(branch, tables, vds)
    size = branch.size
    return point["gm"] / point["id"] * matching(size.device) / math.sqrt(size.w * size.l)


def figures(conveyor, at, matching, y_top, peak):
    """Predicted figures of one conveyor at one corner."""
    sizes, branches = conveyor.sizes, conveyor.currents
    xp, xn = followers(conveyor)
    vdd = at.corner.vdd

    # the X bandwidth is the loop's crossover, the pair's gm over the first stage's output node
    xbw = min(device_point(follower.inputs, at)["gm"] / (2 * math.pi * (mim(side) + OUTPUT_NODE))
              for follower, side in zip((xp, xn), conveyor.compensation))

    # gate drive: the top of the first stage's output under the PMOS cascode mirror, against the output device's
    # gate at the top of the range carrying its idle current and the M1 peak
    cascode = Branch("mirror_cascode", sizes["mirror_cascode"], branches["mirror"])
    top = device_point(cascode, at, 0.3)
    diode = at["pfet_01v8"].at_current(sizes["mirror_cascode_diode"].l, sizes["mirror_cascode_diode"].w,
                                       branches["bias"], 0.6)
    reach = vdd - diode["vgs"] + top["vgs"] - 2 * top["id"] / top["gm"]
    fold = at["pfet_01v8"].at_current(sizes["fold_gate"].l, sizes["fold_gate"].w,
                                      max(branches["sink"] - peak, 0.1 * branches["sink"]), 0.5)
    drain = min(fold["vgs"] - y_top, 1.0)
    output = device_point(Branch("output", sizes["output"], branches["sink"] + peak), at, drain, y_top)
    gate_drive = reach - (y_top + output["vgs"])

    # Z bias error of one Z output: the fold source against the X and Z sinks
    source = current_spread(Branch("fold_source", sizes["fold_source"], branches["fold_source"]), at, matching, 0.7)
    sink = current_spread(Branch("sink", sizes["sink"], branches["sink"]), at, matching, 0.15)
    z_error = math.hypot(source * branches["fold_source"], math.sqrt(2) * sink * branches["sink"])

    # the Xn gain follows the ratio of its two tails
    tail = current_spread(Branch("tail", sizes["tail"], branches["tail"]), at, matching, 0.3)
    return {"supply": supply(branches), "xbw": xbw, "offset": math.hypot(offset(xp, at, matching),
                                                                         offset(xn, at, matching)),
            "followers": tuple(input_noise(follower, at) for follower in (xp, xn)),
            "z_output": sum(branch.count * at[branch.size.device].noise(branch.size.l, branch.size.w, branch.current)
                            for branch in outputs(conveyor)),
            "gate_drive": gate_drive, "z_error": z_error, "xn_gain": math.sqrt(2) * tail}
