import re
from pathlib import Path

import pytest

from gimtriode import design, render, sim, sizing, spice

ROOT = Path(__file__).resolve().parent.parent
RECORD = ROOT / "designs" / "multiplier.sizes.toml"
STAND_IN = (ROOT / "tests" / "cases" / "dc_stand_in.spice").read_text()
DEFAULTS = re.search(r"^\.param .*$", STAND_IN, re.M)[0]


@pytest.fixture(scope="module")
def parts(tmp_path_factory):
    folder = tmp_path_factory.mktemp("dc_bench")
    loaded, record = design.load(ROOT / "designs" / "multiplier.toml"), sizing.read(RECORD)
    bench = render.write("dc.sp.j2", render.multiplier_values(loaded, record), folder / "dc.sp")
    return folder, bench.read_text()


def measure(parts, name, cell_text=None, **values):
    folder, bench = parts
    cell = folder / f"{name}.spice"
    line = DEFAULTS + "".join(f" {key}={value}" for key, value in values.items())
    cell.write_text(cell_text if cell_text is not None else STAND_IN.replace(DEFAULTS, line))
    title, _, body = bench.partition("\n")
    includes = "".join(f".include {ROOT / 'cells' / part}\n" for part in ("triode_quad.spice", "triode_load.spice"))
    deck = f"{title}\n.param vdd=1.8\n{includes}.include {cell}\n{body}"
    return spice.run(deck, folder / "runs", name, "tt", temp=27, vectors=("dc.txt",))


@pytest.fixture(scope="module")
def exact(parts):
    return measure(parts, "exact")


def test_exact_product_gives_its_k_and_no_error(exact):
    assert exact["k_per_volt"] == pytest.approx(0.3, rel=1e-4)
    assert exact["error_pct"] == pytest.approx(0.0, abs=1e-3)
    assert exact["k_error_pct"] == pytest.approx(0.0, abs=0.01)
    assert exact["points"] == 91


# an error of even x in1,d^2 moves no k and lies even x 0.09 V2 away at the ends, so 3 % of k x 0.09 V2 is
# even = 0.009 /V at k = 0.3 /V
@pytest.mark.parametrize("even, expected", [(0.0093, 3.1), (0.0087, 2.9)])
def test_dc_error_either_side_of_the_limit(parts, even, expected):
    figures = measure(parts, f"even_{even}", even=even)
    assert figures["k_per_volt"] == pytest.approx(0.3, rel=1e-4)
    assert figures["error_pct"] == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("side", ["upper", "lower"])
def test_largest_distance_at_either_end_of_in1(parts, side):
    figures = measure(parts, side, **{side: 0.0093, ("lower" if side == "upper" else "upper"): 0.0045})
    assert figures["error_pct"] == pytest.approx(3.1, abs=0.01)


@pytest.mark.parametrize("k, expected", [(0.3 * 1.251, 25.1), (0.3 * 1.249, 24.9), (0.3 * 0.749, 25.1)])
def test_k_error_either_side_of_the_limit(parts, k, expected):
    figures = measure(parts, f"k_{k:.6f}", k=f"{k:.6f}")
    assert figures["k_error_pct"] == pytest.approx(expected, abs=0.01)


def test_bench_fit_against_numpy_of_the_same_sweep(parts):
    figures = measure(parts, "numpy", even=0.005, k=0.31)
    k, error, _ = sim.dc_figures(figures, "dc bench")
    assert figures["k_per_volt"] == pytest.approx(k, rel=1e-4)
    assert figures["error_pct"] == pytest.approx(error, rel=1e-3)


def test_missing_multiplier_fails(parts):
    with pytest.raises(spice.SpiceError):
        measure(parts, "missing", cell_text="* no multiplier here\n")
