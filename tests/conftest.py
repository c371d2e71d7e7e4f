import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def ngspice(tmp_path):
    """Run a deck from tests/cases in a folder of its own; a missing ngspice fails."""
    program = shutil.which("ngspice")
    assert program, "ngspice is not on PATH"

    def run(name, raw="out.raw"):
        deck = (CASES / name).read_text().replace("$rawfile", raw)
        (tmp_path / name).write_text(deck)
        done = subprocess.run([program, "-b", name], cwd=tmp_path, capture_output=True, text=True, timeout=300)
        assert done.returncode == 0, done.stdout + done.stderr
        return tmp_path / raw, done.stdout

    return run
