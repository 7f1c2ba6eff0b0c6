# Gm1 and Z1 tile

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import geometry
from bareareasizer import sizing as sizing_file

PATHS = 8
ROWS = sizing_file.TILE_ROWS

# Channel between the two columns of paths: IN in the middle, the TRIM and VSS buses and the LO risers beside it
CHANNEL = sizing_file.TILE_CHANNEL_UM
IN_TRUNK_HALF = 2.0
LO_RISER_INSET = 0.6
LO_RISER_WIDTH = 1.0
VSS_BUS_INSET = 2.4
VSS_BUS_WIDTH = 2.0
TRIM_BUS_START = 5.2
TRIM_BUS_WIDTH = 0.5
TRIM_BUS_PITCH = 1.0

# Gap below each row of paths: the LO track under the row's bottom edge, then the TRIM tracks
GAP = sizing_file.TILE_GAP_UM
LO_TRACK_DROP = 0.6
LO_TRACK_WIDTH = 1.0
TRIM_TRACK_DROP = 2.4
TRIM_TRACK_WIDTH = 0.5
TRIM_TRACK_PITCH = 1.0
VSS_TRACK_WIDTH = 1.0

# Band between gm1 and the first row, which holds the OUT bar on TopMetal1
BAND = sizing_file.TILE_BAND_UM
OUT_BAR_HEIGHT = 4.0
OUT_BAR_CLEARANCE = 3.0
OUT_RISER_HALF = 1.0

# TopMetal1 bridges between the Y plates of one column, reaching this far onto each plate
Y_BRIDGE_HALF = 8.0
PLATE_REACH = 6.0

# Filler (datatype 22): sizes, pitches and clearances from the kit's fill rules (AFil, GFil, MnFil, TM2Fil)
FILLER = 22
FILL_EDGE = 0.5
FEOL_FILL_SIZE = 4.9
FEOL_FILL_PITCH = 6.0
FEOL_FILL_SPACE = 1.1
METAL_FILL_SIZE = 4.0
METAL_FILL_PITCH = 5.8
METAL_FILL_SPACE = 0.42
METAL_FILL_TO_DEVICE = 1.0
TOP_FILL_SIZE = 8.0
TOP_FILL_PITCH = 12.0
TOP_FILL_SPACE = 3.0
LO_FILL_CLEARANCE = 3.0

# Step of the grid offsets tried for the fill beside the paths, which is drawn once and repeated at every path
GRID_OFFSET_STEP = 0.5

# Keep every metal fill level clear of IN's Metal5 and the S plates. Floating fill under a Metal5 plate brings
# it closer to the substrate, and it added about 170 fF to IN and 40 fF to each S. Those levels take 5 um
# squares at the 0.42 um fill space (MnFil.a2, MnFil.b) and 2 um squares in what is left, to stay over the 35 %
# density floor, which a 1.5 um clearance would break on Metal3. OUT keeps its fill, because clearing
# TopMetal2 over it, or the levels under its bridges and bar, took at most 30 fF off it and broke a floor.
PLATE_FILL_LEVELS = ("Metal1", "Metal2", "Metal3", "Metal4")
PLATE_FILL_CLEARANCE = 1.0
PLATE_LEVEL_FILL = ((5.0, 5.42), (2.0, 2.42))

