* n1 hangs on A through a resistor and n3 on ground through one just under the tie value, so both stay;
* f1 and n2 carry capacitors alone and n4 only a tie, so those three are floating
.subckt joined A
R1 A n1 10
C1 n1 f1 2f
C2 f1 0 2f
Rfloat0 f1 0 1e15
C3 A n2 1f
C4 n2 0 1f
Rlarge n3 0 9.9e11
C5 A n3 0.5f
C6 n3 n4 0.5f
Rtie n4 0 1e12
C7 n4 0 0.5f
.ends joined
