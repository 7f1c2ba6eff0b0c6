* cancel_startup: the tile with its auxiliary circuit and every LO and TRIM input low, from the operating point and after a 1 mV step
xdut in out 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 gm1_z1_tile
vdd vdd 0 {vdd}
cload out 0 {cload}
vsource source 0 dc 0 pulse(0 0 1n 20p 20p 1 2)
rsource source in 50

.options klu

.control
set num_threads=1
set numdgt=12
op
let supply_ma = -i(vdd) * 1000
print supply_ma

* Start from the operating point with the source at rest
tran 20p 200n 0 20p
meas tran still_pp pp v(out) from=150n to=200n
let still_pp_mv = still_pp * 1000
print still_pp_mv

* Kick the source by 1 mV at 1 ns, then read what is left and the widest swing between any two nodes
alter @vsource[pulse] = [ 0 1m 1n 20p 20p 1 2 ]
tran 20p 200n 0 20p
meas tran kick_pp pp v(out) from=150n to=200n
let kick_pp_mv = kick_pp * 1000
let nodes_high = vecmax(v(vdd))
let nodes_low = vecmin(v(vdd))
foreach node in in out xdut.xamplifier.g xdut.xamplifier.fb xdut.xpath1.s xdut.xcancel.first xdut.xcancel.first_gate xdut.xcancel.drive xdut.xcancel.drive_gate
  let nodes_high = max(nodes_high, vecmax(v($node)))
  let nodes_low = min(nodes_low, vecmin(v($node)))
end
let nodes_low = min(nodes_low, 0)
let widest_v = nodes_high - nodes_low
print kick_pp_mv widest_v
.endc
.end
