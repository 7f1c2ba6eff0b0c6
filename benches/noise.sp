* noise: resistor-only tile, every LO and TRIM input at 0 V, noise figure at fnoise
xdut in out lo1 lo2 lo3 lo4 lo5 lo6 lo7 lo8 trim0 trim1 trim2 trim3 trim4 vdd 0 gm1_z1_tile
vdd vdd 0 {vdd}
cload out 0 {cload}

* Hold every switch off from its own port
vlo1 lo1 0 0
vlo2 lo2 0 0
vlo3 lo3 0 0
vlo4 lo4 0 0
vlo5 lo5 0 0
vlo6 lo6 0 0
vlo7 lo7 0 0
vlo8 lo8 0 0
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4 0 0

* Noiseless source resistor, so the noise is referred to it at 290 K
vsource source 0 dc 0 ac 1
rsource source in 50 noisy=0

* Keep the default Sparse 1.3 solver, because ngspice 45 refuses a noise analysis under KLU
.noise v(out) vsource lin 1 {fnoise} {fnoise}

.control
set num_threads=1
run
setplot noise1
let nf_db = 10 * log10(1 + inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 50))
echo "nf_db = $&nf_db"
.endc
.end
