* path_static: one z1_path with its switch held on, impedance from X with Y at VSS
xpath x 0 lo 0 z1_path
vlo lo 0 {vdd}
vprobe x 0 dc 0 ac 1

.options klu

.ac lin 1 {frequency} {frequency}

.control
set num_threads=1
run
let z = -1 / i(vprobe)
print real(z) imag(z)
.endc
.end
