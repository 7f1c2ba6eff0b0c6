"""Layout scripts"""

import os
import shutil
import subprocess

import pytest

from conftest import CASES, ROOT, SIZING

CELLS = ("gm1", "z1_path")


def draw(cell, sizing, out):
    if shutil.which("klayout") is None:
        pytest.fail("klayout is not on PATH, so the layout test cannot run")
    environment = dict(os.environ, KLAYOUT_PATH=f"{os.environ.get('PDK_ROOT', '')}/ihp-sg13g2/libs.tech/klayout")
    return subprocess.run(
        ["klayout", "-zz", "-r", str(ROOT / "layout" / f"{cell}.py"), "-rd", f"sizing={sizing}", "-rd", f"out={out}"],
        capture_output=True, text=True, env=environment, timeout=300,
    )


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("case", ["sizing_truncated.json", "sizing_missing_plates.json", "no_such_sizing.json"])
def test_bad_sizing_writes_no_layout(tmp_path, cell, case):
    print(f"{cell} from {case} must fail and write no GDS")
    out = tmp_path / f"{cell}.gds"
    result = draw(cell, CASES / case, out)
    assert result.returncode != 0
    assert "error:" in result.stderr
    assert not out.exists()


@pytest.mark.parametrize("cell", CELLS)
def test_committed_sizing_draws_each_cell(tmp_path, cell):
    print(f"{cell} from the committed sizing must write a GDS with top cell {cell}")
    out = tmp_path / f"{cell}.gds"
    result = draw(cell, SIZING, out)
    assert result.returncode == 0, result.stderr
    assert out.stat().st_size > 0
    assert f"{cell}:" in result.stdout
