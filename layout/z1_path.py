# Z1 path cell

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import geometry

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

# read the sizes
sizing, output_path = geometry.arguments(globals(), "z1_path")
switch_width = geometry.size(sizing, "z1_path", "switch", "w_um")
switch_length = geometry.size(sizing, "z1_path", "switch", "l_um")
switch_fingers = geometry.count(sizing, "z1_path", "switch", "ng")
cap_width = geometry.size(sizing, "z1_path", "capacitor", "w_um")
cap_length = geometry.size(sizing, "z1_path", "capacitor", "l_um")
if geometry.count(sizing, "z1_path", "capacitor", "plates") != 1:
    geometry.fail("z1_path.capacitor.plates must be 1")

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

geometry.write(layout, top, output_path)
