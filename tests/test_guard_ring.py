import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import pytest

from gimtriode.checks import guard_ring
from gimtriode.checks.guard_ring import GuardRingError, check, run

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = CASES / "draw_rings.py"

PLACE = re.compile(r"\((-?\d+\.\d+), (-?\d+\.\d+)\)")


def load_drawing():
    spec = importlib.util.spec_from_file_location("draw_rings", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


drawing = load_drawing()


@pytest.fixture(scope="module")
def cases():
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, check=True)
    assert "wrote" in result.stdout
    return {name: CASES / f"{name}.gds" for name in list(drawing.CASES) + ["garbled", "truncated"]}


def problems_of(path):
    problems = check(path)
    assert problems, f"{path.name} passed"
    for problem in problems:
        assert problem.startswith("guard ring missing in triode_quad: "), problem
    return problems


def places(problems, word):
    return [tuple(map(float, PLACE.search(problem).groups())) for problem in problems if word in problem]


def near(point, x, y, tolerance=0.05):
    return abs(point[0] - x) <= tolerance and abs(point[1] - y) <= tolerance


# whole rings

def test_closed_ring_passes(cases):
    assert check(cases["closed"]) == []


def test_ring_in_subcell_passes(cases):
    assert check(cases["subcell"], cell="triode_quad") == []


def test_contacts_just_inside_reach_pass(cases):
    assert check(cases["pitch_inside"]) == []


# gaps

def test_gap_just_wider_than_ring_is_placed(cases):
    problems = problems_of(cases["gap"])
    gaps = places(problems, "gap at")
    assert len(problems) == 1 and len(gaps) == 1
    x = sum(drawing.GAP) / 2
    y = drawing.OUTER[3] - drawing.WIDTH / 2
    assert near(gaps[0], x, y), problems


def test_hairline_gap_fails(cases):
    gaps = places(problems_of(cases["hairline"]), "gap at")
    assert len(gaps) == 1
    assert near(gaps[0], drawing.OUTER[2] - drawing.WIDTH / 2, 3.005)


@pytest.mark.parametrize("name, left, right", [("two_gaps_narrow_left", 0.35, 1.00),
                                               ("two_gaps_narrow_right", 1.00, 0.35)])
def test_both_gaps_of_unequal_width_are_placed(cases, name, left, right):
    gaps = places(problems_of(cases[name]), "gap at")
    assert len(gaps) == 2
    assert any(near(point, drawing.WIDTH / 2, 3.0 + left / 2) for point in gaps), gaps
    assert any(near(point, drawing.OUTER[2] - drawing.WIDTH / 2, 3.0 + right / 2) for point in gaps), gaps


def test_ring_parts_meeting_at_corner_points_fail(cases):
    gaps = places(problems_of(cases["corner_touch"]), "gap at")
    x1, y1, x2, y2 = drawing.OUTER
    width = drawing.WIDTH
    assert len(gaps) == 2
    assert any(near(point, x2 - width, y1 + width) for point in gaps), gaps
    assert any(near(point, x1 + width, y2 - width) for point in gaps), gaps


@pytest.mark.parametrize("name, x", [("outside_left", -2.5), ("outside_right", 14.4)])
def test_diffusion_outside_closed_ring_fails(cases, name, x):
    problems = problems_of(cases[name])
    assert len(problems) == 1
    assert "is not inside a closed ring" in problems[0]
    assert near(places(problems, "lvt diffusion at")[0], x, 3.0)


# rings that do not count

@pytest.mark.parametrize("name, text", [
    ("bare_tap", "lacks li1 and met1"),
    ("no_met1", "lacks met1"),
    ("no_psdm", "lacks psdm"),
    ("no_contacts", "lacks licon1 contacts within 0.50 um"),
    ("nwell_ring", "lies under nwell"),
])
def test_ring_without_full_stack_fails(cases, name, text):
    problems = problems_of(cases[name])
    assert problems == [f"guard ring missing in triode_quad: tap from (0.00, 0.00) to (11.90, 6.12) um {text}"]


def test_tap_side_under_nsdm_is_placed(cases):
    problems = problems_of(cases["nsdm_side"])
    assert len(problems) == 1 and problems[0].endswith("lies under nsdm")
    assert "from (0.00, 0.00) to (0.44, 6.12) um" in problems[0]


def test_contacts_just_past_reach_fail(cases):
    problems = problems_of(cases["pitch_past"])
    assert all("lacks licon1 contacts within 0.50 um" in problem for problem in problems)


def test_cell_without_lvt_diffusion_fails(cases):
    assert problems_of(cases["no_lvt"]) == [
        "guard ring missing in triode_quad: the cell has no lvt diffusion (diff under lvtn) to guard"]


# unreadable input

@pytest.mark.parametrize("name, message", [
    ("missing", "no such GDS file"),
    ("garbled", "not a GDS file"),
    ("truncated", "cannot read GDS"),
    ("other_cell", r"no cell 'triode_quad' \(cells: triode_pair\)"),
])
def test_unreadable_input_raises(cases, name, message):
    path = cases.get(name, CASES / "absent.gds")
    with pytest.raises(GuardRingError, match=message):
        check(path)


def test_missing_klayout_raises(cases, monkeypatch):
    monkeypatch.setattr(guard_ring, "db", None)
    with pytest.raises(GuardRingError, match="klayout"):
        check(cases["closed"])


# command

def test_run_reports_and_returns_codes(cases, capsys):
    assert run(cases["closed"], "triode_quad") == 0
    assert capsys.readouterr().out == "guard ring closed round every lvt diffusion of triode_quad (2 diffusions)\n"
    assert run(cases["gap"], "triode_quad") == 1
    assert capsys.readouterr().out.startswith("guard ring missing in triode_quad: gap at (")
    assert run(cases["closed"], "triode_pair") == 2
    error = capsys.readouterr().err
    assert error.startswith("gimtriode: ") and "no cell 'triode_pair'" in error


def test_cli_exit_codes(cases):
    def cli(path):
        command = [sys.executable, "-m", "gimtriode.cli", "guard-ring", str(path), "--cell", "triode_quad"]
        return subprocess.run(command, capture_output=True, text=True, cwd=ROOT)

    passed, failed, broken = cli(cases["subcell"]), cli(cases["hairline"]), cli(cases["garbled"])
    assert passed.returncode == 0 and "(2 diffusions)" in passed.stdout
    assert failed.returncode == 1 and "gap at" in failed.stdout
    assert broken.returncode == 2 and broken.stderr.startswith("gimtriode: ")
