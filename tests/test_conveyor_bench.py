import re
from pathlib import Path

import pytest

from gimtriode import design, render, sizing, spice

ROOT = Path(__file__).resolve().parent.parent
RECORD = ROOT / "designs" / "multiplier.sizes.toml"
STAND_IN = (ROOT / "tests" / "cases" / "conveyor_stand_in.spice").read_text()
DEFAULTS = re.search(r"^\.param .*$", STAND_IN, re.M)[0]


@pytest.fixture(scope="module")
def parts(tmp_path_factory):
    folder = tmp_path_factory.mktemp("conveyor_bench")
    loaded, record = design.load(ROOT / "designs" / "multiplier.toml"), sizing.read(RECORD)
    quad = render.write("triode_quad.spice.j2", render.quad_values(loaded, record), folder / "triode_quad.spice")
    bench = render.write("conveyor.sp.j2", render.conveyor_values(loaded, record), folder / "conveyor.sp")
    return folder, quad, bench.read_text()


def measure(parts, name, cell_text=None, **values):
    folder, quad, bench = parts
    line = DEFAULTS + "".join(f" {key}={value}" for key, value in values.items())
    cell = folder / f"{name}.spice"
    cell.write_text(cell_text if cell_text is not None else STAND_IN.replace(DEFAULTS, line))
    title, _, body = bench.partition("\n")
    deck = f"{title}\n.param vdd=1.8\n.include {quad}\n.include {cell}\n{body}"
    return spice.run(deck, folder / "runs", name, "tt", temp=27)


@pytest.fixture(scope="module")
def xp_worse(parts):
    return measure(parts, "xp_worse", gp=0.989, fn="70meg", zgp=1.011, os="1m", ring="0.55m", isup="200u")


@pytest.fixture(scope="module")
def xn_worse(parts):
    return measure(parts, "xn_worse", gn=0.989, fp="70meg", zgn=1.011, os="-1m", isup="211u")


@pytest.fixture(scope="module")
def xp_weaker(parts):
    return measure(parts, "xp_weaker", ilp="20u")


@pytest.fixture(scope="module")
def xn_weaker(parts):
    return measure(parts, "xn_weaker", iln="20u")


def test_supply_counts_the_bias_reference(xp_worse, xn_worse):
    assert xp_worse["supply_ua"] == pytest.approx(210, abs=0.5)
    assert xn_worse["supply_ua"] == pytest.approx(221, abs=0.5)


def test_offset_keeps_its_sign(xp_worse, xn_worse):
    assert xp_worse["offset_mv"] == pytest.approx(1.0, abs=0.01)
    assert xn_worse["offset_mv"] == pytest.approx(-1.0, abs=0.01)


@pytest.mark.parametrize("run", ["xp_worse", "xn_worse"])
def test_x_gain_error_just_past_the_limit_is_the_worst_of_both_paths(run, request):
    assert 1.05 < request.getfixturevalue(run)["xgain_err_pct"] < 1.2


@pytest.mark.parametrize("run", ["xp_worse", "xn_worse"])
def test_z_gain_error_just_past_the_limit_is_the_worst_of_both_paths(run, request):
    assert request.getfixturevalue(run)["zgain_err_pct"] == pytest.approx(1.1, abs=0.02)


@pytest.mark.parametrize("run", ["xp_worse", "xn_worse"])
def test_x_bandwidth_is_the_slower_path(run, request):
    assert request.getfixturevalue(run)["xbw_mhz"] == pytest.approx(70, rel=0.05)


@pytest.mark.parametrize("run", ["xp_weaker", "xn_weaker"])
def test_peak_drive_is_the_weaker_side_over_the_m1_peak(run, request):
    figures = request.getfixturevalue(run)
    assert 10 < figures["peak_m1_ua"] < 25
    assert figures["peak_ratio"] == pytest.approx(20 / figures["peak_m1_ua"], rel=0.1)
    assert figures["peak_ratio"] < 1.5


def test_sustained_ringing_just_past_the_limit(xp_worse, xn_worse):
    assert xp_worse["ringing_pct"] == pytest.approx(1.1, abs=0.05)
    assert xn_worse["ringing_pct"] < 0.01


def test_stage_that_never_runs_short_has_no_peak_figure(parts):
    with pytest.raises(spice.SpiceError, match="drive_high"):
        measure(parts, "unlimited", ilp="10m", iln="10m")


def test_missing_conveyor_fails(parts):
    with pytest.raises(spice.SpiceError):
        measure(parts, "missing", cell_text="* no conveyor here\n")


@pytest.mark.parametrize("offset, expected", [("1m", 1.0), ("-0.5m", -0.5)])
def test_offset_bench_reads_the_x_differential_offset(parts, offset, expected):
    folder, quad, _ = parts
    loaded, record = design.load(ROOT / "designs" / "multiplier.toml"), sizing.read(RECORD)
    bench = render.write("conveyor_offset.sp.j2", render.conveyor_values(loaded, record),
                         folder / "conveyor_offset.sp")
    cell = folder / f"offset_{expected}.spice"
    cell.write_text(STAND_IN.replace(DEFAULTS, DEFAULTS + f" os={offset}"))
    title, _, body = bench.read_text().partition("\n")
    deck = f"{title}\n.param vdd=1.8\n.include {quad}\n.include {cell}\n{body}"
    figures = spice.run(deck, folder / "runs", f"offset_{abs(expected)}", "tt", temp=27)
    assert figures["offset_mv"] == pytest.approx(expected, abs=0.01)
