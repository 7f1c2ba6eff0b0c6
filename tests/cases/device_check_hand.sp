* device check hand case: a plate between a 1 V sine and 0.3 V, a resistor from 0.3 V to ground
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
xdut a b 0 0 wrapper_hand
va a 0 sin(0 1 10meg)
.subckt wrapper_hand A B CLK GND
xplate A M cap_cmim w=10u l=10u m=1
vbias M GND 0.3
xload M GND GND rppd w=0.5u l=4u m=1
.ends wrapper_hand
.control
set num_threads=1
save v(a) v(b)
tran 1n 200n
.endc
.end
