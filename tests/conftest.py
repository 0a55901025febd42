import os
import re
from pathlib import Path

import pytest

from gimtriode import spice


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """Put an ngspice first on the path that only prints the given text, then exits with code.

    A negative code is a signal that the fake sends itself, as a crash would end it.
    """
    def install(output, code=0):
        fake = tmp_path / "fake_bin" / "ngspice"
        fake.parent.mkdir()
        ending = f"kill -{-code} $$\n" if code < 0 else f"exit {code}\n"
        fake.write_text(f"#!/bin/sh\nprintf '{output}'\n{ending}")
        fake.chmod(0o755)
        monkeypatch.setenv("PATH", f"{fake.parent}:{os.environ['PATH']}")
    return install


@pytest.fixture
def stalled_ngspice(tmp_path, monkeypatch):
    """Put an ngspice first on the path that notes its deck and process id in a file, then sleeps or fails.

    The sleep is exec'd, so that the noted process id is the one that sleeps.
    """
    def install(fail=False):
        folder = tmp_path / "stalled_bin"
        folder.mkdir()
        calls = folder / "calls.txt"
        fake = folder / "ngspice"
        fake.write_text(f'#!/bin/sh\necho "$2 $$" >> "{calls}"\n' + ("exit 1\n" if fail else "exec sleep 60\n"))
        fake.chmod(0o755)
        monkeypatch.setenv("PATH", f"{fake.parent}:{os.environ['PATH']}")
        return calls
    return install


@pytest.fixture(scope="session")
def cases_in_one_run():
    """Run a deck's control section once for each case of a stand-in in a single ngspice run, and give each case's
    figures.

    The stand-in is written to cell, the file that the deck includes, with the values of its .param line taken from
    global parameters. Every case sets all of them through alterparam and reset, so no case inherits another's, and
    the plots and the variables of the control section are dropped before it. A vector file that the deck writes is
    written under the case's name.
    """
    mark = "next case"

    def run(deck, cell, stand_in, cases, folder, name, corner="tt", temp=None, vectors=()):
        # ngspice cannot hand a negative value to a subcircuit's own parameter through alterparam, so the values
        # are set on global parameters that the stand-in reads
        line = re.search(r"^\.param .*$", stand_in, re.M)[0]
        defaults = dict(word.split("=") for word in line.split()[1:])
        Path(cell).write_text(stand_in.replace(line, ".param " + " ".join(f"{key}={{case_{key}}}" for key in defaults)))

        title, _, body = deck.partition("\n")
        circuit, start, rest = body.partition("\n.control\n")
        control, end, tail = rest.partition("\n.endc\n")
        assert start and end and ".control" not in tail, f"{name}: the deck needs exactly one control section"
        variables = sorted(set(re.findall(r"^\s*set\s+(\w+)\s*=", control, re.M)))
        parts = []
        for case, values in cases.items():
            unknown = set(values) - set(defaults)
            assert not unknown, f"{name}: {case} sets {', '.join(sorted(unknown))}, which the stand-in lacks"
            lines = [f"alterparam case_{key}={value}" for key, value in {**defaults, **values}.items()]
            lines += ["reset", "destroy all"] + ([f"unset {' '.join(variables)}"] if variables else [])
            part = control
            for vector in vectors:
                assert f"wrdata {vector} " in part, f"{name}: the deck writes no {vector}"
                part = part.replace(f"wrdata {vector} ", f"wrdata {case}_{vector} ")
            parts.append("\n".join(lines + [f"echo {mark} {case}", part]))
        globals_line = ".param " + " ".join(f"case_{key}={value}" for key, value in defaults.items())
        text = f"{title}\n{globals_line}\n{circuit}\n.control\n" + "\n".join(parts) + f"\n.endc\n{tail}"
        written = tuple(f"{case}_{vector}" for case in cases for vector in vectors)
        figures = spice.run(text, folder, name, corner, temp, written)

        chunks = re.split(rf"^{mark} (\S+)\s*$", figures.log.read_text(errors="replace"), flags=re.M)
        found = dict(zip(chunks[1::2], chunks[2::2]))
        assert list(found) == list(cases), f"{figures.log}: the cases {list(found)} ran, not {list(cases)}"
        return {case: spice.Figures(spice.parse(chunk)[0], figures.folder, figures.log,
                                    {vector: figures.vectors[f"{case}_{vector}"] for vector in vectors})
                for case, chunk in found.items()}
    return run
