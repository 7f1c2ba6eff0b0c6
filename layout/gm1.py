# Gm1 cell

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import geometry

# Offset of a cmim instance from its Metal5 plate's corner (Mim.c, Metal5 enclosure of MIM)
MIM_C = 0.6

# Metal5 gap between the feedback plate and the input plates, which holds the FB and G islands
ISLAND_GAP = 3.6
ISLAND_SPACE = 0.6
FB_ISLAND_HALF = 1.2
G_ISLAND = (2.0, 4.4)
ISLAND_PLATE_MARGIN = 2.0

# TopMetal1 tab reach past a plate edge, kept over TM1.b from the other net's plate
TAB_OVERLAP = 0.1
TAB_CLEARANCE = 1.7

# Inverter under the first input plate, nmos below and pmos mirrored above
INVERTER_INSET = 3.2
INVERTER_Y = 3.0
PMOS_GAP = 1.0 + geometry.NW_C
GATE_WIRE_REACH = 1.2

# OUT wire from the drains to the resistors under the feedback plate
OUT_WIRE_REACH = 9.0
OUT_WIRE_HALF = 2.0
OUT_WIRE_END = 0.5
FEEDBACK_RESISTOR_INSET = 5.0
FEEDBACK_RESISTOR_OVERLAP = 0.3
GATE_RESISTOR_INSET = 8.0
GATE_RESISTOR_RISE = 1.43

# Input bias resistor beside the inverter, with its VSS strap
INPUT_RESISTOR_GAP = 3.5
INPUT_RESISTOR_RISE = 0.6
VSS_STRAP_HEIGHT = 2.0
VSS_STRAP_OVERLAP = 0.5
VSS_STRAP_REACH = 0.3

# Metal3 wires to the islands, and the IN label below the plates' top edge
FB_WIRE_HALF = 0.5
G_WIRE_HALF = 1.0
IN_LABEL_DROP = 1.0

# rppd terminal metal, from the body's ends (um)
RPPD_TERMINAL = (0.13, 0.43)
RPPD_TERMINAL_INSET = 0.02
TERMINAL_PAD_HALF = 0.4


def resistor(top, width, length, x, y):
    """Place an rppd at (x, y); returns its lower and upper terminal metal."""
    x, y = geometry.snap(x), geometry.snap(y)
    geometry.place(top, "rppd", {"w": geometry.um(width), "l": geometry.um(length), "b": "0"}, x, y)
    near, far = RPPD_TERMINAL
    left, right = x + RPPD_TERMINAL_INSET, x + width - RPPD_TERMINAL_INSET
    return pya.DBox(left, y - far, right, y - near), pya.DBox(left, y + length + near, right, y + length + far)


def terminal_pad(top, box):
    """Grow a narrow terminal's Metal1 away from the body into a pad that takes a via stack."""
    centre = box.center().x
    pad = pya.DBox(centre - TERMINAL_PAD_HALF, box.bottom, centre + TERMINAL_PAD_HALF, box.bottom + 2 * TERMINAL_PAD_HALF)
    geometry.rect(top, "Metal1", pad.left, pad.bottom, pad.right, pad.top)
    return pad


# read the sizes
sizing, output_path = geometry.arguments(globals(), "gm1")
nmos = [geometry.size(sizing, "gm1", "nmos", key) for key in ("w_um", "l_um")] + [geometry.count(sizing, "gm1", "nmos", "ng")]
pmos = [geometry.size(sizing, "gm1", "pmos", key) for key in ("w_um", "l_um")] + [geometry.count(sizing, "gm1", "pmos", "ng")]
resistors = {name: [geometry.size(sizing, "gm1", name, key) for key in ("w_um", "l_um")]
             for name in ("feedback_resistor", "gate_bias_resistor", "input_bias_resistor")}
capacitors = {name: [geometry.size(sizing, "gm1", name, key) for key in ("w_um", "l_um")]
              + [geometry.count(sizing, "gm1", name, "plates")]
              for name in ("feedback_capacitor", "input_capacitor")}
