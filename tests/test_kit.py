import re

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
    with pytest.raises(kit.KitError, match="unknown device 'nokit_nfet'.*nfet_01v8_lvt"):
        kit.device("nokit_nfet")


def test_locked_corners_and_crossings():
    assert [corner.name for corner in kit.CORNERS] == ["tt", "ss_hot", "ff_cold", "sf", "fs"]
    assert [corner.name for corner in kit.CROSSINGS] == ["ss_cold", "sf_cold", "fs_cold", "ff_hot", "sf_low_supply",
                                                         "sf_hot"]
    assert kit.CORNERS[0] == kit.Corner("tt", "tt", 27, 1.8)
    assert kit.CORNERS[1] == kit.Corner("ss_hot", "ss", 85, 1.71)
    assert kit.CORNERS[2] == kit.Corner("ff_cold", "ff", -40, 1.89)
    for corner in kit.CORNERS + kit.CROSSINGS:
        assert corner.process in kit.PROCESSES
        assert corner.temp in (-40, 27, 85)
        assert 1.71 <= corner.vdd <= 1.89
    assert len({(c.process, c.temp, c.vdd) for c in kit.CORNERS + kit.CROSSINGS}) == 11


@pytest.mark.parametrize("name, figure", [("nfet_01v8", 3.356e-3), ("nfet_01v8_lvt", 5.456e-3),
                                          ("pfet_01v8", 5.856e-3)])
def test_matching_is_read_from_the_kit(name, figure):
    assert kit.find().matching(name) == pytest.approx(figure, rel=1e-12)


def test_matching_of_an_unknown_device_stops():
    with pytest.raises(kit.KitError, match="unknown device 'nokit_nfet'"):
        kit.find().matching("nokit_nfet")


def stand_in_kit(tmp_path, monkeypatch, models=None):
    root = tmp_path / "sky130A" / "libs.tech"
    (root / "combined" / "continuous").mkdir(parents=True)
    (root / "magic").mkdir()
    (root / "combined" / "sky130.lib.spice").write_text("* stand-in\n")
    (root / "magic" / "sky130A.magicrc").write_text("# stand-in\n")
    if models is not None:
        (root / "combined" / "continuous" / "models_global.spice").write_text(models)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return kit.find()


def test_matching_of_a_device_the_models_leave_out_stops(tmp_path, monkeypatch):
    found = stand_in_kit(tmp_path, monkeypatch, ".param\n+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 4.0e-03 ;  Nmos VT\n"
                                                "+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt_extra = 1.0e-03\n")
    assert found.matching("nfet_01v8") == pytest.approx(4e-3)
    for name in ("nfet_01v8_lvt", "pfet_01v8"):
        with pytest.raises(kit.KitError, match=f"the kit's models give no threshold mismatch of {name}"):
            found.matching(name)


def test_matching_without_the_models_file_stops(tmp_path, monkeypatch):
    found = stand_in_kit(tmp_path, monkeypatch)
    with pytest.raises(kit.KitError, match="the kit's matching figures cannot be read"):
        found.matching("nfet_01v8")


def test_mim_figures_are_the_kit_nominal():
    text = (kit.find().model_library.parent / "continuous" / "parameters_cap_nom.spice").read_text()
    density = re.search(r"^\.param sw_cap_mim_ca = \{([-+0-9.eE]+)\+corner_factor\*0\.0\}", text, re.M)
    growth = re.search(r"^\.param sw_cap_mim_dw = \{([-+0-9.eE]+)\+corner_factor\*0\.0\}", text, re.M)
    assert density and growth, "the kit's nominal MIM parameters are not where they were"
    assert kit.MIM_DENSITY == pytest.approx(float(density[1]), rel=1e-12)
    assert kit.MIM_GROWTH == pytest.approx(float(growth[1]) * 1e6, rel=1e-12)
