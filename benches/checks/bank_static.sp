* bank_static: one z1_path with its trim bank at code and its switch held on, impedance from X with Y at VSS
xpath x 0 lo trim0 trim1 trim2 trim3 trim4 0 z1_path
vlo lo 0 {vdd}
vprobe x 0 dc 0 ac 1

* Trim code, bit k of code on TRIMk
vtrim0 trim0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vtrim1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vtrim2 trim2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vtrim3 trim3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vtrim4 trim4 0 {vdd*(floor(code/16)-2*floor(code/32))}

.options klu

.ac lin 1 {frequency} {frequency}

.control
set num_threads=1
run
let z = -1 / i(vprobe)
print real(z) imag(z)
.endc
.end
