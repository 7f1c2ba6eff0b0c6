# Z1 path cell

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pcells

sizing, output_path = pcells.arguments(globals(), "z1_path")

# read the sizes
switch_width = pcells.size(sizing, "z1_path", "switch", "w_um")
switch_length = pcells.size(sizing, "z1_path", "switch", "l_um")
switch_fingers = pcells.count(sizing, "z1_path", "switch", "ng")
cap_width = pcells.size(sizing, "z1_path", "capacitor", "w_um")
cap_length = pcells.size(sizing, "z1_path", "capacitor", "l_um")
if pcells.count(sizing, "z1_path", "capacitor", "plates") != 1:
    pcells.fail("z1_path.capacitor.plates must be 1")

layout, top = pcells.new_layout("z1_path")

# place the capacitor with its Metal5 plate on the origin
margin = 0.6
pcells.place(top, "cmim", {"w": pcells.um(cap_width), "l": pcells.um(cap_length)}, margin, margin)

# tuck the switch under the bottom plate, at the left edge
switch, parts = pcells.transistor(layout, "nmos", switch_width, switch_length, switch_fingers, tap_to_source=False)
origin = pya.DTrans(2.0, 3.0)
top.insert(pya.DCellInstArray(switch.cell_index(), pya.DCplxTrans(origin)))
source = parts["source"].transformed(origin)
drain = parts["drain"].transformed(origin)
pad = parts["pad"].transformed(origin)
tap = parts["tap"].transformed(origin)

# take the source up to the bottom plate
pcells.stack(top, source, "Metal2", "Metal5")

# bring drain, gate and tap out to the left edge
pcells.rect(top, "Metal2", 0, drain.center().y - 2.0, drain.left, drain.center().y + 2.0)
pcells.stack(top, pad, "Metal1", "Metal2")
pcells.rect(top, "Metal2", 0, pad.bottom, pad.right, pad.top)
pcells.rect(top, "Metal1", 0, tap.bottom, tap.left + 0.1, tap.top)

# label the ports
pcells.label(top, "Metal2", "X", 0.5, drain.center().y)
pcells.label(top, "Metal2", "LO", 0.4, pad.center().y, 0.35)
pcells.label(top, "Metal1", "VSS", 0.4, tap.center().y, 0.35)
pcells.label(top, "TopMetal1", "Y", margin + cap_width / 2, margin + cap_length / 2)

pcells.write(layout, top, output_path)
