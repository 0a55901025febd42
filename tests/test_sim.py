from pathlib import Path

import numpy
import pytest

from gimtriode import design as design_file
from gimtriode import kit, render, sim, sizing, spice

ROOT = Path(__file__).resolve().parent.parent


def product_grid(k, error_at=None, error=0.0):
    in1, in2 = numpy.meshgrid(sim.grid(sim.STEP_IN1), sim.grid(sim.STEP_IN2))
    in1, in2 = in1.ravel(), in2.ravel()
    out = k * in1 * in2
    if error_at is not None:
        out[error_at] += error
    return in1, in2, out


def test_fit_of_an_exact_product():
    k, error = sim.fit(*product_grid(0.3))
    assert k == pytest.approx(0.3, rel=1e-9)
    assert error == pytest.approx(0.0, abs=1e-9)


def test_fit_by_hand_with_one_point_off():
    # 0.81 mV at in1,d = in2,d = 0 moves no least-squares k, so the DC error is 0.81 mV over 0.3 x 0.09 V = 3 %
    in1, in2, out = product_grid(0.3)
    middle = int(numpy.flatnonzero((in1 == 0) & (in2 == 0))[0])
    out[middle] += 0.81e-3
    k, error = sim.fit(in1, in2, out)
    assert k == pytest.approx(0.3, rel=1e-9)
    assert error == pytest.approx(3.0, rel=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_largest_distance_in_both_orders(order):
    in1, in2, out = product_grid(0.3)
    zeros = list(numpy.flatnonzero((in1 == 0) | (in2 == 0)))[:2]
    for index, shift in zip(zeros[::order], (0.5e-3, -1.0e-3)):
        out[index] += shift
    _, error = sim.fit(in1, in2, out)
    assert error == pytest.approx(1.0e-3 / (0.3 * 0.09) * 100, rel=1e-6)


def test_negative_k_keeps_a_positive_error():
    k, error = sim.fit(*product_grid(-0.3, error_at=0, error=0.27e-3))
    assert k < 0 and error > 0


@pytest.mark.parametrize("in1, in2, out, message", [
    ([0.1, 0.2], [0.1], [0.0, 0.0], "equal columns"),
    ([0.1], [0.1], [0.0], "equal columns"),
    ([0.1, float("nan")], [0.1, 0.2], [0.0, 0.0], "not a number"),
    ([0.0, 0.0], [0.1, 0.2], [0.0, 0.0], "no point with both inputs"),
    ([0.1, 0.2], [0.1, 0.2], [0.0, 0.0], "fitted k is zero"),
])
def test_garbled_grid_fails(in1, in2, out, message):
    with pytest.raises(sim.SimError, match=message):
        sim.fit(in1, in2, out)


def figures(vectors):
    return spice.Figures({"supply_ua": 470.0}, Path("."), Path("dc.log"), vectors)


def test_dc_figures_read_the_nested_sweep():
    in1, in2, out = product_grid(0.3)
    found = sim.dc_figures(figures({"dc.txt": {"v-sweep": in1, "out": out, "drawn": numpy.full(len(in1), 471e-6)}}),
                           "dc deck")
    assert found[0] == pytest.approx(0.3) and found[2] == pytest.approx(471.0)


@pytest.mark.parametrize("damage, message", [
    (lambda vectors: vectors.pop("out"), "wrote no vector 'out'"),
    (lambda vectors: vectors.update({"out": vectors["out"][:-1]}), "does not hold 13 by 7 points"),
    (lambda vectors: vectors.update({"v-sweep": vectors["v-sweep"][::-1]}), "does not hold 13 by 7 points"),
])
def test_dc_figures_refuse_a_damaged_sweep(damage, message):
    in1, in2, out = product_grid(0.3)
    vectors = {"v-sweep": in1, "out": out, "drawn": numpy.full(len(in1), 471e-6)}
    damage(vectors)
    with pytest.raises(sim.SimError, match=message):
        sim.dc_figures(figures({"dc.txt": vectors}), "dc deck")


def test_dc_figures_without_the_vector_file():
    with pytest.raises(sim.SimError, match="wrote no vector"):
        sim.dc_figures(figures({}), "dc deck")


def test_corners_by_process_or_name():
    chosen = sim.corners(["tt", "ff", "ss_hot", "sf", "fs", "tt"])
    assert [corner.name for corner in chosen] == ["tt", "ff_cold", "ss_hot", "sf", "fs"]


def test_unknown_corner_names_the_locked_ones():
    with pytest.raises(sim.SimError, match=r"unknown corner 'hot': the locked corners are tt \(tt\)"):
        sim.corners(["hot"])


def test_decks_carry_the_corner_supply_and_the_cells(tmp_path):
    design = design_file.load(ROOT / "designs" / "multiplier.toml")
    record = sizing.read(design.record_path)
    render.netlists(design, record, tmp_path)
    decks = sim.decks(tmp_path, kit.CORNERS[1])
    for text in decks.values():
        assert text.splitlines()[0].endswith("designs/multiplier.sizes.toml")
        assert ".param vdd=1.71\n" in text
        assert f".include {(tmp_path / 'cells').resolve() / 'multiplier.spice'}" in text
        assert ".lib" not in text
    assert "dc vd1 -0.3 0.3 0.05 vd2 -0.3 0.3 0.1" in decks["dc"]
    assert "noise v(outp, outn) vd1 dec 20 10k 20meg" in decks["noise"]
