* Quick wiring on the port P and on the terminal P__t; only the bare wiring node P__n goes, and F, on capacitors alone, stays
.subckt held P Q
R1 P P__n 10
R2 P__n P__t 10
C1 P__n 0 1f
C2 P 0 1f
C3 P__t 0 1f
C4 F P 1f
C5 F 0 1f
X0 P__t Q cap_cmim l=8u w=8u
.ends held
