import json
import math
import shutil
from pathlib import Path

import pytest

from gimtriode import design as design_file
from gimtriode import kit, sim, sizing, spice

import report

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "build" / "gmid"

# the prediction against ngspice at tt: k from the .dc fit and the 1 MHz noise within 25 %, the triode devices'
# conductances from .op within 10 %, the supply within 10 % (a factor of 2 shows in each)
TOLERANCES = {"k": 0.25, "noise_nv": 0.25, "g1_us": 0.10, "r_m2_ohm": 0.10, "supply_ua": 0.10}
NAMES = {"k": "k_per_volt", "noise_nv": "noise_nv", "g1_us": "g1_us", "r_m2_ohm": "r_m2_ohm", "supply_ua": "supply_ua"}
LABELS = {"k": ("k", "/V", "fitted from ngspice .dc"), "noise_nv": ("noise at 1 MHz", "nV/rtHz", "by ngspice .noise"),
          "g1_us": ("G1", "uS", "by ngspice .op"), "r_m2_ohm": ("R_M2", "Ohm", "by ngspice .op"),
          "supply_ua": ("supply", "uA", "by ngspice .op")}

# the dc bench narrowed to the four corners of the input range, where its own lines fit k
FULL_GRID = "dc vd1 -0.3 0.3 0.05 vd2 -0.3 0.3 0.1"
FOUR_POINTS = "dc vd1 -0.3 0.3 0.6 vd2 -0.3 0.3 0.6"
DC_FIGURES = ("supply_ua", "vcm_v", "g1_us", "r_m2_ohm", "k_per_volt", "error_pct")


def within(predicted, simulated, tolerance):
    return abs(sim.miss(predicted, simulated)) <= tolerance * 100


def verdict(field, predicted, simulated, source=None):
    name, unit, label = LABELS[field]
    return (f"{name} predicted {predicted:.4g} {unit} against {simulated:.4g} {unit} {source or label}, "
            f"a miss of {sim.miss(predicted, simulated):+.1f} %")


@pytest.fixture(scope="module")
def predicted():
    design = design_file.load(ROOT / "designs" / "multiplier.toml")
    return sizing.size(design, TABLES).predictions["tt"]


def signed_off_result(path=report.REPORT):
    """The sign-off's dc and noise runs at tt, read as gimtriode sim reads its own."""
    dc = report.bench_run("dc", "tt", DC_FIGURES, ("dc.txt",), path=path)
    noisy = report.bench_run("noise", "tt", ("onoise_1mhz_nv",), path=path)
    return sim.result(kit.CORNERS[0], dc, noisy)


@pytest.fixture(scope="module")
def signed_off():
    return signed_off_result()


@pytest.fixture(scope="module")
def four_points(tmp_path_factory):
    """k of the committed dc bench at the four corners of the input range, by a run of this test's own.

    The k prediction is held here without the sign-off's runs, because the fault beta_factor_two runs this test in
    a copy of the project that holds no sign-off run.
    """
    text = (ROOT / "benches" / "dc.sp").read_text()
    if FULL_GRID not in text:
        raise AssertionError(f"benches/dc.sp no longer sweeps '{FULL_GRID}', which this test narrows")
    text = text.replace(FULL_GRID, FOUR_POINTS).replace("wrdata dc.txt out drawn\n", "")
    figures = spice.run(spice.deck(text, ROOT / "cells", 1.8), tmp_path_factory.mktemp("four_points"), "dc_four",
                        "tt", 27)
    assert figures["points"] == 4, f"{figures.log}: the narrowed sweep ran {figures['points']:g} points, not 4"
    return figures["k_per_volt"]


def test_k_prediction_at_tt_against_ngspice_at_four_points(predicted, four_points):
    assert within(predicted["k_per_volt"], four_points, TOLERANCES["k"]), \
        verdict("k", predicted["k_per_volt"], four_points, "fitted from ngspice .dc at the four corners of the range")


def test_four_point_k_against_the_fit_of_the_sign_off(signed_off, four_points):
    # the four corners sit where the DC error is largest, and at tt they gave 0.7 % under the fit of the whole grid
    assert abs(four_points / signed_off.bench_k - 1) <= 0.02, \
        f"k {four_points:.5g} /V at four points, {signed_off.bench_k:.5g} /V fitted by the sign-off's dc run at tt"


@pytest.mark.parametrize("field", list(TOLERANCES))
def test_prediction_at_tt_against_the_sign_off(predicted, signed_off, field):
    value, simulated = predicted[NAMES[field]], getattr(signed_off, field)
    assert within(value, simulated, TOLERANCES[field]), \
        verdict(field, value, simulated, LABELS[field][2] + " in the sign-off's run at tt")


