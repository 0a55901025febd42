import math
from pathlib import Path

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


@pytest.fixture(scope="module")
def typical_run(tmp_path_factory):
    """One run of a deck of the kit's devices at tt, which the tests of a typical run share."""
    return spice.run(LVT_HALF, tmp_path_factory.mktemp("typical"), "half", "tt", temp=27)


def test_good_deck_at_a_corner_returns_its_figures(typical_run):
    figures = typical_run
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


def test_crash_raises(tmp_path, fake_ngspice):
    fake_ngspice("vb_mv = 750\\n", code=-11)
    with pytest.raises(spice.SpiceError, match="signal 11"):
        spice.run(DIVIDER, tmp_path, "divider", corner=None)


def test_nonzero_exit_raises_even_with_figures(tmp_path, fake_ngspice):
    fake_ngspice("vb_mv = 750\\n", code=1)
    with pytest.raises(spice.SpiceError, match="ngspice exited with 1 and printed no error line$"):
        spice.run(DIVIDER, tmp_path, "divider", corner=None)


# ngspice's own words for a deck that holds no circuit, and the line it stops on
NO_CIRCUIT = "Error: incomplete or empty netlist"
GARBLED = "not a deck\nthis line is no element\n(((\nr1 a\n"


@pytest.mark.parametrize("text", [GARBLED, ""], ids=["garbled", "empty"])
def test_failed_run_names_the_first_error_line_of_ngspice(tmp_path, text):
    with pytest.raises(spice.SpiceError, match=rf"\(log .*garbled.log\): ngspice exited with 1, and its first error "
                                               rf"line is '{NO_CIRCUIT}'$"):
        spice.run(text, tmp_path, "garbled", corner=None)


