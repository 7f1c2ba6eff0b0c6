* Extracted-style tile for the switch search: gates on pieces of LO and TRIM nets
.subckt gm1_z1_tile IN OUT LO1 LO2 LO3 LO4 LO5 LO6 LO7 LO8 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDD VSS
X0 IN LO1__label0xt0 xpath1_s VSS sg13_lv_nmos w=12u l=0.13u m=2
X1 xpath1_s TRIM2__label13xt1 xpath1_t2 VSS sg13_lv_nmos w=2u l=0.13u m=4
X2 OUT xamplifier_g VSS VSS sg13_lv_nmos w=15u l=0.13u m=16
X3 OUT LO1X_stray VSS VSS sg13_lv_nmos w=1u l=0.13u
X4 IN LO8 xpath8_s VSS sg13_lv_nmos w=12u l=0.13u
R0 LO1 LO1__label0xt0 3.5
R1 TRIM2 TRIM2__label13xt1 7.0
.ends gm1_z1_tile
