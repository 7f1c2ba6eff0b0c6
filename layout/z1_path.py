# Z1 path cell

import math
import itertools
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import geometry
from bareareasizer import sizing as sizing_file

# Switch origin, clear of the cell's left edge where X, LO and VSS leave
SWITCH_ORIGIN = (2.0, 3.0)

# Metal5 between the switch and the capacitor's bottom plate
SWITCH_TO_PLATE = 1.0

# X wire to the left edge, kept above the gate pad by more than the Metal2 space
X_WIRE_CLEARANCE = 0.5

# Port labels at the left edge, and the tap's Metal1 reach onto the tap
X_LABEL_X = 0.5
LABEL_X = 0.4
SMALL_PIN_HALF = 0.35
TAP_OVERLAP = 0.1

# Trim bank plates: Metal5 space between bits (M5.f, plates over 10 um wide) and the cmim top plate inset
BANK_PLATE_SPACE = 0.6
TOP_PLATE_INSET = 0.42

# Trim switches, turned so their fingers point at the fixed plate
# The S strap sits under the fixed plate's Metal5 edge and the Tk strap just outside it, 0.25 apart for M2.e.
TRIM_STRAP_GAP = 0.125
TRIM_STRAP_CLEARANCE = 0.125
TRIM_SWITCH_SPACE = 0.5
TRIM_WIRE_MIN = 1.0
TRIM_WIRE_MAX = 2.0

# TRIM tracks on Metal3 between the trim taps and the bank, and the Y bridge over them
TRACK_START = 0.35
TRACK_WIDTH = 0.36
TRACK_SPACE = 0.3
BANK_CLEARANCE = 0.3
BRIDGE_HEIGHT = 3.0
BRIDGE_OVERLAP = 0.1

# Bits along the bank's snake from the bottom left, smallest first, and the first order the switch stack tries
SNAKE_ORDER = (0, 1, 2, 3, 4)
STACK_ORDER = (0, 3, 1, 2, 4)


def bank_slots(rows, columns):
    """Bit of each (column, row) slot of the trim bank.

    The plates run in a snake from the bottom left, up each column and down the next. Each bit then
    holds a run of neighbouring slots, so its plates join as one group, and every bit of two or more
    columns has a plate in every row, where a wire from its switch can reach it.
    """
    order = [bit for bit in SNAKE_ORDER for _ in range(2 ** bit)]
    snake = [(column, row if column % 2 == 0 else rows - 1 - row) for column in range(columns) for row in range(rows)]
    return dict(zip(snake, order))


def stack(slots, heights, bottom, pitch, plate_height, top, pad_depth):
    """Order and bottom of the trim switches up the gap, each beside a row that holds a plate of its own bit.

    Each switch takes the lowest row of its bit that it can still reach above the switch below it.
    Returns None when no order fits below top.
    """
    rows = {bit: sorted({row for (_, row), owner in slots.items() if owner == bit}) for bit in heights}
    for order in itertools.permutations(STACK_ORDER):
        placed, below = {}, bottom - TRIM_SWITCH_SPACE
        for bit in order:
            lowest = below + TRIM_SWITCH_SPACE + pad_depth
            for row in rows[bit]:
                band_bottom = bottom + row * pitch
                y = max(lowest, band_bottom + TRIM_WIRE_MIN + geometry.GRID - heights[bit])
                if y <= band_bottom + plate_height - TRIM_WIRE_MIN and y + heights[bit] <= top:
                    break
            else:
                break
            placed[bit], below = y, y + heights[bit]
        else:
            return list(order), placed
    return None


def joined(slots, bit):
    """Whether the plates of one bit touch each other as a single group."""
    members = {slot for slot, owner in slots.items() if owner == bit}
    reached, frontier = set(), [min(members)]
    while frontier:
        column, row = frontier.pop()
        if (column, row) in reached:
            continue
        reached.add((column, row))
        frontier += [slot for slot in ((column + 1, row), (column - 1, row), (column, row + 1), (column, row - 1))
                     if slot in members]
    return reached == members

# read the sizes
sizing, output_path = geometry.arguments(globals(), "z1_path")
switch_width = geometry.size(sizing, "z1_path", "switch", "w_um")
switch_length = geometry.size(sizing, "z1_path", "switch", "l_um")
switch_fingers = geometry.count(sizing, "z1_path", "switch", "ng")
cap_width = geometry.size(sizing, "z1_path", "capacitor", "w_um")
cap_length = geometry.size(sizing, "z1_path", "capacitor", "l_um")
if geometry.count(sizing, "z1_path", "capacitor", "plates") != 1:
    geometry.fail("z1_path.capacitor.plates must be 1")
trimmed = sizing_file.has_trim(sizing)
if trimmed and geometry.count(sizing, "z1_path", "trim_capacitor", "plates") != 1:
    geometry.fail("z1_path.trim_capacitor.plates must be 1")