if capacitors["feedback_capacitor"][2] != 1 or capacitors["input_capacitor"][2] != 2:
    geometry.fail("gm1 expects one feedback capacitor plate and two input capacitor plates")

layout, top = geometry.new_layout("gm1")

# place the capacitor row: feedback plate, island gap, two input plates
feedback_width, feedback_length, _ = capacitors["feedback_capacitor"]
input_width, input_length, _ = capacitors["input_capacitor"]
feedback = geometry.place(top, "cmim", {"w": geometry.um(feedback_width), "l": geometry.um(feedback_length)}, MIM_C, MIM_C)
feedback_m5 = geometry.layer_box(feedback, "Metal5")
inputs = []
left = feedback_m5.right + ISLAND_GAP
for plate in range(2):
    inputs.append(geometry.place(top, "cmim", {"w": geometry.um(input_width), "l": geometry.um(input_length)}, left + MIM_C, MIM_C))
    left = geometry.layer_box(inputs[-1], "Metal5").right
input_m5 = geometry.layer_box(inputs[0], "Metal5")

# join the two input top plates over their whole facing edges
facing = [geometry.layer_box(plate, "TopMetal1") for plate in inputs]
geometry.rect(top, "TopMetal1", facing[0].right - TAB_OVERLAP, facing[0].bottom, facing[1].left + TAB_OVERLAP, facing[0].top)

# place the inverter under the first input plate
device_x = input_m5.left + INVERTER_INSET
n_cell, n_parts = geometry.transistor(layout, "nmos", *nmos, tap_to_even=True)
p_cell, p_parts = geometry.transistor(layout, "pmos", *pmos, tap_to_even=True)
n_trans = pya.DCplxTrans(1.0, 0, False, device_x, INVERTER_Y)
p_trans = pya.DCplxTrans(1.0, 0, True, device_x, INVERTER_Y + n_parts["finger"] + PMOS_GAP + p_parts["finger"])
top.insert(pya.DCellInstArray(n_cell.cell_index(), n_trans))
top.insert(pya.DCellInstArray(p_cell.cell_index(), p_trans))
n = {key: box.transformed(n_trans) for key, box in n_parts.items() if isinstance(box, pya.DBox)}
p = {key: box.transformed(p_trans) for key, box in p_parts.items() if isinstance(box, pya.DBox)}

# join the drains (OUT)
inverter_right = device_x + max(n_parts["width"], p_parts["width"])
out = geometry.rect(top, "Metal2", device_x, n["odd"].bottom, inverter_right, p["odd"].top)

# join the gates (G) on Metal3
for pad in (n["pad"], p["pad"]):
    geometry.stack(top, pad, "Metal1", "Metal3")
gate_wire = geometry.rect(top, "Metal3", n["pad"].left - GATE_WIRE_REACH, n["pad"].bottom, n["pad"].right, p["pad"].top)

# place the feedback and gate bias resistors under the feedback plate, their OUT ends on a wide OUT wire
middle = out.center().y
out_wire = geometry.rect(top, "Metal2", feedback_m5.right - OUT_WIRE_REACH, middle - OUT_WIRE_HALF,
                         device_x + OUT_WIRE_END, middle + OUT_WIRE_HALF)
feedback_length_um = resistors["feedback_resistor"][1]
fb_end, fb_out = resistor(top, *resistors["feedback_resistor"], feedback_m5.right - FEEDBACK_RESISTOR_INSET,
                          out_wire.bottom + FEEDBACK_RESISTOR_OVERLAP - feedback_length_um - RPPD_TERMINAL[0])
gate_out, gate_end = resistor(top, *resistors["gate_bias_resistor"], feedback_m5.right - GATE_RESISTOR_INSET,
                              out_wire.bottom + GATE_RESISTOR_RISE)
for box in (fb_out, gate_out):
    geometry.via_array(top, "Via1", box.enlarged(-geometry.V1_C1, -geometry.V1_C1))

