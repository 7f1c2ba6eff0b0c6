* feedback_branch: R_F in series with C_FB, impedance from OUT with IN at VSS
xfeedback_resistor out fb 0 rppd w={resistor_w} l={resistor_l}
xfeedback_capacitor fb 0 cap_cmim w={capacitor_w} l={capacitor_l} m={capacitor_plates}
vprobe out 0 dc 0 ac 1

.options klu

.ac lin 1 {frequency} {frequency}

.control
set num_threads=1
run
let z = -1 / i(vprobe)
print real(z) imag(z)
.endc
.end
