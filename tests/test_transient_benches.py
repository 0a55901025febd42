import re
from pathlib import Path

import pytest

from gimtriode import design, render, sizing, spice

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
RING_PAST = "0.1485m"
RING_SHORT = "0.1215m"
RING_SMALL = "0.05m"


@pytest.fixture(scope="module")
def benches(tmp_path_factory):
    folder = tmp_path_factory.mktemp("transient_benches")
    loaded = design.load(ROOT / "designs" / "multiplier.toml")
    values = render.multiplier_values(loaded, sizing.read(ROOT / "designs" / "multiplier.sizes.toml"))
    texts = {name: render.write(f"{name}.sp.j2", values, folder / f"{name}.sp").read_text()
             for name in ("doubler", "fft", "step")}
    return folder, texts


def stand_in(case, **values):
    text = (CASES / f"{case}.spice").read_text()
    defaults = re.search(r"^\.param .*$", text, re.M)[0]
    return text.replace(defaults, defaults + "".join(f" {key}={value}" for key, value in values.items()))


def measure(benches, bench, name, cell_text):
    folder, texts = benches
    cells = folder / name
    cells.mkdir()
    (cells / "multiplier.spice").write_text(cell_text)
    return spice.run(spice.deck(texts[bench], cells, 1.8), folder / "runs", name, corner=None)


def test_ideal_doubler_has_no_fundamental(benches):
    figures = measure(benches, "doubler", "ideal_doubler", stand_in("ideal_multiplier"))
    assert figures["second_over_first_db"] > 60


def test_doubler_reads_the_feedthrough(benches):
    # k 0.3 / V: 13.5 mV at 10 MHz, and 1.35 mV at 5 MHz from a in1,d
    figures = measure(benches, "doubler", "feedthrough_doubler", stand_in("ideal_multiplier", a="0.0045"))
    assert figures["second_over_first_db"] == pytest.approx(20, abs=0.1)


def test_linear_path_has_no_distortion(benches):
    figures = measure(benches, "fft", "sine_fft", stand_in("sine_path"))
    assert figures["thd_db"] < -60


def test_fft_reads_a_second_harmonic(benches):
    # 27 mV at 1 MHz and 0.27 mV at 2 MHz from sq1 in1,d^2
    figures = measure(benches, "fft", "square_fft", stand_in("ideal_multiplier", sq1="0.006"))
    assert figures["thd_db"] == pytest.approx(-40, abs=0.2)


@pytest.mark.parametrize("away, expected", [("1.2m", 1.2), ("0.8m", 0.8)])
def test_startup_reads_a_midpoint_left_away(benches, away, expected):
    figures = measure(benches, "step", f"step_away_{expected}", stand_in("step_multiplier", away=away))
    assert figures["startup_mv"] == pytest.approx(expected, abs=0.01)
    assert figures["ringing_pct"] < 0.05


# peak ring over the 27 mV output step: 0.1485 mV gives 1.1 %, 0.1215 mV gives 0.9 %
@pytest.mark.parametrize("ring, expected", [(RING_PAST, 1.1), (RING_SHORT, 0.9)])
def test_sustained_ringing_at_the_limit(benches, ring, expected):
    name = f"step_ring_{expected}"
    figures = measure(benches, "step", name, stand_in("step_multiplier", ring_low=ring, ring_mid=ring, ring_high=ring))
    assert figures["ringing_pct"] == pytest.approx(expected, abs=0.02)
    assert figures["startup_mv"] < 0.01


@pytest.mark.parametrize("worst", ["ring_low", "ring_mid", "ring_high"])
def test_ringing_is_the_worst_of_three_steps(benches, worst):
    rings = {level: RING_SMALL for level in ("ring_low", "ring_mid", "ring_high")}
    rings[worst] = RING_PAST
    figures = measure(benches, "step", f"step_{worst}", stand_in("step_multiplier", **rings))
    assert figures["ringing_pct"] == pytest.approx(1.1, abs=0.02)


def test_output_step_at_zero_in2_is_taken_from_the_high_step(benches):
    figures = measure(benches, "step", "step_steps", stand_in("step_multiplier", k="0.6", ring_mid=RING_PAST))
    assert figures["ringing_pct"] == pytest.approx(0.55, abs=0.01)
    assert abs(figures["after_2"] - figures["before_2"]) < 1e-6


@pytest.mark.parametrize("bench", ["doubler", "fft", "step"])
def test_cell_without_the_multiplier_fails(benches, bench):
    with pytest.raises(spice.SpiceError, match="exited with 1|unknown subckt"):
        measure(benches, bench, f"step_empty_{bench}", "* no multiplier here\n")


@pytest.mark.parametrize("bench", ["doubler", "fft", "step"])
def test_missing_cell_fails(benches, bench):
    folder, texts = benches
    with pytest.raises(spice.SpiceError, match="no cell file"):
        spice.deck(texts[bench], folder / "nothing", 1.8)


def test_stand_in_without_the_load_midpoint_fails(benches):
    cell = stand_in("step_multiplier").replace("bvo vo vss", "bvo vo_elsewhere vss")
    with pytest.raises(spice.SpiceError, match="xdut.vo"):
        measure(benches, "step", "step_no_midpoint", cell)


def test_step_ramp_ends_at_the_supply(benches):
    _, texts = benches
    supply = re.search(r"^vsup vdd 0 (.*)$", texts["step"], re.M)[1]
    assert supply.startswith("dc {vdd} pwl(0 {vdd * held} ")
    assert supply.endswith(" {vdd})")
    assert ".param held=0 later=20u" in texts["step"]
    assert "alterparam held = 1" in texts["step"]
