from pathlib import Path

import pytest

from gimtriode import design

ROOT = Path(__file__).resolve().parent.parent
GOOD = (ROOT / "designs" / "multiplier.toml").read_text()


def write(tmp_path, text):
    path = tmp_path / "spec.toml"
    path.write_text(text)
    return path


def test_default_design_loads():
    loaded = design.load(ROOT / "designs" / "multiplier.toml")
    assert loaded.quad.device == "nfet_01v8_lvt"
    assert loaded.quad.half_w == pytest.approx(loaded.quad.w / 2)
    assert loaded.quad.w * loaded.quad.l >= 50
    assert loaded.vcm < loaded.vc1


@pytest.mark.parametrize("change, message", [
    (("w = 3.9", "w = 0.82"), "W = 0.41 um is under the kit's minimum"),
    (("l = 13.0", "l = 0.14"), "L = 0.14 um is under the kit's minimum"),
    (("halves = 2", "halves = 3"), "halves must be 2"),
    (("device = \"nfet_01v8_lvt\"", "device = \"nfet_5v0\""), "unknown device 'nfet_5v0'"),
    (("vcm = 0.35", "vcm = 1.5"), "0 < vcm < vc1"),
    (("vc1 = 1.45", "vc1 = \"high\""), "'vc1' must be a number"),
    (("[quad]", "[quad]\nfingers = 4"), r"unknown key \[quad\] fingers"),
    (("block = ", "colour = \"red\"\nblock = "), "unknown key colour"),
    (("[core]\nvcm = 0.35\nvc1 = 1.45", ""), r"the table \[core\] is missing"),
    (("vc1 = 1.45", ""), r"\[core\] lacks vc1"),
    (('choice = "class_a"', 'choice = "class_c"'), "choice 'class_c' does not exist"),
    (("k = 0.30", "k = 0"), "k must be positive"),
    (("k = 0.30", "k = -0.3"), "k must be positive"),
    (("k = 0.30", 'k = "high"'), "'k' must be a number"),
    (('mirror = ["pfet_01v8", 2, 0.5]\n', ""), r"\[conveyor.sizes\] lacks mirror"),
    (('mirror = ["pfet_01v8", 2, 0.5]', 'mirror = ["pfet_01v8", 2, 0.5]\nspare = ["pfet_01v8", 5, 1]'), r"unknown key \[conveyor.sizes\] spare"),
    (('mirror = ["pfet_01v8", 2, 0.5]', 'mirror = ["pfet_01v8", 0.41, 1]'), "mirror: pfet_01v8: W = 0.41 um is under"),
    (('mirror = ["pfet_01v8", 2, 0.5]', 'mirror = ["pfet_3v3", 5, 1]'), "mirror: unknown device 'pfet_3v3'"),
    (('mirror = ["pfet_01v8", 2, 0.5]', 'mirror = [5, 1]'), r"mirror must be \[device, W, L\]"),
    (('compensation = ["cap_mim_m3_1", 9, 9]', 'compensation = ["cap_mim_m3_1", 0.9, 10]'), "W runs from 1 um to 30 um"),
    (('compensation = ["cap_mim_m3_1", 9, 9]', 'compensation = ["cap_mim_m3_1", 10, 30.1]'), "L runs from 1 um to 30 um"),
])
def test_bad_specification_stops(tmp_path, change, message):
    old, new = change
    assert old in GOOD
    with pytest.raises(design.DesignError, match=message):
        design.load(write(tmp_path, GOOD.replace(old, new)))


def test_missing_file(tmp_path):
    with pytest.raises(design.DesignError, match="no such specification file"):
        design.load(tmp_path / "absent.toml")


def test_garbled_toml(tmp_path):
    with pytest.raises(design.DesignError, match="not valid TOML"):
        design.load(write(tmp_path, "block = [unclosed\n"))
