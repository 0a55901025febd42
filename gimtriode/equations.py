import dataclasses
import math


class ConditionError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Margin:
    condition: str
    corner: str
    volts: float


def positive(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be a positive number, got {value!r}")
    return float(value)


def number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{name} must be a number, got {value!r}")
    return float(value)


def conductance(beta, vgs, vt):
    """1/R = beta (VGS - VTn) of a triode device at a small drain-source voltage."""
    beta, vgs, vt = positive("beta", beta), number("VGS", vgs), number("VTn", vt)
    if vgs <= vt:
        raise ValueError(f"the device is off: VGS = {vgs:.3f} V is not above VTn = {vt:.3f} V")
    return beta * (vgs - vt)


def scale_factor(r_m2, beta1, shifter_gain=1.0):
    """k = gs R_M2 beta1, equation (15) with the gain of the level shifters in front."""
    return positive("shifter gain", shifter_gain) * positive("R_M2", r_m2) * positive("beta1", beta1)


def peak_current(beta1, vov1, in1_d, in2_d):
    """Current of M1 at in1,d across it and in2,d on its gates: in1,d beta1 (Vov1 + in2,d / 2)."""
    return abs(number("in1,d", in1_d)) * positive("beta1", beta1) * (positive("Vov1", vov1) + abs(number("in2,d", in2_d)) / 2)


def condition_11(vc1, vcm, vtn, in1_max=0.15, in2_max=0.15):
    """Margin of VC1 - |in2|max > VCM + |in1|max + VTn, with VTn at the drain end of M1."""
    return number("VC1", vc1) - abs(number("|in2|max", in2_max)) - (number("VCM", vcm) + abs(number("|in1|max", in1_max)) + number("VTn", vtn))


def condition_12(vc2, vcm, vtn, out_max):
    """Margin of VC2 > Vout,max + VTn, the outputs riding on VCM."""
    return number("VC2", vc2) - (number("VCM", vcm) + abs(number("Vout,max", out_max)) + number("VTn", vtn))


def least(margins):
    margins = list(margins)
    if not margins:
        raise ValueError("no margin to judge")
    return min(margins, key=lambda margin: margin.volts)


def require(margins, spare=0.1):
    """The least margin, or ConditionError naming the condition and corner that lack the spare."""
    worst = least(margins)
    if worst.volts < spare:
        raise ConditionError(f"condition ({worst.condition}) fails at {worst.corner}: margin {worst.volts * 1000:.0f} mV, "
                             f"{spare * 1000:.0f} mV needed")
    return worst


def integrator(r_m1, r_m2, capacitance):
    """DC gain R_M2/R_M1 and pole 2/(R_M2 C) in hertz of the lossy integrator of equation (2)."""
    r_m1, r_m2, capacitance = positive("R_M1", r_m1), positive("R_M2", r_m2), positive("C", capacitance)
    return r_m2 / r_m1, 2 / (r_m2 * capacitance) / (2 * math.pi)


def integrator_response(r_m1, r_m2, capacitance, frequency):
    """Vout/Vin = (2 / (R_M1 C)) / (s + 2 / (R_M2 C)) at s = j 2 pi f."""
    r_m1, r_m2, capacitance = positive("R_M1", r_m1), positive("R_M2", r_m2), positive("C", capacitance)
    s = 2j * math.pi * number("frequency", frequency)
    return (2 / (r_m1 * capacitance)) / (s + 2 / (r_m2 * capacitance))
