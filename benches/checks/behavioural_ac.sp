* behavioural_ac: input admittance and gain of the behavioural tile, 1 V at IN
xdut in out lo1 lo2 lo3 lo4 lo5 lo6 lo7 lo8 trim0 trim1 trim2 trim3 trim4 vdd 0 gm1_z1_tile
vdd vdd 0 {vdd}
cload out 0 {cload}
vprobe in 0 dc 0 ac 1

* Hold the LO and TRIM inputs, which the model leaves unconnected
rlo1 lo1 0 1meg
rlo2 lo2 0 1meg
rlo3 lo3 0 1meg
rlo4 lo4 0 1meg
rlo5 lo5 0 1meg
rlo6 lo6 0 1meg
rlo7 lo7 0 1meg
rlo8 lo8 0 1meg
rtrim0 trim0 0 1meg
rtrim1 trim1 0 1meg
rtrim2 trim2 0 1meg
rtrim3 trim3 0 1meg
rtrim4 trim4 0 1meg

.options klu

.ac lin 1 {frequency} {frequency}

.control
set num_threads=1
set numdgt=12
run
let y = -i(vprobe)
let h = v(out)
print real(y) imag(y) real(h) imag(h)
.endc
.end
