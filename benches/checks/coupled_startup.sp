* coupled_startup: the tile with its coupling and every LO input low, powered up with one S node 10 mV off the others
xdut in out 0 0 0 0 0 0 0 0 trim0 trim1 trim2 trim3 trim4 vdd 0 gm1_z1_tile
vdd vdd 0 {vdd}
cload out 0 {cload}
rsource in 0 50

* Trim code, bit k of code on TRIMk
vtrim0 trim0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vtrim1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vtrim2 trim2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vtrim3 trim3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vtrim4 trim4 0 {vdd*(floor(code/16)-2*floor(code/32))}

.options klu

* Start from zero with path 1's S node 10 mV off, because alike paths wake no mode of the coupled ring
* and an operating point would hold the ring's nodes where the coupling balances
.ic v(xdut.s1)=10m

.control
set num_threads=1
set numdgt=12
tran 100p 400n 0 100p uic
* Path 1 against path 5 holds only the modes that the coupling turns
let ring = v(xdut.s1) - v(xdut.s5)
meas tran early_pp pp ring from=100n to=200n
meas tran late_pp pp ring from=300n to=400n
meas tran out_pp pp v(out) from=300n to=400n
let early_pp_mv = early_pp * 1000
let late_pp_mv = late_pp * 1000
let out_pp_mv = out_pp * 1000
let nodes_high = vecmax(v(vdd))
let nodes_low = vecmin(v(vdd))
foreach node in in out xdut.xamplifier.g xdut.xamplifier.fb xdut.s1 xdut.s2 xdut.s3 xdut.s4 xdut.s5 xdut.s6 xdut.s7 xdut.s8
  let nodes_high = max(nodes_high, vecmax(v($node)))
  let nodes_low = min(nodes_low, vecmin(v($node)))
end
let nodes_low = min(nodes_low, 0)
let widest_v = nodes_high - nodes_low
print early_pp_mv late_pp_mv out_pp_mv widest_v
.endc
.end
