* A capacitor card whose value is no SPICE number
.subckt wire W
C1 W f1 2f
C2 f1 0 1.5q
.ends wire
