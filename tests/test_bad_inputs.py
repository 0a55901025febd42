import errno
import os
import pathlib
import re
import shutil
from pathlib import Path

import pytest

from gimtriode import cli

ROOT = Path(__file__).resolve().parent.parent
GOOD = (ROOT / "designs" / "multiplier.toml").read_text()
RECORD = (ROOT / "designs" / "multiplier.sizes.toml").read_text()


def project(tmp_path, spec=GOOD, record=RECORD):
    folder = tmp_path / "designs"
    folder.mkdir()
    (folder / "multiplier.toml").write_text(spec)
    (folder / "multiplier.sizes.toml").write_text(record)
    return folder / "multiplier.toml"


def snapshot(folder):
    folder = Path(folder)
    if not folder.exists():
        return None
    return {path.relative_to(folder).as_posix(): (path.read_bytes(), path.stat().st_mtime_ns)
            for path in sorted(folder.rglob("*")) if path.is_file()}


def one_line_error(capsys, arguments, message):
    assert cli.main(arguments) == 2
    out, err = capsys.readouterr()
    assert err.startswith("gimtriode: ") and err.count("\n") == 1, err
    assert message in err, err
    return out


def test_netlist_of_an_unknown_kit_writes_nothing(tmp_path, capsys):
    spec = project(tmp_path, GOOD.replace('kit = "sky130A"', 'kit = "nokit"'))
    build = tmp_path / "build"
    one_line_error(capsys, ["netlist", str(spec), "--build", str(build)], "kit 'nokit' not found")
    assert not build.exists() or not list(build.rglob("*.spice"))


def conveyor_target(key):
    return re.search(rf"^{key} = .*$", GOOD[GOOD.index("[conveyor]"):], re.M)[0]


def test_target_that_is_not_a_finite_number_is_refused(tmp_path, capsys):
    spec = project(tmp_path, GOOD.replace(conveyor_target("xbw"), "xbw = nan"))
    build = tmp_path / "build"
    one_line_error(capsys, ["netlist", str(spec), "--build", str(build)],
                   f"{spec}: 'xbw' must be a finite number, got nan")
    assert not build.exists()


def test_recorded_size_that_is_not_a_finite_number_is_refused(tmp_path, capsys):
    spec = project(tmp_path, record=RECORD.replace("m1 = {device = \"nfet_01v8_lvt\", w = 4.0", "m1 = {device = \"nfet_01v8_lvt\", w = nan"))
    build = tmp_path / "build"
    one_line_error(capsys, ["netlist", str(spec), "--build", str(build)], "m1 has a size that is not a finite number")
    assert not build.exists()


