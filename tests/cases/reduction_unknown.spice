* A device of a model the reduction does not know
.subckt wire A B
R1 A B 10
X0 A B nokit_device l=8u w=8u
.ends wire
