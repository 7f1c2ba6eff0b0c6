# Copy of sizing/parasitics.toml without its [gm1_resistance] group, for the table-reading tests
# Capacitance of each pair of nets (F) and the switch's series wiring (ohm), linear in the features

[z1_path]
features = ["one", "switch_w_um", "plate_area_um2", "plate_perimeter_um", "trim_switch_w_um", "trim_plate_area_um2", "trim_plate_perimeter_um"]
members = ["z1_path_w24_c40", "z1_path_w24_c56", "z1_path_w24_c72", "z1_path_w48_c40", "z1_path_w48_c56", "z1_path_w48_c72", "z1_path_w96_c40", "z1_path_w96_c56", "z1_path_w96_c72", "z1_path_w24_c48_t8_f1", "z1_path_w48_c56_t11_f2", "z1_path_w96_c64_t14_f1.5", "z1_path_w24_c72_t10_f2", "z1_path_w48_c48_t14_f1", "z1_path_w96_c72_t8_f1.5"]

[z1_path.capacitance_f]
"S-VSS" = [6.46506e-16, 5.2335e-18, 6.92893e-18, 3.31042e-17, -2.78374e-18, -5.66862e-19, 3.5039e-18]
"X-S" = [3.2131e-16, 1.32645e-16, -1.50149e-21, 3.8961e-20, 1.06265e-20, 9.3245e-22, -3.58891e-21]
"Y-S" = [5.06562e-17, -2.94826e-18, 4.27512e-19, 1.17292e-17, -1.38039e-17, -5.88133e-19, 2.9147e-18]
"Y-VSS" = [-3.94106e-15, -4.3919e-19, -1.25568e-18, 7.03961e-17, 3.02536e-18, 1.17504e-18, 2.79116e-18]
"X-VSS" = [1.53139e-15, 1.63732e-18, -1.91353e-24, 4.96529e-23, 1.35427e-23, 1.18834e-24, -4.5738e-24]
"LO-VSS" = [6.28455e-16, 2.54712e-17, 8.11658e-22, -2.10611e-20, -5.74438e-21, -5.04054e-22, 1.94005e-21]
"X-LO" = [3.3253e-16, 1.08244e-17, -2.55138e-24, 6.62039e-23, 1.8057e-23, 1.58445e-24, -6.0984e-24]
"S-LO" = [2.14773e-17, 9.35535e-18, 2.38522e-22, -6.19313e-21, -1.68067e-21, -1.4759e-22, 5.6817e-22]
"Y-LO" = [9.70365e-18, 2.19369e-20, -6.26323e-23, 8.8517e-21, -1.53056e-20, -6.52982e-22, 3.04691e-21]
"X-Y" = [4.31136e-17, 5.07504e-19, -1.25964e-21, 7.4834e-20, -8.61337e-20, -3.0611e-21, 1.52947e-20]
"S-T" = [8.39983e-16, 3.81288e-18, 4.36297e-19, -1.11593e-17, 1.12673e-16, -4.84455e-18, 2.96095e-17]
"Y-T" = [2.84044e-15, -1.69366e-18, 1.01988e-18, -2.73392e-17, 4.69545e-18, 3.85749e-19, 3.23551e-17]
"VSS-T" = [-2.58241e-16, -7.13156e-18, -4.52961e-19, 9.66103e-18, -2.37527e-17, 7.14955e-18, 1.42764e-17]
"LO-T" = [0, 0, 0, 0, 0, 0, 0]
"S-TRIM" = [5.4024e-17, 1.37416e-19, 2.45026e-20, -6.38014e-19, -2.52459e-18, -6.26109e-19, 3.81536e-18]
"X-TRIM" = [0, 0, 0, 0, 0, 0, 0]
"Y-TRIM" = [1.31336e-16, -2.3405e-20, 4.69453e-20, -1.27447e-18, -8.64381e-19, -1.10488e-19, 6.31783e-19]
"T-TRIM" = [7.18506e-16, 9.68249e-19, 2.96703e-19, -7.83797e-18, 1.15417e-17, -1.52099e-18, 8.86056e-18]
"VSS-TRIM" = [1.62168e-15, 2.51247e-18, 6.80714e-19, -1.7936e-17, -1.30408e-17, -4.58055e-18, 2.70449e-17]
"LO-TRIM" = [0, 0, 0, 0, 0, 0, 0]

