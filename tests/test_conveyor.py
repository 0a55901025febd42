import dataclasses
from pathlib import Path

import pytest

from gimtriode import conveyor
from gimtriode import design as design_file
from gimtriode import kit, render, sizing, spice

ROOT = Path(__file__).resolve().parent.parent

IDEAL_LOAD = """conveyor x gain with a resistor in place of M1
vsup vdd 0 {{vdd}}
ibias vdd ibias {ibias}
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
def record():
    return sizing.read(ROOT / "designs" / "multiplier.sizes.toml")


@pytest.fixture(scope="module")
def built(design, record, tmp_path_factory):
    folder = tmp_path_factory.mktemp("conveyor")
    return folder, {path.name: path for path in render.netlists(design, record, folder / "build")}


@pytest.fixture(scope="module")
def bench(built):
    folder, paths = built
    deck = spice.deck(paths["conveyor.sp"].read_text(), paths["dxccii.spice"].parent, 1.8)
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
    assert design.target.ibias == 10e-6
    assert branch_sum(design, design.target.ibias * 1e6) == pytest.approx(226.0)


def test_model_supply_is_the_branch_sum(design):
    model = conveyor.class_a(design.conveyor.sizes, design.target.ibias)
    assert model.supply * 1e6 == pytest.approx(branch_sum(design, design.target.ibias * 1e6), rel=1e-12)
    assert conveyor.model(design.conveyor, design.target.ibias).supply == model.supply


@pytest.mark.parametrize("role", ["bias_sink", "fold_sink_p", "fold_sink_n", "sink", "equaliser_tail", "reference",
                                  "tail"])
def test_model_supply_follows_each_mirror_ratio(design, role):
    sizes = dict(design.conveyor.sizes)
    sizes[role] = design_file.Size(sizes[role].device, 2 * sizes[role].w, sizes[role].l)
    changed = dataclasses.replace(design, conveyor=design_file.Conveyor(design.conveyor.choice, sizes))
    model = conveyor.class_a(sizes, design.target.ibias)
    assert model.supply * 1e6 == pytest.approx(branch_sum(changed, design.target.ibias * 1e6), rel=1e-12)
    before = conveyor.class_a(design.conveyor.sizes, design.target.ibias).supply

    # the fold sinks carry the tail, so a wider tail leaves the supply as it was
    if role == "tail":
        assert model.supply == pytest.approx(before, rel=1e-12)
    elif role == "reference":
        assert model.supply < before
    else:
        assert model.supply > before


@pytest.mark.parametrize("ibias", [5e-6, 20e-6])
def test_model_supply_scales_with_the_reference(design, ibias):
    model = conveyor.class_a(design.conveyor.sizes, ibias)
    assert model.supply * 1e6 == pytest.approx(branch_sum(design, ibias * 1e6), rel=1e-12)


def test_supply_at_tt_against_the_branch_sum(design, bench):
    assert within(branch_sum(design, design.target.ibias * 1e6), bench["supply_ua"], 0.10)


def test_supply_against_the_branch_sum_catches_a_factor_of_two(design, bench):
    hand = branch_sum(design, design.target.ibias * 1e6)
    assert within(hand, bench["supply_ua"], 0.15)
    assert not within(hand / 2, bench["supply_ua"], 0.15)
    assert not within(hand * 2, bench["supply_ua"], 0.15)


def test_x_gain_against_an_ideal_load(design, built, bench):
    folder, paths = built
    vcm = design.target.vcm
    load = 1 / (bench["peak_m1_ua"] * 1e-6 / 0.3)
    deck = IDEAL_LOAD.format(vcm=vcm, load=f"{load:.1f}", low=vcm - 0.05, high=vcm + 0.05,
                             ibias=f"{design.target.ibias:g}")
    runnable = spice.deck(deck, paths["dxccii.spice"].parent, 1.8)
    ideal = spice.run(runnable, folder / "runs", "ideal_load", "tt", temp=27)
    assert ideal["ideal_gp"] == pytest.approx(bench["gp_mid"], abs=0.005)
    assert ideal["ideal_gn"] == pytest.approx(bench["gn_mid"], abs=0.005)
    assert ideal["ideal_gp"] > 0.9 and ideal["ideal_gn"] < -0.9


def test_mim_capacitance_against_the_kit_model(design, tmp_path):
    size = design.conveyor.sizes["compensation"]
    deck = (f"compensation capacitance\nva a 0 0 ac 1\n"
            f"xc a 0 {size.model} w={size.w:g} l={size.l:g}\n"
            f".control\nac lin 1 1e6 1e6\nlet c_ac = -imag(i(va)) / (2 * pi * 1e6)\nprint c_ac\n.endc\n.end\n")
    simulated = spice.run(deck, tmp_path, "mim", "tt", temp=27)["c_ac"]
    hand = conveyor.mim(size, kit.MIM_DENSITY, kit.MIM_GROWTH)
    assert within(hand, simulated, 0.01), f"{hand * 1e15:.2f} fF by hand, {simulated * 1e15:.2f} fF by ngspice"
    assert not within(conveyor.mim(size, kit.MIM_DENSITY, 0.0), simulated, 0.01)
