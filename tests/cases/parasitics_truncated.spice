* Small z1_path netlist in the extractor's form, for the reduction tests
.subckt z1_path X Y LO VSS
X0 Y s cap_cmim l=10u w=10u
X1 X__label0xt0 LO s__a_1_1t0 VSS sg13_lv_nmos w=2u l=0.13u pre_layout=0
X2 s__a_1_1t1 LO X__label0xt1 VSS sg13_lv_nmos w=2u l=0.13u pre_layout=0
Rw0 X X__label0xt0 2
Rw1 X X__label0xt1 4
Rw2 s s__a_1_1t0 3
Rw3 s s__a_1_1t1 6
Rw4 s__a_1_1t0 s__a_1_1t1 9
Cw0 s VSS 4e-15
Cw1 s__a_1_1t0 VSS 1e-15
Cw2 X__label0xt0 s__a_1_1t1 2e-15
Cw3 Y VSS 3e-15
Cw4 Y s 0.5e-15
Cw5 LO VSS 1.5e-15
Cw6 LO X 0.25e-15
