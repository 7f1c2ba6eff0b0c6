# SG13G2 layout helpers

import os
import sys

import pya

# The sizing reader needs only the standard library, so KLayout's Python can load it
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from bareareasizer import sizing as sizing_file  # noqa: E402

LAYERS = {
    "Activ": 1, "GatPoly": 5, "Cont": 6, "Metal1": 8, "Via1": 19, "Metal2": 10,
    "Via2": 29, "Metal3": 30, "NWell": 31, "Via3": 49, "Metal4": 50, "Via4": 66, "Metal5": 67,
    "TopVia1": 125, "TopMetal1": 126,
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]

GRID = 0.005

# via size, space and enclosure by the metals below and above (um)
VIA_RULES = {"Via1": (0.19, 0.29, 0.05), "Via2": (0.19, 0.29, 0.05), "Via3": (0.19, 0.29, 0.05),
             "Via4": (0.19, 0.29, 0.05), "TopVia1": (0.42, 0.42, 0.42)}


def fail(message):
    print("error: " + message, file=sys.stderr)
    raise SystemExit(1)


def read_sizing(path):
    """The checked sizing file, read by the package's own loader."""
    try:
        return sizing_file.load(path)
    except sizing_file.SizingError as problem:
        fail(str(problem))


def arguments(settings, cell):
    """The checked sizing and the output path given with -rd sizing=... -rd out=..."""
    output_path = settings.get("out", "")
    if not output_path:
        fail(f"no output path; pass -rd out=build/gds/{cell}.gds")
    return read_sizing(settings.get("sizing", "")), output_path


def size(sizing, *keys):
    value = sizing
    for key in keys:
        value = value[key]
    return value


def count(sizing, *keys):
    return int(size(sizing, *keys))


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def um(value):
    return f"{round(value, 4):g}u"


def new_layout(name):
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    return layout, layout.create_cell(name)


def layer(layout, name, datatype=0):
    return layout.layer(LAYERS[name], datatype)


def place(cell, device, params, x=0.0, y=0.0):
    """Place an SG13_dev PCell; returns the instance."""
    layout = cell.layout()
    variant = layout.create_cell(device, "SG13_dev", {key: str(value) for key, value in params.items()})
    if variant is None:
        fail(f"SG13_dev has no PCell {device}; is KLAYOUT_PATH set to the kit?")
    return cell.insert(pya.DCellInstArray(variant.cell_index(), pya.DTrans(snap(x), snap(y))))


def layer_box(instance, name):
    """Bounding box of one layer of a placed cell, in the parent's coordinates."""
    layout = instance.cell.layout()
    box = pya.Region(instance.cell.begin_shapes_rec(layer(layout, name))).bbox().to_dtype(layout.dbu)
    return box.transformed(instance.dcplx_trans)


def rect(cell, name, x1, y1, x2, y2, datatype=0):
    x1, y1, x2, y2 = (snap(value) for value in (x1, y1, x2, y2))
    box = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    cell.shapes(layer(cell.layout(), name, datatype)).insert(box)
    return box


def via_array(cell, via, box):
    """Fill box (already shrunk by the enclosures) with as many vias as fit, centred."""
    side, space, _ = VIA_RULES[via]
    pitch = side + space
    # Leave one grid step of slack so that snapping the array never eats into an enclosure.
    columns = int((box.width() - GRID + space) / pitch + 1e-6)
    rows = int((box.height() - GRID + space) / pitch + 1e-6)
    if columns < 1 or rows < 1:
        fail(f"no {via} fits in {box}")
    x0 = snap(box.left + (box.width() - (columns * pitch - space)) / 2)
    y0 = snap(box.bottom + (box.height() - (rows * pitch - space)) / 2)
    for column in range(columns):
        for row in range(rows):
            x, y = x0 + column * pitch, y0 + row * pitch
            rect(cell, via, x, y, x + side, y + side)


