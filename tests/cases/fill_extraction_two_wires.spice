* Wires A and B coupled through one floating square f1, with a direct coupling and A's own capacitance to ground
.subckt wires A B
C1 A f1 2f
C2 B f1 3f
C3 f1 0 5f
C4 A B 0.1f
C5 A 0 1f
Rfloat0 f1 0 1e15
.ends wires
