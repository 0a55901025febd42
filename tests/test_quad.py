import math
from pathlib import Path

import pytest

from gimtriode import design as design_file
from gimtriode import render, sizing, spice

DESIGN = Path(__file__).resolve().parent.parent / "designs" / "multiplier.toml"

# triode parameters of a 2 um by 14 um half at tt, 27 C, Vsb = vcm (tests/cases/quad_hand.sp)
KP = 238.3e-6
VTN = 0.4640

TOLERANCE = 0.10


def side_conductance(kp, vtn, w, l, vc1, vcm):
    return kp * w / l * (vc1 - vcm - vtn)


def agree(predicted, simulated, tolerance=TOLERANCE):
    for what, value in (("predicted", predicted), ("simulated", simulated)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"the {what} conductance must be a positive number, got {value!r}")
    return abs(predicted / simulated - 1) <= tolerance


def simulated_side(figures):
    try:
        return figures["g1_us"] * 1e-6
    except KeyError:
        raise ValueError(f"the quad bench printed no g1_us, only {', '.join(figures) or 'nothing'}") from None


@pytest.fixture(scope="module")
def design():
    return design_file.load(DESIGN)


@pytest.fixture(scope="module")
def record(design):
    return sizing.read(design.record_path)


@pytest.fixture(scope="module")
def bench(design, record, tmp_path_factory):
    folder = tmp_path_factory.mktemp("quad")
    built = {path.name: path for path in render.netlists(design, record, folder / "build")}
    deck = spice.deck(built["quad.sp"].read_text(), built["triode_quad.spice"].parent, 1.8)
    return spice.run(deck, folder / "runs", "quad", "tt", temp=27)


@pytest.fixture(scope="module")
def hand(design, record):
    m1 = record.devices["m1"]
    return side_conductance(KP, VTN, m1.w, m1.l, design.target.vc1, design.target.vcm)


def test_hand_conductance_of_m1_matches_op_of_the_schematic(bench, hand):
    simulated = simulated_side(bench)
    assert agree(hand, simulated), f"hand {hand * 1e6:.1f} uS against ngspice {simulated * 1e6:.1f} uS"


def test_both_sides_of_the_schematic_are_alike(bench):
    assert bench["g1p_us"] == pytest.approx(bench["g1_us"], rel=1e-6)


def test_comparison_fails_for_half_the_conductance(bench, hand):
    assert not agree(hand / 2, simulated_side(bench))
    assert not agree(hand, simulated_side(bench) / 2)


def test_comparison_fails_for_w_and_l_swapped(bench, design):
    m1 = sizing.read(design.record_path).devices["m1"]
    assert (m1.w, m1.l) == pytest.approx((4.0, 14.0))
    target = design.target
    swapped = side_conductance(KP, VTN, m1.l, m1.w, target.vc1, target.vcm)
    assert not agree(swapped, simulated_side(bench))


@pytest.mark.parametrize("predicted, simulated, expected", [
    (1.0999, 1.0, True), (1.1001, 1.0, False), (0.9001, 1.0, True), (0.8999, 1.0, False),
    (1.0, 1.0999, True), (1.0, 0.9001, False),
])
def test_comparison_limits(predicted, simulated, expected):
    assert agree(predicted, simulated) is expected


@pytest.mark.parametrize("predicted, simulated", [
    (math.nan, 1.0), (1.0, math.inf), (1.0, 0.0), (-1.0, 1.0), (None, 1.0), ("1.0", 1.0), (1.0, True),
])
def test_comparison_refuses_garbled_values(predicted, simulated):
    with pytest.raises(ValueError):
        agree(predicted, simulated)


def test_bench_without_the_figure_fails():
    with pytest.raises(ValueError, match="g1_us"):
        simulated_side({"g1p_us": 43.71})
    with pytest.raises(ValueError, match="nothing"):
        simulated_side({})
