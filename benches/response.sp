* response: 24 tones across fLO +- 130 MHz from a 50 ohm source, LO running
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

* Tones at fLO + offset_k in series with the source resistor. No offset appears with both signs, so
* the image of every tone lands on a frequency that no source drives.
rsource source in 50
vtone1 source t1 dc 0 sin(0 {tone_emf} {flo+offset_1})
vtone2 t1 t2 dc 0 sin(0 {tone_emf} {flo+offset_2})
vtone3 t2 t3 dc 0 sin(0 {tone_emf} {flo+offset_3})
vtone4 t3 t4 dc 0 sin(0 {tone_emf} {flo+offset_4})
vtone5 t4 t5 dc 0 sin(0 {tone_emf} {flo+offset_5})
vtone6 t5 t6 dc 0 sin(0 {tone_emf} {flo+offset_6})
vtone7 t6 t7 dc 0 sin(0 {tone_emf} {flo+offset_7})
vtone8 t7 t8 dc 0 sin(0 {tone_emf} {flo+offset_8})
vtone9 t8 t9 dc 0 sin(0 {tone_emf} {flo+offset_9})
vtone10 t9 t10 dc 0 sin(0 {tone_emf} {flo+offset_10})
vtone11 t10 t11 dc 0 sin(0 {tone_emf} {flo+offset_11})
vtone12 t11 t12 dc 0 sin(0 {tone_emf} {flo+offset_12})
vtone13 t12 t13 dc 0 sin(0 {tone_emf} {flo+offset_13})
vtone14 t13 t14 dc 0 sin(0 {tone_emf} {flo+offset_14})
vtone15 t14 t15 dc 0 sin(0 {tone_emf} {flo+offset_15})
vtone16 t15 t16 dc 0 sin(0 {tone_emf} {flo+offset_16})
vtone17 t16 t17 dc 0 sin(0 {tone_emf} {flo+offset_17})
vtone18 t17 t18 dc 0 sin(0 {tone_emf} {flo+offset_18})
vtone19 t18 t19 dc 0 sin(0 {tone_emf} {flo+offset_19})
vtone20 t19 t20 dc 0 sin(0 {tone_emf} {flo+offset_20})
vtone21 t20 t21 dc 0 sin(0 {tone_emf} {flo+offset_21})
vtone22 t21 t22 dc 0 sin(0 {tone_emf} {flo+offset_22})
vtone23 t22 t23 dc 0 sin(0 {tone_emf} {flo+offset_23})
vtone24 t23 0 dc 0 sin(0 {tone_emf} {flo+offset_24})

* LO phases, 12.5 % duty at half swing, 20 ps edges
vlo1 lo1 0 pulse(0 {vdd} {0/(8*flo)} 20p 20p {1/(8*flo)-20p} {1/flo})
vlo2 lo2 0 pulse(0 {vdd} {1/(8*flo)} 20p 20p {1/(8*flo)-20p} {1/flo})
vlo3 lo3 0 pulse(0 {vdd} {2/(8*flo)} 20p 20p {1/(8*flo)-20p} {1/flo})
vlo4 lo4 0 pulse(0 {vdd} {3/(8*flo)} 20p 20p {1/(8*flo)-20p} {1/flo})
vlo5 lo5 0 pulse(0 {vdd} {4/(8*flo)} 20p 20p {1/(8*flo)-20p} {1/flo})
vlo6 lo6 0 pulse(0 {vdd} {5/(8*flo)} 20p 20p {1/(8*flo)-20p} {1/flo})
vlo7 lo7 0 pulse(0 {vdd} {6/(8*flo)} 20p 20p {1/(8*flo)-20p} {1/flo})
vlo8 lo8 0 pulse(0 {vdd} {7/(8*flo)} 20p 20p {1/(8*flo)-20p} {1/flo})

.options klu

* Settle 500 ns, then keep the simulator's own points for a 400 ns window, whose 2.5 MHz bins
* separate every tone
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(source) v(in) v(out) i(vdd)
tran 40p 900n 0 40p
wrdata response.txt v(source) v(in) v(out) i(vdd)
.endc
.end
