import math
import re
from pathlib import Path

import pytest

from gimtriode import design, render, sizing, spice

import report

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
AC_STAND_IN = (CASES / "ac_stand_in.spice").read_text()
TUNE_STAND_IN = (CASES / "tune_stand_in.spice").read_text()
FULL = 0.3
BANDWIDTH_LIMIT = 20.0
TUNING_LIMIT = 2.0


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ac_tune_benches")
    loaded, record = design.load(ROOT / "designs" / "multiplier.toml"), sizing.read(ROOT / "designs" /
                                                                                     "multiplier.sizes.toml")
    render.netlists(loaded, record, folder)
    return folder, render.multiplier_values(loaded, record)


def measure(built, bench, stand_in, name, cell_text=None, **values):
    folder = built[0]
    cells = folder / name
    cells.mkdir()
    defaults = re.search(r"^\.param .*$", stand_in, re.M)[0]
    line = defaults + "".join(f" {key}={value}" for key, value in values.items())
    (cells / "multiplier.spice").write_text(cell_text if cell_text is not None else stand_in.replace(defaults, line))
    text = (folder / "benches" / f"{bench}.sp").read_text()
    # the stand-ins hold no device of the kit, so their runs need no corner's models
    return spice.run(spice.deck(text, cells, 1.8), folder / "runs", name, corner=None, temp=27)


# bandwidth

AC_RUNS = {"in1_past": {"f1": "19meg", "f2": "21meg"},
           "in2_past": {"f1": "21meg", "f2": "19meg", "k": 0.27}}


@pytest.fixture(scope="module")
def ac_runs(built):
    return {name: measure(built, "ac", AC_STAND_IN, name, **planted) for name, planted in AC_RUNS.items()}


@pytest.mark.parametrize("name", list(AC_RUNS))
def test_bandwidth_of_each_input_is_its_own_pole(ac_runs, name):
    planted, figures = AC_RUNS[name], ac_runs[name]
    assert figures["bw_in1_mhz"] == pytest.approx(float(planted["f1"][:-3]), rel=0.02)
    assert figures["bw_in2_mhz"] == pytest.approx(float(planted["f2"][:-3]), rel=0.02)


@pytest.mark.parametrize("name, past, inside", [("in1_past", "bw_in1_mhz", "bw_in2_mhz"),
                                                  ("in2_past", "bw_in2_mhz", "bw_in1_mhz")])
def test_bandwidth_on_each_side_of_the_limit(ac_runs, name, past, inside):
    figures = ac_runs[name]
    assert figures[past] < BANDWIDTH_LIMIT
    assert figures[inside] > BANDWIDTH_LIMIT


@pytest.mark.parametrize("name", list(AC_RUNS))
def test_low_frequency_gain_is_k_times_the_other_input(ac_runs, name):
    k = AC_RUNS[name].get("k", 0.3)
    assert ac_runs[name]["gain_in1"] == pytest.approx(k * FULL, rel=0.001)
    assert ac_runs[name]["gain_in2"] == pytest.approx(k * FULL, rel=0.001)


def test_response_that_never_falls_3_db_has_no_bandwidth(built):
    with pytest.raises(spice.SpiceError, match="corner_in1"):
        measure(built, "ac", AC_STAND_IN, "no_corner", f1="5g")


# tuning range

def k_at(level, klow, khigh, vlow, vhigh, bow=0.0):
    return klow + (khigh - klow) * (level - vlow) / (vhigh - vlow) + bow * (level - vlow) * (vhigh - level)


# k rising and falling with VC2, peaking and dipping between the ends, the ratio just below the limit and just
# above it, with an offset and terms in one input alone that the fit must reject
TUNE_RUNS = {"rising": {"klow": 0.1, "khigh": 0.3, "a": 0.01, "b": -0.02, "os": 0.005},
             "falling": {"klow": 0.3, "khigh": 0.1, "a": -0.01, "b": 0.02, "os": -0.005},
             "peak": {"klow": 0.2, "khigh": 0.2, "bow": 1.0},
             "dip": {"klow": 0.2, "khigh": 0.2, "bow": -0.5},
             "below_limit": {"klow": 0.15, "khigh": 0.294},
             "above_limit": {"klow": 0.306, "khigh": 0.15}}


