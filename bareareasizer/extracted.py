"""Extracted cells and the tile around them"""

import os
import re
import shutil
import subprocess
from pathlib import Path

from . import benches, netlist, spice
from . import sizing as sizing_file

ROOT = Path(__file__).resolve().parent.parent
LIMITS = "signoff/gm1_z1_tile.limits.toml"
PORTS = {"gm1": "IN OUT VDD VSS", "z1_path": "X Y LO VSS",
         "gm1_z1_tile": "IN OUT " + " ".join(f"LO{index}" for index in range(1, 9)) + " "
                        + " ".join(netlist.TRIM_PORTS) + " VDD VSS"}
TRIM_PATH_PORTS = "X Y LO " + " ".join(netlist.TRIM_PORTS) + " VSS"
TILE = ROOT / "cells/gm1_z1_tile.spice"
LAYOUT_TIMEOUT = 600
EXTRACT_TIMEOUT = 900


class ExtractionError(RuntimeError):
    """A cell that could not be drawn or extracted."""


def ports(cell, sizing):
    """Port order of a cell of a loaded sizing, as its schematic gives it."""
    if cell == "z1_path" and sizing_file.has_trim(sizing):
        return TRIM_PATH_PORTS
    return PORTS[cell]


def _config(folder, cells, sizing):
    """An extraction-only configuration of the given cells, drawn into folder."""
    lines = [
        "# Extraction of the cells in this folder, written by bareareasizer.extracted",
        f'include = "{ROOT / LIMITS}"',
        "",
        "[library]",
        "cells = [" + ", ".join(f'"{cell}"' for cell in cells) + "]",
        f'layout = "{folder.resolve()}/{{cell}}.gds"',
        f'schematic = "{folder.resolve()}/{{cell}}.schematic.spice"',
        'parasitics = "rc"',
    ]
    for cell in cells:
        lines += ["", "[[cell]]", f'name = "{cell}"', f'ports = "{ports(cell, sizing)}"']
    path = folder / "extract.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def draw(sizing_path, folder, cells=("gm1", "z1_path"), scripts=ROOT / "layout"):
    """Lay out the cells of a sizing file into folder/CELL.gds with the layout scripts in scripts."""
    if shutil.which("klayout") is None:
        raise ExtractionError("klayout is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # Give each run its own TMPDIR, because parallel KLayout runs share temporary files otherwise
    scratch = folder / "tmp"
    scratch.mkdir(exist_ok=True)
    environment = dict(os.environ, KLAYOUT_PATH=str(spice.pdk_root() / spice.KIT / "libs.tech/klayout"),
                       TMPDIR=str(scratch.resolve()))
    for cell in cells:
        out = folder / f"{cell}.gds"
        result = subprocess.run(
            ["klayout", "-zz", "-r", str(Path(scripts) / f"{cell}.py"),
             "-rd", f"sizing={Path(sizing_path).resolve()}", "-rd", f"out={out.resolve()}"],
            capture_output=True, text=True, env=environment, timeout=LAYOUT_TIMEOUT)
        if result.returncode != 0 or not out.exists():
            detail = (result.stderr.strip().splitlines() or [f"exit {result.returncode}"])[-1]
            raise ExtractionError(f"{sizing_path}: layout/{cell}.py failed ({detail})")
    return {cell: folder / f"{cell}.gds" for cell in cells}


def extract(sizing_path, folder, cells=("gm1", "z1_path"), scripts=ROOT / "layout"):
    """Draw and extract (R and C, signoff extract) the cells of a sizing file; returns CELL -> netlist."""
    folder = Path(folder)
    draw(sizing_path, folder, cells, scripts)

    # Give the extraction's own LVS the schematic of the same sizing
    for written in netlist.write(sizing_path, folder, cells=cells):
        written.replace(written.with_suffix(".schematic.spice"))
    config = _config(folder, cells, sizing_file.load(sizing_path))
    if shutil.which("signoff") is None:
        raise ExtractionError("signoff is not on PATH")
    result = subprocess.run(
        ["signoff", "extract", str(config.resolve()), *cells, "-j", "1", "--to", str(folder.resolve()),
         "--out", str((folder / "log").resolve())],
        capture_output=True, text=True, cwd=ROOT, timeout=EXTRACT_TIMEOUT)
    netlists = {cell: folder / f"{cell}.spice" for cell in cells}
    missing = [str(path) for path in netlists.values() if not path.exists()]
    if result.returncode != 0 or missing:
        detail = (result.stderr.strip() or result.stdout.strip() or "no output").splitlines()[-1]
        raise ExtractionError(f"signoff extract of {sizing_path} failed ({detail}); see {folder}/log")
    return netlists


def tile_netlist(gm1, path, out, tile=TILE):
    """Write the tile's subcircuit around the given gm1 and z1_path netlists."""
    text = Path(tile).read_text()
    start = text.find(".SUBCKT gm1_z1_tile")
    if start < 0:
        raise ExtractionError(f"{tile} holds no gm1_z1_tile subcircuit")
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("* Tile around given cell netlists, written by bareareasizer.extracted\n"
                   f".include {Path(gm1).resolve()}\n.include {Path(path).resolve()}\n{text[start:]}")
    return out


def device_count(netlist):
    """MOS, resistor and capacitor instances of a netlist, wiring elements included."""
    counts = {"mos": 0, "resistor": 0, "capacitor": 0}
    for line in Path(netlist).read_text().lower().splitlines():
        if re.search(r"\bsg13_lv_[np]mos\b", line):
            counts["mos"] += 1
        elif line.startswith("r") or re.search(r"\brppd\b", line):
            counts["resistor"] += 1
        elif line.startswith("c") or re.search(r"\bcap_cmim\b", line):
            counts["capacitor"] += 1
    return counts


def simulate(tag, gm1, path, points, max_step=None, tile=TILE, codes=None):
    """rf bench figures of the tile around the given cell netlists, at each (corner, fLO) point.

    tile is a schematic netlist of the tile whose top subcircuit is kept, so the option's own
    wiring of the path capacitors is used.
    """
    tile = tile_netlist(gm1, path, spice.RUNS / f"{tag}_tile.spice", tile)
    print(f"extracted: {len(points)} rf runs of the {tag} tile", flush=True)
    return benches.run_rf(tag, [tile], points, max_step, codes)
