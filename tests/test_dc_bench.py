import re
from pathlib import Path

import pytest

from gimtriode import design, render, sim, sizing, spice

ROOT = Path(__file__).resolve().parent.parent
RECORD = ROOT / "designs" / "multiplier.sizes.toml"
STAND_IN = (ROOT / "tests" / "cases" / "dc_stand_in.spice").read_text()
DEFAULTS = re.search(r"^\.param .*$", STAND_IN, re.M)[0]

# the stand-in's cases, which share one run of the bench
CASES = {"exact": {},
         "even_0.0093": {"even": 0.0093}, "even_0.0087": {"even": 0.0087},
         "upper": {"upper": 0.0093, "lower": 0.0045}, "lower": {"lower": 0.0093, "upper": 0.0045},
         **{f"k_{k:.6f}": {"k": f"{k:.6f}"} for k in (0.3 * 1.251, 0.3 * 1.249, 0.3 * 0.749)},
         "numpy": {"even": 0.005, "k": 0.31}}


@pytest.fixture(scope="module")
def parts(tmp_path_factory):
    folder = tmp_path_factory.mktemp("dc_bench")
    loaded, record = design.load(ROOT / "designs" / "multiplier.toml"), sizing.read(RECORD)
    bench = render.write("dc.sp.j2", render.multiplier_values(loaded, record), folder / "dc.sp")
    return folder, bench.read_text()


def deck(parts, cell):
    _, bench = parts
    title, _, body = bench.partition("\n")
    includes = "".join(f".include {ROOT / 'cells' / part}\n" for part in ("triode_quad.spice", "triode_load.spice"))
    return f"{title}\n.param vdd=1.8\n{includes}.include {cell}\n{body}"


def measure(parts, name, cell_text):
    folder, _ = parts
    cell = folder / f"{name}.spice"
    cell.write_text(cell_text)
    return spice.run(deck(parts, cell), folder / "runs", name, "tt", temp=27, vectors=("dc.txt",))


@pytest.fixture(scope="module")
def runs(parts, cases_in_one_run):
    cell = parts[0] / "stand_in.spice"
    return cases_in_one_run(deck(parts, cell), cell, STAND_IN, CASES, parts[0] / "runs", "cases", "tt", temp=27,
                            vectors=("dc.txt",))


def test_exact_product_gives_its_k_and_no_error(runs):
    exact = runs["exact"]
    assert exact["k_per_volt"] == pytest.approx(0.3, rel=1e-4)
    assert exact["error_pct"] == pytest.approx(0.0, abs=1e-3)
    assert exact["k_error_pct"] == pytest.approx(0.0, abs=0.01)
    assert exact["points"] == 91


# an error of even x in1,d^2 moves no k and lies even x 0.09 V2 away at the ends, so 3 % of k x 0.09 V2 is
# even = 0.009 /V at k = 0.3 /V
@pytest.mark.parametrize("even, expected", [(0.0093, 3.1), (0.0087, 2.9)])
def test_dc_error_either_side_of_the_limit(runs, even, expected):
    figures = runs[f"even_{even}"]
    assert figures["k_per_volt"] == pytest.approx(0.3, rel=1e-4)
    assert figures["error_pct"] == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("side", ["upper", "lower"])
def test_largest_distance_at_either_end_of_in1(runs, side):
    assert runs[side]["error_pct"] == pytest.approx(3.1, abs=0.01)


@pytest.mark.parametrize("k, expected", [(0.3 * 1.251, 25.1), (0.3 * 1.249, 24.9), (0.3 * 0.749, 25.1)])
def test_k_error_either_side_of_the_limit(runs, k, expected):
    assert runs[f"k_{k:.6f}"]["k_error_pct"] == pytest.approx(expected, abs=0.01)


def test_bench_fit_against_numpy_of_the_same_sweep(runs):
    figures = runs["numpy"]
    k, error, _ = sim.dc_figures(figures, "dc bench")
    assert figures["k_per_volt"] == pytest.approx(k, rel=1e-4)
    assert figures["error_pct"] == pytest.approx(error, rel=1e-3)


def test_cases_of_one_run_keep_their_own_parameters(runs):
    # the planted k of each case is read back from its own sweep, so that no case ran at another's parameters
    for name, planted in CASES.items():
        k, _, _ = sim.dc_figures(runs[name], f"dc bench, case {name}")
        assert k == pytest.approx(float(planted.get("k", 0.3)), rel=1e-4), name
    assert len({runs[name]["error_pct"] for name in ("even_0.0093", "even_0.0087", "numpy")}) == 3


def test_case_that_sets_a_parameter_the_stand_in_lacks_is_refused(parts, cases_in_one_run, tmp_path):
    cell = tmp_path / "stand_in.spice"
    with pytest.raises(AssertionError, match="odd sets gain, which the stand-in lacks"):
        cases_in_one_run(deck(parts, cell), cell, STAND_IN, {"exact": {}, "odd": {"gain": 2}}, tmp_path, "odd")


def test_deck_without_its_vector_file_is_refused(parts, cases_in_one_run, tmp_path):
    cell = tmp_path / "stand_in.spice"
    with pytest.raises(AssertionError, match="the deck writes no out.txt"):
        cases_in_one_run(deck(parts, cell), cell, STAND_IN, {"exact": {}}, tmp_path, "exact", vectors=("out.txt",))


def test_missing_multiplier_fails(parts):
    with pytest.raises(spice.SpiceError):
        measure(parts, "missing", "* no multiplier here\n")
