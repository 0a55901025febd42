import os
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from gimtriode import cli, gmid

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "build" / "gmid"

# a stopped command ends within POLLS polls of POLL seconds, or the test fails
POLLS = 400
POLL = 0.025

# the pool as gimtriode sim drives it, with a third run that waits for a free worker
POOL_DRIVER = """import sys
from gimtriode import spice
runs = [spice.Run("deck\\n.end\\n", name, None) for name in ("dc_tt", "noise_tt", "dc_ss_hot")]
try:
    for job, figures in spice.pool(runs, sys.argv[1], workers=2):
        print(job.name)
except KeyboardInterrupt:
    print("sim stopped", file=sys.stderr)
    sys.exit(130)
"""


def poll(condition):
    for _ in range(POLLS):
        if condition():
            return True
        time.sleep(POLL)
    return False


def started(calls, count):
    return calls.is_file() and len(calls.read_text().splitlines()) >= count


def alive(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    return True


def stop(command, calls, count, tmp_path):
    """Start a command, send it SIGINT once count ngspice runs have started, and return its code and stderr."""
    out, err = tmp_path / "out.txt", tmp_path / "err.txt"
    with out.open("w") as stdout, err.open("w") as stderr:
        process = subprocess.Popen(command, cwd=ROOT, stdin=subprocess.DEVNULL, stdout=stdout, stderr=stderr)
    try:
        assert poll(lambda: started(calls, count) or process.poll() is not None), "no ngspice run started"
        assert process.poll() is None, f"the command ended before it was stopped: {err.read_text()}"
        process.send_signal(signal.SIGINT)
        assert poll(lambda: process.poll() is not None), "the command went on after SIGINT"
    finally:
        if process.poll() is None:
            process.kill()
            process.wait()
        pids = [int(line.split()[1]) for line in calls.read_text().splitlines()] if calls.is_file() else []
        left = [pid for pid in pids if alive(pid)]
        for pid in left:
            os.kill(pid, signal.SIGKILL)
    assert not left, "an ngspice child outlived the stop"
    return process.returncode, err.read_text(), calls.read_text().splitlines()


def test_stopped_tables_exit_130_with_one_line_and_leave_no_run_folder(tmp_path, stalled_ngspice):
    calls = stalled_ngspice()
    folder = tmp_path / "tables"
    command = [sys.executable, "-m", "gimtriode.cli", "tables", "--devices", "nfet_01v8", "--processes", "tt",
               "--temps", "27,85", "--folder", str(folder), "--workers", "1"]
    code, err, runs = stop(command, calls, 1, tmp_path)
    assert code == 130
    assert err == "gimtriode: tables stopped\n"
    assert [line.split()[0] for line in runs] == ["nfet_01v8_tt_27.sp"]
    assert list((folder / "runs").iterdir()) == []
    assert list(folder.glob("*.npz")) == [] and list(folder.glob(".*")) == []


def test_stopped_pool_of_sim_exits_130_and_starts_no_waiting_run(tmp_path, stalled_ngspice):
    calls = stalled_ngspice()
    folder = tmp_path / "build" / "sim"
    code, err, runs = stop([sys.executable, "-c", POOL_DRIVER, str(folder)], calls, 2, tmp_path)
    assert code == 130
    assert err == "sim stopped\n"
    assert sorted(line.split()[0] for line in runs) == ["dc_tt.sp", "noise_tt.sp"]
    assert list(folder.iterdir()) == []


def test_stopped_sim_command_exits_130_with_one_line_and_leaves_no_run_folder(tmp_path, stalled_ngspice):
    calls = stalled_ngspice()
    build = tmp_path / "build"
    command = [sys.executable, "-m", "gimtriode.cli", "sim", "designs/multiplier.toml", "--corner", "tt,ss",
               "--build", str(build), "--workers", "2"]
    code, err, runs = stop(command, calls, 2, tmp_path)
    assert code == 130
    assert err == "gimtriode: sim stopped\n"
    assert sorted(line.split()[0] for line in runs) == ["dc_tt.sp", "noise_tt.sp"]
    assert list((build / "sim").iterdir()) == []


def test_stopped_single_run_exits_130_and_removes_its_run_folder(tmp_path, stalled_ngspice):
    calls = stalled_ngspice()
    deck, folder = tmp_path / "half.sp", tmp_path / "spice"
    deck.write_text("half\n.end\n")
    command = [sys.executable, "-m", "gimtriode.spice", str(deck), "--folder", str(folder), "--cells", str(tmp_path)]
    code, err, runs = stop(command, calls, 1, tmp_path)
    assert code == 130
    assert err == f"spice: {deck} stopped\n"
    assert [line.split()[0] for line in runs] == ["half.sp"]
    assert list(folder.iterdir()) == []


def stamped(folder, temp, inputs):
    """A real table of nfet_01v8 at tt written into folder as build writes it, with the given input digest."""
    return gmid.load("nfet_01v8", "tt", temp, TABLES).save(folder, inputs)


def tables(folder, temps):
    return cli.main(["tables", "--devices", "nfet_01v8", "--processes", "tt", "--temps", temps,
                     "--folder", str(folder), "--workers", "1"])


def test_rerun_keeps_a_table_whose_inputs_have_not_changed(tmp_path, capsys, stalled_ngspice):
    calls = stalled_ngspice(fail=True)
    folder = tmp_path / "tables"
    path = stamped(folder, 27, gmid.inputs("nfet_01v8", "tt", 27))
    before = path.read_bytes()
    assert tables(folder, "27,85") == 2
    out, err = capsys.readouterr()
    assert f"[1/2] nfet_01v8 at tt, 27 C: kept {path}, as its inputs have not changed" in out.splitlines()
    assert [line.split()[0] for line in calls.read_text().splitlines()] == ["nfet_01v8_tt_85.sp"]
    assert "nfet_01v8_tt_85.sp" in err
    assert path.read_bytes() == before


@pytest.mark.parametrize("damage", ["other inputs", "digest one digit off", "no digest", "garbled file"])
def test_rerun_rebuilds_a_table_whose_inputs_are_not_known_to_match(tmp_path, capsys, stalled_ngspice, damage):
    calls = stalled_ngspice(fail=True)
    folder = tmp_path / "tables"
    beside = stamped(folder, 85, gmid.inputs("nfet_01v8", "tt", 85))
    if damage == "other inputs":
        stamped(folder, 27, gmid.inputs("nfet_01v8", "tt", 85))
    elif damage == "digest one digit off":
        right = gmid.inputs("nfet_01v8", "tt", 27)
        stamped(folder, 27, right[:-1] + ("0" if right[-1] != "0" else "1"))
    elif damage == "no digest":
        stamped(folder, 27, None)
    else:
        (folder / gmid.file_name("nfet_01v8", "tt", 27)).write_bytes(b"not a table")
    assert tables(folder, "27,85") == 2
    out, err = capsys.readouterr()
    assert [line for line in out.splitlines() if "kept" in line] == [
        f"[1/2] nfet_01v8 at tt, 85 C: kept {beside}, as its inputs have not changed"]
    assert [line.split()[0] for line in calls.read_text().splitlines()] == ["nfet_01v8_tt_27.sp"]
    assert "nfet_01v8_tt_27.sp" in err and "exited with 1" in err


def test_input_digest_follows_the_deck_corner_and_temperature():
    digest = gmid.inputs("nfet_01v8", "tt", 27)
    assert len(digest) == 64 and digest == gmid.inputs("nfet_01v8", "tt", 27.0)
    others = {gmid.inputs("nfet_01v8", "tt", 85), gmid.inputs("nfet_01v8", "ss", 27),
              gmid.inputs("pfet_01v8", "tt", 27)}
    assert digest not in others and len(others) == 3
