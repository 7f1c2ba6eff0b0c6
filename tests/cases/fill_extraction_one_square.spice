* Wire W over one floating fill square f1: 2 fF from the wire to the square, 3 fF from the square to ground
.subckt wire W VSS
X0 W VSS VSS VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p
+ ps=1.38u w=1u l=0.13u pre_layout=0
C1 W f1 2f
C2 f1 0 3e-15
Rfloat0 f1 0 1e15
.ends wire
