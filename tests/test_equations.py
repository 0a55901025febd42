import math

import pytest

from gimtriode import equations
from gimtriode.equations import Margin

# tt figures of a side of 8 um by 10 um, the first size of the quad
BETA1 = 198.1e-6
VTN_SOURCE = 0.4573
VTN_DRAIN = 0.5351


def test_conductance_of_m1_by_hand():
    assert equations.conductance(BETA1, 1.45 - 0.35, VTN_SOURCE) == pytest.approx(127.3e-6, rel=0.002)


def test_device_at_or_under_threshold_is_refused():
    with pytest.raises(ValueError, match="the device is off"):
        equations.conductance(BETA1, 0.45, 0.46)
    with pytest.raises(ValueError, match="the device is off"):
        equations.conductance(BETA1, 0.46, 0.46)


@pytest.mark.parametrize("beta", [0, -1e-6, math.nan, "2e-4", None, True])
def test_garbled_beta_is_refused(beta):
    with pytest.raises(ValueError, match="beta must be a positive number"):
        equations.conductance(beta, 1.1, 0.45)


def test_scale_factor_by_hand():
    # 0.85 x 5 kOhm x 198.1 uA/V2, worked out on paper as 0.8419 /V
    assert equations.scale_factor(5000, BETA1, 0.85) == pytest.approx(0.8419, rel=0.01)
    assert equations.scale_factor(5000, BETA1) == pytest.approx(0.9905, rel=0.01)


def test_peak_current_by_hand():
    assert equations.peak_current(BETA1, 0.643, 0.3, 0.3) == pytest.approx(47.1e-6, rel=0.01)
    assert equations.peak_current(BETA1, 0.643, -0.3, -0.3) == pytest.approx(47.1e-6, rel=0.01)


def test_condition_11_at_tt():
    assert equations.condition_11(1.45, 0.35, VTN_DRAIN) == pytest.approx(0.2649, abs=1e-4)


def test_condition_12_by_hand():
    assert equations.condition_12(1.2, 0.35, 0.55, 0.045) == pytest.approx(0.255, abs=1e-9)


def test_margin_just_under_the_spare_fails_and_names_the_corner():
    with pytest.raises(equations.ConditionError, match=r"condition \(11\) fails at ss_cold: margin 100 mV, 100 mV needed"):
        equations.require([Margin("11", "tt", 0.265), Margin("11", "ss_cold", 0.0999)])
    assert equations.require([Margin("11", "tt", 0.265), Margin("11", "ss_cold", 0.1001)]).corner == "ss_cold"


@pytest.mark.parametrize("order", [1, -1])
def test_least_margin_in_both_orders(order):
    margins = [Margin("11", "tt", 0.265), Margin("12", "ff_cold", 0.231), Margin("11", "ss_hot", 0.289)][::order]
    worst = equations.least(margins)
    assert (worst.condition, worst.corner) == ("12", "ff_cold")


def test_no_margin_is_refused():
    with pytest.raises(ValueError, match="no margin"):
        equations.least([])


def test_integrator_of_equation_2():
    gain, pole = equations.integrator(10e3, 20e3, 1e-12)
    assert gain == pytest.approx(2.0)
    assert pole == pytest.approx(2 / (20e3 * 1e-12) / (2 * math.pi))
    assert abs(equations.integrator_response(10e3, 20e3, 1e-12, 0)) == pytest.approx(gain)
    assert abs(equations.integrator_response(10e3, 20e3, 1e-12, pole)) == pytest.approx(gain / math.sqrt(2))


def test_integrator_refuses_a_zero_capacitor():
    with pytest.raises(ValueError, match="C must be a positive number"):
        equations.integrator(10e3, 20e3, 0)
