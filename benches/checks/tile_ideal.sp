* tile_ideal: gm1 with eight ideal-switch paths of cap_cmim, six tones
.param tone_emf=1m

xamplifier in out vdd 0 gm1
vdd vdd 0 {vdd}
cload out 0 {cload}
rsource source in 50
vlower_blocker source t1 dc 0 sin(0 {tone_emf} {flo-offset_blocker})
vlower_edge t1 t2 dc 0 sin(0 {tone_emf} {flo-offset_edge})
vlower_inband t2 t3 dc 0 sin(0 {tone_emf} {flo-offset_inband})
vupper_inband t3 t4 dc 0 sin(0 {tone_emf} {flo+offset_inband})
vupper_edge t4 t5 dc 0 sin(0 {tone_emf} {flo+offset_edge})
vupper_blocker t5 0 dc 0 sin(0 {tone_emf} {flo+offset_blocker})

* Return the path capacitors to OUT (direct = 0) or VSS (direct = 1)
rmiller return out {1m + direct*1e12}
rdirect return 0 {1m + (1-direct)*1e12}

.model ideal_switch sw vt=0.6 vh=0 ron={r_on} roff=1e12
.subckt ideal_path x y lo
s1 x s lo 0 ideal_switch
xcapacitor y s cap_cmim w={c_path_w} l={c_path_l}
.ends
xpath1 in return lo1 ideal_path
xpath2 in return lo2 ideal_path
xpath3 in return lo3 ideal_path
xpath4 in return lo4 ideal_path
xpath5 in return lo5 ideal_path
xpath6 in return lo6 ideal_path
xpath7 in return lo7 ideal_path
xpath8 in return lo8 ideal_path

vlo1 lo1 0 pulse(0 1.2 {0/(8*flo)} 20p 20p {1/(8*flo)-20p} {1/flo})
vlo2 lo2 0 pulse(0 1.2 {1/(8*flo)} 20p 20p {1/(8*flo)-20p} {1/flo})
vlo3 lo3 0 pulse(0 1.2 {2/(8*flo)} 20p 20p {1/(8*flo)-20p} {1/flo})
vlo4 lo4 0 pulse(0 1.2 {3/(8*flo)} 20p 20p {1/(8*flo)-20p} {1/flo})
vlo5 lo5 0 pulse(0 1.2 {4/(8*flo)} 20p 20p {1/(8*flo)-20p} {1/flo})
vlo6 lo6 0 pulse(0 1.2 {5/(8*flo)} 20p 20p {1/(8*flo)-20p} {1/flo})
vlo7 lo7 0 pulse(0 1.2 {6/(8*flo)} 20p 20p {1/(8*flo)-20p} {1/flo})
vlo8 lo8 0 pulse(0 1.2 {7/(8*flo)} 20p 20p {1/(8*flo)-20p} {1/flo})

.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(source) v(in) v(out) i(vdd)
tran 40p 300n 0 40p
wrdata rf.txt v(source) v(in) v(out) i(vdd)
.endc
.end
