* switch_op: on-resistance of the path switch from an operating point, 1 mV across it
xswitch x lo 0 0 sg13_lv_nmos w={switch_w} l={switch_l} ng={switch_ng}
vlo lo 0 {vdd}
vdrain x 0 1m

.options klu

.control
set num_threads=1
op
let r_on = -1m / i(vdrain)
print r_on
.endc
.end
