* Extracted-form netlist with a garbled element on a continuation line, for the reduction tests
.subckt z1_path X Y LO VSS
X0 Y s cap_cmim
+ l=10u w=10u
Cw0 s VSS
+ four
.ends z1_path