layout, top = geometry.new_layout("z1_path")

# place the switch left of the capacitor
# The outer diffusions (even columns) go to X, so S carries only inner diffusions.
switch, parts = geometry.transistor(layout, "nmos", switch_width, switch_length, switch_fingers, tap_to_even=False)
origin = pya.DTrans(*SWITCH_ORIGIN)
top.insert(pya.DCellInstArray(switch.cell_index(), pya.DCplxTrans(origin)))
x_strap = parts["even"].transformed(origin)
s_strap = parts["odd"].transformed(origin)
pad = parts["pad"].transformed(origin)
tap = parts["tap"].transformed(origin)

# place the capacitor beside the switch, its Metal5 plate level with the switch's bottom
plate_left = x_strap.right + SWITCH_TO_PLATE
plate_bottom = tap.bottom
capacitor = geometry.place(top, "cmim", {"w": geometry.um(cap_width), "l": geometry.um(cap_length)}, 0, 0)
own_plate = geometry.layer_box(capacitor, "Metal5")
capacitor.transform(pya.DTrans(geometry.snap(plate_left - own_plate.left), geometry.snap(plate_bottom - own_plate.bottom)))
plate = geometry.layer_box(capacitor, "Metal5")

# take S up to Metal5 and across to the plate
geometry.stack(top, s_strap, "Metal2", "Metal5")
geometry.rect(top, "Metal5", s_strap.left, s_strap.bottom, plate.left, s_strap.top)

# bring X, the gate and the tap out to the left edge
geometry.rect(top, "Metal2", 0, pad.top + X_WIRE_CLEARANCE, x_strap.left, x_strap.top)
geometry.stack(top, pad, "Metal1", "Metal2")
geometry.rect(top, "Metal2", 0, pad.bottom, pad.right, pad.top)
geometry.rect(top, "Metal1", 0, tap.bottom, tap.left + TAP_OVERLAP, tap.top)

# label the ports
geometry.label(top, "Metal2", "X", X_LABEL_X, (pad.top + X_WIRE_CLEARANCE + x_strap.top) / 2)
geometry.label(top, "Metal2", "LO", LABEL_X, pad.center().y, SMALL_PIN_HALF)
geometry.label(top, "Metal1", "VSS", LABEL_X, tap.center().y, SMALL_PIN_HALF)
geometry.label(top, "TopMetal1", "Y", plate.center().x, plate.center().y)

