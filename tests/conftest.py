import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))


@pytest.fixture
def build_cell(tmp_path):
    def run(description):
        out = tmp_path / "out"
        result = subprocess.run([sys.executable, "-m", "baytiler", "build", str(description), "--out", str(out)],
                                cwd=ROOT, capture_output=True, text=True)
        return result, out
    return run


@pytest.fixture(scope="module")
def plan():
    """The sizing code's inputs, sizing/plan.toml."""
    with open(ROOT / "sizing" / "plan.toml", "rb") as handle:
        return tomllib.load(handle)