def stack(cell, box, bottom, top):
    """Metal on every level from bottom to top over box, joined by via arrays."""
    first, last = METALS.index(bottom), METALS.index(top)
    for level in range(first, last + 1):
        rect(cell, METALS[level], box.left, box.bottom, box.right, box.top)
    for level in range(first, last):
        via = VIAS[level]
        enclosure = VIA_RULES[via][2]
        via_array(cell, via, box.enlarged(-enclosure, -enclosure))


def label(cell, metal, text, x, y, half=0.5):
    """A port label on the metal's text datatype with a small pin shape under it."""
    layout = cell.layout()
    x, y = snap(x), snap(y)
    cell.shapes(layout.layer(LAYERS[metal], 25)).insert(pya.DText(text, x, y))
    rect(cell, metal, x - half, y - half, x + half, y + half, 2)


def transistor(layout, device, width, length, fingers, tap_to_source):
    """A MOS PCell in its own cell, with its fingers strapped.

    The gates are joined by a poly bar below the active area, which ends in a Metal1 pad at the left (x < 0).
    Sources are strapped in Metal2 over the lower half, drains over the upper half, and a tap row runs below
    the gate bar. Returns the cell and its boxes in the cell's coordinates.
    """
    cell = layout.create_cell(f"{device}_strapped_{fingers}")
    place(cell, device, {"w": um(width), "l": um(length), "ng": fingers})
    finger = pya.Region(cell.begin_shapes_rec(layer(layout, "Activ"))).bbox().to_dtype(layout.dbu).top
    pitch = 0.16 + 2 * 0.11 + length  # contact, its space to the gate on each side, gate
    columns = [0.15 + column * pitch for column in range(fingers + 1)]
    right = columns[-1] + 0.15
    middle = round(finger / 2, 2)

    # strap the source and drain columns
    for column, x in enumerate(columns):
        rect(cell, "Metal1", x - 0.14, 0, x + 0.14, finger)
        low, high = (0.1, middle - 0.35) if column % 2 == 0 else (middle + 0.35, finger - 0.1)
        via_array(cell, "Via1", pya.DBox(x - 0.1, low, x + 0.1, high))
    source = rect(cell, "Metal2", 0, -2.0 if tap_to_source else 0, right, middle - 0.3)
    drain = rect(cell, "Metal2", 0, middle + 0.3, right, finger)

    # join the gates and bring them to a pad
    gate_left, gate_right = columns[0] + 0.19, columns[-1] - 0.19
    rect(cell, "GatPoly", gate_left, -0.52, gate_right, -0.18)
    contacts = int((gate_right - gate_left - 0.14 + 0.18) / 0.34)
    start = gate_left + (gate_right - gate_left - (contacts * 0.34 - 0.18)) / 2
    for index in range(contacts):
        x = snap(start + index * 0.34)
        rect(cell, "Cont", x, -0.45, x + 0.16, -0.29)
    rect(cell, "Metal1", -1.2, -0.8, gate_right, -0.24)
    pad = rect(cell, "Metal1", -1.2, -0.8, -0.4, 1.0)

    # add a tap row under the gate bar
    # Keep the tap 1 um tall. A narrower ntap1 leaves nBuLay slivers that fail NBL.a.
    well = device.startswith("p")
    place(cell, "ntap1" if well else "ptap1", {"w": um(right), "l": "1u"}, 0, -2.0)
    tap_metal = pya.DBox(0.08, -1.97, right - 0.08, -1.03)
    if tap_to_source:
        via_array(cell, "Via1", tap_metal.enlarged(-0.05, -0.05))
    if well:
        rect(cell, "NWell", -0.31, -2.24, right + 0.31, finger + 0.31)
    return cell, {"source": source, "drain": drain, "pad": pad, "tap": tap_metal, "width": right, "finger": finger}


def write(layout, cell, path):
    folder = os.path.dirname(path)
    if folder:
        os.makedirs(folder, exist_ok=True)
    layout.write(path)
    box = cell.dbbox()
    print(f"{cell.name}: {box.width():.2f} x {box.height():.2f} um written to {path}")
