"""Layout scripts"""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

from bareareasizer import agreement, equations
from bareareasizer import sizing as sizing_file
from conftest import CASES, ROOT, SIZING

CELLS = ("gm1", "z1_path")


def draw(cell, sizing, out):
    if shutil.which("klayout") is None:
        pytest.fail("klayout is not on PATH, so the layout test cannot run")
    scratch = Path(out).parent / f"tmp_{Path(out).stem}"
    scratch.mkdir(exist_ok=True)
    environment = dict(os.environ, KLAYOUT_PATH=f"{os.environ.get('PDK_ROOT', '')}/ihp-sg13g2/libs.tech/klayout",
                       TMPDIR=str(scratch))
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


# Print every port label of a GDS as "NAME LAYER X Y PINNED" and the top cell's box as "BOX L B R T"
LABEL_READER = """
import pya
layout = pya.Layout()
layout.read(gds)
top = layout.top_cell()
box = top.dbbox()
print(f"BOX {box.left} {box.bottom} {box.right} {box.top}")
for index in layout.layer_indexes():
    info = layout.get_info(index)
    if info.datatype != 25:
        continue
    pins = pya.Region(top.begin_shapes_rec(layout.layer(info.layer, 2)))
    for shape in top.shapes(index).each():
        if shape.is_text():
            point = shape.text.trans.disp
            pinned = pins.interacting(pya.Region(pya.Box(point, point).enlarged(1, 1))).count() > 0
            where = point.to_dtype(layout.dbu)
            print(f"{shape.text.string} {info.layer} {where.x} {where.y} {int(pinned)}")
"""


def labels(tmp_path, gds):
    """Port labels of a drawn GDS, read with KLayout's own Python."""
    reader = tmp_path / "labels.py"
    reader.write_text(LABEL_READER)
    result = subprocess.run(["klayout", "-zz", "-r", str(reader), "-rd", f"gds={gds}"],
                            capture_output=True, text=True, timeout=120, env=dict(os.environ, TMPDIR=str(tmp_path)))
    assert result.returncode == 0, result.stderr
    found, box = {}, None
    for line in result.stdout.splitlines():
        words = line.split()
        if words[:1] == ["BOX"]:
            box = [float(word) for word in words[1:]]
        elif len(words) == 5:
            found.setdefault(words[0], []).append((int(words[1]), float(words[2]), float(words[3]), words[4] == "1"))
    return found, box


def test_trim_sizing_draws_trim_pins(tmp_path):
    print("z1_path from the trim sizing must label TRIM0..TRIM4 on metal at the cell's edge")
    out = tmp_path / "z1_path.gds"
    result = draw("z1_path", CASES / "trim_sizing.json", out)
    assert result.returncode == 0, result.stderr
    found, (left, bottom, right, top) = labels(tmp_path, out)
    print(f"labels: {', '.join(sorted(found))}")
    for port in ["X", "Y", "LO", "VSS"] + [f"TRIM{bit}" for bit in range(5)]:
        assert port in found, f"{port} is not labelled"
        assert all(pinned for *_, pinned in found[port]), f"{port} has no pin shape under its label"
    for bit in range(5):
        (metal, x, y, _), = found[f"TRIM{bit}"]
        assert metal in (8, 10, 30, 50, 67), f"TRIM{bit} is not on Metal1 to Metal5"
        assert min(x - left, right - x, y - bottom, top - y) < 1.0, f"TRIM{bit} is not at the cell's edge"


def test_sizing_without_a_bank_has_no_trim_pins(tmp_path):
    print("z1_path from the hand sizing, which has no trim bank, must carry no TRIM label")
    out = tmp_path / "z1_path.gds"
    result = draw("z1_path", ROOT / "sizing" / "hand.json", out)
    assert result.returncode == 0, result.stderr
    found, _ = labels(tmp_path, out)
    assert sorted(found) == ["LO", "VSS", "X", "Y"]


@pytest.mark.parametrize("case", ["trim_sizing.json", "trim_small_plates.json", "trim_large_plates.json"])
def test_bank_box_against_the_floorplan_model(tmp_path, case):
    print(f"z1_path with the trim bank of {case}: the drawn box against the floorplan model's, within the cell_box tolerance")
    out = tmp_path / "z1_path.gds"
    result = draw("z1_path", CASES / case, out)
    assert result.returncode == 0, result.stderr
    _, (left, bottom, right, top) = labels(tmp_path, out)
    model = equations.cell_boxes(sizing_file.load(CASES / case))["z1_path"]
    for name, drawn, predicted in (("width", right - left, model[0]), ("height", top - bottom, model[1])):
        print(f"{name}: drawn {drawn:.2f} um, model {predicted:.2f} um")
        assert agreement.agrees("cell_box", predicted, drawn)
