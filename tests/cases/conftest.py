import os
import subprocess
from pathlib import Path

import pytest

from olaprimkit import cli


@pytest.fixture
def run(tmp_path, capsys):
    """Run olaprim in-process inside tmp_path; returns (status, stdout lines, stderr lines)."""
    def call(*args):
        here = os.getcwd()
        os.chdir(tmp_path)
        try:
            status = cli.main(list(args))
        finally:
            os.chdir(here)
        out, err = capsys.readouterr()
        return status, out.splitlines(), err.splitlines()
    return call


ROOT = Path(__file__).resolve().parents[2]
EXTRACTED = ROOT / "build" / "extracted" / "tia.spice"


@pytest.fixture(scope="session")
def extracted_tia():
    """The TIA's netlist extracted by signoff from build/tia.gds, made afresh once a session."""
    done = subprocess.run(["signoff", "extract", "signoff/tia.toml", "tia"], cwd=ROOT, capture_output=True,
                          text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert EXTRACTED.is_file(), f"signoff extract wrote no {EXTRACTED}"
    return EXTRACTED