@pytest.fixture(scope="module")
def tune_runs(built):
    levels = built[1]["vc2_levels"]
    ends = {"vlow": levels[0], "vhigh": levels[-1]}
    return {name: measure(built, "tune", TUNE_STAND_IN, name, **ends, **planted)
            for name, planted in TUNE_RUNS.items()}


def expected_ks(built, planted):
    levels = [float(level) for level in built[1]["vc2_levels"]]
    return [k_at(level, planted["klow"], planted["khigh"], levels[0], levels[-1], planted.get("bow", 0.0))
            for level in levels]


def test_tuning_levels_run_from_the_condition_12_edge_to_the_supply(built):
    levels = [float(level) for level in built[1]["vc2_levels"]]
    assert len(levels) == 5
    assert levels == sorted(levels)
    assert levels[-1] == pytest.approx(1.8)


@pytest.mark.parametrize("name", list(TUNE_RUNS))
def test_k_at_each_level_is_the_planted_gain(built, tune_runs, name):
    figures = tune_runs[name]
    for index, k in enumerate(expected_ks(built, TUNE_RUNS[name]), start=1):
        assert figures[f"k_vc2_{index}"] == pytest.approx(k, rel=0.001)


@pytest.mark.parametrize("name", list(TUNE_RUNS))
def test_ratio_is_the_largest_k_over_the_smallest(built, tune_runs, name):
    ks = expected_ks(built, TUNE_RUNS[name])
    assert tune_runs[name]["k_ratio"] == pytest.approx(max(ks) / min(ks), rel=0.001)


def test_ratio_on_each_side_of_the_limit(tune_runs):
    assert 0.97 * TUNING_LIMIT < tune_runs["below_limit"]["k_ratio"] < TUNING_LIMIT
    assert TUNING_LIMIT < tune_runs["above_limit"]["k_ratio"] < 1.03 * TUNING_LIMIT


def test_k_that_reaches_zero_has_no_ratio(built):
    levels = built[1]["vc2_levels"]
    with pytest.raises(spice.SpiceError, match="out of range for divide"):
        measure(built, "tune", TUNE_STAND_IN, "zero_k", vlow=levels[0], vhigh=levels[-1], klow=0, khigh=0.3)


# missing and garbled output

@pytest.mark.parametrize("bench, stand_in", [("ac", AC_STAND_IN), ("tune", TUNE_STAND_IN)])
def test_cell_file_without_the_multiplier_fails(built, bench, stand_in):
    with pytest.raises(spice.SpiceError, match="ngspice exited"):
        measure(built, bench, stand_in, f"empty_{bench}", cell_text="* no multiplier here\n")


@pytest.mark.parametrize("bench, stand_in, output, says", [
    ("ac", AC_STAND_IN, "gain_in1 = 0.09\\nbw_in1_mhz = 2.1e+01e\\n", "bw_in1_mhz is not a number"),
    ("tune", TUNE_STAND_IN, "\\001\\027%%garbled\\nk_ratio 3\\n", "printed no 'name = value' line")])
def test_garbled_ngspice_output_fails(built, fake_ngspice, bench, stand_in, output, says):
    fake_ngspice(output)
    with pytest.raises(spice.SpiceError, match=says):
        measure(built, bench, stand_in, f"garbled_{bench}")


# real design, at the corner where the sign-off finds the least bandwidth

def operating_point_deck(built):
    """The ac bench's circuit at its in1 operating point, printing what the hand estimate needs."""
    folder = built[0]
    circuit = (folder / "benches" / "ac.sp").read_text().partition(".control")[0]
    dxccii = (folder / "cells" / "dxccii.spice").read_text().splitlines()
    shifter = (folder / "cells" / "level_shifter.spice").read_text().splitlines()
    load = "msky130_fd_pr__nfet_01v8_lvt"
    prints = {"r_m2_ohm": f"1 / @m.xdut.xload.xm2a0.{load}[gds] + 1 / @m.xdut.xload.xm2b0.{load}[gds]"}

    # every gate on conveyor A's Y input, and the shifter that drives it
    gates = [words for words in (line.split() for line in dxccii) if words and words[0].startswith("x")
             and len(words) > 5 and words[2] == "y"]
    devices = [words for words in (line.split() for line in shifter) if words and words[0].startswith("x")]
    assert gates and devices
    prints["y_gates_ff"] = " + ".join(f"@m.xdut.xconveyor_a.{words[0]}.m{words[5]}[cgg]" for words in gates)
    followers = [words for words in devices if words[0].startswith("xfollower")]
    sinks = [words for words in devices if words[0].startswith("xsink")]
    prints["shifter_gm_us"] = " + ".join(f"@m.xdut.xshift_in1p.{words[0]}.m{words[5]}[gm] + "
                                         f"@m.xdut.xshift_in1p.{words[0]}.m{words[5]}[gmbs]" for words in followers)
    prints["shifter_junctions_ff"] = " + ".join(
        [f"@m.xdut.xshift_in1p.{words[0]}.m{words[5]}[capbs]" for words in followers] +
        [f"@m.xdut.xshift_in1p.{words[0]}.m{words[5]}[capbd]" for words in sinks])
    scale = {"r_m2_ohm": "", "y_gates_ff": " * 1e15", "shifter_gm_us": " * 1e6", "shifter_junctions_ff": " * 1e15"}
    lets = "\n".join(f"let {name} = ({value}){scale[name]}" for name, value in prints.items())
    return f"{circuit}.control\nop\n{lets}\nprint {' '.join(prints)}\n.endc\n\n.end\n"


