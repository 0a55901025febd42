from pathlib import Path

import pytest

from gimtriode import design as design_file
from gimtriode import render, spice

ROOT = Path(__file__).resolve().parent.parent

IDEAL_LOAD = """conveyor x gain with a resistor in place of M1
.param vdd=1.8
.include {cell}
vsup vdd 0 {{vdd}}
ibias vdd ibias 10u
vvcm vcm 0 {vcm}
vy y 0 {vcm}
rload xp xn {load}
vzp zp 0 {vcm}
vzn zn 0 {vcm}
xdut y xp xn zp zn vcm ibias vdd 0 dxccii
.control
dc vy {low} {high} 0.005
let gain_p = deriv(v(xp))
let gain_n = deriv(v(xn))
meas dc ideal_gp find gain_p at={vcm}
meas dc ideal_gn find gain_n at={vcm}
.endc
.end
"""


@pytest.fixture(scope="module")
def design():
    return design_file.load(ROOT / "designs" / "multiplier.toml")


@pytest.fixture(scope="module")
def built(design, tmp_path_factory):
    folder = tmp_path_factory.mktemp("conveyor")
    return folder, {path.name: path for path in render.netlists(design, folder / "build")}


@pytest.fixture(scope="module")
def bench(built):
    folder, paths = built
    title, _, body = paths["conveyor.sp"].read_text().partition("\n")
    deck = f"{title}\n.param vdd=1.8\n.include {paths['triode_quad.spice']}\n.include {paths['dxccii.spice']}\n{body}"
    return spice.run(deck, folder / "runs", "conveyor", "tt", temp=27)


def branch_sum(design, reference=10.0):
    """Supply current of the conveyor by its mirror ratios, in uA."""
    sizes = design.conveyor.sizes

    def ratio(role, diode):
        return sizes[role].w / sizes[diode].w * sizes[diode].l / sizes[role].l

    branch = reference * ratio("bias_sink", "reference")
    tail = branch * ratio("tail", "bias_diode")
    fold_p, fold_n = branch * ratio("fold_sink_p", "fold_diode"), branch * ratio("fold_sink_n", "fold_diode")
    stage = reference * ratio("sink", "reference")
    bias = reference + 6 * branch + 2 * branch * ratio("equaliser_tail", "bias_diode")
    follower_p = tail + 2 * (fold_p - tail / 2)
    follower_n = 2 * tail + 2 * (fold_n - tail)
    return bias + follower_p + follower_n + 4 * stage


def within(hand, simulated, tolerance):
    return abs(hand / simulated - 1) <= tolerance


def test_branch_sum_by_hand(design):
    # 10 + 6 x 4 + 2 x 4 bias, 8 + 2 x 4 for the Xp follower, 16 + 2 x 4 for the Xn follower, 4 x 36 for the outputs
    assert branch_sum(design) == pytest.approx(226.0)


def test_supply_at_tt_against_the_branch_sum(design, bench):
    assert within(branch_sum(design), bench["supply_ua"], 0.10)


def test_supply_against_the_branch_sum_catches_a_factor_of_two(design, bench):
    assert within(branch_sum(design), bench["supply_ua"], 0.15)
    assert not within(branch_sum(design) / 2, bench["supply_ua"], 0.15)
    assert not within(branch_sum(design) * 2, bench["supply_ua"], 0.15)


def test_x_gain_against_an_ideal_load(design, built, bench):
    folder, paths = built
    load = 1 / (bench["peak_m1_ua"] * 1e-6 / 0.3)
    deck = IDEAL_LOAD.format(cell=paths["dxccii.spice"], vcm=design.vcm, load=f"{load:.1f}",
                             low=design.vcm - 0.05, high=design.vcm + 0.05)
    ideal = spice.run(deck, folder / "runs", "ideal_load", "tt", temp=27)
    assert ideal["ideal_gp"] == pytest.approx(bench["gp_mid"], abs=0.005)
    assert ideal["ideal_gn"] == pytest.approx(bench["gn_mid"], abs=0.005)
    assert ideal["ideal_gp"] > 0.9 and ideal["ideal_gn"] < -0.9
