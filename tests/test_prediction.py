import math
from pathlib import Path

import pytest

from gimtriode import design as design_file
from gimtriode import kit, sim, sizing

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "build" / "gmid"

# the prediction against ngspice at tt: k from the .dc fit and the 1 MHz noise within 25 %, the triode devices'
# conductances from .op within 10 %, the supply within 10 % (a factor of 2 shows in each)
TOLERANCES = {"k": 0.25, "noise_nv": 0.25, "g1_us": 0.10, "r_m2_ohm": 0.10, "supply_ua": 0.10}
NAMES = {"k": "k_per_volt", "noise_nv": "noise_nv", "g1_us": "g1_us", "r_m2_ohm": "r_m2_ohm", "supply_ua": "supply_ua"}
LABELS = {"k": ("k", "/V", "fitted from ngspice .dc"), "noise_nv": ("noise at 1 MHz", "nV/rtHz", "by ngspice .noise"),
          "g1_us": ("G1", "uS", "by ngspice .op"), "r_m2_ohm": ("R_M2", "Ohm", "by ngspice .op"),
          "supply_ua": ("supply", "uA", "by ngspice .op")}


def within(predicted, simulated, tolerance):
    return abs(sim.miss(predicted, simulated)) <= tolerance * 100


def verdict(field, predicted, simulated):
    name, unit, source = LABELS[field]
    return (f"{name} predicted {predicted:.4g} {unit} against {simulated:.4g} {unit} {source}, "
            f"a miss of {sim.miss(predicted, simulated):+.1f} %")


@pytest.fixture(scope="module")
def compared(tmp_path_factory):
    design = design_file.load(ROOT / "designs" / "multiplier.toml")
    record = sizing.size(design, TABLES)
    result, = sim.run(design, record, sim.corners(["tt"]), tmp_path_factory.mktemp("prediction"), workers=2)
    print(f"dc bench k {result.bench_k:.5f} /V, DC error {result.bench_error_pct:.4f} %; numpy fit of its sweep "
          f"k {result.k:.5f} /V, DC error {result.error_pct:.4f} %")
    predicted = record.predictions["tt"]
    pairs = {field: (predicted[NAMES[field]], getattr(result, field)) for field in TOLERANCES}
    for field, (value, simulated) in pairs.items():
        print(verdict(field, value, simulated))
    return pairs, result


@pytest.mark.parametrize("field", list(TOLERANCES))
def test_prediction_at_tt_against_ngspice(compared, field):
    predicted, simulated = compared[0][field]
    assert within(predicted, simulated, TOLERANCES[field]), verdict(field, predicted, simulated)


@pytest.mark.parametrize("bench, fitted", [("bench_k", "k"), ("bench_error_pct", "error_pct")])
def test_dc_bench_fit_against_numpy_of_its_own_sweep(compared, bench, fitted):
    _, result = compared
    assert getattr(result, bench) == pytest.approx(getattr(result, fitted), rel=0.005), \
        f"the dc bench prints {getattr(result, bench):.5g}, numpy fits {getattr(result, fitted):.5g} to the same sweep"


def test_record_committed_holds_the_sizes_predicted(compared):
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