@pytest.mark.parametrize("text", [GARBLED, ""], ids=["garbled", "empty"])
def test_command_line_prints_the_first_error_line_of_ngspice(tmp_path, capsys, monkeypatch, text):
    # the kit's models take seconds to load, and neither deck reaches them
    monkeypatch.setattr(spice, "lib_line", lambda process, mismatch=False: "* no models")
    deck = tmp_path / "garbled.sp"
    deck.write_text(text)
    assert spice.main([str(deck), "--folder", str(tmp_path / "runs")]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert err.startswith("spice: deck ") and err.count("\n") == 1
    assert err.endswith(f"ngspice exited with 1, and its first error line is '{NO_CIRCUIT}'\n")


def test_first_error_line_passes_the_homotopies_that_ngspice_recovered_from():
    assert spice.first_error("Warning: Dynamic gmin stepping failed\ndoAnalyses: iteration limit reached\n"
                             "  run simulation(s) aborted\n") == "run simulation(s) aborted"
    assert spice.first_error("Warning: source stepping failed\nvb = 1\n") is None
    assert spice.first_error("") is None


def test_first_error_line_is_the_earlier_of_two():
    first, second = "Error: unknown subckt: x2 b 0 cell", "Error: incomplete or empty netlist"
    assert spice.first_error(f"{first}\n{second}\n") == first
    assert spice.first_error(f"{second}\n{first}\n") == second


@pytest.mark.parametrize("value", ["inf", "-inf", "nan", "warm"])
def test_command_line_refuses_a_temperature_that_is_no_finite_number(tmp_path, capsys, value):
    deck = tmp_path / "half.sp"
    deck.write_text(LVT_HALF)
    with pytest.raises(SystemExit) as stopped:
        spice.main([str(deck), f"--temp={value}", "--folder", str(tmp_path / "runs")])
    assert stopped.value.code == 2
    assert f"argument --temp: must be a finite temperature in C, got '{value}'" in capsys.readouterr().err
    assert not (tmp_path / "runs").exists()


@pytest.mark.parametrize("temp", [math.inf, -math.inf, math.nan, "27", True])
def test_run_refuses_a_temperature_that_is_no_finite_number(tmp_path, temp):
    with pytest.raises(spice.SpiceError, match="temperature must be a finite number in C"):
        spice.run(DIVIDER, tmp_path, "divider", corner=None, temp=temp)
    assert list(tmp_path.iterdir()) == []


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


def test_parse_passes_a_homotopy_that_ngspice_recovered_from():
    figures, trouble = spice.parse("Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\n"
                                   "Note: True gmin stepping completed\ng_us = 1\n")
    assert figures == {"g_us": 1.0}
    assert trouble == []


def test_parse_reports_an_operating_point_that_was_not_found():
    figures, trouble = spice.parse("Warning: Dynamic gmin stepping failed\nWarning: source stepping failed\n"
                                   "doAnalyses: iteration limit reached\nrun simulation(s) aborted\n")
    assert trouble == ["run simulation(s) aborted"]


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


VECTORS = """divider vectors
v1 a 0 1
r1 a b 1k
r2 b 0 3k
.control
dc v1 0 1 0.25
wrdata divider.txt v(b) i(v1)
let points = length(v(b))
print points
.endc
.end
"""


def test_vectors_the_deck_writes_are_read_by_name(tmp_path):
    figures = spice.run(VECTORS, tmp_path, "divider", corner=None, vectors=("divider.txt",))
    columns = figures.vectors["divider.txt"]
    assert list(columns) == ["v-sweep", "v(b)", "i(v1)"]
    assert columns["v-sweep"] == pytest.approx([0, 0.25, 0.5, 0.75, 1])
    assert columns["v(b)"] == pytest.approx(0.75 * columns["v-sweep"])
    assert figures["points"] == 5


def test_vector_file_the_deck_never_wrote_raises(tmp_path):
    with pytest.raises(spice.SpiceError, match=r"divider.sp at no corner \(log .*divider.log\): the deck wrote no "
                                               r"vector file other.txt"):
        spice.run(VECTORS, tmp_path, "divider", corner=None, vectors=("divider.txt", "other.txt"))


def test_vector_of_an_unknown_node_raises(tmp_path):
    deck = VECTORS.replace("wrdata divider.txt v(b)", "wrdata divider.txt v(nowhere)")
    with pytest.raises(spice.SpiceError, match="nowhere"):
        spice.run(deck, tmp_path, "divider", corner=None, vectors=("divider.txt",))


@pytest.mark.parametrize("name", ["", "../divider.txt", "divider.sp", "divider.log", ".spiceinit"])
def test_vector_file_with_a_garbled_name_raises(tmp_path, name):
    with pytest.raises(spice.SpiceError, match="plain file name of its own"):
        spice.run(VECTORS, tmp_path, "divider", corner=None, vectors=(name,))


@pytest.mark.parametrize("text, reason", [
    ("", "it is empty"),
    ("1 2\n3 4\n", "no header line of vector names"),
    ("v-sweep v(b)\n", "it holds no rows"),
    ("v-sweep v(b)\n0 0\n1\n", "not a row of numbers"),
    ("v-sweep v(b)\n0 0\n1 x\n", "not a row of numbers"),
    ("v-sweep v(b) v(c)\n0 0\n1 1\n", "names 3 vectors but holds 2 columns"),
    ("v-sweep v(b)\n0 0\n1 nan\n", "not a number"),
    ("v-sweep v(b) v(b)\n0 0 0\n", "stands twice"),
])
def test_garbled_vector_file_raises(tmp_path, text, reason):
    path = tmp_path / "garbled.txt"
    path.write_text(text)
    with pytest.raises(ValueError, match=reason):
        spice.read_vectors(path)


def test_garbled_vector_file_names_the_deck_and_log(tmp_path, monkeypatch):
    def garbled(path):
        raise ValueError("a line is not a row of numbers")
    monkeypatch.setattr(spice, "read_vectors", garbled)
    with pytest.raises(spice.SpiceError, match=r"divider.sp at no corner \(log .*divider.log\): vector file "
                                               r"divider.txt cannot be read, a line is not a row of numbers"):
        spice.run(VECTORS, tmp_path, "divider", corner=None, vectors=("divider.txt",))


MISMATCH = """lvt threshold shift
vg g 0 1.45
vd d 0 0.36
xm d g 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
.control
op
let shift_mv = @m.xm.msky130_fd_pr__nfet_01v8_lvt[delvto] * 1000
print shift_mv
.endc
.end
"""


@pytest.fixture(scope="module")
def fixed_seed(tmp_path_factory):
    """One run of the mismatch deck at the fixed seed, which the seed tests share."""
    return spice.run(MISMATCH, tmp_path_factory.mktemp("seed"), "shift", "tt_mm", temp=27)


def test_mismatch_corner_gets_the_fixed_seed(tmp_path, fixed_seed):
    second = spice.run(MISMATCH, tmp_path, "shift", "tt_mm", temp=27)
    assert f".option seed={spice.SEED}" in (fixed_seed.folder / "shift.sp").read_text().splitlines()
    assert fixed_seed == second
    assert fixed_seed["shift_mv"] != 0


def test_another_seed_draws_another_sample(tmp_path, fixed_seed):
    first = fixed_seed
    other = spice.run(MISMATCH, tmp_path, "shift", "tt_mm", temp=27, seed=spice.SEED + 1)
    assert first["shift_mv"] != other["shift_mv"]


def test_deck_with_its_own_seed_keeps_it(tmp_path):
    deck = MISMATCH.replace("vg g 0 1.45", ".option seed=21\nvg g 0 1.45")
    figures = spice.run(deck, tmp_path, "shift", "tt_mm", temp=27)
    assert not any(line.startswith(".option seed=17") for line in (figures.folder / "shift.sp").read_text().splitlines())


def test_deck_with_its_own_seed_and_a_seed_of_the_run_raises(tmp_path):
    deck = MISMATCH.replace("vg g 0 1.45", ".options seed=21\nvg g 0 1.45")
    with pytest.raises(spice.SpiceError, match="seed of its own"):
        spice.run(deck, tmp_path, "shift", "tt_mm", temp=27, seed=5)


@pytest.mark.parametrize("seed", [0, -3, 2.5, True, "17"])
def test_seed_that_is_no_whole_positive_number_raises(tmp_path, seed):
    with pytest.raises(spice.SpiceError, match="a seed is a whole number of at least 1"):
        spice.run(MISMATCH, tmp_path, "shift", "tt_mm", temp=27, seed=seed)


def test_typical_corner_gets_no_seed(typical_run):
    assert "seed" not in (typical_run.folder / "half.sp").read_text()


def test_pool_runs_every_deck_in_a_folder_of_its_own(tmp_path):
    runs = [spice.Run(DIVIDER, "divider", None), spice.Run(DIVIDER, "divider", None),
            spice.Run(SWEEP, "sweep", None)]
    done = list(spice.pool(runs, tmp_path, workers=2))
    assert sorted(id(run) for run, figures in done) == sorted(id(run) for run in runs)
    folders = [figures.folder for run, figures in done]
    assert len(set(folders)) == 3
    assert all(folder.parent == tmp_path and (folder / ".spiceinit").is_file() for folder in folders)
    for run, figures in done:
        assert figures == ({"vb_half": pytest.approx(0.375)} if run.name == "sweep" else {"vb_mv": pytest.approx(750)})


@pytest.mark.parametrize("broken, reason", [
    (DIVIDER.replace("r2 b 0 3k", "x2 b 0 no_such_cell"), "exited with 1"),
    (SWEEP.replace(".end", ".meas dc never when v(b)=5\n.end"), "never"),
    (DIVIDER.replace("print vb_mv\n", ""), "printed no"),
])
def test_pool_raises_for_a_broken_deck_among_good_ones(tmp_path, broken, reason):
    runs = [spice.Run(DIVIDER, "good", None), spice.Run(broken, "broken", None), spice.Run(SWEEP, "sweep", None)]
    with pytest.raises(spice.SpiceError, match=reason) as raised:
        list(spice.pool(runs, tmp_path, workers=2))
    assert "broken.sp at no corner" in str(raised.value) and "broken.log" in str(raised.value)


def test_pool_of_one_worker_runs_one_deck_at_a_time(tmp_path, monkeypatch):
    running, most = [], []
    original = spice.run

    def counted(*arguments):
        running.append(1)
        most.append(len(running))
        try:
            return original(*arguments)
        finally:
            running.pop()
    monkeypatch.setattr(spice, "run", counted)
    done = list(spice.pool([spice.Run(DIVIDER, f"divider{n}", None) for n in range(3)], tmp_path, workers=1))
    assert len(done) == 3 and max(most) == 1


def test_pool_of_no_runs_yields_nothing(tmp_path):
    assert list(spice.pool([], tmp_path, workers=2)) == []


@pytest.mark.parametrize("workers, expected", [(1, 1), (3, 3)])
def test_worker_count_by_number(workers, expected):
    assert spice.worker_count(workers) == expected


def test_worker_count_defaults_to_the_cores_found(monkeypatch):
    monkeypatch.setattr(spice.os, "sched_getaffinity", lambda pid: {0, 1}, raising=False)
    assert spice.worker_count() == 2


@pytest.mark.parametrize("workers", [0, -1, 1.5, True, "2"])
def test_worker_count_that_is_no_whole_positive_number_raises(workers):
    with pytest.raises(spice.SpiceError, match="worker count must be a whole number of at least 1"):
        spice.worker_count(workers)


CELL = """* a cell of the project
.subckt {name} a b
{inner}
.ends {name}
"""


def cell_folder(tmp_path, cells):
    folder = tmp_path / "cells"
    folder.mkdir()
    for name, inner in cells.items():
        (folder / f"{name}.spice").write_text(CELL.format(name=name, inner=inner))
    return folder


def test_deck_includes_every_cell_it_reaches_once_the_deepest_first(tmp_path):
    folder = cell_folder(tmp_path, {"top": "x1 a b middle\nx2 a b middle\nx3 a b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1",
                                    "middle": "xleaf a b leaf", "leaf": "r1 a b 1k", "unused": "r1 a b 1k"})
    text = spice.deck("bench title\nvsup vdd 0 {vdd}\nxdut n1 n2 top\n.end\n", folder, 1.71)
    lines = text.splitlines()
    assert lines[:2] == ["bench title", ".param vdd=1.71"]
    assert lines[2:5] == [f".include {(folder / name).resolve()}.spice" for name in ("leaf", "middle", "top")]
    assert lines[5:] == ["vsup vdd 0 {vdd}", "xdut n1 n2 top", ".end"]


def test_deck_leaves_a_subcircuit_that_the_bench_defines(tmp_path):
    folder = cell_folder(tmp_path, {})
    text = spice.deck("bench\n.subckt own a b\nr1 a b 1k\n.ends own\nx1 n1 n2 own\n.end\n", folder, 1.8)
    assert ".include" not in text


def test_deck_names_the_cell_that_is_missing(tmp_path):
    folder = cell_folder(tmp_path, {"top": "xgone a b absent"})
    with pytest.raises(spice.SpiceError, match=r"absent in top: no cell file .*absent.spice for subcircuit absent"):
        spice.deck("bench\nxdut n1 n2 top\n.end\n", folder, 1.8)


def test_deck_refuses_a_bench_with_includes_of_its_own(tmp_path):
    with pytest.raises(spice.SpiceError, match="includes a file of its own"):
        spice.deck("bench\n.include cells/top.spice\nxdut n1 n2 top\n.end\n", cell_folder(tmp_path, {}), 1.8)


@pytest.mark.parametrize("vdd", [0, -1.8, float("nan"), "1.8", True])
def test_deck_refuses_a_supply_that_is_no_positive_number(tmp_path, vdd):
    with pytest.raises(spice.SpiceError, match="supply must be a positive number"):
        spice.deck("bench\n.end\n", cell_folder(tmp_path, {}), vdd)


def test_committed_quad_bench_runs_as_it_stands(tmp_path):
    root = Path(__file__).resolve().parent.parent
    text = spice.deck((root / "benches" / "quad.sp").read_text(), root / "cells", 1.71)
    figures = spice.run(text, tmp_path, "quad", "ss", temp=85)
    assert figures["g1_us"] == pytest.approx(figures["g1p_us"], rel=1e-6) and figures["g1_us"] > 0


def test_included_files_of_the_kit_section_are_read_once_each():
    library = kit.find().model_library
    files = spice.included(spice.written("deck\n.end\n", "tt", 27), ".")
    assert files[0] == library.resolve()
    assert library.parent.resolve() / "continuous" / "models_fet.spice" in files
    assert len(set(files)) == len(files)
    assert not any("__ss" in path.name for path in files)


def test_included_files_follow_nested_includes_from_their_own_folder(tmp_path):
    (tmp_path / "inner").mkdir()
    (tmp_path / "inner" / "a.spice").write_text('.inc "../b.spice"\n* .include nothing.spice\n')
    (tmp_path / "b.spice").write_text(".lib 'inner/c.lib' fast\n")
    (tmp_path / "inner" / "c.lib").write_text(".lib slow\n.include absent.spice\n.endl slow\n"
                                              ".lib fast\n.include ../b.spice\n.endl fast\n")
    files = spice.included("deck\n.include inner/a.spice\n.end\n", tmp_path)
    assert [path.relative_to(tmp_path) for path in files] == [Path("inner/a.spice"), Path("b.spice"),
                                                              Path("inner/c.lib")]


@pytest.mark.parametrize("library, says", [
    (".lib slow\n.endl slow\n", "has no section fast$"),
    (".lib fast\n.include b.spice\n", "has no section fast that ends in .endl"),
])
def test_included_files_refuse_a_library_without_the_section(tmp_path, library, says):
    (tmp_path / "c.lib").write_text(library)
    with pytest.raises(spice.SpiceError, match=says):
        spice.included("deck\n.lib c.lib fast\n.end\n", tmp_path)


@pytest.mark.parametrize("corner, expected", [("ss", ("ss_hot", 85, 1.71)), ("ff_cold", ("ff_cold", -40, 1.89)),
                                              ("tt_mm", ("tt", 27, 1.8))])
def test_locked_corner_of_a_process(corner, expected):
    found = spice.locked(corner)
    assert (found.name, found.temp, found.vdd) == expected


def test_no_locked_corner_of_an_unknown_process():
    assert spice.locked("nokit") is None
