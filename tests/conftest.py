import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))


@pytest.fixture
def cases():
    return ROOT / "tests" / "cases"


@pytest.fixture
def ngspice(tmp_path):
    """Run a deck in batch mode in tmp_path and return that folder, with its output in run.log."""
    program = shutil.which("ngspice")
    assert program, "ngspice is not on PATH"

    def run(deck):
        (tmp_path / "deck.sp").write_text(deck)
        result = subprocess.run([program, "-b", "deck.sp"], cwd=tmp_path, capture_output=True,
                                text=True, timeout=120)
        assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
        (tmp_path / "run.log").write_text(result.stdout + result.stderr)
        return tmp_path

    return run
