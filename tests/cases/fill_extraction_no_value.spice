* A capacitor card without its value
.subckt wire W
C1 W f1 2f
C2 f1 0
.ends wire
