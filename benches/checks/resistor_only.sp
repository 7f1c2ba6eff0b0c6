* resistor_only: the tile with every LO and TRIM input at 0 V, AC gain, S11 and noise
xdut in out 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 gm1_z1_tile
vdd vdd 0 {vdd}
cload out 0 {cload}

* The source resistor is noiseless, so the noise is referred to it at 290 K
vsource source 0 dc 0 ac 1
rsource source in 50 noisy=0

* Keep the default Sparse 1.3 solver, because ngspice 45 refuses a noise analysis under KLU
.ac lin 1 {frequency} {frequency}
.noise v(out) vsource lin 1 {frequency} {frequency}

.control
set num_threads=1
run
setplot ac1
let gamma = 2 * v(in) - 1
let gain = v(out) / v(in)
print real(gamma) imag(gamma) real(gain) imag(gain)
setplot noise1
let nf_db = 10 * log10(1 + inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 50))
print nf_db
.endc
.end
