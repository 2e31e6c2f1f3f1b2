import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "bench"))

EXTRACTED = ROOT / "build/extracted/res1.spice"


@pytest.fixture(scope="session")
def extracted_text():
    """res1 as `signoff extract` gives it. Its drawing comes from `make all`; without it the
    extraction fails, and so does every test that asks for it."""
    run = subprocess.run(["signoff", "extract", "signoff/res1.toml", "res1"], cwd=ROOT,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    return EXTRACTED.read_text()
