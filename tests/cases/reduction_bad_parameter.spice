* A cap_cmim card whose width has no value
.subckt wire A B
R1 A B 10
X0 A B cap_cmim l=8u w=
.ends wire
