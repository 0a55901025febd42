import subprocess

import pytest

from gimtriode import kit, spice

DIVIDER = """divider
v1 a 0 1
r1 a b 1k
r2 b 0 3k
.control
op
let vb_mv = v(b) * 1000
print vb_mv
.endc
.end
"""

SWEEP = """divider sweep
v1 a 0 1
r1 a b 1k
r2 b 0 3k
.dc v1 0 1 0.1
.meas dc vb_half find v(b) at=0.5
.end
"""

LVT_HALF = """lvt half
vg g 0 1.45
vd d 0 0.36
vs s 0 0.34
xm d g s 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=10
.control
op
let g_us = -i(vd) / 0.02 * 1e6
print g_us
.endc
.end
"""


def test_good_deck_at_a_corner_returns_its_figures(tmp_path):
    figures = spice.run(LVT_HALF, tmp_path, "half", "tt", temp=27)
    assert set(figures) == {"g_us"}
    assert 50 < figures["g_us"] < 80
    deck = (figures.folder / "half.sp").read_text().splitlines()
    assert deck[0] == "lvt half"
    assert deck[1] == spice.lib_line("tt")
    assert deck[2] == ".temp 27"
    assert "set num_threads=1" in (figures.folder / ".spiceinit").read_text().splitlines()
    assert figures.log.is_file()


def test_deck_without_models_returns_print_and_measure_figures(tmp_path):
    deck = DIVIDER.replace("print vb_mv", "print vb_mv\ndc v1 0 1 0.1\nmeas dc vb_half find v(b) at=0.5")
    figures = spice.run(deck, tmp_path, "divider", corner=None)
    assert figures == {"vb_mv": pytest.approx(750), "vb_half": pytest.approx(0.375)}


def test_lib_line_names_the_combined_library_and_section():
    library = kit.find().model_library
    assert spice.lib_line("ss") == f".lib {library} ss"
    assert spice.lib_line("tt", mismatch=True) == f".lib {library} tt_mm"


@pytest.mark.parametrize("corner", ["xx", "", "tt_xx"])
def test_unknown_corner_raises(tmp_path, corner):
    with pytest.raises(spice.SpiceError, match="unknown process corner"):
        spice.run(DIVIDER, tmp_path, "divider", corner)


@pytest.mark.parametrize("name", ["", "runs/divider", "two words"])
def test_garbled_run_name_raises(tmp_path, name):
    with pytest.raises(spice.SpiceError, match="plain file name"):
        spice.run(DIVIDER, tmp_path, name, corner=None)


def test_deck_with_its_own_library_raises(tmp_path):
    deck = DIVIDER.replace("v1 a 0 1", ".lib /somewhere/models.lib tt\nv1 a 0 1")
    with pytest.raises(spice.SpiceError, match="own"):
        spice.run(deck, tmp_path, "divider", corner=None)


def test_netlist_error_raises_naming_deck_corner_and_log(tmp_path):
    deck = DIVIDER.replace("r2 b 0 3k", "x2 b 0 no_such_cell")
    with pytest.raises(spice.SpiceError) as raised:
        spice.run(deck, tmp_path, "broken", corner="tt")
    text = str(raised.value)
    assert "broken.sp" in text and " tt " in text and "broken.log" in text


def test_missing_vector_raises(tmp_path):
    deck = DIVIDER.replace("print vb_mv", "print vb_mv nothing_here")
    with pytest.raises(spice.SpiceError, match="nothing_here"):
        spice.run(deck, tmp_path, "divider", corner=None)


def test_unknown_command_raises(tmp_path):
    deck = DIVIDER.replace("print vb_mv", "print vb_mv\nnot_a_command 3")
    with pytest.raises(spice.SpiceError, match="no such command"):
        spice.run(deck, tmp_path, "divider", corner=None)


def test_batch_measure_returns_its_figure(tmp_path):
    assert spice.run(SWEEP, tmp_path, "sweep", corner=None) == {"vb_half": pytest.approx(0.375)}


def test_measure_that_finds_nothing_raises(tmp_path):
    deck = SWEEP.replace(".end", ".meas dc never when v(b)=5\n.end")
    with pytest.raises(spice.SpiceError, match="never"):
        spice.run(deck, tmp_path, "sweep", corner=None)


def test_control_measure_that_finds_nothing_raises(tmp_path):
    deck = DIVIDER.replace("print vb_mv", "dc v1 0 1 0.1\nmeas dc never when v(b)=5\nprint vb_mv")
    with pytest.raises(spice.SpiceError, match="never"):
        spice.run(deck, tmp_path, "divider", corner=None)


def test_deck_that_prints_nothing_raises(tmp_path):
    deck = DIVIDER.replace("print vb_mv\n", "")
    with pytest.raises(spice.SpiceError, match="printed no"):
        spice.run(deck, tmp_path, "divider", corner=None)


def test_figure_that_is_not_a_number_raises(tmp_path):
    deck = DIVIDER.replace("print vb_mv", "print vb_mv\necho bad = nan")
    with pytest.raises(spice.SpiceError, match="not a number"):
        spice.run(deck, tmp_path, "divider", corner=None)


def test_crash_raises(tmp_path, monkeypatch):
    def killed(command, **options):
        return subprocess.CompletedProcess(command, -11)
    monkeypatch.setattr(spice.subprocess, "run", killed)
    with pytest.raises(spice.SpiceError, match="signal 11"):
        spice.run(DIVIDER, tmp_path, "divider", corner=None)


def test_nonzero_exit_raises_even_with_figures(tmp_path, monkeypatch):
    def failed(command, stdout, **options):
        stdout.write("vb_mv = 750\n")
        return subprocess.CompletedProcess(command, 1)
    monkeypatch.setattr(spice.subprocess, "run", failed)
    with pytest.raises(spice.SpiceError, match="exited with 1"):
        spice.run(DIVIDER, tmp_path, "divider", corner=None)


def test_missing_ngspice_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="not on the path"):
        spice.run(DIVIDER, tmp_path, "divider", corner=None)


def test_two_runs_do_not_share_a_folder(tmp_path):
    first = spice.run(DIVIDER, tmp_path, "divider", corner=None)
    second = spice.run(DIVIDER, tmp_path, "divider", corner=None)
    assert first.folder != second.folder
    assert first.folder.parent == second.folder.parent == tmp_path
    assert first.log.is_file() and second.log.is_file()
    assert first == second


def test_parse_keeps_figures_named_like_errors_and_drops_tool_statistics():
    figures, trouble = spice.parse("error_pct = 1.5\nStack = 0 bytes.\ntdelay = 2e-09 targ= 3e-09 trig= 1e-09\n"
                                   "Total elapsed time (seconds) = 0.004\n")
    assert figures == {"error_pct": 1.5, "tdelay": 2e-09}
    assert trouble == []


def test_parse_reports_error_lines():
    figures, trouble = spice.parse("g_us = 1\nError: no such vector v(x)\n")
    assert figures == {"g_us": 1.0}
    assert trouble == ["Error: no such vector v(x)"]


def test_command_line_prints_figures(tmp_path, capsys):
    deck = tmp_path / "half.sp"
    deck.write_text(LVT_HALF)
    assert spice.main([str(deck), "--corner", "tt", "--folder", str(tmp_path / "runs")]) == 0
    assert capsys.readouterr().out.startswith("g_us = ")


def test_command_line_fails_for_a_missing_deck(tmp_path, capsys):
    assert spice.main([str(tmp_path / "absent.sp"), "--folder", str(tmp_path)]) == 1
    assert "absent.sp" in capsys.readouterr().err
