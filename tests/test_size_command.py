import re
import shutil
import tomllib
from pathlib import Path

import pytest

from gimtriode import cli, sizing

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "build" / "gmid"
GOOD = (ROOT / "designs" / "multiplier.toml").read_text()
RECORD = ROOT / "designs" / "multiplier.sizes.toml"

DEVICE = 'device = "nfet_01v8_lvt"'
CONVEYOR = tomllib.loads(GOOD)["conveyor"]
UNITS = {"xbw": "Hz", "offset": "V", "supply": "A"}


def target(key):
    """The line of a [conveyor] target as the design file has it."""
    return re.search(rf"^{key} = .*$", GOOD[GOOD.index("[conveyor]"):], re.M)[0]


def conveyor_cases():
    """Each [conveyor] target missing, not a finite number, zero and negative, as (old, new) and the message."""
    cases = []
    for key, unit in UNITS.items():
        line, value = target(key), CONVEYOR[key]
        cases += [((line + "\n", ""), f"[conveyor] lacks {key}"),
                  ((line, f"{key} = nan"), f"'{key}' must be a finite number, got nan"),
                  ((line, f"{key} = inf"), f"'{key}' must be a finite number, got inf"),
                  ((line, f'{key} = "{value}"'), f"'{key}' must be a finite number, got '{value}'"),
                  ((line, f"{key} = false"), f"'{key}' must be a finite number, got False"),
                  ((line, f"{key} = 0"), f"[conveyor] {key} must be positive, got 0 {unit}"),
                  ((line, f"{key} = {-value!r}"), f"[conveyor] {key} must be positive, got {-value!r} {unit}")]
    return cases


def conveyor_table_removed():
    start = GOOD.index("[conveyor]")
    end = GOOD.find("\n[", start)
    return GOOD[start:] if end < 0 else GOOD[start:end + 1]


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
    (("k = 0.30", "k = -0.3"), "[target] k must be positive, got -0.3 /V"),
    (("k = 0.30", "k = 0"), "[target] k must be positive, got 0 /V"),
    (("vc1 = 1.45", "vc1 = 1.81"), "[target] vc1 = 1.81 V is above vdd = 1.8 V"),
    (("vc2 = 1.3", "vc2 = 1.81"), "[target] vc2 = 1.81 V is above vdd = 1.8 V"),
    (("load = 5000.0", "load = 0"), "[target] load must be positive, got 0 Ohm"),
    (("cout = 1e-12", "cout = nan"), "'cout' must be a finite number, got nan"),
    *conveyor_cases(),
    ((target("xbw"), target("xbw") + '\nchoice = "class_a"'), "unknown key [conveyor] choice"),
    ((conveyor_table_removed(), ""), "the table [conveyor] is missing"),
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
    assert out.startswith("design specs/copy.toml\n")
    assert out.splitlines()[1:5] == [
        "predicted miss of bandwidth_in1: 19.59 MHz at ss_hot, where the row asks for at least 20 MHz",
        "predicted miss of feedthrough_in1: 0.01932 at tt, where the row asks for at most 0.01778",
        "predicted miss of feedthrough_in2: 0.02444 at tt, where the row asks for at most 0.01778",
        "", ] and out.splitlines()[5] == "devices (W whole, um)"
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


def strict(spec, *extra):
    return cli.main(["size", str(spec), "--tables", str(TABLES), *extra])


def test_predicted_miss_is_printed_first_and_written(tmp_path, capsys):
    spec = spec_folder(tmp_path, GOOD.replace(target("supply"), "supply = 260e-6").replace("k = 0.30", "k = 0.36"),
                       False)
    assert strict(spec) == 0
    out, err = capsys.readouterr()
    lines = out.splitlines()
    assert lines[0] == f"design {spec}"
    assert re.fullmatch(r"predicted miss of supply_current: 535 uA at tt, where the row asks for at most "
                        r"500 uA", lines[1]), lines[1]
    assert err == ""
    record = sizing.read(spec.with_name("multiplier.sizes.toml"))
    assert record.misses["supply_current"]["predicted"] > 500


@pytest.mark.parametrize("supply, code", [("260e-6", 3), ("220e-6", 3)])
def test_strict_exits_with_3_on_a_predicted_miss(tmp_path, capsys, supply, code):
    spec = spec_folder(tmp_path, GOOD.replace(target("supply"), f"supply = {supply}"), False)
    assert strict(spec, "--strict") == code
    out, err = capsys.readouterr()
    assert out.splitlines()[1].startswith("predicted miss of ")
    assert "--strict" in err
    assert spec.with_name("multiplier.sizes.toml").is_file()


@pytest.mark.parametrize("bound, code", [(1.0001, 3), (0.9999, 0)], ids=["just_past", "just_inside"])
def test_strict_exit_follows_a_limit_just_past_the_prediction(tmp_path, capsys, monkeypatch, bound, code):
    # the bandwidth row is moved to just above or just below the record's worst predicted bandwidth, so that the
    # one row decides the exit code
    record = sizing.read(RECORD)
    worst = min(figures["bandwidth_mhz"] for figures in record.predictions.values())
    rows = [(row, figure, sense, worst * bound if row == "bandwidth_in1" else limit, unit, corners)
            for row, figure, sense, limit, unit, corners in sizing.ROWS if row in ("bandwidth_in1", "noise_1mhz")]
    monkeypatch.setattr(sizing, "ROWS", tuple(rows))
    spec = spec_folder(tmp_path, GOOD, False)
    assert strict(spec, "--strict") == code
    out = capsys.readouterr().out
    assert ("predicted miss of bandwidth_in1" in out) == (code == 3)


@pytest.mark.parametrize("change, message", [
    (("k = 0.30", "k = 1e-30"), r"\[target\] k = 1e-30 /V with load = 5000 Ohm asks for beta1 = [\d.e+-]+ uA/V2, under "
                                r"the [\d.]+ uA/V2 that M1 of 50 um2 reaches at the longest table length of "
                                r"nfet_01v8_lvt \([\d.]+ um\): raise k to at least [\d.]+ /V or lower the load to at "
                                r"most [\d.e+-]+ Ohm"),
    (("ibias = 10e-6", "ibias = 10"), r"\[target\] ibias = 1e\+07 uA"),
    (("k = 0.30", "k = 0.5"), r"\[target\] k = 0.5 /V: the conveyor's supply of [\d.]+ uA is over its share of "
                              r"220.0 uA \(\[conveyor\] supply\), because the M1 peak of [\d.]+ uA at ff_cold .* the "
                              r"highest k that it allows is 0.3\d+ /V at this load; lower k or raise the load"),
])
def test_refusal_names_the_key_and_the_way_out(tmp_path, capsys, change, message):
    old, new = change
    spec = spec_folder(tmp_path, GOOD.replace(old, new, 1), True)
    err = refused(capsys, spec, TABLES, "")
    assert err.startswith(f"gimtriode: {spec}: "), err
    assert re.search(message, err), err
