# ----------------------------------------------------------------------------
# conftest.py  shared fixtures of the SKYDSA tests
# ----------------------------------------------------------------------------
import os
import shutil
import subprocess
import sys
from pathlib import Path

# One BLAS thread, set before any test loads numpy. The matrices are small, and
# on a shared machine idle BLAS threads spin ten times longer than the work.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT))


@pytest.fixture
def ngspice_case(tmp_path):
    """Run one deck of tests/cases in a fresh folder and return that folder."""

    def run(name):
        if not shutil.which("ngspice"):
            pytest.fail("ngspice is not installed")
        shutil.copy(CASES / name, tmp_path / name)
        done = subprocess.run(["ngspice", "-b", name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
        assert done.returncode == 0, done.stdout + done.stderr
        assert "error" not in (done.stdout + done.stderr).lower(), done.stdout + done.stderr
        return tmp_path

    return run
