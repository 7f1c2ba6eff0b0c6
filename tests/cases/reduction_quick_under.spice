* Wiring node A__k between two 100 ohm resistors with 99 fF to ground and 0.2 fF to B: 4.96 ps, just under 5 ps
.subckt quick A B
R1 A A__k 100
R2 A__k A__b 100
C1 A__k 0 99f
C2 A__k B 0.2f
C3 A__b B 0.1f
X0 A__b B cap_cmim l=8u w=8u
.ends quick
