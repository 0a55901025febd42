import shutil
from pathlib import Path

import pytest

from gimtriode import cli, sizing

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "build" / "gmid"
GOOD = (ROOT / "designs" / "multiplier.toml").read_text()
RECORD = ROOT / "designs" / "multiplier.sizes.toml"

MIRROR = 'mirror = ["pfet_01v8", 2, 0.5]'
DEVICE = 'device = "nfet_01v8_lvt"'


def size(spec, tables=TABLES):
    return cli.main(["size", str(spec), "--tables", str(tables)])


def spec_folder(tmp_path, text, record_before):
    """The specification in a folder of its own, with an old record beside it if asked."""
    folder = tmp_path / "spec"
    folder.mkdir()
    spec = folder / "multiplier.toml"
    if text is not None:
        spec.write_text(text)
    if record_before:
        (folder / "multiplier.sizes.toml").write_bytes(RECORD.read_bytes())
    return spec


def refused(capsys, spec, tables, message):
    """The command exits with 2, prints one line naming the fault and leaves the folder as it was."""
    folder = spec.parent
    before = {path.name: path.read_bytes() for path in folder.iterdir()}
    assert size(spec, tables) == 2
    out, err = capsys.readouterr()
    assert out == ""
    assert err.startswith("gimtriode: ") and err.endswith("\n") and err.count("\n") == 1, err
    assert message in err, err
    assert {path.name: path.read_bytes() for path in folder.iterdir()} == before
    return err


@pytest.mark.parametrize("record_before", [False, True], ids=["no_record", "old_record"])
@pytest.mark.parametrize("change, message", [
    (("block = ", "block = [unclosed\nkit = "), "not valid TOML"),
    (("block = ", 'colour = "red"\nblock = '), "unknown key colour"),
    (("ibias = 10e-6", "ibias = 10e-6\ngain = 2"), "unknown key [target] gain"),
    ((DEVICE, 'device = "nokit_nfet"'), "[triode] unknown device 'nokit_nfet'"),
    ((DEVICE, 'device = "pfet_01v8"'), "[triode] device pfet_01v8 is not an NMOS device"),
    ((MIRROR, 'mirror = ["nokit_pfet", 2, 0.5]'), "mirror: unknown device 'nokit_pfet'"),
    (("k = 0.30", "k = -0.3"), "[target] k must be positive, got -0.3 /V"),
    (("k = 0.30", "k = 0"), "[target] k must be positive, got 0 /V"),
    (("vc1 = 1.45", "vc1 = 1.81"), "[target] vc1 = 1.81 V is above vdd = 1.8 V"),
    (("vc2 = 1.3", "vc2 = 1.81"), "[target] vc2 = 1.81 V is above vdd = 1.8 V"),
    (("load = 5000.0", "load = 0"), "[target] load must be positive, got 0 Ohm"),
    (("cout = 1e-12", "cout = nan"), "'cout' must be a finite number, got nan"),
    (('choice = "class_a"', 'choice = "class_c"'), "[conveyor] choice 'class_c' does not exist"),
    ((MIRROR, 'mirror = ["pfet_01v8", 2, 0.14]'),
     "[conveyor.sizes] mirror: pfet_01v8: L = 0.14 um is under the kit's minimum of 0.15 um"),
    ((MIRROR, 'mirror = ["pfet_01v8", nan, 0.5]'), "[conveyor.sizes] mirror: W must be a finite number in um, got nan"),
    (("[triode]\n" + DEVICE, ""), "the table [triode] is missing"),
    (("vc1 = 1.45", "vc1 = 1.0"), "condition (11) fails at ff_cold: margin -198 mV, 100 mV needed"),
    (("vc1 = 1.45", "vc1 = 1.297"), "condition (11) fails at ff_cold: margin 99 mV, 100 mV needed"),
    (("vc2 = 1.3", "vc2 = 1.0"), "condition (12) fails at ff_cold: margin 68 mV, 100 mV needed"),
])
def test_bad_specification_writes_nothing(tmp_path, capsys, record_before, change, message):
    old, new = change
    assert old in GOOD
    spec = spec_folder(tmp_path, GOOD.replace(old, new, 1), record_before)
    err = refused(capsys, spec, TABLES, message)
    if "condition" not in message:
        assert str(spec) in err


@pytest.mark.parametrize("record_before", [False, True], ids=["no_record", "old_record"])
def test_missing_specification_writes_nothing(tmp_path, capsys, record_before):
    spec = spec_folder(tmp_path, None, record_before)
    refused(capsys, spec, TABLES, f"{spec}: no such specification file")


