* npath_ideal: ideal-switch 8-path filter on a resistive source, six tones
.param tone_emf=1m

rsource source node {r_node}
cnode node 0 {c_node}
vlower_blocker source t1 dc 0 sin(0 {tone_emf} {flo-offset_blocker})
vlower_edge t1 t2 dc 0 sin(0 {tone_emf} {flo-offset_edge})
vlower_inband t2 t3 dc 0 sin(0 {tone_emf} {flo-offset_inband})
vupper_inband t3 t4 dc 0 sin(0 {tone_emf} {flo+offset_inband})
vupper_edge t4 t5 dc 0 sin(0 {tone_emf} {flo+offset_edge})
vupper_blocker t5 0 dc 0 sin(0 {tone_emf} {flo+offset_blocker})

* Switches close above half the LO swing, so each is on for exactly 1/8 of a period
.model ideal_switch sw vt=0.6 vh=0 ron={r_on} roff=1e12
.subckt ideal_path x lo
s1 x s lo 0 ideal_switch
c1 s 0 {c_path}
.ends
xpath1 node lo1 ideal_path
xpath2 node lo2 ideal_path
xpath3 node lo3 ideal_path
xpath4 node lo4 ideal_path
xpath5 node lo5 ideal_path
xpath6 node lo6 ideal_path
xpath7 node lo7 ideal_path
xpath8 node lo8 ideal_path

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
save v(source) v(node)
tran 40p 400n 0 40p
wrdata npath.txt v(source) v(node)
.endc
.end