# Fill that the copy for the project's own extraction moves to the drawing datatype. Activ fill stays on the
# filler datatype, because on the drawing datatype it is an n+ island whose junction to the substrate far
# outweighs its coupling to the wires, which is how Magic already treats it.
FLOATING_FILL = ("GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "TopMetal2")

# Stub widths from the path pins into the channel
X_STUB_HALF = 0.5
LO_STUB_HALF = 0.35


def read_cell(layout, path, name):
    """Copy the top cell of a GDS file into layout as a new cell; returns it."""
    source = pya.Layout()
    try:
        source.read(path)
    except RuntimeError as error:
        geometry.fail(f"cannot read {path}: {error}")
    top = source.top_cell()
    if top is None or top.name != name:
        geometry.fail(f"{path} must hold the single top cell {name}")
    cell = layout.create_cell(name)
    cell.copy_tree(top)
    return cell


def labels(cell):
    """Port labels of a cell by name, each a list of (layer name, x, y)."""
    layout = cell.layout()
    found = {}
    for name, number in geometry.LAYERS.items():
        index = layout.find_layer(number, geometry.TEXT)
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found.setdefault(shape.text_string, []).append((name, shape.dtext.x, shape.dtext.y))
    return found


def pin(found, name, metal=None):
    entries = [entry for entry in found.get(name, []) if metal is None or entry[0] == metal]
    if not entries:
        geometry.fail(f"the cell has no {name} label" + (f" on {metal}" if metal else ""))
    return entries[0]


def region_of(cell, names, datatype=0):
    """Merged shapes of the named layers in cell and below, in database units."""
    layout = cell.layout()
    region = pya.Region()
    for name in names:
        index = layout.find_layer(geometry.LAYERS[name], datatype)
        if index is not None:
            region += pya.Region(cell.begin_shapes_rec(index))
    return region.merged()


def squares(free, size, pitch, origin=None):
    """Squares of one size on a grid of one pitch over free's bounding box, kept where they lie wholly inside free.

    The grid starts at the box's lower left corner, or at origin (database units) when one is given.
    """
    dbu = 0.001
    box = free.bbox()
    found = pya.Region()
    if box.empty():
        return found
    step, side = round(pitch / dbu), round(size / dbu)
    start_x, start_y = (box.left, box.bottom) if origin is None else (origin.x, origin.y)
    for column in range((box.left - start_x) // step, (box.right - start_x) // step + 1):
        for row in range((box.bottom - start_y) // step, (box.top - start_y) // step + 1):
            x, y = start_x + column * step, start_y + row * step
            found.insert(pya.Box(x, y, x + side, y + side))
    return found.inside(free)


def paths_of(cell):
    """The path instances of the tile and the part of the tile that each owns, in the path's own frame.

    A path owns its row, the gap below it and its half of the channel.
    """
    layout = cell.layout()
    instances = [instance for instance in cell.each_inst() if instance.cell.name == "z1_path"]
    if len(instances) != PATHS:
        geometry.fail(f"the tile holds {len(instances)} paths, {PATHS} expected")
    own = layout.cell("z1_path").bbox()
    gap, channel = round(GAP / layout.dbu), round(CHANNEL / layout.dbu)
    return instances, pya.Box(-channel // 2, own.bottom - gap, own.right, own.top)


def repeated(cell, free, grids):
    """Squares in free, as one set in the paths' own frame drawn at every path, and a grid over the rest.

    The row pitch is no multiple of any fill pitch, so one grid over the whole tile put the fill elsewhere
    beside each LO line, which spread the LO nets by 2.8 % with the fill extracted as floating metal. The set
    beside the paths holds only squares that are free at all eight placements, on the grid offset that fits
    the most. Each (size, pitch) of grids fills what the ones before it left, its own space away from them
    and from the neighbouring parts. Returns the set in the paths' frame and the other squares.
    """
    dbu = cell.layout().dbu
    instances, part = paths_of(cell)
    common = pya.Region(part)
    owned = pya.Region()
    for instance in instances:
        common &= free.transformed(instance.cplx_trans.inverted())
        owned += pya.Region(part).transformed(instance.cplx_trans)
    elsewhere = free - owned
    beside_paths, rest = pya.Region(), pya.Region()
    for size, pitch in grids:
        space = round((pitch - size) / dbu)
        inside = part.enlarged(-space // 2, -space // 2)
        room = common & pya.Region(inside) - beside_paths.sized(space)
        offsets = range(0, round(pitch / dbu), round(GRID_OFFSET_STEP / dbu))
        beside_paths += max((squares(room, size, pitch, pya.Point(inside.left + x, inside.bottom + y))
                             for x in offsets for y in offsets), key=lambda found: found.count())
        rest += squares(elsewhere - owned.sized(space // 2) - rest.sized(space), size, pitch)
    return beside_paths, rest


def insert(cell, name, beside_paths, elsewhere):
    """Draw fill on the filler datatype of one level: the paths' set at every path, and the rest."""
    instances, _ = paths_of(cell)
    shapes = cell.shapes(cell.layout().layer(geometry.LAYERS[name], FILLER))
    for instance in instances:
        shapes.insert(beside_paths.transformed(instance.cplx_trans))
    shapes.insert(elsewhere)


def traced(cell, metal, label, label_metal):
    """Shapes of one metal on the net under a label of cell, through the metals and vias of cell and below."""
    layout = cell.layout()
    netlist = pya.LayoutToNetlist(pya.RecursiveShapeIterator(layout, cell, []))
    levels = {name: netlist.make_layer(layout.layer(geometry.LAYERS[name], 0), name)
              for name in geometry.METALS + geometry.VIAS}
    for name in levels:
        netlist.connect(levels[name])
    for lower, via, upper in zip(geometry.METALS, geometry.VIAS, geometry.METALS[1:]):
        netlist.connect(levels[lower], levels[via])
        netlist.connect(levels[via], levels[upper])
    netlist.extract_netlist()
    _, x, y = pin(labels(cell), label, label_metal)
    net = netlist.probe_net(levels[metal], pya.DPoint(x, y))
    if net is None:
        geometry.fail(f"no {metal} under the {label} label of {cell.name}")
    return netlist.shapes_of_net(net, levels[metal], True).merged()


def signal_plates(cell):
    """Metal5 of IN and of every path's S plate."""
    found = traced(cell, "Metal5", "IN", "Metal5")

    # The Y label sits on the middle of the fixed plate, whose Metal5 bottom plate is S
    plate = traced(cell.layout().cell("z1_path"), "Metal5", "Y", "TopMetal1")
    instances, _ = paths_of(cell)
    for instance in instances:
        found += plate.transformed(instance.cplx_trans)
    return found.merged()


def checkerboard(grid):
    """Split filler squares into Activ and GatPoly, two of every three Activ."""
    dbu = 0.001
    activ, poly = pya.Region(), pya.Region()
    for shape in grid.each():
        center = shape.bbox().center()
        column, row = round(center.x * dbu / FEOL_FILL_PITCH), round(center.y * dbu / FEOL_FILL_PITCH)
        (poly if (column + 2 * row) % 3 == 0 else activ).insert(shape)
    return activ, poly


def add_fill(cell, keepout):
    """Filler shapes on datatype 22 in the free space of every level, clear of drawn shapes by the fill rules.

    No level is filled within LO_FILL_CLEARANCE of keepout (the LO lines), and the fill beside the paths is
    the same at every path, so every LO line sees the same surroundings. The levels of PLATE_FILL_LEVELS
    are also kept clear of IN's Metal5 and the S plates.
    """
    layout = cell.layout()
    dbu = layout.dbu
    box = pya.Region(cell.bbox()).sized(-round(FILL_EDGE / dbu)) - keepout.sized(round(LO_FILL_CLEARANCE / dbu))
    plates = signal_plates(cell).sized(round(PLATE_FILL_CLEARANCE / dbu))

    # Front end: Activ and GatPoly filler squares on one grid, two of every three Activ
    blocked = region_of(cell, ["Activ", "GatPoly", "Cont", "NWell", "pSD", "nSD", "SalBlock", "nBuLay"])
    free = box - blocked.sized(round(FEOL_FILL_SPACE / dbu))
    beside_paths, elsewhere = repeated(cell, free, ((FEOL_FILL_SIZE, FEOL_FILL_PITCH),))
    for name, own, other in zip(("Activ", "GatPoly"), checkerboard(beside_paths), checkerboard(elsewhere)):
        insert(cell, name, own, other)

    # Back end: Metal1 to Metal4 squares clear of drawn metal and of the transistors
    transistors = region_of(cell, ["Activ", "GatPoly"]).sized(round(METAL_FILL_TO_DEVICE / dbu))
    for name in ("Metal1", "Metal2", "Metal3", "Metal4"):
        free = box - region_of(cell, [name]).sized(round(METAL_FILL_SPACE / dbu)) - transistors
        grids = ((METAL_FILL_SIZE, METAL_FILL_PITCH),)
        if name in PLATE_FILL_LEVELS:
            free -= plates
            grids = PLATE_LEVEL_FILL
        insert(cell, name, *repeated(cell, free, grids))

    # TopMetal2 squares over everything, the tile has no drawn TopMetal2
    free = box - region_of(cell, ["TopMetal2"]).sized(round(TOP_FILL_SPACE / dbu))
    insert(cell, "TopMetal2", *repeated(cell, free, ((TOP_FILL_SIZE, TOP_FILL_PITCH),)))


def fill_as_drawn(layout):
    """Move the fill of FLOATING_FILL onto each level's drawing datatype, where Magic extracts it as floating metal."""
    for name in FLOATING_FILL:
        filler = layout.find_layer(geometry.LAYERS[name], FILLER)
        if filler is not None:
            layout.move_layer(filler, layout.layer(geometry.LAYERS[name], 0))


def at(trans, x, y):
    point = trans * pya.DPoint(x, y)
    return point.x, point.y


# read the sizing and the drawn cells
sizing, output_path = geometry.arguments(globals(), "gm1_z1_tile")
if int(sizing["paths"]) != PATHS or sizing["option"] != "miller":
    geometry.fail("the tile is drawn for the Miller option with eight paths")
folder = os.path.dirname(output_path) or "."
layout, top = geometry.new_layout("gm1_z1_tile")
amplifier = read_cell(layout, os.path.join(folder, "gm1.gds"), "gm1")
path = read_cell(layout, os.path.join(folder, "z1_path.gds"), "z1_path")
path_box, amplifier_box = path.dbbox(), amplifier.dbbox()
path_pins, amplifier_pins = labels(path), labels(amplifier)
trims = sorted(name for name in path_pins if name.startswith("TRIM"))

# place the paths in two mirrored columns around the channel, the switches inward
row_pitch = path_box.height() + GAP
left_inner = path_box.width()
right_inner = left_inner + CHANNEL
centre = left_inner + CHANNEL / 2
rows_bottom = GAP
placements = []
for row in range(ROWS):
    bottom = rows_bottom + (ROWS - 1 - row) * row_pitch - path_box.bottom
    left = pya.DCplxTrans(1.0, 180, True, left_inner, bottom)
    right = pya.DCplxTrans(1.0, 0, False, right_inner, bottom)
    placements += [(2 * row + 1, left, -1), (2 * row + 2, right, 1)]
for number, trans, _ in placements:
    top.insert(pya.DCellInstArray(path.cell_index(), trans))
rows_top = rows_bottom + ROWS * row_pitch - GAP

# place gm1 above the band, its IN gap over the channel's middle
_, in_x, _ = pin(amplifier_pins, "IN")
amplifier_trans = pya.DCplxTrans(1.0, 0, False, geometry.snap(centre - in_x), geometry.snap(rows_top + BAND - amplifier_box.bottom))
top.insert(pya.DCellInstArray(amplifier.cell_index(), amplifier_trans))
amplifier_bottom = rows_top + BAND


# run the IN trunk down the channel's middle on Metal5, from gm1's IN gap to the lowest X stub
_, x_pin_x, x_pin_y = pin(path_pins, "X")
lowest_x = min(at(trans, x_pin_x, x_pin_y)[1] for _, trans, _ in placements)
trunk = geometry.rect(top, "Metal5", centre - IN_TRUNK_HALF, lowest_x - X_STUB_HALF - 1.0, centre + IN_TRUNK_HALF,
                      amplifier_bottom + 1.0)

# join each X to the trunk on Metal2 and climb to Metal5 at the trunk
for number, trans, side in placements:
    x, y = at(trans, x_pin_x, x_pin_y)
    geometry.rect(top, "Metal2", min(x, centre), y - X_STUB_HALF, max(x, centre), y + X_STUB_HALF)
    landing = pya.DBox(centre - IN_TRUNK_HALF, y - X_STUB_HALF, centre + IN_TRUNK_HALF, y + X_STUB_HALF)
    geometry.stack(top, landing, "Metal2", "Metal5")

# bring each LO from the tile's outer edge along the gap below its row, up a riser and into the pin
_, lo_pin_x, lo_pin_y = pin(path_pins, "LO")
lo_lines = pya.Region()
tile_right = right_inner + path_box.width()
for number, trans, side in placements:
    inner, y = at(trans, lo_pin_x, lo_pin_y)
    inward = -side
    row_bottom = at(trans, 0, path_box.bottom)[1]
    track_top = row_bottom - LO_TRACK_DROP
    riser_near = inner + inward * LO_RISER_INSET
    riser_far = riser_near + inward * LO_RISER_WIDTH
    outer = 0.0 if side < 0 else tile_right
    track = geometry.rect(top, "Metal2", outer, track_top - LO_TRACK_WIDTH, riser_far, track_top)
    riser = geometry.rect(top, "Metal3", riser_near, track.bottom, riser_far, y + LO_STUB_HALF)
    stub = geometry.rect(top, "Metal2", inner, y - LO_STUB_HALF, riser_far, y + LO_STUB_HALF)
    for box in (track, riser, stub):
        lo_lines.insert(box.to_itype(layout.dbu))
    for box in (track & riser, stub & riser):
        geometry.via_array(top, "Via2", box.enlarged(-geometry.VN_C1, -geometry.V1_C))
    geometry.label(top, "Metal2", f"LO{number}", outer - side * LO_TRACK_WIDTH / 2, track.center().y,
                   LO_TRACK_WIDTH / 2 - geometry.GRID)

# drop each TRIM pin to its own track in the gap below the row, and run the tracks to buses in the channel
bus_x = {name: left_inner + TRIM_BUS_START + index * TRIM_BUS_PITCH for index, name in enumerate(trims)}
lowest_track = {}
for number, trans, side in placements:
    row_bottom = at(trans, 0, path_box.bottom)[1]
    for index, name in enumerate(trims):
        _, pin_x, pin_y = pin(path_pins, name)
        x, y = at(trans, pin_x, pin_y)
        track_top = row_bottom - TRIM_TRACK_DROP - index * TRIM_TRACK_PITCH
        track_bottom = track_top - TRIM_TRACK_WIDTH
        drop = geometry.rect(top, "Metal3", x - 0.18, track_bottom, x + 0.18, row_bottom + 0.36)
        track = geometry.rect(top, "Metal2", min(x - 0.18, bus_x[name]), track_bottom,
                              max(x + 0.18, bus_x[name] + TRIM_BUS_WIDTH), track_top)
        landing = pya.DBox(bus_x[name], track_bottom, bus_x[name] + TRIM_BUS_WIDTH, track_top)
        geometry.via_array(top, "Via2", (drop & track).enlarged(-geometry.V1_C, -geometry.V1_C))
        geometry.via_array(top, "Via2", landing.enlarged(-geometry.V1_C, -geometry.V1_C))
        lowest_track[name] = min(lowest_track.get(name, track_bottom), track_bottom)
highest_track = rows_top - path_box.height() - TRIM_TRACK_DROP + 1.0
for name, x in bus_x.items():
    geometry.rect(top, "Metal3", x, 0, x + TRIM_BUS_WIDTH, highest_track)
    geometry.label(top, "Metal3", name, x + TRIM_BUS_WIDTH / 2, TRIM_BUS_WIDTH / 2, TRIM_BUS_WIDTH / 2 - geometry.GRID)

# join every path's VSS, at its inner edge and below its trim switches, to a VSS bus on each side of the channel
vss_pins = [entry for entry in path_pins["VSS"] if entry[0] == "Metal1"]
inner_vss = min(vss_pins, key=lambda entry: entry[1])
bottom_vss = max(vss_pins, key=lambda entry: entry[1])
bus_near = {-1: left_inner + VSS_BUS_INSET, 1: right_inner - VSS_BUS_INSET}
buses = {}
for side, near in bus_near.items():
    far = near - side * VSS_BUS_WIDTH
    buses[side] = geometry.rect(top, "Metal1", near, 0, far, amplifier_bottom - BAND / 2 + VSS_TRACK_WIDTH)
for number, trans, side in placements:
    bus = buses[side]
    x, y = at(trans, inner_vss[1], inner_vss[2])
    geometry.rect(top, "Metal1", x, y - 0.35, bus.right if side < 0 else bus.left, y + 0.35)
    x, y = at(trans, bottom_vss[1], bottom_vss[2])
    row_bottom = at(trans, 0, path_box.bottom)[1]
    track_top = row_bottom - TRIM_TRACK_DROP
    geometry.rect(top, "Metal1", x - 0.35, track_top - VSS_TRACK_WIDTH, x + 0.35, y + 0.35)
    geometry.rect(top, "Metal1", x, track_top - VSS_TRACK_WIDTH, bus.right if side < 0 else bus.left, track_top)
geometry.rect(top, "Metal1", buses[-1].left, 0, buses[1].right, VSS_TRACK_WIDTH)

# bring gm1's VSS down on Metal4 and across the band to both buses
_, vss_x, vss_y = pin(amplifier_pins, "VSS")
vss_x, vss_y = at(amplifier_trans, vss_x, vss_y)
band_vss = pya.DBox(vss_x - 0.5, amplifier_bottom - BAND / 2, vss_x + 0.5, amplifier_bottom - BAND / 2 + VSS_TRACK_WIDTH)
geometry.stack(top, pya.DBox(vss_x - 0.5, vss_y - 0.5, vss_x + 0.5, vss_y + 0.5), "Metal2", "Metal4")
geometry.rect(top, "Metal4", vss_x - 0.5, band_vss.bottom, vss_x + 0.5, vss_y + 0.5)
geometry.stack(top, band_vss, "Metal1", "Metal4")
geometry.rect(top, "Metal1", buses[-1].left, band_vss.bottom, max(buses[1].right, band_vss.right), band_vss.top)

# bring gm1's OUT down on Metal4 to a TopMetal1 bar across the band
_, out_x, out_y = pin(amplifier_pins, "OUT")
out_x, out_y = at(amplifier_trans, out_x, out_y)
bar_top = rows_top + OUT_BAR_CLEARANCE + OUT_BAR_HEIGHT
bar = pya.DBox(0, bar_top - OUT_BAR_HEIGHT, 0, bar_top)
geometry.stack(top, pya.DBox(out_x - OUT_RISER_HALF, out_y - 0.5, out_x + OUT_RISER_HALF, out_y + 0.5), "Metal2", "Metal4")
geometry.rect(top, "Metal4", out_x - OUT_RISER_HALF, bar.bottom, out_x + OUT_RISER_HALF, out_y + 0.5)
geometry.stack(top, pya.DBox(out_x - OUT_RISER_HALF, bar.bottom, out_x + OUT_RISER_HALF, bar.top), "Metal4", "TopMetal1")

# join every path's Y on TopMetal1 across the gaps, each column to the bar
_, y_x, y_y = pin(path_pins, "Y")
plates = [at(trans, y_x, y_y)[0] for _, trans, _ in placements]
top_plate = {}
for number, trans, side in placements:
    x, _ = at(trans, y_x, y_y)
    row_top = at(trans, 0, path_box.top)[1]
    row_bottom = at(trans, 0, path_box.bottom)[1]
    top_plate[number] = (x, row_bottom, row_top)
for number, (x, row_bottom, row_top) in top_plate.items():
    upper = number - 2
    reach = bar.top if upper < 1 else top_plate[upper][1] + PLATE_REACH
    geometry.rect(top, "TopMetal1", x - Y_BRIDGE_HALF, row_top - PLATE_REACH, x + Y_BRIDGE_HALF, reach)

    # Give the lowest row the same bridge over its gap, so that its LO line passes under OUT like the others
    if number + 2 > PATHS:
        geometry.rect(top, "TopMetal1", x - Y_BRIDGE_HALF, row_bottom - GAP, x + Y_BRIDGE_HALF, row_bottom + PLATE_REACH)
geometry.rect(top, "TopMetal1", min(plates) - Y_BRIDGE_HALF, bar.bottom, max(plates) + Y_BRIDGE_HALF, bar.top)

# label the remaining ports
geometry.label(top, "TopMetal1", "OUT", centre, (bar.bottom + bar.top) / 2)
geometry.label(top, "Metal5", "IN", centre, amplifier_bottom - BAND / 2 + 2.0)
# Label both supplies on gm1's own straps, so that its current never flows through the buses of the paths
_, vdd_x, vdd_y = pin(amplifier_pins, "VDD")
geometry.label(top, "Metal2", "VDD", *at(amplifier_trans, vdd_x, vdd_y))
geometry.label(top, "Metal2", "VSS", vss_x, vss_y)

# fill every level to the kit's global density limits, on the filler datatype
add_fill(top, lo_lines)

geometry.write(layout, top, output_path)

# write a copy with the fill as drawn metal when asked for
floating_fill_path = globals().get("metal_fill", "")
if floating_fill_path:
    fill_as_drawn(layout)
    geometry.write(layout, top, floating_fill_path)
