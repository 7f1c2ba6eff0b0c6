* Plates of two MIM groups on Y joined by 4.2 ohm: just over 1 % of the pair's 409 ohm at 2 GHz,
* and under 1 % of the single unit's 818 ohm
.subckt shared Y T1 T2
X0 Y__a T1 cap_cmim l=8u w=8u
X1 Y__a T1 cap_cmim l=8u w=8u
X2 Y__b T2 cap_cmim l=8u w=8u
R0 Y Y__a 1
R1 Y__a Y__b 4.2
.ends shared
