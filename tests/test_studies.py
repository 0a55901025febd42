import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
STUDY = ROOT / "studies" / "conveyor"
NETLISTS = ("class_a_round1.spice", "class_ab_round1.spice", "class_a_second.spice", "class_a_built.spice")
FAULTS = {
    "no generator": "class_ab.py",
    "empty sizes": "JSONDecodeError",
    "garbled sizes": "JSONDecodeError",
    "garbled typed sizes": "TOMLDecodeError",
    "typed size without a model": "class_a_built.toml: nulling must be [device, W, L]",
    "generator error": "Error 3",
    "generator writes nothing": "class_a_round1.spice: not written by any rule of the Makefile",
    "no comparison script": "reproduce.py",
}


def check(folder=STUDY, python=sys.executable, scratch=None, **variables):
    # an enclosing make would hand its flags, variables and jobserver down, so they are dropped
    env = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    if scratch:
        env["TMPDIR"] = str(scratch)
    command = ["make", "--no-print-directory", "-C", str(folder), "check", f"PYTHON={python}"]
    command += [f"{key}={value}" for key, value in variables.items()]
    result = subprocess.run(command, capture_output=True, text=True, env=env)
    return result.returncode, result.stdout + result.stderr


def findings(output, folder):
    return [line for line in output.splitlines() if line.startswith(f"{folder}/")]


@pytest.fixture
def committed(tmp_path):
    folder = tmp_path / "committed"
    folder.mkdir()
    for name in NETLISTS:
        shutil.copy(STUDY / name, folder / name)
    return folder


@pytest.fixture
def study(tmp_path):
    return Path(shutil.copytree(STUDY, tmp_path / "conveyor"))


def test_study_netlists_are_those_of_the_makefile():
    rule = next(line for line in (STUDY / "Makefile").read_text().splitlines() if line.startswith("NETLISTS ="))
    assert sorted(rule.split("=", 1)[1].split()) == sorted(NETLISTS)
    assert sorted(path.relative_to(ROOT).as_posix() for path in (ROOT / "studies").rglob("*.spice")) == \
        sorted(f"studies/conveyor/{name}" for name in NETLISTS)


def test_committed_netlists_reproduce():
    def state():
        return {path.name: (path.read_bytes(), path.stat().st_mtime_ns) for path in STUDY.iterdir()}

    before = state()
    status, output = check()
    assert status == 0, output
    assert f"{len(NETLISTS)} study netlists" in output
    assert state() == before


def test_copies_reproduce(committed):
    status, output = check(COMMITTED=committed)
    assert status == 0, output


@pytest.mark.parametrize("name", NETLISTS)
def test_one_changed_character_is_named(committed, name):
    path = committed / name
    text = path.read_text()
    middle = len(text) // 2
    while not text[middle].isalnum():
        middle += 1
    path.write_text(text[:middle] + ("1" if text[middle] != "1" else "2") + text[middle + 1:])
    line = text[:middle].count("\n") + 1

    status, output = check(COMMITTED=committed)
    assert status != 0
    assert findings(output, committed) == [f"{path}: differs from its generator's output from line {line}"]


def test_lost_final_newline_is_named(committed):
    path = committed / "class_ab_round1.spice"
    text = path.read_text()
    path.write_text(text.removesuffix("\n"))
    status, output = check(COMMITTED=committed)
    assert status != 0
    last = len(text.splitlines())
    assert findings(output, committed) == [f"{path}: differs from its generator's output from line {last}"]


def test_netlist_without_a_rule_fails(committed):
    extra = committed / "class_ab_round2.spice"
    shutil.copy(committed / "class_ab_round1.spice", extra)
    status, output = check(COMMITTED=committed)
    assert status != 0
    assert findings(output, committed) == [f"{extra}: not written by any rule of the Makefile"]


def test_missing_committed_netlist_fails(committed):
    lost = committed / "class_a_second.spice"
    lost.unlink()
    status, output = check(COMMITTED=committed)
    assert status != 0
    assert findings(output, committed) == [f"{lost}: missing, though a rule of the Makefile writes it"]


def test_scratch_folder_is_removed(committed, tmp_path):
    scratch = tmp_path / "scratch"
    scratch.mkdir()
    assert check(scratch=scratch)[0] == 0
    (committed / "class_a_round1.spice").write_text("")
    assert check(scratch=scratch, COMMITTED=committed)[0] != 0
    assert not list(scratch.iterdir())


def test_missing_committed_folder_fails(tmp_path):
    status, output = check(COMMITTED=tmp_path / "nowhere")
    assert status != 0
    assert "no such folder" in output


@pytest.mark.parametrize("fault", FAULTS)
def test_check_that_cannot_run_fails(study, fault):
    if fault == "no generator":
        (study / "class_ab.py").unlink()
    elif fault == "empty sizes":
        (study / "class_ab.json").write_text("")
    elif fault == "garbled sizes":
        (study / "class_ab.json").write_text('{"cc": 5, "ref": ["sky130_fd_pr__nfet_01v8", 4,')
    elif fault == "garbled typed sizes":
        (study / "class_a_built.toml").write_text('[conveyor.sizes]\nreference = ["nfet_01v8", 20,\n')
    elif fault == "typed size without a model":
        sizes = study / "class_a_built.toml"
        sizes.write_text(sizes.read_text().replace('nulling = ["nfet_01v8", 6, 1]', 'nulling = ["nfet_01v8x", 6, 1]'))
    elif fault == "generator error":
        (study / "class_a_second.py").write_text((study / "class_a_second.py").read_text() + "\nraise SystemExit(3)\n")
    elif fault == "generator writes nothing":
        (study / "class_a.py").write_text("import sys\n")
    else:
        (study / "reproduce.py").unlink()
    status, output = check(study)
    assert status != 0, output
    assert FAULTS[fault] in output
    assert "match their generators" not in output


def test_untouched_copy_of_the_study_reproduces(study):
    status, output = check(study)
    assert status == 0, output


def test_missing_python_fails():
    status, output = check(python="/nonexistent/python3")
    assert status != 0
    assert "match their generators" not in output
