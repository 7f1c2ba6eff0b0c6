# Geometry helpers of the layout scripts

import os
import sys

import pya

# The sizing reader needs only the standard library, so KLayout's Python can load it
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from bareareasizer import sizing as sizing_file  # noqa: E402

LAYERS = {
    "Activ": 1, "GatPoly": 5, "Cont": 6, "Metal1": 8, "Via1": 19, "Metal2": 10,
    "Via2": 29, "Metal3": 30, "NWell": 31, "Via3": 49, "Metal4": 50, "Via4": 66, "Metal5": 67,
    "TopVia1": 125, "TopMetal1": 126, "MIM": 36, "TopMetal2": 134, "pSD": 14, "nSD": 7, "SalBlock": 28,
    "nBuLay": 32,
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]
PIN, TEXT = 2, 25

# Manufacturing grid (um)
GRID = 0.005

# Design rules of the kit (um), named as in its rule deck
CNT_A = 0.16     # Cont size
CNT_B = 0.18     # Cont space
CNT_D = 0.07     # GatPoly enclosure of Cont
CNT_F = 0.11     # Cont on Activ to GatPoly
GAT_C = 0.18     # GatPoly end cap over Activ
M1_C1 = 0.05     # Metal1 end-cap enclosure of Cont
V1_A = 0.19      # Via1 size
V1_B1 = 0.29     # Via1 space in an array
V1_C = 0.01      # Metal1 enclosure of Via1
V1_C1 = 0.05     # Metal1 end-cap enclosure of Via1
VN_A = 0.19      # Via2 to Via4 size
VN_B1 = 0.29     # Via2 to Via4 space in an array
VN_C1 = 0.05     # Metal2 to Metal5 end-cap enclosure of Via2 to Via4
TV1_A = 0.42     # TopVia1 size
TV1_B = 0.42     # TopVia1 space
TV1_C = 0.10     # Metal5 enclosure of TopVia1
TV1_D = 0.42     # TopMetal1 enclosure of TopVia1, larger than the Metal5 enclosure TV1.c
TM1_B = 1.64     # TopMetal1 space
NW_C = 0.31      # NWell enclosure of P+Activ

# Via size, array space and enclosure by the metals on both sides
VIA_RULES = {"Via1": (V1_A, V1_B1, V1_C1), "Via2": (VN_A, VN_B1, VN_C1), "Via3": (VN_A, VN_B1, VN_C1),
             "Via4": (VN_A, VN_B1, VN_C1), "TopVia1": (TV1_A, TV1_B, TV1_D)}

# Strapped transistor: first diffusion column, strap gap at the finger's middle, gate bar and tap row
COLUMN_START = 0.15
STRAP_GAP = 0.3
GATE_BAR = (-0.52, -0.18)
GATE_METAL_BOTTOM = -0.8
GATE_PAD_LEFT = -1.2
GATE_PAD_WIDTH = 0.8
GATE_PAD_TOP = 1.0
VIA_END_MARGIN = 0.1
TAP_HEIGHT = 1.0
TAP_GAP = 1.0
TAP_METAL_INSET = (0.08, 0.03)
NWELL_BELOW_TAP = 0.24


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


def place(cell, device, params, x_um=0.0, y_um=0.0):
    """Place an SG13_dev PCell at (x_um, y_um); returns the instance."""
    layout = cell.layout()
    variant = layout.create_cell(device, "SG13_dev", {key: str(value) for key, value in params.items()})
    if variant is None:
        fail(f"SG13_dev has no PCell {device}; is KLAYOUT_PATH set to the kit?")
    return cell.insert(pya.DCellInstArray(variant.cell_index(), pya.DTrans(snap(x_um), snap(y_um))))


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
    cell.shapes(layout.layer(LAYERS[metal], TEXT)).insert(pya.DText(text, x, y))
    rect(cell, metal, x - half, y - half, x + half, y + half, PIN)


