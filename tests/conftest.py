import os

import pytest


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """Put an ngspice first on the path that only prints the given text."""
    def install(output):
        fake = tmp_path / "fake_bin" / "ngspice"
        fake.parent.mkdir()
        fake.write_text(f"#!/bin/sh\nprintf '{output}'\n")
        fake.chmod(0o755)
        monkeypatch.setenv("PATH", f"{fake.parent}:{os.environ['PATH']}")
    return install
