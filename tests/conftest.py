import os

import pytest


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