def transistor(layout, device, width_um, length_um, fingers, tap_to_even, name=None, strap_gap=STRAP_GAP):
    """A MOS PCell in its own cell, with its fingers strapped.

    The diffusion columns are counted from the left. The even ones, the two outer columns among them, are
    strapped in Metal2 over the lower half of the fingers, and the odd ones over the upper half. The gates
    are joined by a poly bar below the active area, which ends in a Metal1 pad at the left (x < 0), and a
    tap row runs below the gate bar. Returns the cell and its boxes in the cell's coordinates.

    Fingers shorter than about 1.3 um need a strap_gap below the default, so that a Via1 fits on each half.
    """
    cell = layout.create_cell(name or f"{device}_strapped_{fingers}")
    place(cell, device, {"w": um(width_um), "l": um(length_um), "ng": fingers})
    finger = pya.Region(cell.begin_shapes_rec(layer(layout, "Activ"))).bbox().to_dtype(layout.dbu).top
    pitch = CNT_A + 2 * CNT_F + length_um
    columns = [COLUMN_START + column * pitch for column in range(fingers + 1)]
    right = columns[-1] + COLUMN_START
    middle = round(finger / 2, 2)

    # strap the even and odd diffusion columns
    # Widen each column's Metal1 only where its vias are. The PCell's own narrow columns carry the rest,
    # which keeps the sidewall capacitance between neighbouring columns low.
    via_half = V1_A / 2 + GRID
    for column, x in enumerate(columns):
        if column % 2 == 0:
            low, high = VIA_END_MARGIN, middle - strap_gap - V1_C1
        else:
            low, high = middle + strap_gap + V1_C1, finger - VIA_END_MARGIN
        via_array(cell, "Via1", pya.DBox(x - via_half, low, x + via_half, high))
        rect(cell, "Metal1", x - V1_A / 2 - V1_C, low - V1_C1, x + V1_A / 2 + V1_C, high + V1_C1)
    even = rect(cell, "Metal2", 0, -(TAP_GAP + TAP_HEIGHT) if tap_to_even else 0, right, middle - strap_gap)
    odd = rect(cell, "Metal2", 0, middle + strap_gap, right, finger)

    # join the gates and bring them to a pad
    gate_left, gate_right = columns[0] + CNT_A / 2 + CNT_F, columns[-1] - CNT_A / 2 - CNT_F
    bar_bottom, bar_top = GATE_BAR
    rect(cell, "GatPoly", gate_left, bar_bottom, gate_right, bar_top)
    contact_pitch = round(CNT_A + CNT_B, 3)
    contacts = int((gate_right - gate_left - 2 * CNT_D + CNT_B) / contact_pitch)
    start = gate_left + (gate_right - gate_left - (contacts * contact_pitch - CNT_B)) / 2
    contact_bottom = bar_bottom + CNT_D
    for index in range(contacts):
        x = snap(start + index * contact_pitch)
        rect(cell, "Cont", x, contact_bottom, x + CNT_A, contact_bottom + CNT_A)
    rect(cell, "Metal1", GATE_PAD_LEFT, GATE_METAL_BOTTOM, gate_right, contact_bottom + CNT_A + M1_C1)
    pad = rect(cell, "Metal1", GATE_PAD_LEFT, GATE_METAL_BOTTOM, GATE_PAD_LEFT + GATE_PAD_WIDTH, GATE_PAD_TOP)

    # add a tap row under the gate bar
    # Keep the tap 1 um tall. A narrower ntap1 leaves nBuLay slivers that fail NBL.a.
    tap_bottom = -(TAP_GAP + TAP_HEIGHT)
    well = device.startswith("p")
    place(cell, "ntap1" if well else "ptap1", {"w": um(right), "l": um(TAP_HEIGHT)}, 0, tap_bottom)
    side, end = TAP_METAL_INSET
    tap_metal = pya.DBox(side, tap_bottom + end, right - side, -TAP_GAP - end)
    if tap_to_even:
        via_array(cell, "Via1", tap_metal.enlarged(-V1_C1, -V1_C1))
    if well:
        rect(cell, "NWell", -NW_C, tap_bottom - NWELL_BELOW_TAP, right + NW_C, finger + NW_C)
    return cell, {"even": even, "odd": odd, "pad": pad, "tap": tap_metal, "width": right, "finger": finger}


def write(layout, cell, path):
    folder = os.path.dirname(path)
    if folder:
        os.makedirs(folder, exist_ok=True)
    layout.write(path)
    box = cell.dbbox()
    print(f"{cell.name}: {box.width():.2f} x {box.height():.2f} um written to {path}")
