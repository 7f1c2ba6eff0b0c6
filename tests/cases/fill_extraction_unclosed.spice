* A subcircuit that never ends, as a truncated file would be
.subckt wire W
C1 W f1 2f
C2 f1 0 3f
