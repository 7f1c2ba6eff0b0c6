* Quick wiring node W__k between two 100 ohm resistors with 1 fF to ground and to B: its elimination would
* add one resistor and four capacitors for four elements
.subckt dense W B
R1 W W__k 100
R2 W__k W__b 100
C1 W__k 0 1f
C2 W__k B 1f
X0 W__b B cap_cmim l=8u w=8u
.ends dense