if trimmed:
    bits = range(sizing_file.TRIM_BITS)
    unit_width = geometry.size(sizing, "z1_path", "trim_capacitor", "w_um")
    unit_length = geometry.size(sizing, "z1_path", "trim_capacitor", "l_um")
    units = {"w": geometry.um(unit_width), "l": geometry.um(unit_length)}
    fixed_top_plate = geometry.layer_box(capacitor, "TopMetal1")

    # size a switch of each bit, with its fingers along x
    switches = {}
    for bit in bits:
        entry = sizing_file.trim_switch(sizing, bit)
        switches[bit] = geometry.transistor(layout, "nmos", entry["w_um"], entry["l_um"], entry["ng"],
                                            tap_to_even=False, name=f"trim_switch_{bit}", strap_gap=TRIM_STRAP_GAP)
    finger = max(parts["finger"] for _, parts in switches.values())
    pad_depth = -switches[0][1]["pad"].left
    switch_x = plate.right + TRIM_STRAP_CLEARANCE + finger / 2 - TRIM_STRAP_GAP
    tap_right = switch_x - switches[0][1]["tap"].bottom

    # lay out the bank in rows as tall as the fixed plate
    probe = geometry.place(top, "cmim", units, 0, 0)
    unit_plate = geometry.layer_box(probe, "Metal5")
    probe.delete()
    pitch = unit_plate.width() + BANK_PLATE_SPACE
    rows = max(1, int((plate.height() + BANK_PLATE_SPACE) / pitch + 1e-6))
    columns = math.ceil((2 ** sizing_file.TRIM_BITS - 1) / rows)
    slots = bank_slots(rows, columns)
    for bit in bits:
        if not joined(slots, bit):
            geometry.fail(f"the plates of trim bit {bit} do not form one group in a {columns} x {rows} bank")

    # find an order of the switches up the gap that reaches every bit's plates
    heights = {bit: switches[bit][1]["width"] for bit in bits}
    found = stack(slots, heights, plate.bottom, pitch, unit_plate.height(), plate.top, pad_depth)
    if found is None:
        geometry.fail(f"the trim switches do not fit beside the fixed plate next to their own plates in a {columns} x {rows} bank")
    order, bottoms = found

    # give each switch a TRIM track, the lowest switch the track nearest its tap
    track_left = {bit: tap_right + TRACK_START + index * (TRACK_WIDTH + TRACK_SPACE) for index, bit in enumerate(order)}
    bank_left = geometry.snap(max(track_left.values()) + TRACK_WIDTH + BANK_CLEARANCE)

    # place the unit plates
    plates = {}
    for (column, row), bit in slots.items():
        left, bottom = bank_left + column * pitch, plate.bottom + row * pitch
        unit = geometry.place(top, "cmim", units, left - unit_plate.left, bottom - unit_plate.bottom)
        plates[(column, row)] = (geometry.layer_box(unit, "Metal5"), geometry.layer_box(unit, "MIM"))

    # join each bit's Metal5 bottom plates (Tk) across the gaps
    for (column, row), bit in slots.items():
        here = plates[(column, row)][0]
        if slots.get((column + 1, row)) == bit:
            geometry.rect(top, "Metal5", here.right, here.bottom, plates[(column + 1, row)][0].left, here.top)
        if slots.get((column, row + 1)) == bit:
            geometry.rect(top, "Metal5", here.left, here.top, here.right, plates[(column, row + 1)][0].bottom)

    # cover the bank with one TopMetal1 sheet (Y) and bridge it to the fixed plate
    # Grow the MIMs until they merge, then shrink them past their own size to the cmim top plate inset.
    grow = round((pitch - unit_plate.width()) / 2 + (unit_plate.width() - unit_width) / 2 + geometry.GRID, 3)
    sheet = pya.Region()
    for _, mim in plates.values():
        sheet.insert(mim.to_itype(layout.dbu))
    sheet = sheet.sized(round(grow / layout.dbu)).sized(-round((grow + TOP_PLATE_INSET) / layout.dbu))
    top.shapes(geometry.layer(layout, "TopMetal1")).insert(sheet)
    bridge_top = plates[(0, max(row for column, row in plates if column == 0))][1].top - TOP_PLATE_INSET
    geometry.rect(top, "TopMetal1", fixed_top_plate.right - BRIDGE_OVERLAP, bridge_top - BRIDGE_HEIGHT,
                  plates[(0, 0)][1].left + TOP_PLATE_INSET + BRIDGE_OVERLAP, bridge_top)

    # place the switches up the gap, and wire each to the first plate of its bit in a row its span reaches
    cell_bottom = top.dbbox().bottom
    taps = []
    for bit in order:
        cell, parts = switches[bit]
        y = bottoms[bit]
        reached = [slot for slot, owner in slots.items() if owner == bit
                   and min(y + parts["width"], plates[slot][0].top) - max(y, plates[slot][0].bottom) >= TRIM_WIRE_MIN - 1e-6]
        band, mim = plates[min(reached)]
        trans = pya.DCplxTrans(1.0, 90, False, switch_x, geometry.snap(y))
        top.insert(pya.DCellInstArray(cell.cell_index(), trans))
        drain, source, pad, tap = (parts[key].transformed(trans) for key in ("odd", "even", "pad", "tap"))
        taps.append(tap)

        # take the drain (S) up into the fixed plate's Metal5 edge
        geometry.stack(top, drain, "Metal2", "Metal5")
        if drain.right > plate.right:
            geometry.rect(top, "Metal5", plate.right - TRIM_STRAP_CLEARANCE, drain.bottom, drain.right, drain.top)

        # take the source (Tk) on Metal4 to the edge of its nearest plate
        geometry.stack(top, source, "Metal2", "Metal4")
        low, high = max(source.bottom, band.bottom), min(source.top, band.top)
        middle, half = (low + high) / 2, min(high - low, TRIM_WIRE_MAX) / 2
        wire = geometry.rect(top, "Metal4", source.left, middle - half, mim.left, middle + half)
        landing = pya.DBox(band.left, wire.bottom, mim.left, wire.top)
        geometry.via_array(top, "Via4", landing.enlarged(-geometry.VN_C1, -geometry.VN_C1))

        # bring the gate (TRIMk) to its own Metal3 track and down to the bottom edge
        geometry.stack(top, pad, "Metal1", "Metal2")
        track = pya.DBox(track_left[bit], cell_bottom, track_left[bit] + TRACK_WIDTH, pad.top)
        geometry.rect(top, "Metal2", pad.left, pad.bottom, track.right, pad.top)
        geometry.rect(top, "Metal3", track.left, track.bottom, track.right, track.top)
        turn = pya.DBox(track.left, pad.bottom, track.right, pad.top)
        geometry.via_array(top, "Via2", turn.enlarged(-geometry.VN_C1, -geometry.VN_C1))
        geometry.label(top, "Metal3", f"TRIM{bit}", track.center().x, cell_bottom + TRACK_WIDTH / 2, TRACK_WIDTH / 2)

    # join the trim taps (VSS) and bring them to the bottom edge
    strap = geometry.rect(top, "Metal1", taps[0].left, cell_bottom, taps[0].right, max(tap.top for tap in taps))
    geometry.label(top, "Metal1", "VSS", strap.center().x, cell_bottom + SMALL_PIN_HALF, SMALL_PIN_HALF)

geometry.write(layout, top, output_path)
