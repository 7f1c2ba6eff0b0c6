"""Drawn tile against its checks and the floorplan model"""

import shutil
import subprocess

import pytest

from bareareasizer import agreement, equations, extracted, layout_check, sizing, spice
from conftest import ROOT, SIZING

CELLS = ("gm1", "z1_path", "gm1_z1_tile")


@pytest.fixture(scope="module")
def tile(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tile")
    print(f"drawing and extracting the committed tile in {folder}")
    netlists = extracted.extract(SIZING, folder, CELLS)
    return folder / "gm1_z1_tile.gds", netlists["gm1_z1_tile"], netlists


def test_lo_lines_match(tile):
    gds, _, _ = tile
    wires = layout_check.lo_wires(gds)
    spreads = layout_check.check_lo_wires(wires)
    for path, lengths in sorted(wires.items()):
        print(f"LO{path}: {sum(lengths.values()):.3f} um")
    print(f"spread {100 * spreads['total']:.4f} % (limit {100 * layout_check.LENGTH_LIMIT:g} %)")


def test_extracted_lo_nets_and_path_capacitors_match(tile):
    _, netlist, _ = tile
    figures = layout_check.check_netlist(netlist.read_text())
    for name, (values, found) in figures.items():
        print(f"{name}: " + ", ".join(f"{path} {value * 1e15:.2f} fF" for path, value in sorted(values.items()))
              + f"; spread {100 * found:.3f} %")


def test_own_extraction_lo_nets_and_path_capacitors_match():
    own = ROOT / "build/extracted_own/gm1_z1_tile.spice"
    print(f"the LO nets and path capacitors of the own extraction {own}, its fill floating, must match too")
    if not own.exists():
        pytest.fail(f"{own} is missing; make extraction builds it")
    figures = layout_check.check_netlist(own.read_text())
    for name, (values, found) in figures.items():
        print(f"{name}: " + ", ".join(f"{path} {value * 1e15:.2f} fF" for path, value in sorted(values.items()))
              + f"; spread {100 * found:.3f} %")


def box_of(gds):
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(gds))
    box = layout.cell("gm1_z1_tile").dbbox()
    return box.width(), box.height()


def test_drawn_box_against_the_floorplan_model(tile):
    gds, _, _ = tile
    width, height = box_of(gds)
    model = equations.drawn_tile_box(sizing.load(SIZING))
    print(f"drawn {width:.2f} x {height:.2f} um, model {model['width_um']:.2f} x {model['height_um']:.2f} um: "
          + agreement.describe("cell_box", model["area_um2"], width * height))
    assert agreement.agrees("cell_box", model["area_um2"], width * height)


def test_optimiser_box_against_the_drawn_tile(tile):
    gds, _, _ = tile
    width, height = box_of(gds)
    box = equations.tile_box(sizing.load(SIZING))
    model = box["area_um2"]
    print(f"optimiser's box {model:.0f} um2 (floorplan {box['floorplan_um2']:.0f} um2) against the drawn "
          f"{width:.2f} x {height:.2f} um: " + agreement.describe("cell_box", model, width * height))
    assert agreement.agrees("cell_box", model, width * height)


def operating_point(folder, netlist):
    deck = "\n".join(["* operating point of the tile, every LO and TRIM input low", *spice.model_lines("tt"),
                      f".include {netlist}",
                      "xdut in out 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 gm1_z1_tile", "vdd vdd 0 1.2", "rsource in 0 50",
                      ".control", "set num_threads=1", "op", "let idd = -i(vdd)", "print idd v(out) v(in)", ".endc", ".end"])
    folder.mkdir(parents=True, exist_ok=True)
    return spice.run_in(folder, deck + "\n", ["idd", "v(out)", "v(in)"])


def test_drawn_tile_keeps_the_bias_of_its_cells(tile, tmp_path, needs_ngspice):
    # The tile's own wiring must not move gm1's bias: a supply drop on the nmos sources would lift IN and OUT
    _, netlist, netlists = tile
    cells = extracted.tile_netlist(netlists["gm1"], netlists["z1_path"], tmp_path / "cells_tile.spice")
    whole = operating_point(tmp_path / "whole", netlist)
    parts = operating_point(tmp_path / "parts", cells)
    print(f"drawn tile: {1e3 * whole['idd']:.4f} mA, OUT {whole['v(out)']:.4f} V, IN {1e6 * whole['v(in)']:.3f} uV; "
          f"extracted cells: {1e3 * parts['idd']:.4f} mA, OUT {parts['v(out)']:.4f} V, IN {1e6 * parts['v(in)']:.3f} uV")
    assert whole["idd"] == pytest.approx(parts["idd"], rel=0.01)
    assert abs(whole["v(in)"]) < 1e-5


def test_bias_check_catches_a_supply_through_the_buses(tile, tmp_path, needs_ngspice):
    _, _, netlists = tile
    print("with the planted fault tile_vss_at_bottom, gm1's current must lift its sources and the bias must move")
    shutil.copytree(ROOT / "layout", tmp_path / "layout", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "bareareasizer", tmp_path / "bareareasizer", ignore=shutil.ignore_patterns("__pycache__"))
    patch = ROOT / "tests" / "faults" / "tile_vss_at_bottom.patch"
    applied = subprocess.run(["patch", "-p1", "-d", str(tmp_path), "-i", str(patch)], capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    faulted = extracted.extract(SIZING, tmp_path / "faulted", CELLS, scripts=tmp_path / "layout")
    cells = extracted.tile_netlist(netlists["gm1"], netlists["z1_path"], tmp_path / "cells_tile.spice")
    whole = operating_point(tmp_path / "whole", faulted["gm1_z1_tile"])
    parts = operating_point(tmp_path / "parts", cells)
    print(f"faulted tile: {1e3 * whole['idd']:.4f} mA, IN {1e6 * whole['v(in)']:.3f} uV; "
          f"extracted cells: {1e3 * parts['idd']:.4f} mA")
    assert whole["idd"] < 0.99 * parts["idd"] and abs(whole["v(in)"]) > 1e-5
