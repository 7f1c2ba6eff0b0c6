# Gm1 cell

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pcells

sizing, output_path = pcells.arguments(globals(), "gm1")

# read the sizes
nmos = [pcells.size(sizing, "gm1", "nmos", key) for key in ("w_um", "l_um")] + [pcells.count(sizing, "gm1", "nmos", "ng")]
pmos = [pcells.size(sizing, "gm1", "pmos", key) for key in ("w_um", "l_um")] + [pcells.count(sizing, "gm1", "pmos", "ng")]
resistors = {name: [pcells.size(sizing, "gm1", name, key) for key in ("w_um", "l_um")]
             for name in ("feedback_resistor", "gate_bias_resistor", "input_bias_resistor")}
capacitors = {name: [pcells.size(sizing, "gm1", name, key) for key in ("w_um", "l_um")] + [pcells.count(sizing, "gm1", name, "plates")]
              for name in ("feedback_capacitor", "input_capacitor")}
if capacitors["feedback_capacitor"][2] != 1 or capacitors["input_capacitor"][2] != 2:
    pcells.fail("gm1 expects one feedback capacitor plate and two input capacitor plates")

layout, top = pcells.new_layout("gm1")

# set the Metal5 margin around each MIM and the width of the island gap
margin = 0.6
gap = 3.6


def resistor(name, x, y):
    width, length = resistors[name]
    x, y = pcells.snap(x), pcells.snap(y)
    pcells.place(top, "rppd", {"w": pcells.um(width), "l": pcells.um(length), "b": "0"}, x, y)
    lower = pya.DBox(x + 0.02, y - 0.43, x + width - 0.02, y - 0.13)
    upper = pya.DBox(x + 0.02, y + length + 0.13, x + width - 0.02, y + length + 0.43)
    return lower, upper


def terminal_pad(box):
    """Grow a narrow terminal's Metal1 away from the body into a pad that takes a via stack."""
    pad = pya.DBox(box.center().x - 0.4, box.bottom, box.center().x + 0.4, box.bottom + 0.8)
    pcells.rect(top, "Metal1", pad.left, pad.bottom, pad.right, pad.top)
    return pad


# place the capacitor row: feedback plate, island gap, two input plates
feedback_width, feedback_length, _ = capacitors["feedback_capacitor"]
input_width, input_length, _ = capacitors["input_capacitor"]
feedback = pcells.place(top, "cmim", {"w": pcells.um(feedback_width), "l": pcells.um(feedback_length)}, margin, margin)
feedback_m5 = pcells.layer_box(feedback, "Metal5")
inputs = []
left = feedback_m5.right + gap
for plate in range(2):
    inputs.append(pcells.place(top, "cmim", {"w": pcells.um(input_width), "l": pcells.um(input_length)}, left + margin, margin))
    left = pcells.layer_box(inputs[-1], "Metal5").right
input_m5 = pcells.layer_box(inputs[0], "Metal5")

# join the two input top plates over their whole facing edges
facing = [pcells.layer_box(plate, "TopMetal1") for plate in inputs]
pcells.rect(top, "TopMetal1", facing[0].right - 0.1, facing[0].bottom, facing[1].left + 0.1, facing[0].top)

# place the inverter under the first input plate, nmos below and pmos mirrored above
device_x = input_m5.left + 3.2
n_cell, n_parts = pcells.transistor(layout, "nmos", *nmos, tap_to_source=True)
p_cell, p_parts = pcells.transistor(layout, "pmos", *pmos, tap_to_source=True)
n_trans = pya.DCplxTrans(1.0, 0, False, device_x, 3.0)
p_trans = pya.DCplxTrans(1.0, 0, True, device_x, 3.0 + n_parts["finger"] + 1.0 + 0.31 + p_parts["finger"])
top.insert(pya.DCellInstArray(n_cell.cell_index(), n_trans))
top.insert(pya.DCellInstArray(p_cell.cell_index(), p_trans))
n = {key: box.transformed(n_trans) for key, box in n_parts.items() if isinstance(box, pya.DBox)}
p = {key: box.transformed(p_trans) for key, box in p_parts.items() if isinstance(box, pya.DBox)}

# join the drains (OUT)
inverter_right = device_x + max(n_parts["width"], p_parts["width"])
out = pcells.rect(top, "Metal2", device_x, n["drain"].bottom, inverter_right, p["drain"].top)

# join the gates (G) on Metal3
for pad in (n["pad"], p["pad"]):
    pcells.stack(top, pad, "Metal1", "Metal3")
