* switch_off: conductance of an off switch from an operating point, gate at 0 V, 1 mV across it
xswitch x 0 0 0 sg13_lv_nmos w={switch_w} l={switch_l} ng={switch_ng}
vdrain x 0 1m

.options klu

.control
set num_threads=1
op
let g_off = -i(vdrain) / 1m
print g_off
.endc
.end
