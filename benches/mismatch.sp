* mismatch: on-resistance and capacitance of eight z1_path cells, switch on, every trim bit off
vlo lo 0 {vdd}

* Each path driven alone at X, Y grounded
xpath1 x1 0 lo 0 0 0 0 0 0 z1_path
vx1 x1 0 dc 0 ac 1
xpath2 x2 0 lo 0 0 0 0 0 0 z1_path
vx2 x2 0 dc 0 ac 1
xpath3 x3 0 lo 0 0 0 0 0 0 z1_path
vx3 x3 0 dc 0 ac 1
xpath4 x4 0 lo 0 0 0 0 0 0 z1_path
vx4 x4 0 dc 0 ac 1
xpath5 x5 0 lo 0 0 0 0 0 0 z1_path
vx5 x5 0 dc 0 ac 1
xpath6 x6 0 lo 0 0 0 0 0 0 z1_path
vx6 x6 0 dc 0 ac 1
xpath7 x7 0 lo 0 0 0 0 0 0 z1_path
vx7 x7 0 dc 0 ac 1
xpath8 x8 0 lo 0 0 0 0 0 0 z1_path
vx8 x8 0 dc 0 ac 1

.options klu

.ac lin 1 10meg 10meg

.control
set num_threads=1
run
* Series R and C of each path from its impedance at 10 MHz
let z1 = v(x1) / (-i(vx1))
let ron1 = real(z1)
let cap1 = -1e12 / (2 * pi * 10e6 * imag(z1))
echo "ron_path1 = $&ron1"
echo "cap_path1_pf = $&cap1"
let z2 = v(x2) / (-i(vx2))
let ron2 = real(z2)
let cap2 = -1e12 / (2 * pi * 10e6 * imag(z2))
echo "ron_path2 = $&ron2"
echo "cap_path2_pf = $&cap2"
let z3 = v(x3) / (-i(vx3))
let ron3 = real(z3)
let cap3 = -1e12 / (2 * pi * 10e6 * imag(z3))
echo "ron_path3 = $&ron3"
echo "cap_path3_pf = $&cap3"
let z4 = v(x4) / (-i(vx4))
let ron4 = real(z4)
let cap4 = -1e12 / (2 * pi * 10e6 * imag(z4))
echo "ron_path4 = $&ron4"
echo "cap_path4_pf = $&cap4"
let z5 = v(x5) / (-i(vx5))
let ron5 = real(z5)
let cap5 = -1e12 / (2 * pi * 10e6 * imag(z5))
echo "ron_path5 = $&ron5"
echo "cap_path5_pf = $&cap5"
let z6 = v(x6) / (-i(vx6))
let ron6 = real(z6)
let cap6 = -1e12 / (2 * pi * 10e6 * imag(z6))
echo "ron_path6 = $&ron6"
echo "cap_path6_pf = $&cap6"
let z7 = v(x7) / (-i(vx7))
let ron7 = real(z7)
let cap7 = -1e12 / (2 * pi * 10e6 * imag(z7))
echo "ron_path7 = $&ron7"
echo "cap_path7_pf = $&cap7"
let z8 = v(x8) / (-i(vx8))
let ron8 = real(z8)
let cap8 = -1e12 / (2 * pi * 10e6 * imag(z8))
echo "ron_path8 = $&ron8"
echo "cap_path8_pf = $&cap8"

* Spread over the eight paths of one sample, in %
compose rons values ron1 ron2 ron3 ron4 ron5 ron6 ron7 ron8
compose caps values cap1 cap2 cap3 cap4 cap5 cap6 cap7 cap8
let ron_spread = 100 * (vecmax(rons) - vecmin(rons)) / mean(rons)
let cap_spread = 100 * (vecmax(caps) - vecmin(caps)) / mean(caps)
echo "ron_spread_pct = $&ron_spread"
echo "cap_spread_pct = $&cap_spread"
.endc
.end
