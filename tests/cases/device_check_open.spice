* A subcircuit without its .ends line
.subckt wrapper A B CLK GND
xload B GND GND rppd w=0.5u l=4u m=1
