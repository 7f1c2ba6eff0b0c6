import json
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "sizing" / "gm1_z1_tile.json"
HAND = ROOT / "sizing" / "hand.json"
CASES = ROOT / "tests" / "cases"


@pytest.fixture
def sizing():
    return json.loads(HAND.read_text())


@pytest.fixture
def write_sizing(tmp_path):
    def write(data, name="sizing.json"):
        path = tmp_path / name
        path.write_text(json.dumps(data))
        return path
    return write


@pytest.fixture
def needs_ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so the simulation test cannot run")
