import pytest

from gimtriode import kit


def test_finds_the_kit_files():
    found = kit.find("sky130A")
    assert found.model_library.name == "sky130.lib.spice"
    assert found.model_library.is_file()
    assert found.magicrc.is_file()
    assert found.lib_line("ss") == f".lib {found.model_library} ss"
    assert found.lib_line("tt", mismatch=True).endswith(" tt_mm")


def test_missing_pdk_root_names_the_variable(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        kit.find()


def test_pdk_root_that_is_no_folder(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "absent"))
    with pytest.raises(kit.KitError, match="not a folder"):
        kit.find()


def test_unknown_kit_names_the_folder_looked_for():
    with pytest.raises(kit.KitError, match=r"kit 'nokit' not found: looked for the folder .*nokit"):
        kit.find("nokit")


def test_incomplete_kit_names_the_missing_file(monkeypatch, tmp_path):
    (tmp_path / "sky130A").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="sky130.lib.spice"):
        kit.find()


def test_unknown_process_corner():
    with pytest.raises(kit.KitError, match="unknown process corner 'xx'"):
        kit.find().section("xx")


@pytest.mark.parametrize("name", ["nfet_01v8", "nfet_01v8_lvt", "pfet_01v8"])
def test_sizes_at_the_limits_pass(name):
    assert kit.check_size(name, 0.42, 0.15).model == f"sky130_fd_pr__{name}"
    kit.check_size(name, 100.0, 100.0)


@pytest.mark.parametrize("w, l, what", [(0.41, 1.0, "W = 0.41 um is under the kit's minimum of 0.42"),
                                        (1.0, 0.14, "L = 0.14 um is under the kit's minimum of 0.15"),
                                        (100.01, 1.0, "W = 100.01 um is over"),
                                        (1.0, 100.01, "L = 100.01 um is over")])
def test_sizes_just_past_a_limit_stop(w, l, what):
    with pytest.raises(kit.KitError, match=what):
        kit.check_size("nfet_01v8_lvt", w, l)


def test_garbled_size_stops():
    with pytest.raises(kit.KitError, match="must be a number"):
        kit.check_size("nfet_01v8_lvt", "4u", 10.0)


def test_unknown_device_names_the_known_ones():
    with pytest.raises(kit.KitError, match="unknown device 'nfet_3v3'.*nfet_01v8_lvt"):
        kit.device("nfet_3v3")
