* Two-device cell for the device check: a switch and its plate, under a wrapper
.subckt pair X Y LO VSS
xswitch X LO S VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=1
xplate Y S cap_cmim w=10u l=10u m=1
.ends pair

.subckt wrapper A B CLK GND
xinner A B CLK GND pair
xload B GND GND rppd w=0.5u l=4u m=1
.ends wrapper