gate_wire = pcells.rect(top, "Metal3", n["pad"].left - 1.2, n["pad"].bottom, n["pad"].right, p["pad"].top)

# place the feedback and gate bias resistors under the feedback plate, their OUT ends on a wide OUT wire
middle = out.center().y
out_wire = pcells.rect(top, "Metal2", feedback_m5.right - 9.0, middle - 2.0, device_x + 0.5, middle + 2.0)
fb_end, fb_out = resistor("feedback_resistor", feedback_m5.right - 5.0,
                          out_wire.bottom + 0.3 - resistors["feedback_resistor"][1] - 0.13)
gate_out, gate_end = resistor("gate_bias_resistor", feedback_m5.right - 8.0, out_wire.bottom + 1.43)
for box in (fb_out, gate_out):
    pcells.via_array(top, "Via1", box.enlarged(-0.05, -0.05))

# cut islands for the top plates (FB beside the feedback resistor, G above the OUT wire) out of the gap fill (IN)
island_left, island_right = feedback_m5.right + 0.6, input_m5.left - 0.6
islands = {"FB": pya.DBox(island_left, fb_end.center().y - 1.2, island_right, fb_end.center().y + 1.2),
           "G": pya.DBox(island_left, out_wire.top + 2.0, island_right, out_wire.top + 4.4)}
feedback_plate = pcells.layer_box(feedback, "TopMetal1")
if islands["FB"].bottom < feedback_plate.bottom or islands["G"].top > min(facing[0].top, feedback_plate.top) - 2.0:
    pcells.fail("the capacitor plates are too short to reach the FB and G islands in this floorplan")
fill = pya.Region(pya.DBox(feedback_m5.right, 0, input_m5.left, input_m5.top).to_itype(layout.dbu))
for island in islands.values():
    fill -= pya.Region(island.enlarged(0.6, 0.6).to_itype(layout.dbu))
top.shapes(pcells.layer(layout, "Metal5")).insert(fill)

# reach each island with a TopMetal1 tab that keeps 1.64 um from the other net's plate
tabs = {"FB": pya.DBox(feedback_plate.right - 0.1, islands["FB"].bottom, facing[0].left - 1.7, islands["FB"].top),
        "G": pya.DBox(feedback_plate.right + 1.7, islands["G"].bottom, facing[0].left + 0.1, islands["G"].top)}
for net, island in islands.items():
    tab = tabs[net]
    pcells.rect(top, "TopMetal1", tab.left, tab.bottom, tab.right, tab.top)
    pcells.stack(top, island, "Metal3", "Metal5")
    pcells.via_array(top, "TopVia1", (tab.enlarged(-0.42, -0.42) & island.enlarged(-0.1, -0.1)))

# take the feedback resistor to its island (FB)
pcells.stack(top, fb_end, "Metal1", "Metal3")
pcells.rect(top, "Metal3", fb_end.left, islands["FB"].center().y - 0.5, islands["FB"].right, islands["FB"].center().y + 0.5)

# take the gate bias resistor to the gate island and the gate wire (G)
gate_pad = terminal_pad(gate_end)
pcells.stack(top, gate_pad, "Metal1", "Metal3")
pcells.rect(top, "Metal3", gate_pad.left, islands["G"].center().y - 1.0, gate_pad.right, gate_pad.top)
pcells.rect(top, "Metal3", gate_pad.left, islands["G"].center().y - 1.0, gate_wire.right, islands["G"].center().y + 1.0)

# place the input bias resistor beside the inverter, VSS below and IN above
in_vss, in_end = resistor("input_bias_resistor", inverter_right + 3.5, n["tap"].bottom + 0.6)
pcells.via_array(top, "Via1", in_vss.enlarged(-0.05, -0.05))
pcells.rect(top, "Metal2", n["source"].right - 0.5, n["source"].bottom, in_vss.right + 0.3, n["source"].bottom + 2.0)
pcells.stack(top, terminal_pad(in_end), "Metal1", "Metal5")

# label the ports
pcells.label(top, "Metal5", "IN", feedback_m5.right + gap / 2, input_m5.top - 1.0)
pcells.label(top, "Metal2", "OUT", out.center().x, out.center().y)
pcells.label(top, "Metal2", "VSS", n["source"].center().x, n["source"].center().y)
pcells.label(top, "Metal2", "VDD", p["source"].center().x, p["source"].center().y)

pcells.write(layout, top, output_path)
