import re
import tomllib
from pathlib import Path

import pytest

from gimtriode import design

ROOT = Path(__file__).resolve().parent.parent
GOOD = (ROOT / "designs" / "multiplier.toml").read_text()
CONVEYOR = tomllib.loads(GOOD)["conveyor"]
UNITS = {"xbw": "Hz", "offset": "V", "supply": "A"}


def write(tmp_path, text):
    path = tmp_path / "spec.toml"
    path.write_text(text)
    return path


def target(key):
    """The line of a [conveyor] target as the design file has it."""
    table = GOOD[GOOD.index("[conveyor]"):]
    return re.search(rf"^{key} = .*$", table, re.M)[0]


def test_default_design_loads():
    loaded = design.load(ROOT / "designs" / "multiplier.toml")
    assert loaded.block == "multiplier" and loaded.kit == "sky130A"
    assert loaded.triode == "nfet_01v8_lvt"
    assert loaded.target == design.Target(k=0.3, vdd=1.8, vcm=0.35, vc1=1.45, vc2=1.3, load=5000.0, cout=1e-12,
                                          ibias=10e-6)
    assert loaded.target.vcm < loaded.target.vc1 <= loaded.target.vdd
    assert set(CONVEYOR) == design.KEYS["conveyor"] == set(UNITS)
    assert loaded.conveyor == design.Conveyor(**{key: float(value) for key, value in CONVEYOR.items()})
    assert all(isinstance(value, float) and value > 0 for value in vars(loaded.conveyor).values())
    assert loaded.record_path == ROOT / "designs" / "multiplier.sizes.toml"


@pytest.mark.parametrize("change", [
    ("vc1 = 1.45", "vc1 = 1.8"),
    ("vc2 = 1.3", "vc2 = 1.8"),
    ('device = "nfet_01v8_lvt"', 'device = "nfet_01v8"'),
    (target("xbw"), f"xbw = {round(CONVEYOR['xbw'])}"),
    (target("offset"), "offset = 1e-300"),
    (target("supply"), "supply = 5e-324"),
    ("vdd = 1.8", "vdd = 1.71"),
    ("vdd = 1.8", "vdd = 1.89"),
    ("cout = 1e-12", "cout = 1e-15"),
    ("cout = 1e-12", "cout = 1e-9"),
])
def test_specification_at_a_limit_loads(tmp_path, change):
    old, new = change
    assert old in GOOD
    design.load(write(tmp_path, GOOD.replace(old, new)))


def conveyor_cases():
    """Each [conveyor] target missing, not a finite number, zero and negative, as (old, new) and the message."""
    cases = []
    for key, unit in UNITS.items():
        line, value = target(key), CONVEYOR[key]
        cases += [((line + "\n", ""), rf"\[conveyor\] lacks {key}"),
                  ((line, f"{key} = nan"), f"'{key}' must be a finite number, got nan"),
                  ((line, f"{key} = inf"), f"'{key}' must be a finite number, got inf"),
                  ((line, f"{key} = -inf"), f"'{key}' must be a finite number, got -inf"),
                  ((line, f'{key} = "{value}"'), f"'{key}' must be a finite number, got '{value}'"),
                  ((line, f"{key} = true"), f"'{key}' must be a finite number, got True"),
                  ((line, f"{key} = 0"), rf"\[conveyor\] {key} must be positive, got 0 {unit}"),
                  ((line, f"{key} = 0.0"), rf"\[conveyor\] {key} must be positive, got 0.0 {unit}"),
                  ((line, f"{key} = {-value!r}"), rf"\[conveyor\] {key} must be positive, got {-value!r} {unit}")]
    return cases


