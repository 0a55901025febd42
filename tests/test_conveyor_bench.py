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


# the stand-in's cases of each bench, which share one run of it
BENCH_CASES = {"xp_worse": {"gp": 0.989, "fn": "70meg", "zgp": 1.011, "os": "1m", "ring": "0.55m", "isup": "200u"},
               "xn_worse": {"gn": 0.989, "fp": "70meg", "zgn": 1.011, "os": "-1m", "isup": "211u"},
               "xp_weaker": {"ilp": "20u"},
               "xn_weaker": {"iln": "20u"}}
OFFSET_CASES = {"offset_1.0": {"os": "1m"}, "offset_0.5": {"os": "-0.5m"}}


def deck(quad, cell, bench):
    title, _, body = bench.partition("\n")
    return f"{title}\n.param vdd=1.8\n.include {quad}\n.include {cell}\n{body}"


def measure(parts, name, cell_text=None, **values):
    folder, quad, bench = parts
    line = DEFAULTS + "".join(f" {key}={value}" for key, value in values.items())
    cell = folder / f"{name}.spice"
    cell.write_text(cell_text if cell_text is not None else STAND_IN.replace(DEFAULTS, line))
    return spice.run(deck(quad, cell, bench), folder / "runs", name, "tt", temp=27)


@pytest.fixture(scope="module")
def runs(parts, cases_in_one_run):
    folder, quad, bench = parts
    cell = folder / "bench_stand_in.spice"
    return cases_in_one_run(deck(quad, cell, bench), cell, STAND_IN, BENCH_CASES, folder / "runs", "bench_cases", "tt",
                            temp=27)


@pytest.fixture(scope="module")
def offset_runs(parts, cases_in_one_run):
    folder, quad, _ = parts
    loaded, record = design.load(ROOT / "designs" / "multiplier.toml"), sizing.read(RECORD)
    bench = render.write("conveyor_offset.sp.j2", render.conveyor_values(loaded, record),
                         folder / "conveyor_offset.sp")
    cell = folder / "offset_stand_in.spice"
    return cases_in_one_run(deck(quad, cell, bench.read_text()), cell, STAND_IN, OFFSET_CASES, folder / "runs",
                            "offset_cases", "tt", temp=27)


def test_supply_counts_the_bias_reference(runs):
    xp_worse, xn_worse = runs["xp_worse"], runs["xn_worse"]
    assert xp_worse["supply_ua"] == pytest.approx(210, abs=0.5)
    assert xn_worse["supply_ua"] == pytest.approx(221, abs=0.5)


def test_offset_keeps_its_sign(runs):
    xp_worse, xn_worse = runs["xp_worse"], runs["xn_worse"]
    assert xp_worse["offset_mv"] == pytest.approx(1.0, abs=0.01)
    assert xn_worse["offset_mv"] == pytest.approx(-1.0, abs=0.01)


@pytest.mark.parametrize("run", ["xp_worse", "xn_worse"])
def test_x_gain_error_just_past_the_limit_is_the_worst_of_both_paths(runs, run):
    assert 1.05 < runs[run]["xgain_err_pct"] < 1.2


@pytest.mark.parametrize("run", ["xp_worse", "xn_worse"])
def test_z_gain_error_just_past_the_limit_is_the_worst_of_both_paths(runs, run):
    assert runs[run]["zgain_err_pct"] == pytest.approx(1.1, abs=0.02)


@pytest.mark.parametrize("run", ["xp_worse", "xn_worse"])
def test_x_bandwidth_is_the_slower_path(runs, run):
    assert runs[run]["xbw_mhz"] == pytest.approx(70, rel=0.05)


@pytest.mark.parametrize("run", ["xp_weaker", "xn_weaker"])
def test_peak_drive_is_the_weaker_side_over_the_m1_peak(runs, run):
    figures = runs[run]
    assert 10 < figures["peak_m1_ua"] < 25
    assert figures["peak_ratio"] == pytest.approx(20 / figures["peak_m1_ua"], rel=0.1)
    assert figures["peak_ratio"] < 1.5


def test_sustained_ringing_just_past_the_limit(runs):
    xp_worse, xn_worse = runs["xp_worse"], runs["xn_worse"]
    assert xp_worse["ringing_pct"] == pytest.approx(1.1, abs=0.05)
    assert xn_worse["ringing_pct"] < 0.01


def test_cases_of_one_run_keep_their_own_parameters(runs):
    # the planted supply of each case is read back with the 10 uA reference, so that no case ran at another's
    defaults = dict(word.split("=") for word in DEFAULTS.split()[1:])
    for name, planted in BENCH_CASES.items():
        isup = float({**defaults, **planted}["isup"].removesuffix("u"))
        assert runs[name]["supply_ua"] == pytest.approx(isup + 10, abs=0.5), name


def test_stage_that_never_runs_short_has_no_peak_figure(parts):
    with pytest.raises(spice.SpiceError, match="drive_high"):
        measure(parts, "unlimited", ilp="10m", iln="10m")


def test_missing_conveyor_fails(parts):
    with pytest.raises(spice.SpiceError):
        measure(parts, "missing", cell_text="* no conveyor here\n")


@pytest.mark.parametrize("offset, expected", [("1m", 1.0), ("-0.5m", -0.5)])
def test_offset_bench_reads_the_x_differential_offset(offset_runs, offset, expected):
    case = f"offset_{abs(expected)}"
    assert OFFSET_CASES[case] == {"os": offset}
    assert offset_runs[case]["offset_mv"] == pytest.approx(expected, abs=0.01)