def tables_without(tmp_path, missing, garbled=None):
    folder = tmp_path / "tables"
    folder.mkdir()
    names = sorted(path.name for path in TABLES.glob("*.npz"))
    assert missing is None or missing in names
    for name in names:
        if name == missing:
            continue
        if name == garbled:
            (folder / name).write_text("nfet_01v8_lvt ss -40\n")
        else:
            (folder / name).symlink_to(TABLES / name)
    return folder


@pytest.mark.parametrize("record_before", [False, True], ids=["no_record", "old_record"])
def test_missing_table_writes_nothing(tmp_path, capsys, record_before):
    spec = spec_folder(tmp_path, GOOD, record_before)
    tables = tables_without(tmp_path, "nfet_01v8_lvt_ss_-40.npz")
    err = refused(capsys, spec, tables, "no gm/ID table of nfet_01v8_lvt at ss, -40 C")
    assert f"{tables / 'nfet_01v8_lvt_ss_-40.npz'} is missing (gimtriode tables builds it)" in err


@pytest.mark.parametrize("record_before", [False, True], ids=["no_record", "old_record"])
def test_garbled_table_writes_nothing(tmp_path, capsys, record_before):
    spec = spec_folder(tmp_path, GOOD, record_before)
    tables = tables_without(tmp_path, None, garbled="pfet_01v8_ff_-40.npz")
    refused(capsys, spec, tables, f"garbled gm/ID table {tables / 'pfet_01v8_ff_-40.npz'}")


def test_absent_tables_folder_writes_nothing(tmp_path, capsys):
    spec = spec_folder(tmp_path, GOOD, False)
    refused(capsys, spec, tmp_path / "absent", "no gm/ID table of ")


def test_committed_design_sizes_to_the_committed_record(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "specs").mkdir()
    (tmp_path / "specs" / "copy.toml").write_text(GOOD)
    assert cli.main(["size", "specs/copy.toml", "--tables", str(TABLES)]) == 0
    out, err = capsys.readouterr()
    assert err == ""
    assert out.startswith("devices (W whole, um)\n")
    assert out.endswith("wrote specs/copy.sizes.toml\n")
    assert sorted(path.name for path in (tmp_path / "specs").iterdir()) == ["copy.sizes.toml", "copy.toml"]

    written = (tmp_path / "specs" / "copy.sizes.toml").read_text().splitlines()
    committed = RECORD.read_text().splitlines()
    assert written[:2] == ["# generated by gimtriode size (gimtriode/sizing.py) from specs/copy.toml and the gm/ID "
                           "tables", 'design = "specs/copy.toml"']
    assert committed[:2] == ["# generated by gimtriode size (gimtriode/sizing.py) from designs/multiplier.toml and "
                             "the gm/ID tables", 'design = "designs/multiplier.toml"']
    assert written[2:] == committed[2:]

    record, reference = sizing.read(tmp_path / "specs" / "copy.sizes.toml"), sizing.read(RECORD)
    assert record.design == "specs/copy.toml"
    assert record.devices == reference.devices
    assert record.devices["m1"] == sizing.Device("nfet_01v8_lvt", 4.0, 14.0, 2)
    assert (record.levels, record.margins, record.predictions, record.budgets) == (
        reference.levels, reference.margins, reference.predictions, reference.budgets)


def test_sizing_again_replaces_the_old_record(tmp_path, capsys):
    spec = spec_folder(tmp_path, GOOD.replace("vc1 = 1.45", "vc1 = 1.299"), True)
    assert size(spec) == 0
    capsys.readouterr()
    record = sizing.read(spec.with_name("multiplier.sizes.toml"))
    assert record.levels["vc1"] == 1.299
    assert min(record.margins[name]["condition_11"] for name in ("tt", "ss_hot", "ff_cold", "sf", "fs")) >= 0.1
    assert sorted(path.name for path in spec.parent.iterdir()) == ["multiplier.sizes.toml", "multiplier.toml"]


def test_default_arguments_size_the_committed_design(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(tmp_path)
    shutil.copytree(ROOT / "designs", tmp_path / "designs")
    (tmp_path / "build").mkdir()
    (tmp_path / "build" / "gmid").symlink_to(TABLES)
    assert cli.main(["size"]) == 0
    assert capsys.readouterr().out.endswith("wrote designs/multiplier.sizes.toml\n")
    assert (tmp_path / "designs" / "multiplier.sizes.toml").read_bytes() == RECORD.read_bytes()
