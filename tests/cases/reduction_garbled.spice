* A resistor card without its value
.subckt wire A B
R1 A B
X0 A B cap_cmim l=8u w=8u
.ends wire