# cut islands for the top plates (FB beside the feedback resistor, G above the OUT wire) out of the gap fill (IN)
island_left, island_right = feedback_m5.right + ISLAND_SPACE, input_m5.left - ISLAND_SPACE
islands = {"FB": pya.DBox(island_left, fb_end.center().y - FB_ISLAND_HALF, island_right, fb_end.center().y + FB_ISLAND_HALF),
           "G": pya.DBox(island_left, out_wire.top + G_ISLAND[0], island_right, out_wire.top + G_ISLAND[1])}
feedback_plate = geometry.layer_box(feedback, "TopMetal1")
if islands["FB"].bottom < feedback_plate.bottom or islands["G"].top > min(facing[0].top, feedback_plate.top) - ISLAND_PLATE_MARGIN:
    geometry.fail("the capacitor plates are too short to reach the FB and G islands in this floorplan")
fill = pya.Region(pya.DBox(feedback_m5.right, 0, input_m5.left, input_m5.top).to_itype(layout.dbu))
for island in islands.values():
    fill -= pya.Region(island.enlarged(ISLAND_SPACE, ISLAND_SPACE).to_itype(layout.dbu))
top.shapes(geometry.layer(layout, "Metal5")).insert(fill)

# reach each island with a TopMetal1 tab that keeps TM1.b from the other net's plate
tabs = {"FB": pya.DBox(feedback_plate.right - TAB_OVERLAP, islands["FB"].bottom, facing[0].left - TAB_CLEARANCE, islands["FB"].top),
        "G": pya.DBox(feedback_plate.right + TAB_CLEARANCE, islands["G"].bottom, facing[0].left + TAB_OVERLAP, islands["G"].top)}
for net, island in islands.items():
    tab = tabs[net]
    geometry.rect(top, "TopMetal1", tab.left, tab.bottom, tab.right, tab.top)
    geometry.stack(top, island, "Metal3", "Metal5")
    geometry.via_array(top, "TopVia1", (tab.enlarged(-geometry.TV1_D, -geometry.TV1_D) & island.enlarged(-geometry.TV1_C, -geometry.TV1_C)))

# take the feedback resistor to its island (FB)
geometry.stack(top, fb_end, "Metal1", "Metal3")
geometry.rect(top, "Metal3", fb_end.left, islands["FB"].center().y - FB_WIRE_HALF, islands["FB"].right,
              islands["FB"].center().y + FB_WIRE_HALF)

# take the gate bias resistor to the gate island and the gate wire (G)
gate_pad = terminal_pad(top, gate_end)
geometry.stack(top, gate_pad, "Metal1", "Metal3")
geometry.rect(top, "Metal3", gate_pad.left, islands["G"].center().y - G_WIRE_HALF, gate_pad.right, gate_pad.top)
geometry.rect(top, "Metal3", gate_pad.left, islands["G"].center().y - G_WIRE_HALF, gate_wire.right,
              islands["G"].center().y + G_WIRE_HALF)

# place the input bias resistor beside the inverter, VSS below and IN above
in_vss, in_end = resistor(top, *resistors["input_bias_resistor"], inverter_right + INPUT_RESISTOR_GAP,
                          n["tap"].bottom + INPUT_RESISTOR_RISE)
geometry.via_array(top, "Via1", in_vss.enlarged(-geometry.V1_C1, -geometry.V1_C1))
geometry.rect(top, "Metal2", n["even"].right - VSS_STRAP_OVERLAP, n["even"].bottom, in_vss.right + VSS_STRAP_REACH,
              n["even"].bottom + VSS_STRAP_HEIGHT)
geometry.stack(top, terminal_pad(top, in_end), "Metal1", "Metal5")

# label the ports
geometry.label(top, "Metal5", "IN", feedback_m5.right + ISLAND_GAP / 2, input_m5.top - IN_LABEL_DROP)
geometry.label(top, "Metal2", "OUT", out.center().x, out.center().y)
geometry.label(top, "Metal2", "VSS", n["even"].center().x, n["even"].center().y)
geometry.label(top, "Metal2", "VDD", p["even"].center().x, p["even"].center().y)

geometry.write(layout, top, output_path)
