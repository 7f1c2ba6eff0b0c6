* A wiring resistor that joins two nets, which no extraction writes
.subckt wire A B
R1 A B 10
X0 A B cap_cmim l=8u w=8u
.ends wire