@pytest.mark.parametrize("bench, fitted", [("bench_k", "k"), ("bench_error_pct", "error_pct")])
def test_dc_bench_fit_against_numpy_of_its_own_sweep(signed_off, bench, fitted):
    assert getattr(signed_off, bench) == pytest.approx(getattr(signed_off, fitted), rel=0.005), \
        (f"the sign-off's dc run at tt prints {getattr(signed_off, bench):.5g}, numpy fits "
         f"{getattr(signed_off, fitted):.5g} to the same sweep")


def copied_run(folder):
    """A copy of the report with the sign-off's dc and noise runs at tt beside it."""
    shutil.copy(report.REPORT, folder / "report.json")
    for bench in ("dc", "noise"):
        shutil.copytree(report.REPORT.parent / "spec" / bench / "tt", folder / "spec" / bench / "tt")
    return folder / "report.json"


def damage_log(path):
    log = path.parent / "spec" / "dc" / "tt" / "run.log"
    log.write_text("".join(line for line in log.read_text().splitlines(keepends=True)
                           if not line.startswith("k_per_volt")))


def damage_vectors(path):
    (path.parent / "spec" / "dc" / "tt" / "dc.txt").write_text("v-sweep out drawn\n0.1 0.2\n")


def error_in_log(path):
    log = path.parent / "spec" / "noise" / "tt" / "run.log"
    log.write_text(log.read_text() + "Error: no such vector onoise_total\n")


def without_noise_run(path):
    shutil.rmtree(path.parent / "spec" / "noise")


def stale_report(path):
    data = json.loads(path.read_text())
    data["inputs"]["benches/dc.sp"] = "0" * 64
    path.write_text(json.dumps(data))


@pytest.mark.parametrize("damage, says", [
    (damage_log, r"dc run at tt printed no k_per_volt"),
    (damage_vectors, r"dc run at tt wrote no readable dc.txt"),
    (error_in_log, r"noise run at tt reports 'Error: no such vector onoise_total'"),
    (without_noise_run, r"the sign-off ran no noise bench at tt"),
    (stale_report, r"older than benches/dc.sp"),
], ids=["no figure", "garbled vectors", "error line", "no run", "stale report"])
def test_sign_off_run_that_cannot_be_read_fails(tmp_path, damage, says):
    path = copied_run(tmp_path)
    assert signed_off_result(path).corner.name == "tt"
    damage(path)
    with pytest.raises(report.ReportError, match=says):
        signed_off_result(path)


def test_record_committed_holds_the_sizes_predicted():
    design = design_file.load(ROOT / "designs" / "multiplier.toml")
    assert sizing.read(design.record_path).devices == sizing.size(design, TABLES).devices


@pytest.mark.parametrize("predicted, simulated, tolerance, expected", [
    (1.2499, 1.0, 0.25, True), (1.2501, 1.0, 0.25, False), (0.7501, 1.0, 0.25, True), (0.7499, 1.0, 0.25, False),
    (1.0, 1.3332, 0.25, True), (1.0, 1.3334, 0.25, False), (1.0999, 1.0, 0.10, True), (1.1001, 1.0, 0.10, False),
])
def test_tolerance_limits(predicted, simulated, tolerance, expected):
    assert within(predicted, simulated, tolerance) is expected


def test_a_factor_of_two_fails_every_comparison():
    for tolerance in TOLERANCES.values():
        assert not within(2.0, 1.0, tolerance)
        assert not within(1.0, 2.0, tolerance)


def test_miss_keeps_its_sign():
    assert sim.miss(1.1, 1.0) == pytest.approx(10.0)
    assert sim.miss(0.9, 1.0) == pytest.approx(-10.0)
    assert "+10.0 %" in verdict("k", 0.33, 0.30)
    assert "-10.0 %" in verdict("g1_us", 45.0, 50.0)


@pytest.mark.parametrize("predicted, simulated", [
    (math.nan, 1.0), (1.0, math.inf), (1.0, 0.0), (-1.0, 1.0), (None, 1.0), ("1.0", 1.0), (1.0, True),
])
def test_garbled_figures_are_refused(predicted, simulated):
    with pytest.raises(sim.SimError, match="must be a positive number"):
        sim.miss(predicted, simulated)


def test_missing_tables_fail_the_prediction(tmp_path):
    design = design_file.load(ROOT / "designs" / "multiplier.toml")
    with pytest.raises(sizing.gmid.GmidError, match="is missing"):
        sizing.size(design, tmp_path)


def test_corners_are_those_of_the_locked_table():
    import tomllib
    locked = tomllib.loads((ROOT / "signoff" / "multiplier.limits.toml").read_text())["corner"]
    assert [(corner["name"], corner["process"], corner["temp"], corner["vdd"]) for corner in locked] == \
        [(corner.name, corner.process, corner.temp, corner.vdd) for corner in kit.CORNERS]
