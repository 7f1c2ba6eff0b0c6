* Stand-in tile of known input admittance and gain for the response bench
.subckt gm1_z1_tile IN OUT LO1 LO2 LO3 LO4 LO5 LO6 LO7 LO8 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDD VSS
rin IN VSS 100
cin IN VSS 1p
eout drive VSS IN VSS -4
rout drive OUT 50
rsupply VDD VSS 240
.ends
