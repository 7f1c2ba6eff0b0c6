* negative_capacitance: gm1 with an auxiliary inverter pair driving C_N from OUT, admittance at OUT and start-up
xdut in out vdd 0 gm1
vdd vdd 0 {vdd}
cload out 0 {cload}

* Source and test probe
vsource source 0 dc 0 ac 1 pulse(0 0 1n 20p 20p 1 2)
rsource source in 50
iprobe 0 out dc 0 ac 0

* Auxiliary circuit on its own supply, sensed at OUT
vaux vdda 0 {vdd}
vsense out sense dc 0

* First stage, inverter into a diode-connected inverter
xfirst_n first sense 0 0 sg13_lv_nmos w={first_n_w} l=0.13u ng={first_n_ng}
xfirst_p first sense vdda vdda sg13_lv_pmos w={first_p_w} l=0.13u ng={first_p_ng}
xfirst_load_n first first 0 0 sg13_lv_nmos w={first_load_n_w} l=0.13u ng={first_load_n_ng}
xfirst_load_p first first vdda vdda sg13_lv_pmos w={first_load_p_w} l=0.13u ng={first_load_p_ng}

* Second stage, the same, driving C_N
xsecond_n drive first 0 0 sg13_lv_nmos w={second_n_w} l=0.13u ng={second_n_ng}
xsecond_p drive first vdda vdda sg13_lv_pmos w={second_p_w} l=0.13u ng={second_p_ng}
xsecond_load_n drive drive 0 0 sg13_lv_nmos w={second_load_n_w} l=0.13u ng={second_load_n_ng}
xsecond_load_p drive drive vdda vdda sg13_lv_pmos w={second_load_p_w} l=0.13u ng={second_load_p_ng}

* C_N has its Metal5 plate (MINUS) on drive, so its substrate capacitance loads the stage and not OUT
xcn sense drive cap_cmim w={cn_side} l={cn_side}

.options klu

.control
set num_threads=1

* Bias and supply
op
let aux_supply_ma = -i(vaux) * 1000
let main_supply_ma = -i(vdd) * 1000
let total_supply_ma = aux_supply_ma + main_supply_ma
let out_dc = v(out)
let first_dc = v(first)
let drive_dc = v(drive)
print aux_supply_ma main_supply_ma total_supply_ma out_dc first_dc drive_dc

* Admittance of the auxiliary circuit, driven from the source
ac lin 1 0.5g 0.5g
let y_aux = i(vsense) / v(out)
let c_aux_ff_500m = imag(y_aux) / (2 * pi * 0.5e9) * 1e15
let g_aux_ms_500m = real(y_aux) * 1000
let gain_db_500m = db(v(out) / v(in))
let aux_gain_500m = mag(v(drive) / v(out))
let aux_phase_deg_500m = 180 / pi * ph(v(drive) / v(out))
let first_gain_500m = mag(v(first) / v(out))
print c_aux_ff_500m g_aux_ms_500m gain_db_500m aux_gain_500m aux_phase_deg_500m first_gain_500m
ac lin 1 1g 1g
let y_aux = i(vsense) / v(out)
let c_aux_ff_1g = imag(y_aux) / (2 * pi * 1e9) * 1e15
let g_aux_ms_1g = real(y_aux) * 1000
let gain_db_1g = db(v(out) / v(in))
let aux_gain_1g = mag(v(drive) / v(out))
let aux_phase_deg_1g = 180 / pi * ph(v(drive) / v(out))
let first_gain_1g = mag(v(first) / v(out))
print c_aux_ff_1g g_aux_ms_1g gain_db_1g aux_gain_1g aux_phase_deg_1g first_gain_1g
ac lin 1 2g 2g
let y_aux = i(vsense) / v(out)
let c_aux_ff_2g = imag(y_aux) / (2 * pi * 2e9) * 1e15
let g_aux_ms_2g = real(y_aux) * 1000
let gain_db_2g = db(v(out) / v(in))
let aux_gain_2g = mag(v(drive) / v(out))
let aux_phase_deg_2g = 180 / pi * ph(v(drive) / v(out))
let first_gain_2g = mag(v(first) / v(out))
print c_aux_ff_2g g_aux_ms_2g gain_db_2g aux_gain_2g aux_phase_deg_2g first_gain_2g

* Whole admittance at OUT, driven by the probe with the source at rest
alter @vsource[acmag] = 0
alter @iprobe[acmag] = 1
ac lin 1 0.5g 0.5g
let c_out_ff_500m = imag(1 / v(out)) / (2 * pi * 0.5e9) * 1e15
let g_out_ms_500m = real(1 / v(out)) * 1000
print c_out_ff_500m g_out_ms_500m
ac lin 1 1g 1g
let c_out_ff_1g = imag(1 / v(out)) / (2 * pi * 1e9) * 1e15
let g_out_ms_1g = real(1 / v(out)) * 1000
print c_out_ff_1g g_out_ms_1g
ac lin 1 2g 2g
let c_out_ff_2g = imag(1 / v(out)) / (2 * pi * 2e9) * 1e15
let g_out_ms_2g = real(1 / v(out)) * 1000
print c_out_ff_2g g_out_ms_2g

* Start-up from the operating point, then with a 1 mV step on the source at 1 ns
tran 20p 200n 0 20p
meas tran still_pp pp v(out) from=150n to=200n
let still_pp_mv = still_pp * 1000
print still_pp_mv
alter @vsource[pulse] = [ 0 1m 1n 20p 20p 1 2 ]
tran 20p 200n 0 20p
meas tran kick_pp pp v(out) from=150n to=200n
meas tran kick_first_pp pp v(out) from=1n to=50n
let kick_pp_mv = kick_pp * 1000
let kick_first_pp_mv = kick_first_pp * 1000
print kick_pp_mv kick_first_pp_mv
wrdata startup.txt v(out) v(drive)
.endc
.end
