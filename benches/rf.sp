* rf: six tones from a 50 ohm source, LO running
.param tone_emf=1m

xdut in out lo1 lo2 lo3 lo4 lo5 lo6 lo7 lo8 trim0 trim1 trim2 trim3 trim4 vdd 0 gm1_z1_tile
vdd vdd 0 {vdd}
cload out 0 {cload}

* Trim code, bit k of code on TRIMk
vtrim0 trim0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vtrim1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vtrim2 trim2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vtrim3 trim3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vtrim4 trim4 0 {vdd*(floor(code/16)-2*floor(code/32))}

* Tones below and above fLO, in series with the source resistor; lower and upper switch each side on (1) or off (0)
rsource source in 50
vlower_blocker source t1 dc 0 sin(0 {lower*tone_emf} {flo-offset_blocker})
vlower_edge t1 t2 dc 0 sin(0 {lower*tone_emf} {flo-offset_edge})
vlower_inband t2 t3 dc 0 sin(0 {lower*tone_emf} {flo-offset_inband})
vupper_inband t3 t4 dc 0 sin(0 {upper*tone_emf} {flo+offset_inband})
vupper_edge t4 t5 dc 0 sin(0 {upper*tone_emf} {flo+offset_edge})
vupper_blocker t5 0 dc 0 sin(0 {upper*tone_emf} {flo+offset_blocker})

* LO phases, 12.5 % duty at half swing, 20 ps edges
vlo1 lo1 0 pulse(0 {vdd} {0/(8*flo)} 20p 20p {1/(8*flo)-20p} {1/flo})
vlo2 lo2 0 pulse(0 {vdd} {1/(8*flo)} 20p 20p {1/(8*flo)-20p} {1/flo})
vlo3 lo3 0 pulse(0 {vdd} {2/(8*flo)} 20p 20p {1/(8*flo)-20p} {1/flo})
vlo4 lo4 0 pulse(0 {vdd} {3/(8*flo)} 20p 20p {1/(8*flo)-20p} {1/flo})
vlo5 lo5 0 pulse(0 {vdd} {4/(8*flo)} 20p 20p {1/(8*flo)-20p} {1/flo})
vlo6 lo6 0 pulse(0 {vdd} {5/(8*flo)} 20p 20p {1/(8*flo)-20p} {1/flo})
vlo7 lo7 0 pulse(0 {vdd} {6/(8*flo)} 20p 20p {1/(8*flo)-20p} {1/flo})
vlo8 lo8 0 pulse(0 {vdd} {7/(8*flo)} 20p 20p {1/(8*flo)-20p} {1/flo})

* Solve with KLU. On the schematic tile it takes other time points than Sparse, so figures differ
* by up to 0.03 dB, the size of the 40 ps step's own error
.options klu

* Settle 100 ns, then keep the simulator's own points for the 200 ns window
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
