* Two 10 um fingers of one nmos whose drains are joined by a strap of 7.9 ohm, just under 30 % of the pair's 26.5 ohm
.subckt pair D G S VSS
X0 D__a G S VSS sg13_lv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=0.13u pre_layout=0
X1 S G D__b VSS sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.13u pre_layout=0
R0 D D__a 5
R1 D__a D__b 7.9
C0 D__a 0 1f
C1 D__b 0 2f
C2 D__b G 0.5f
.ends pair