@pytest.fixture
def laid_out(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    spec = project(tmp_path)
    build = tmp_path / "build"
    assert cli.main(["layout", str(spec), "--build", str(build), "--tables", str(ROOT / "build" / "gmid")]) == 0
    return spec, build


def test_layout_without_magic_keeps_the_earlier_views(laid_out, capsys, monkeypatch, tmp_path):
    spec, build = laid_out
    before = snapshot(build)
    assert before and "gds/triode_quad.gds" in before and "mag/triode_quad.mag" in before
    empty = tmp_path / "no_tools"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    one_line_error(capsys, ["layout", str(spec), "--build", str(build), "--tables", str(ROOT / "build" / "gmid")],
                   "magic is not on the PATH")
    assert snapshot(build) == before


def test_layout_of_an_unknown_kit_keeps_the_earlier_views(laid_out, capsys, tmp_path):
    spec, build = laid_out
    before = snapshot(build)
    spec.write_text(GOOD.replace('kit = "sky130A"', 'kit = "nokit"'))
    one_line_error(capsys, ["layout", str(spec), "--build", str(build)], "kit 'nokit' not found")
    assert snapshot(build) == before


def test_tables_without_ngspice_leave_the_runs(tmp_path, capsys, monkeypatch):
    folder = tmp_path / "gmid"
    kept = folder / "runs" / "earlier" / "earlier.log"
    kept.parent.mkdir(parents=True)
    kept.write_text("an earlier run\n")
    before = snapshot(folder)
    empty = tmp_path / "no_tools"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    one_line_error(capsys, ["tables", "--folder", str(folder), "--devices", "nfet_01v8", "--processes", "tt",
                            "--temps", "27"], "ngspice is not on the PATH")
    assert snapshot(folder) == before


def test_folder_given_as_the_design(tmp_path, capsys):
    one_line_error(capsys, ["netlist", str(tmp_path), "--build", str(tmp_path / "build")],
                   "a folder, not a specification file")


def test_design_that_is_not_utf8(tmp_path, capsys):
    spec = project(tmp_path)
    spec.write_bytes(GOOD.encode("utf-8").replace(b"# fully", b"# \xff\xfe fully"))
    one_line_error(capsys, ["netlist", str(spec), "--build", str(tmp_path / "build")], "not UTF-8 text")


def test_build_that_is_a_regular_file(tmp_path, capsys):
    spec = project(tmp_path)
    build = tmp_path / "build"
    build.write_text("not a folder\n")
    for command in ("netlist", "layout"):
        one_line_error(capsys, [command, str(spec), "--build", str(build)], str(build))
    assert build.read_text() == "not a folder\n"


def refuse_writes_under(monkeypatch, build):
    """Refuse every file opened for writing and every folder made under build, as on a read-only folder; the
    tests run as root, for whom a folder's mode bits do not stop a write."""
    opened, made = pathlib.Path.open, os.mkdir

    def inside(path):
        return Path(os.path.abspath(path)).is_relative_to(build)

    def refused_open(self, mode="r", *arguments, **keywords):
        if inside(self) and any(flag in mode for flag in "wax+"):
            raise PermissionError(errno.EACCES, os.strerror(errno.EACCES), str(self))
        return opened(self, mode, *arguments, **keywords)

    def refused_mkdir(path, *arguments, **keywords):
        if inside(path) and not os.path.exists(path):
            raise PermissionError(errno.EACCES, os.strerror(errno.EACCES), str(path))
        return made(path, *arguments, **keywords)

    monkeypatch.setattr(pathlib.Path, "open", refused_open)
    monkeypatch.setattr(os, "mkdir", refused_mkdir)


def test_read_only_build_folder(tmp_path, capsys, monkeypatch):
    spec = project(tmp_path)
    build = tmp_path / "build"
    build.mkdir()
    refuse_writes_under(monkeypatch, build)
    one_line_error(capsys, ["netlist", str(spec), "--build", str(build)], "Permission denied")
    assert not list(build.iterdir())


def test_negative_width_is_reported_as_recorded(tmp_path, capsys):
    spec = project(tmp_path, record=RECORD.replace("m1 = {device = \"nfet_01v8_lvt\", w = 4.0", "m1 = {device = \"nfet_01v8_lvt\", w = -3.9"))
    one_line_error(capsys, ["netlist", str(spec), "--build", str(tmp_path / "build")], "m1: W = -3.9 um in 2 fingers")


def test_too_small_width_is_reported_as_recorded(tmp_path, capsys):
    spec = project(tmp_path, record=RECORD.replace("m1 = {device = \"nfet_01v8_lvt\", w = 4.0", "m1 = {device = \"nfet_01v8_lvt\", w = 0.82"))
    one_line_error(capsys, ["netlist", str(spec), "--build", str(tmp_path / "build")],
                   "m1: W = 0.82 um in 2 fingers is 0.41 um a finger, under the kit's minimum of 0.42 um")


def test_negative_target_is_reported_with_its_unit(tmp_path, capsys):
    spec = project(tmp_path, GOOD.replace(conveyor_target("offset"), "offset = -1.5e-3"))
    build = tmp_path / "build"
    one_line_error(capsys, ["netlist", str(spec), "--build", str(build)],
                   "[conveyor] offset must be positive, got -0.0015 V")
    assert not build.exists()


@pytest.mark.parametrize("temps, message", [
    ("hot", "the temperature 'hot' is not a number"),
    ("27,hot", "the temperature 'hot' is not a number"),
    ("27,,85", "not a comma-separated list"),
])
def test_temperature_that_is_not_a_number(tmp_path, capsys, temps, message):
    with pytest.raises(SystemExit) as stopped:
        cli.main(["tables", "--folder", str(tmp_path), "--temps", temps])
    assert stopped.value.code == 2
    assert message in capsys.readouterr().err
    assert not list(tmp_path.iterdir())


TABLES = ROOT / "build" / "gmid"


@pytest.fixture
def sized_copy(tmp_path, capsys):
    """A copy of the design sized afresh, and the sizing record that it wrote."""
    spec = project(tmp_path)
    assert cli.main(["size", str(spec), "--tables", str(TABLES)]) == 0
    capsys.readouterr()
    return spec, spec.with_name("multiplier.sizes.toml").read_bytes()


@pytest.mark.parametrize("old, new", [("k = 0.30", "k = 0.20"), ("k = 0.30", "k = 0.3000001")],
                         ids=["k_0.20", "k_just_past"])
@pytest.mark.parametrize("command", ["netlist", "layout", "sim"])
def test_stale_record_is_refused(sized_copy, tmp_path, capsys, command, old, new):
    spec, record = sized_copy
    build = tmp_path / "build"
    assert cli.main(["netlist", str(spec), "--build", str(build), "--tables", str(TABLES)]) == 0
    capsys.readouterr()
    before = snapshot(build)
    spec.write_text(GOOD.replace(old, new))
    one_line_error(capsys, [command, str(spec), "--build", str(build), "--tables", str(TABLES)],
                   f"was sized from another specification than {spec} holds now: run gimtriode size {spec}")
    assert snapshot(build) == before
    assert spec.with_name("multiplier.sizes.toml").read_bytes() == record


def test_record_of_the_same_content_is_current(sized_copy, tmp_path, capsys):
    spec, _ = sized_copy
    spec.write_text("# the same design with another comment\n" + GOOD.replace("k = 0.30", "k = 0.3"))
    build = tmp_path / "build"
    assert cli.main(["netlist", str(spec), "--build", str(build), "--tables", str(TABLES)]) == 0
    assert (build / "cells" / "multiplier.spice").is_file()


@pytest.mark.parametrize("damage, message", [
    ("no digest", "carries no digest of its specification and tables, so it may be stale: run gimtriode size"),
    ("other tables", "was sized from other gm/ID tables than"),
])
def test_record_without_a_matching_table_digest_is_refused(sized_copy, tmp_path, capsys, damage, message):
    spec, record = sized_copy
    text = record.decode()
    start = text.index("[digest]")
    if damage == "no digest":
        text = text[:start] + text[text.index("[levels]"):]
    else:
        line = next(line for line in text[start:].splitlines() if line.startswith("tables = "))
        digest = line.split('"')[1]
        text = text.replace(line, f'tables = "{digest[:-1]}{"0" if digest[-1] != "0" else "1"}"')
    spec.with_name("multiplier.sizes.toml").write_text(text)
    build = tmp_path / "build"
    one_line_error(capsys, ["netlist", str(spec), "--build", str(build), "--tables", str(TABLES)], message)
    assert not build.exists()


def test_layout_into_a_read_only_build_folder_names_it(tmp_path, capsys, monkeypatch):
    spec = project(tmp_path)
    build = tmp_path / "build"
    build.mkdir()
    refuse_writes_under(monkeypatch, build)
    err = one_line_error(capsys, ["layout", str(spec), "--build", str(build)],
                         f"cannot write the layout into the build folder {build}: Permission denied")
    assert ".layout-" not in err
    assert not list(build.iterdir())


@pytest.fixture
def designs_copy(tmp_path, monkeypatch):
    """A working folder holding a copy of designs/ and the project's tables, as the project's root does."""
    monkeypatch.chdir(tmp_path)
    shutil.copytree(ROOT / "designs", tmp_path / "designs")
    (tmp_path / "build").mkdir()
    (tmp_path / "build" / "gmid").symlink_to(TABLES)
    return tmp_path


def test_second_design_keeps_the_views_of_the_first(designs_copy, capsys):
    tmp_path = designs_copy
    assert cli.main(["netlist"]) == 0
    out = capsys.readouterr().out
    assert out.splitlines()[0] == "design designs/multiplier.toml, views in build"
    assert "wrote build/cells/multiplier.spice" in out.splitlines()
    before = snapshot(tmp_path / "build" / "cells"), snapshot(tmp_path / "build" / "benches")

    assert cli.main(["netlist", "designs/multiplier_vcm040.toml"]) == 0
    out = capsys.readouterr().out
    assert out.splitlines()[0] == "design designs/multiplier_vcm040.toml, views in build/designs/multiplier_vcm040"
    assert "wrote build/designs/multiplier_vcm040/cells/multiplier.spice" in out.splitlines()
    assert (snapshot(tmp_path / "build" / "cells"), snapshot(tmp_path / "build" / "benches")) == before
    first = (tmp_path / "build" / "cells" / "multiplier.spice").read_text()
    second = (tmp_path / "build" / "designs" / "multiplier_vcm040" / "cells" / "multiplier.spice").read_text()
    assert first != second


def test_explicit_build_folder_is_kept(designs_copy, capsys):
    tmp_path = designs_copy
    assert cli.main(["netlist", "designs/multiplier_vcm040.toml", "--build", "elsewhere"]) == 0
    assert capsys.readouterr().out.splitlines()[0] == "design designs/multiplier_vcm040.toml, views in elsewhere"
    assert (tmp_path / "elsewhere" / "cells" / "multiplier.spice").is_file()
    assert not (tmp_path / "build" / "cells").exists()
