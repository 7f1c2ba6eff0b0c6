* rc_equivalent: baseband RC of an N-path filter, N (R + Ron) and C
rbaseband in out {paths*(r_node+r_on)}
cbaseband out 0 {c_path}
vin in 0 dc 0 ac 1

.options klu

.control
set num_threads=1
ac dec 200 10k 10g
meas ac corner_hz when vdb(out)=-3.0103
.endc
.end
