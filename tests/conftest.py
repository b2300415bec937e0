import subprocess
import sys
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
