# Copy of sizing/parasitics.toml as fitted before the wiring resistance of gm1 was added, for the table-reading tests
# Capacitance of each pair of nets (F) and the switch's series wiring (ohm), linear in the features

[z1_path]
features = ["one", "switch_w_um", "plate_area_um2", "plate_perimeter_um"]
members = ["z1_path_w24_c40", "z1_path_w24_c56", "z1_path_w24_c72", "z1_path_w48_c40", "z1_path_w48_c56", "z1_path_w48_c72", "z1_path_w96_c40", "z1_path_w96_c56", "z1_path_w96_c72"]

[z1_path.capacitance_f]
"S-VSS" = [1.20156e-15, 5.3879e-18, 7.13607e-18, 2.75251e-17]
"X-S" = [3.24972e-16, 1.32647e-16, 9.62554e-33, 1.31169e-31]
"Y-S" = [-3.27792e-16, 5.5691e-19, 4.362e-19, 1.24045e-17]
"Y-VSS" = [-4.94204e-16, -9.94077e-19, 1.95313e-22, 3.6578e-17]
"X-VSS" = [1.5314e-15, 1.63732e-18, -2.43628e-34, 1.27865e-32]
"LO-VSS" = [6.26475e-16, 2.54703e-17, -8.76077e-34, 2.48096e-32]
"X-LO" = [3.32536e-16, 1.08244e-17, 4.91002e-34, 6.26873e-33]
"S-LO" = [2.08974e-17, 9.35509e-18, 6.51042e-25, -2.1224e-23]
"Y-LO" = [9.54243e-18, 2.45734e-20, 2.60417e-23, 7.58854e-21]
"X-Y" = [4.40901e-17, 5.2505e-19, 6.51042e-23, 4.64193e-20]

[z1_path.largest_residual_f]
"S-VSS" = 1.39683e-18
"X-S" = 2.01771e-18
"Y-S" = 4.33556e-18
"Y-VSS" = 2.78929e-18
"X-VSS" = 2.57143e-21
"LO-VSS" = 1.09071e-18
"X-LO" = 3.42857e-21
"S-LO" = 3.19579e-19
"Y-LO" = 4.0627e-19
"X-Y" = 2.43706e-18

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
"S" = [0.150278, 52.0479]

[resistance.largest_residual_ohm]
"X" = 0.0176045
"S" = 0.0222672
