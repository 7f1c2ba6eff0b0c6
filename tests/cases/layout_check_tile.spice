* Eight LO nets and eight paths of an extracted tile, made up for the layout check
.subckt gm1_z1_tile IN OUT LO1 LO2 LO3 LO4 LO5 LO6 LO7 LO8 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDD VSS
X1 OUT xpath1_s__a_1_2t1 cap_cmim l=63u w=63u
X11 OUT xpath1_t4__a_3_4t1 cap_cmim l=8u w=8u m=16
Cw1 LO1__label1xt0 VSS 10f
Cw11 LO1 IN__label1xn2 2.5f
Cw21 LO1__label1xt0 LO1__label1xt1 1f
X2 OUT xpath2_s__a_1_2t2 cap_cmim l=63u w=63u
X12 OUT xpath2_t4__a_3_4t2 cap_cmim l=8u w=8u m=16
Cw2 LO2__label2xt0 VSS 10f
Cw12 LO2 IN__label1xn2 2.5f
Cw22 LO2__label2xt0 LO2__label2xt1 1f
X3 OUT xpath3_s__a_1_2t3 cap_cmim l=63u w=63u
X13 OUT xpath3_t4__a_3_4t3 cap_cmim l=8u w=8u m=16
Cw3 LO3__label3xt0 VSS 10f
Cw13 LO3 IN__label1xn2 2.5f
Cw23 LO3__label3xt0 LO3__label3xt1 1f
X4 OUT xpath4_s__a_1_2t4 cap_cmim l=63u w=63u
X14 OUT xpath4_t4__a_3_4t4 cap_cmim l=8u w=8u m=16
Cw4 LO4__label4xt0 VSS 10f
Cw14 LO4 IN__label1xn2 2.5f
Cw24 LO4__label4xt0 LO4__label4xt1 1f
X5 OUT xpath5_s__a_1_2t5 cap_cmim l=63u w=63u
X15 OUT xpath5_t4__a_3_4t5 cap_cmim l=8u w=8u m=16
Cw5 LO5__label5xt0 VSS 10f
Cw15 LO5 IN__label1xn2 2.5f
Cw25 LO5__label5xt0 LO5__label5xt1 1f
X6 OUT xpath6_s__a_1_2t6 cap_cmim l=63u w=63u
X16 OUT xpath6_t4__a_3_4t6 cap_cmim l=8u w=8u m=16
Cw6 LO6__label6xt0 VSS 10f
Cw16 LO6 IN__label1xn2 2.5f
Cw26 LO6__label6xt0 LO6__label6xt1 1f
X7 OUT xpath7_s__a_1_2t7 cap_cmim l=63u w=63u
X17 OUT xpath7_t4__a_3_4t7 cap_cmim l=8u w=8u m=16
Cw7 LO7__label7xt0 VSS 10f
Cw17 LO7 IN__label1xn2 2.5f
Cw27 LO7__label7xt0 LO7__label7xt1 1f
X8 OUT xpath8_s__a_1_2t8 cap_cmim l=63u w=63u
X18 OUT xpath8_t4__a_3_4t8 cap_cmim l=8u w=8u m=16
Cw8 LO8__label8xt0 VSS 10f
Cw18 LO8 IN__label1xn2 2.5f
Cw28 LO8__label8xt0 LO8__label8xt1 1f
.ends gm1_z1_tile
