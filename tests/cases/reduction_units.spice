* Two cap_cmim units whose P plates are joined by 0.1 ohm, far under 30 % of their 409 ohm at 2 GHz
.subckt units P Q
X0 P__a Q cap_cmim l=8u w=8u
X1 P__b Q cap_cmim l=8u w=8u
R0 P P__a 1
R1 P__a P__b 0.1
.ends units