@pytest.mark.parametrize("change, message", [
    # conveyor targets, the old format and the table
    *conveyor_cases(),
    ((target("xbw"), target("xbw") + '\nchoice = "class_a"'), r"unknown key \[conveyor\] choice"),
    ((target("supply"), target("supply") + "\n\n[conveyor.sizes]\nmirror = [\"pfet_01v8\", 2, 0.5]"),
     r"unknown key \[conveyor\] sizes"),
    (("[conveyor]", "[conveyors]"), r"unknown key conveyors"),

    # target levels
    (("vc1 = 1.45", "vc1 = 1.81"), "vc1 = 1.81 V is above vdd = 1.8 V"),
    (("vc2 = 1.3", "vc2 = 1.81"), "vc2 = 1.81 V is above vdd = 1.8 V"),
    (("vc1 = 1.45", "vc1 = 1.8001"), "vc1 = 1.8001 V is above vdd = 1.8 V"),
    (("vcm = 0.35", "vcm = 1.5"), "0 < vcm < vc1"),
    (("vcm = 0.35", "vcm = 1.45"), "0 < vcm < vc1"),
    (("vcm = 0.35", "vcm = 0"), "0 < vcm < vc1"),
    (("vc1 = 1.45", 'vc1 = "high"'), "'vc1' must be a finite number"),
    (("vc1 = 1.45", "vc1 = nan"), "'vc1' must be a finite number, got nan"),
    (("vc2 = 1.3", "vc2 = true"), "'vc2' must be a finite number, got True"),

    # target scale, load and bias
    (("k = 0.30", "k = 0"), "k must be positive"),
    (("k = 0.30", "k = -0.3"), "k must be positive"),
    (("k = 0.30", 'k = "high"'), "'k' must be a finite number"),
    (("k = 0.30", "k = inf"), "'k' must be a finite number, got inf"),
    (("vdd = 1.8", "vdd = 0"), "vdd must be positive"),
    (("load = 5000.0", "load = 0"), "load must be positive"),
    (("load = 5000.0", "load = -5000.0"), "load must be positive"),
    (("cout = 1e-12", "cout = 0"), "cout must be positive"),
    (("ibias = 10e-6", "ibias = 0"), "ibias must be positive"),
    (("ibias = 10e-6", "ibias = -10e-6"), "ibias must be positive"),
    (("vc1 = 1.45\n", ""), r"\[target\] lacks vc1"),
    (("ibias = 10e-6", "ibias = 10e-6\ngain = 2"), r"unknown key \[target\] gain"),

    # the triode device
    (('device = "nfet_01v8_lvt"', 'device = "nokit_nfet"'), r"\[triode\] unknown device 'nokit_nfet'"),
    (('device = "nfet_01v8_lvt"', 'device = "pfet_01v8"'), r"\[triode\] device pfet_01v8 is not an NMOS device"),
    (('device = "nfet_01v8_lvt"', 'device = "nfet_01v8_lvt"\nw = 3.9'), r"unknown key \[triode\] w"),
    (('device = "nfet_01v8_lvt"', ""), r"\[triode\] lacks device"),

    # tables and keys
    (("[triode]\ndevice = \"nfet_01v8_lvt\"", ""), r"the table \[triode\] is missing"),
    (("[target]", "[aim]"), r"unknown key aim"),
    (("block = ", "colour = \"red\"\nblock = "), "unknown key colour"),
    (("block = \"multiplier\"", ""), "the specification lacks block"),
    (("block = \"multiplier\"", "block = 130"), "'block' must be a name, got 130"),
    (("kit = \"sky130A\"", "kit = 130"), "'kit' must be a name, got 130"),
    (("block = \"multiplier\"", "block = \"mixer\""),
     "block 'mixer' is not one that the tool builds: it builds multiplier"),

    # the ranges that the tool sizes for, just past each end
    (("vdd = 1.8", "vdd = 1.7099"), r"\[target\] vdd = 1.7099 V is outside the range that the tool sizes for, "
                                    r"1.71 V to 1.89 V"),
    (("vdd = 1.8", "vdd = 1.8901"), r"vdd = 1.8901 V is outside the range"),
    (("cout = 1e-12", "cout = 0.99e-15"), r"\[target\] cout = 9.9e-16 F is outside the range that the tool sizes "
                                          r"for, 1e-15 F to 1e-09 F"),
    (("cout = 1e-12", "cout = 1.01e-9"), r"cout = 1.01e-09 F is outside the range"),
    (("cout = 1e-12", "cout = 1e300"), r"cout = 1e\+300 F is outside the range"),
])
def test_bad_specification_stops(tmp_path, change, message):
    old, new = change
    assert old in GOOD
    with pytest.raises(design.DesignError, match=message):
        design.load(write(tmp_path, GOOD.replace(old, new)))


@pytest.mark.parametrize("text", ["", "# no keys\n"])
def test_empty_specification_names_every_missing_key(tmp_path, text):
    with pytest.raises(design.DesignError, match="the specification lacks block, conveyor, kit, target, triode"):
        design.load(write(tmp_path, text))


def test_digest_follows_the_content_and_not_the_comments(tmp_path):
    digest = design.load(ROOT / "designs" / "multiplier.toml").digest
    assert len(digest) == 64
    assert design.load(write(tmp_path, "# another comment\n" + GOOD.replace("k = 0.30", "k = 0.3"))).digest == digest
    assert design.load(write(tmp_path, GOOD.replace("k = 0.30", "k = 0.3000001"))).digest != digest


def test_old_format_is_refused(tmp_path):
    old = GOOD.replace("[triode]\ndevice = \"nfet_01v8_lvt\"",
                       "[quad]\ndevice = \"nfet_01v8_lvt\"\nw = 3.9\nl = 13.0\nhalves = 2")
    with pytest.raises(design.DesignError, match="unknown key quad"):
        design.load(write(tmp_path, old))


def test_missing_target_table(tmp_path):
    start, end = GOOD.index("[target]"), GOOD.index("# M1, M1'")
    with pytest.raises(design.DesignError, match=r"the table \[target\] is missing"):
        design.load(write(tmp_path, GOOD[:start] + GOOD[end:]))


def test_missing_conveyor_table(tmp_path):
    start = GOOD.index("[conveyor]")
    end = GOOD.find("\n[", start)
    text = GOOD[:start] + (GOOD[end + 1:] if end >= 0 else "")
    assert "xbw" not in text
    with pytest.raises(design.DesignError, match=r"the table \[conveyor\] is missing"):
        design.load(write(tmp_path, text))


def test_missing_file(tmp_path):
    with pytest.raises(design.DesignError, match="absent.toml: no such specification file"):
        design.load(tmp_path / "absent.toml")


@pytest.mark.parametrize("text", ["block = [unclosed\n", GOOD.replace("vc1 = 1.45", "vc1 = 1.45 V"), GOOD[:-40]])
def test_garbled_toml(tmp_path, text):
    with pytest.raises(design.DesignError, match="spec.toml: not valid TOML"):
        design.load(write(tmp_path, text))