@pytest.fixture(scope="module")
def in1_point(built):
    """The sign-off's bandwidth from in1, at its worst corner, and the operating point of the ac bench there."""
    found = report.row("bandwidth_in1")
    folder, corner = built[0], found.corner
    deck = spice.deck(operating_point_deck(built), folder / "cells", found.vdd)
    return found, spice.run(deck, folder / "runs", f"ac_op_{corner.name}", corner.process, temp=corner.temp)


def poles(built, point):
    cout = float(built[1]["cout"].rstrip("p")) * 1e-12

    # M2a and M2b run in series from outp through vo to outn, and vo is held by its shifters, so the differential
    # output sees the whole r_m2_ohm across cout. A single pole that leaves out every other pole and the Z outputs'
    # own capacitance; the test takes it as an upper bound of the bandwidth, and at ss_hot the sign-off's bandwidth
    # lies above it (a listed miss).
    output_pole = 1 / (2 * math.pi * point["r_m2_ohm"] * cout) / 1e6

    # the in1 shifter's follower into conveyor A's Y gates and its own junctions. The Y pairs' sources follow y, so
    # taking their gate capacitance in full makes this pole err low.
    shifter_pole = (point["shifter_gm_us"] * 1e-6 / (2 * math.pi * (point["y_gates_ff"] +
                                                                    point["shifter_junctions_ff"]) * 1e-15)) / 1e6

    # two real poles taken as one at the root of their inverse squares; it leaves out the X loop's pole and so
    # errs high unless the shifter's overstated load outweighs that
    return output_pole, 1 / math.sqrt(output_pole ** -2 + shifter_pole ** -2)


def poles_hold(measured, output_pole, combined):
    return measured / 1.5 < output_pole < 1.5 * measured and output_pole > measured and \
        measured / 1.5 < combined < 1.5 * measured


@pytest.mark.xfail(strict=True, reason="the sign-off's in1 bandwidth at ss_hot, 23.75 MHz, lies 2.4 % above the output "
                                       "pole of 23.20 MHz, which the hand poles take as its upper bound")
def test_in1_bandwidth_of_the_sign_off_against_the_output_and_shifter_poles(built, in1_point):
    found, point = in1_point
    output_pole, combined = poles(built, point)
    print(f"{found.figure} {found.value:.2f} MHz at {found.corner.name}: output pole {output_pole:.2f} MHz, "
          f"with the shifter's {combined:.2f} MHz")
    assert poles_hold(found.value, output_pole, combined), \
        (f"{report.REPORT}: {found.figure} is {found.value:.2f} MHz at {found.corner.name}, against an output pole of "
         f"{output_pole:.2f} MHz and {combined:.2f} MHz with the shifter's")


@pytest.mark.parametrize("factor", [2.0, 0.5, -1.0])
def test_in1_bandwidth_off_by_a_factor_or_sign_fails_the_poles(built, in1_point, factor):
    found, point = in1_point
    assert not poles_hold(factor * found.value, *poles(built, point))


@pytest.mark.parametrize("damage", list(report.DAMAGES))
def test_sign_off_report_without_the_bandwidth_fails(tmp_path, damage):
    path, says = report.damaged(tmp_path, damage, "bandwidth_in1")
    with pytest.raises(report.ReportError, match=says) as raised:
        report.row("bandwidth_in1", path)
    assert str(raised.value).startswith(f"{path}: ")
