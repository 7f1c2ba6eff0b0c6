* Small gm1 netlist in the extractor's form, for the wiring reduction tests
.subckt gm1 IN OUT VDD VSS
X0 OUT__label1xt0 g__a_1_1t0 VSS VSS sg13_lv_nmos w=2u l=0.13u pre_layout=0
X1 OUT__label1xt1 g VDD VDD sg13_lv_pmos w=3u l=0.13u pre_layout=0
X2 fb IN__label0xt0 cap_cmim l=10u w=10u
X3 g__a_1_1t1 IN__label0xt1 cap_cmim l=10u w=10u
X4 g__a_1_1t2 IN__label0xt2 cap_cmim l=10u w=10u
X5 OUT__label1xt2 fb__a_2_2t0 VSS rppd l=2u w=2u b=0 postsim=1
X6 g__a_1_1t3 OUT__label1xt3 VSS rppd l=40u w=0.5u b=0 postsim=1
X7 IN__label0xt3 VSS VSS rppd l=40u w=0.5u b=0 postsim=1
Rw0 IN IN__label0xn0 1
Rw1 IN__label0xn0 IN__label0xt0 2
Rw2 IN__label0xn0 IN__label0xt1 2
Rw3 IN__label0xt1 IN__label0xt2 0.5
Rw4 IN__label0xn0 IN__label0xt3 40
Rw5 IN__label0xt3 IN__label0xt2 60
Rw6 g__a_1_1t1 g__a_1_1t2 0.1
Rw7 g__a_1_1t2 g 6
Rw8 g__a_1_1t2 g__a_1_1t0 3
Rw9 g g__a_1_1t0 12
Rw10 g__a_1_1t3 g__a_1_1t1 30
Rw11 OUT OUT__label1xt0 0.4
Rw12 OUT OUT__label1xt1 0.4
Rw13 OUT OUT__label1xn0 1
Rw14 OUT__label1xn0 OUT__label1xt2 4
Rw15 OUT__label1xn0 OUT__label1xt3 20
Rw16 fb__a_2_2t0 fb 8
Cw0 IN VSS 1e-15
Cw1 OUT VDD 2e-15
Cw2 g VSS 3e-15
Cw3 fb VSS 0.5e-15
Cw4 g__a_1_1t1 IN__label0xn0 0.25e-15
.ends gm1