[z1_path.largest_residual_f]
"S-VSS" = 1.09862e-16
"X-S" = 2.39304e-18
"Y-S" = 5.46011e-16
"Y-VSS" = 7.94795e-16
"X-VSS" = 3.04976e-21
"LO-VSS" = 1.29361e-18
"X-LO" = 4.06634e-21
"S-LO" = 3.78706e-19
"Y-LO" = 8.34447e-19
"X-Y" = 5.49865e-18
"S-T" = 3.1499e-16
"Y-T" = 8.16915e-16
"VSS-T" = 1.83541e-15
"LO-T" = 0
"S-TRIM" = 1.49735e-17
"X-TRIM" = 0
"Y-TRIM" = 2.43148e-17
"T-TRIM" = 1.78407e-16
"VSS-TRIM" = 4.10166e-16
"LO-TRIM" = 0

[gm1]
features = ["one", "inverter_w_um", "input_plate_area_um2", "feedback_plate_area_um2"]
members = ["gm1_n100_fb70_in65", "gm1_n150_fb70_in65", "gm1_n200_fb70_in65", "gm1_n250_fb70_in65", "gm1_n150_fb55_in55", "gm1_n150_fb74_in74", "gm1_n200_fb60_in72"]

[gm1.capacitance_f]
"IN-VSS" = [7.39518e-15, -2.43291e-18, 7.77262e-18, 7.75932e-18]
"IN-VDD" = [4.70715e-16, 3.07986e-18, -3.28771e-21, -7.06625e-22]
"OUT-VSS" = [3.38795e-15, 5.48435e-17, 3.60927e-20, -5.34909e-21]
"OUT-VDD" = [1.82765e-16, 7.82051e-17, 2.45691e-21, 2.78502e-21]
"G-VSS" = [1.26937e-14, 1.41999e-17, 7.31885e-19, -6.58841e-20]
"G-VDD" = [8.01018e-16, 2.06623e-17, -1.64759e-20, 3.19614e-20]
"IN-G" = [1.19846e-14, 1.65632e-18, 9.92949e-19, -6.06441e-19]
"IN-FB" = [4.67133e-15, 3.84972e-19, -5.49303e-20, 7.31951e-19]
"FB-VSS" = [4.56112e-15, 1.7777e-19, -4.25492e-20, 9.37227e-19]
"FB-VDD" = [0, 0, 0, 0]
"OUT-G" = [1.78143e-15, 9.11477e-18, 8.9788e-22, -3.12246e-21]
"IN-OUT" = [1.28472e-15, 5.24038e-18, 9.15508e-21, -5.90082e-21]
"G-FB" = [1.32164e-15, -2.02508e-20, 3.90667e-20, 1.08936e-19]
"OUT-FB" = [2.0567e-16, 9.97825e-35, -1.4654e-35, 2.62658e-36]

[gm1.largest_residual_f]
"IN-VSS" = 1.91102e-16
"IN-VDD" = 6.64008e-17
"OUT-VSS" = 5.94949e-16
"OUT-VDD" = 7.26969e-17
"G-VSS" = 1.44529e-16
"G-VDD" = 7.83866e-17
"IN-G" = 8.0664e-16
"IN-FB" = 2.2492e-16
"FB-VSS" = 1.03946e-16
"FB-VDD" = 0
"OUT-G" = 1.57636e-17
"IN-OUT" = 1.04453e-16
"G-FB" = 1.18316e-17
"OUT-FB" = 2.21867e-31

[resistance]
features = ["one", "per_switch_w"]

[resistance.ohm]
"X" = [0.215635, 13.2979]
"S" = [0.150329, 52.043]

[resistance.largest_residual_ohm]
"X" = 0.0176045
"S" = 0.0223196

