* A cell that places a subcircuit defined nowhere
.subckt wrapper A B CLK GND
xmystery A B CLK GND nokit_device
.ends wrapper
