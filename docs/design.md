# Gm1 and Z1 tile design notes

The tile is an inverter-based transconductor Gm1 with a feedback impedance Z1. Z1 is the rppd resistor R_F in parallel with an 8-path switched-capacitor filter driven by 12.5 % duty-cycle LO phases. The committed sizing is the Miller option, in which each path capacitor returns to OUT and is multiplied by 1 + A in band.

## Cells

| Cell | Contents | Ports |
|---|---|---|
| `gm1` | Self-biased inverter, R_F in series with a DC-blocking capacitor C_FB from OUT to IN, input coupling capacitor C_IN from IN to the inverter gate, gate bias resistor from OUT to the gate, input bias resistor from IN to VSS | IN, OUT, VDD, VSS |
| `z1_path` | sg13_lv_nmos switch from X to the internal node S, beside a cap_cmim path capacitor from S (Metal5 plate) to Y (TopMetal1 plate) | X, Y, LO, VSS |
| `gm1_z1_tile` | `gm1` and eight `z1_path` instances, X on IN, Y on OUT (Miller) or VSS (direct), LO1 to LO8 on the path gates | IN, OUT, LO1 to LO8, VDD, VSS |

The path capacitor puts its Metal5 plate on the switched node S because that plate carries the larger capacitance to the substrate. On OUT it would add the same 48 fF per path to the 200 fF load, and a capacitance on S costs as much gain as one on OUT (section Equations).

## Layout of the cells

The layout scripts are `layout/gm1.py` and `layout/z1_path.py`. Both place the kit's SG13_dev PCells and draw their own wiring with the helpers of `layout/geometry.py`, whose design-rule values carry the names of the kit's rules (for example `V1_B1`, the Via1 space in an array). Each transistor has its fingers strapped in Metal2. The even diffusion columns, the two outer ones among them, are strapped over the lower half of the fingers and the odd ones over the upper half.

At 2 GHz the cells lose gain to their own wiring, mostly on the switched node S and on OUT. The cells were redrawn in three steps, and each step was measured on the extracted tile of the hand sizing: `gm1` and eight `z1_path` extracted by `signoff extract`, the rf bench at tt with the LO at 2 GHz, 40 ps step, both sides of fLO. Step 0 is the cells as first drawn (the generators of commit 783e510). The runs are `redraw_step0` to `redraw_step3`, four in parallel on the 8-core machine, 174 to 181 s each.

| Step | Change | Gain lower / upper (dB) | S11 lower / upper (dB) | Rejection lower / upper (dB) | Bandwidth (MHz) |
|---|---|---|---|---|---|
| 0 | cells as first drawn | 10.44 / 9.06 | -15.69 / -16.91 | 15.61 / 13.37 | 3.68 |
| 1 | switch beside the path plate instead of under it, X on the outer diffusions and S on the inner ones | 10.65 / 9.25 | -16.61 / -16.18 | 15.73 / 13.45 | 3.78 |
| 2 | Metal1 of each switch column widened only where its vias are | 10.78 / 9.35 | -15.22 / -16.77 | 15.97 / 13.65 | 4.37 |
| 3 | the same in the inverter of `gm1` | 10.88 / 9.45 | -15.44 / -16.71 | 16.04 / 13.68 | 4.54 |

The schematic tile gives 14.62 / 12.90 dB of gain and 18.13 / 15.43 dB of rejection at the same point. The lumped terms that the steps changed, per path or per cell:

| Term | Step 0 (fF) | Step 3 (fF) | Reason |
|---|---|---|---|
| X to S in each path | 9.55 | 6.69 | The switch no longer sits under the S plate. What is left is the sidewall capacitance between the Metal1 columns of the fingers, which scales with the switch width |
| S side of each switch, device model | 37.9 | 33.7 | S has the two inner diffusions instead of three with both outer ones (the drawn switch of `devices.switch`, 1 GHz, gate at 0 V) |
| OUT to VDD and VSS in `gm1` | 73.2 | 53.4 | The inverter's Metal1 columns, 0.23 um apart at full width, are now 0.33 um apart where a via needs the wider metal and 0.35 um apart elsewhere |
| S to VSS in each path | 48.3 | 47.8 | The Metal5 plate's own capacitance to the substrate, 0.6 % of the path capacitor |
| Y to VSS in each path | 10.3 | 10.2 | The TopMetal1 plate's fringe beyond the Metal5 plate |

The two largest terms left are properties of the kit's cmim plate. A Metal5 shield drawn beyond the plate was tried at 0.5, 1, 2 and 4 um (`z1_path` extracted alone). It moved Y to VSS down by only 0.4 to 2.7 fF while it put 1.2 to 9.7 fF more on S, so it is not drawn. Shorting every wiring resistance of `gm1` in the step-3 netlist raised the gain by 0.29 dB on the upper side and 0.33 dB on the lower one (run `probe_gm1_noR`), 0.10 dB of it from the supply rails and 0.19 dB from IN, OUT, the gate and FB (runs `probe_gm1_rails` and `probe_gm1_signal`). The same for `z1_path` moved nothing (run `probe_z1_noR`).

## Gate drive

The tile's IN node is held at VSS by the input bias resistor, and the inverter reaches it only through capacitors. C_IN couples IN to the inverter gate, which self-biases near VDD/2 through the gate bias resistor, and C_FB blocks DC in the feedback branch. Every switch therefore has its source and drain at 0 V DC, and an LO pulse from 0 to 1.2 V gives it the full 1.2 V of gate drive.

This scheme meets both conditions of design review R4:

- The largest voltage across any switch terminal pair is the 1.2 V LO level plus the signal swing at IN, so IN may swing 0.12 V below VSS before the 1.32 V rating is reached. The rf bench holds every device terminal pair to 1.32 V over its whole transient at every corner and LO setting and fails its run past it, but its tones are 1 mV. A 0 dBm tone at fLO + 100 MHz swings IN past the 0.12 V, so the path switches then exceed the 1.32 V rating, and no bench at that level is built. Gate to bulk is at most 1.2 V. The path capacitors hold about 0.58 V (OUT against S).
- With every LO input at 0 V each switch has VGS = 0 V at a 0 V source, so it is off. No gate-bias input is needed, and the resistor-only configuration is set from the LO ports alone.

Three other schemes were rejected:

| Scheme | Reason |
|---|---|
| Switch node at the self-bias point, 0 to 1.2 V gate | Only 0.6 V of drive, so the on-resistance is about 9.5 times that at full drive and the switches must be wide, whose capacitance at IN costs gain and match at 2 GHz |
| Capacitor in series with the filter, switches at VSS behind it | The capacitor's reactance adds to R_on out of band, so it must stay well under 10 ohm at 0.4 GHz, which needs about 100 pF (roughly 67,000 um2 of MIM) |
| LO coupled through a capacitor onto a gate biased from VDD | The gate swings from 1.05 to 2.25 V and never turns off (design review R4) |

In the chosen scheme the coupling capacitors only have to be large against the inverter's gate capacitance and against R_F, so they take about 13,000 um2.

## Hand sizing

The hand sizing came first and is kept as `sizing/hand.json`. The parasitic fit, the equation checks and the layout-aware check against the extracted tile use it, while the optimiser writes `sizing/gm1_z1_tile.json` (section Optimiser).

### Bias and supply current

The self-bias point follows from the unit-device currents below (diode-connected 10 um devices, L = 0.13 um, tt, 27 °C, the pmos source at 1.2 V). At self-bias the nmos and pmos carry the same current at the same gate and drain voltage V.

| V (V) | nmos current per 10 um (uA) | pmos current per 10 um (uA) |
|---|---|---|
| 0.50 | 93.2 | 292.1 |
| 0.55 | 178.2 | 202.4 |
| 0.60 | 304.1 | 130.9 |
| 0.65 | 475.9 | 77.0 |

With W_n = 150 um and W_p = 225 um the balance is 15 I_n(V) = 22.5 I_p(V), so I_n/I_p = 1.5. Interpolating the logarithm of the ratio between 0.55 V (0.88) and 0.60 V (2.32) gives V = 0.578 V. The nmos current there, interpolated the same way, is 238 uA per 10 um, so the supply current is 15 x 238 uA = 3.58 mA. The pytest case `test_gm1_bias_matches_hand_calculation` measured 0.571 V and 3.74 mA, 1.24 % and 4.54 % from the hand figures, and it holds the generated `gm1` netlist to windows of 1.75 % on the bias and 5.5 % on the current, each the measured error and a margin. A pmos 20 % narrow (the deliberate test bug `tests/faults/gm1_pmos_narrow.patch`) gives 0.560 V and 3.35 mA and misses both windows.

The plan asked for a supply current near 8 mA. That sizing was simulated and rejected. An inverter of W_n = 285 um and W_p = 570 um draws 8.2 mA, but its gate and Miller capacitance load IN so heavily that S11 of `gm1` alone was no better than -7.6 dB at 1.25 GHz for any R_F from 180 to about 680 ohm. The table gives the AC sweep of `gm1` alone (50 ohm source, 200 fF load, tt) that set the current instead.

| W_n (um) | W_p/W_n | IDD (mA) | R_F rppd l (um, w = 2 um) | S11 at 0.5 / 1 / 1.5 / 2 GHz (dB) | Gain at 0.5 / 2 GHz (dB) |
|---|---|---|---|---|---|
| 150 | 1.5 | 3.51 | 3 | -19.3 / -19.1 / -18.3 / -17.2 | 18.7 / 16.9 |
| 150 | 2.0 | 4.09 | 3 | -17.2 / -16.0 / -14.6 / -13.4 | 19.0 / 17.3 |
| 200 | 2.0 | 5.63 | 3 | -14.2 / -11.9 / -10.1 / -8.9 | 19.5 / 17.9 |
| 250 | 2.0 | 7.21 | 3 | -12.4 / -9.6 / -7.8 / -6.7 | 19.5 / 18.2 |

These sweeps and the tile runs below were scratch ngspice runs made during the hand sizing (schematic devices, tt, ideal sources). They are not project files.

### Feedback resistor

The input resistance of the stage is R_F / (1 + A) for an in-band gain A. For 50 ohm at A of about 6 (15.6 dB), R_F must be near 350 ohm. An rppd of w = 2 um and l = 2.5 um gives 358 ohm at tt (260 ohm/sq plus its contact heads).

### Switch

With the switch node at 0 V and full drive, the 48 um switch has R_on = 12.3 ohm at tt (device table in `docs/devices.md`). The inverter's Gm is 67.9 mS at its self-bias point, so Gm R_on is about 0.84, close to the null of the out-of-band transfer (1 - Gm Z1) of design review R2. The Ron sweep of the equation checks puts the largest rejection at 17.1 ohm in ngspice and 16.7 ohm in the equations (Miller tile of ideal switches, 1 GHz, tt), so a narrower switch gains a little rejection here. Four fingers of 12 um keep the device count low under R and C extraction.

### Path capacitor

The two-sided bandwidth of the filter is 1 / (pi N (R_node + R_on) C (1 + A)). With N = 8, R_node = R_s || R_in = 25 ohm, R_on = 12.9 ohm and A = 6, a 7.8 pF capacitor (72 x 72 um, one plate, under the PCell's 8 pF limit) gives 19 MHz by this formula. The rf bench at 1 GHz fits a two-sided width of 21.8 MHz (run `compare_tt_1g`), but the centre sits 3.5 MHz below fLO, so the signed channel bandwidth is only 14.8 MHz. A smaller capacitor widens the band but loses rejection (60 um plates gave 12.6 to 14.3 dB at 1 GHz), so rejection sets the capacitor, as in the kit notes.

### Coupling and bias parts

| Part | Size | Value | Reason |
|---|---|---|---|
| C_IN | two cap_cmim plates of 65 x 65 um | 12.7 pF | The inverter's input capacitance is 0.46 pF with OUT held (tt, 1 GHz), so the divider alone loses 0.3 dB before the Miller part of C_gd is added |
| C_FB | one cap_cmim plate of 70 x 70 um | 7.4 pF | 54 ohm at 0.4 GHz in series with 360 ohm, so \|Z\| rises by 1 % |
| Gate bias resistor | rppd 0.5 x 40 um | 20.5 kohm | Large against the gate node impedance at 0.4 GHz |
| Input bias resistor | rppd 0.5 x 40 um | 20.5 kohm | Adds about 0.01 dB to the noise figure (50 ohm against 20.5 kohm) |

The MIM area is 41,472 um2 for the eight paths and 13,350 um2 for the coupling capacitors, 54,822 um2 in all.

### Tile figures of the hand sizing

The schematic tile was simulated with the rf bench at tt and at slow_hot_bcs, one run per LO setting at the 40 ps step, and measured with the exact tone measurement (runs `compare_tt_*` and `compare_slow_hot_bcs_*` of `bareareasizer compare --corner CORNER`). Each cell gives the simulated figure and, after the slash, the prediction of the equations.

| Corner | fLO (GHz) | Side | Gain (dB) | S11 (dB) | Rejection (dB) |
|---|---|---|---|---|---|
| tt | 0.5 | lower | 17.67 / 17.78 | -11.27 / -11.29 | 22.13 / 19.50 |
| tt | 0.5 | upper | 16.72 / 16.62 | -10.85 / -10.89 | 17.90 / 18.09 |
| tt | 1 | lower | 16.91 / 16.99 | -11.20 / -11.04 | 19.97 / 18.94 |
| tt | 1 | upper | 15.42 / 15.30 | -12.04 / -12.14 | 16.96 / 17.14 |
| tt | 2 | lower | 14.62 / 14.62 | -14.15 / -13.49 | 18.13 / 17.39 |
| tt | 2 | upper | 12.90 / 12.76 | -13.66 / -13.92 | 15.43 / 15.38 |
| slow_hot_bcs | 0.5 | lower | 15.84 / 15.95 | -13.95 / -13.93 | 20.87 / 18.13 |
| slow_hot_bcs | 0.5 | upper | 14.75 / 14.62 | -14.29 / -14.33 | 16.67 / 16.80 |
| slow_hot_bcs | 1 | lower | 14.86 / 14.91 | -13.44 / -13.21 | 18.68 / 17.42 |
| slow_hot_bcs | 1 | upper | 13.28 / 13.14 | -16.84 / -16.93 | 15.72 / 15.84 |
| slow_hot_bcs | 2 | lower | 12.21 / 12.17 | -16.64 / -15.77 | 16.75 / 15.71 |
| slow_hot_bcs | 2 | upper | 10.53 / 10.36 | -18.79 / -20.10 | 14.19 / 14.07 |

| Corner | fLO (GHz) | Bandwidth (MHz) | Centre from fLO (MHz) | IDD (mA) |
|---|---|---|---|---|
| tt | 0.5 | 16.05 / 14.97 | -1.95 / -2.57 | 3.74 / 3.74 |
| tt | 1 | 14.83 / 13.62 | -3.48 / -4.09 | 3.74 / 3.74 |
| tt | 2 | 11.29 / 9.66 | -6.85 / -7.68 | 3.74 / 3.74 |
| slow_hot_bcs | 0.5 | 18.33 / 16.98 | -2.40 / -3.20 | 2.67 / 2.67 |
| slow_hot_bcs | 1 | 17.13 / 15.67 | -4.08 / -4.89 | 2.67 / 2.67 |
| slow_hot_bcs | 2 | 12.92 / 11.07 | -8.07 / -9.11 | 2.67 / 2.67 |

The hand sizing misses the channel bandwidth at every LO setting, because the filter centre sits 2 to 8 MHz below fLO and the signed figure counts that offset against the half-width. At slow_hot_bcs it also misses gain and rejection at 2 GHz. `bareareasizer predict` puts the worst figures of the five corners, schematic / layout-aware, at 10.36 / 7.06 dB of gain and 14.07 / 12.56 dB of rejection (slow_hot_bcs, 2 GHz), -8.61 / -8.74 dB of S11 (fast_cold_wcs, 0.5 GHz) and 6.79 / 0.46 MHz of bandwidth (slow_hot, 2 GHz). The optimiser sizes on the layout-aware figures (section Optimiser). The earlier figures of this section came from a measurement on a resampled grid and from tones above fLO only, and are replaced by the table above.

## Benches

The rf bench (`benches/rf.sp`) drives the tile from a 50 ohm source with six tones of 1 mV EMF each, at fLO minus and plus 5, 10 and 100 MHz, while ideal pulses from 0 to 1.2 V run the eight LO phases at 12.5 % duty with 20 ps edges. OUT carries the 200 fF load. The transient settles for 100 ns and then keeps 200 ns, which holds whole periods of fLO and of every tone. The deck writes the simulator's own time points of the EMF, IN, OUT and the supply current with `wrdata`. You can run it through `bareareasizer compare`, and `signoff` runs the same deck through the command bench described under Sign-off benches.

`bareareasizer/measure.py` reads those points. A tone's phasor is the exact integral of the waveform against the tone, with the waveform taken as piecewise linear between the simulator's points and repeated points dropped. No waveform is ever resampled onto a grid, because linear interpolation across the switching kinks read the rejection of this tile 0.9 dB low at 2 GHz. The figures follow from the phasors:

| Figure | Definition | Side reported |
|---|---|---|
| gain_db | V(OUT)/V(IN) at fLO - 5 MHz and fLO + 5 MHz | the lower |
| s11_db | Gamma = (V - 50 I)/(V + 50 I) at the port, at the same tones | the higher |
| rejection_db | transfer from the EMF to OUT at 5 MHz over the same at 100 MHz, on each side | the lower |
| bw_mhz | 2 (b - \|fc - fLO\|) from a first-order band-pass fitted with a free centre fc and half-width b to the EMF-to-OUT transfer at fLO - 10, - 5, + 5 and + 10 MHz | one figure, negative when fLO lies outside the -3 dB band |
| idd_ma | mean supply current over the window | one figure |

The measurement fails when the fit misses a tone by more than 0.1 dB, when a tone or a wave is missing, or when the window holds no whole number of periods.

### Sign-off benches

`signoff` runs the tile's benches as command benches (`python -m bareareasizer.benches rf` and `noise`), because the trim code of the path capacitors follows the corner and a plain deck cannot read the corner's name. For each corner, LO setting and mismatch sample, the command reads `SIGNOFF_CORNER` and `SIGNOFF_FLO`, takes the code from the sizing file's table, and renders `benches/rf.sp` on the header and cell netlist that `signoff` hands it. It then runs ngspice in the run's folder and prints the figures of `bareareasizer/measure.py`, the same code that the tool's own runs use. The signed S11 is listed under `as_printed`, because the row meets its maximum by being negative.

| Bench | Deck | Figures | The run fails when |
|---|---|---|---|
| rf | `benches/rf.sp` | gain_db, s11_db, rejection_db, bw_mhz (each on its worse side), idd_ma, device_v_max, code | a tone or wave is missing, the band-pass fit misses a tone by more than 0.1 dB, or any device terminal pair passes 1.32 V |
| noise | `benches/noise.sp` | nf_db at fnoise, switch_g_max_us, switches | any of the 48 switches conducts more than 1 uS |
| rf_lower, rf_upper | `benches/rf.sp` with one side's tones | image_inband, image_edge, image_blocker, image_max, and gain_db of the driven side, which the one-point gain row of the open-gate fault will read | the source drives the other side too |
| mismatch | `benches/mismatch.sp` | ron_pathN, cap_pathN_pf, ron_spread_pct, cap_spread_pct | |

The device check (`bareareasizer/device_check.py`) flattens the cell netlist below the deck's instance of the tile, finds every kit device (MOS, cap_cmim and rppd), and has ngspice print the largest magnitude across each pair of its terminals over the whole transient, 357 pairs of 104 devices for the committed tile. It covers every transient bench that has a `save` command and an `.endc` to add its lines to. `signoff` does not judge voltages across devices, so the rf run fails by itself past the 1.32 V rating, and the stretch row `device_voltage` prints the figure.

The noise bench holds every LO and TRIM input at 0 V from its own source, so the resistor-only configuration has every switch off. The source resistor is noiseless, and the noise figure is referred to 4 k T0 Rs with T0 = 290 K. Every MOS whose gate sits on an LO or TRIM input is a switch, and the bench prints the largest output conductance of them at the operating point, read from the PSP instance of each. A switch counts as on above 1 uS (a 1 Mohm path beside the 50 ohm source), and the run then fails, so the noise row cannot be met with a switch conducting. The stretch row `switch_off` prints the figure.

### Time step

The maximum transient step is the largest at which halving it moves no figure by more than 0.1 dB and the bandwidth by at most 1 %. The schematic tile of the hand sizing at tt, LO at 2 GHz, both sides, gave this table (`benches/time_step.py`, runs `time_step_5p` to `time_step_40p`, four runs in parallel on the 8-core machine):

| Maximum step (ps) | Gain (dB) | S11 (dB) | Rejection (dB) | Bandwidth (MHz) | IDD (mA) | Time points | One core (s) |
|---|---|---|---|---|---|---|---|
| 5 | 12.895 | -13.629 | 15.411 | 11.220 | 3.743 | 94462 | 34.2 |
| 10 | 12.898 | -13.654 | 15.414 | 11.235 | 3.743 | 81700 | 34.1 |
| 20 | 12.898 | -13.647 | 15.418 | 11.289 | 3.743 | 73431 | 29.7 |
| 40 | 12.897 | -13.660 | 15.426 | 11.287 | 3.743 | 73416 | 31.9 |

Every step from 5 to 40 ps agrees within 0.03 dB and 0.6 % of bandwidth, so 40 ps is used in every transient of the project. The LO edges set the time points at 2 GHz, so a longer step saves little time there.

The same table for the extracted tile of the optimum before the trim bank, `sizing/before_bank.json` (`gm1` and `z1_path` drawn and extracted with `signoff extract`, 44 MOS, 551 R and 272 C), at tt with the LO at 2 GHz, both sides, came from `benches/time_step.py --extract` on that sizing (runs `time_step_extracted_5p` to `time_step_extracted_40p`, four in parallel on the 8-core machine):

| Maximum step (ps) | Gain (dB) | S11 (dB) | Rejection (dB) | Bandwidth (MHz) | IDD (mA) | Time points | One core (s) |
|---|---|---|---|---|---|---|---|
| 5 | 11.514 | -17.403 | 12.442 | 8.280 | 3.951 | 91204 | 137.0 |
| 10 | 11.515 | -17.410 | 12.448 | 8.241 | 3.950 | 62404 | 99.3 |
| 20 | 11.507 | -17.490 | 12.446 | 8.244 | 3.950 | 56003 | 97.5 |
| 40 | 11.507 | -17.490 | 12.446 | 8.244 | 3.950 | 56003 | 96.0 |

Halving the step from 40 to 20 ps changes nothing, and from 10 to 5 ps it moves S11 by 0.007 dB and the bandwidth by 0.5 %, so the 40 ps step holds on the extracted tile too. At 20 and 40 ps the simulator already takes every time point from the LO edges and the devices, so both runs are the same.

## Equations

`bareareasizer/equations.py` predicts every row from the device characterisation. The stage outside the N-path filter is linear at its operating point, so `network()` writes its nodal admittance matrix over IN, the inverter gate, OUT and the feedback node. The inverter enters with the admittances of both devices at the self-bias point, where the diode-connected sweeps of the nmos and the pmos carry the same current. The switch drains add their capacitance to IN. The filter is a port across IN and OUT (Miller) or across IN and VSS (direct).

Each path holds a baseband voltage on its capacitor C. With the rest of the stage seen as an impedance Z(f) across the port, the filter presents

Z_N = 1 / (Y_1 (1 - a_1 Y_1 / (j 2 pi df N C + S))) - Z(fLO + df), with S = sum over m of a_m Y_m,

at fLO + df, where Y_m = 1 / (Z(m fLO + df) + R_on), a_m = sinc^2(m pi / N) and m = 1 + l N for every whole l. The sum S carries the harmonics that the staircase of capacitor voltages drives back into the port, so capacitance at IN and OUT both loads the filter and moves its centre, by about -Im(S) / (2 pi N C). On a resistive port R the baseband pole gives the two-sided bandwidth 1 / (pi N (R + R_on) C), and far out of band the filter is R_on in series with the held capacitor voltages. V(OUT)/V(IN) out of band is then (1 - Gm Z1) / (1 + Z1 / Z_L), which has its null near Gm R_on = 1, so rejection is not monotonic in R_on.

Offset tuning couples each path's node S to the paths a quarter period either side: path k takes the current gx (V(S[k+2]) - V(S[k-2])), the paths numbered by LO phase. A tone near fLO leaves path k at V e^(j 2 pi k / N), so the two neighbours hold V turned by +90 and -90 degrees, and the coupling is a baseband admittance of -2j gx on every path. It adds N times that admittance to the denominator j 2 pi df N C + S, so the centre moves up by gx / (pi C) at every LO setting while the half-width stays (`equations.coupling_admittance`). A realised cell adds its own admittance there instead, its real part widening the band.

The switched node S of each Miller path carries a capacitance C_S to ground: the switch's source side and, in the layout-aware model, the wiring and the plate's capacitance to the substrate. S follows OUT through its path capacitor while the switch is open. While it is closed, the voltage across R_on is the difference between the port voltage and the held capacitor voltage, so S still sits at OUT plus that held voltage. The equations therefore put N C_S on OUT in every phase. A capacitance C_XS across the switch ties IN to OUT in each of the N - 1 open paths. In the direct option C_S adds to the path capacitor and C_XS loads IN.

Two other forms were tried on the same runs before this one was kept: a conductance N fLO C_S between IN and OUT with (N - 1) C_S on OUT, which the plan proposed, and a switched-capacitor form that recharges C_S from IN once a period. Against the schematic tile at tt and slow_hot_bcs (runs `compare_*`) and the extracted tile of step 3 (run `redraw_step3`), the conductance put the half-width 0.4 to 2.6 MHz too wide and the in-band tones up to 1.9 dB low, and the recharged form read the extracted gain 0.6 to 0.7 dB high and its S11 up to 4.7 dB off. N C_S on OUT holds the half-width within 0.13 MHz on the schematic and 0.07 MHz on the extracted tile. The root-mean-square error over every tone level at IN and OUT of the seven runs was 0.71, 0.52 and 0.53 dB for the three forms, most of it in the lower blocker tone at 0.5 GHz, which every form reads about 2.7 dB high. Taking 48 fF off C_S in the layout-aware model of the hand sizing raises the gain at tt by 0.67, 1.30 and 2.06 dB at 0.5, 1 and 2 GHz, where the same change in the extracted netlists of the first cells gave 0.65, 1.26 and 1.94 dB (kit notes, Parasitics of the first cells).

The noise figure of the resistor-only configuration sums the thermal noise of R_F, the bias resistors and the drain noise of both devices at OUT, and refers it to the 50 ohm source at 290 K. The tile box is the floorplan that the tile's layout script draws (`equations.drawn_tile_box`, section Tile layout), grown until Metal5 stays at or below 60 % and TopMetal1 at or below 70 % of the box.

### Layout-aware model

`bareareasizer/parasitics.py` draws and extracts a fixed fitting set with the project's layout scripts and `signoff extract` (R and C): nine `z1_path` sizings, switches of 24, 48 and 96 um at 12 um fingers by square plates of 40, 56 and 72 um, and seven `gm1` sizings, nmos of 100 to 250 um with the pmos 1.5 times wider and the feedback and input plates from 55 to 74 um. Each extracted netlist is reduced to the capacitance between every pair of nets, a net's pieces summed, and for `z1_path` to the wiring resistance from the X port to the X diffusions and from the S plate to the S diffusions, with the diffusions of each side tied. Each term is fitted by least squares as a linear function of a few sizes:

| Cell | Features |
|---|---|
| `z1_path` | switch width, Metal5 plate area, Metal5 plate perimeter |
| `gm1` | nmos plus pmos width, Metal5 area of the input plates, Metal5 area of the feedback plate |
| switch wiring | 1 / switch width |
| `gm1` wiring | 1 / (nmos plus pmos width), length of the input plates |

The wiring resistance of `gm1` is reduced the same way. Each extracted netlist gives the resistance between the places where the model's elements attach, with the device terminals at each end tied:

| Term | From | To | Enters as |
|---|---|---|---|
| IN | the IN port | the IN plates of C_IN and C_FB | a resistor from the IN port to a node that carries C_IN, C_FB, the input bias resistor and the IN capacitance of `gm1` |
| G | the G plates of C_IN | the inverter gates | a resistor from the C_IN plates, which also carry the gate bias resistor, to the inverter gate |
| OUT | the OUT port | the inverter drains | a resistor from a drain node, which carries the OUT capacitance of `gm1`, to the OUT port |
| RF_OUT | the OUT port | R_F | added to R_F |
| FB | R_F | the C_FB plate | added to R_F |

At the hand sizing the five terms are 0.50, 3.60, 0.11, 5.05 and 8.79 ohm, with a largest residual of 0.005 ohm over the fitting set. The placement follows the extracted netlists. The OUT port lies on the drain strap 0.1 ohm from the drains, while R_F is 5 ohm away on its own wire, and the paths reach IN and OUT at the ports, outside these resistors. The bias resistors connect 25 to 40 ohm from their nodes, which is negligible against their 20.5 kohm, so they get no wiring term. The gate term matters most: at 2 GHz it lowers the gain of the extracted tile of the hand sizing by 0.17 to 0.21 dB (runs `gm1wiring_tile_as_drawn_tt_2g` and `gm1wiring_tile_gate_shorted_tt_2g`), and the model by the same amount. The thermal noise of each term enters the noise figure and adds about 0.25 dB. The wiring of the supply rails, worth about 0.1 dB of gain, is not in the model. A wiring term of zero merges its inner node into the port, so the schematic stage keeps its four nodes.

The fit is the generated table `sizing/parasitics.toml`, written by `python -m bareareasizer.parasitics fit` (`make parasitics`). Its largest residual over the fitting set is 0.004 fF in `z1_path`, where Magic's terms are linear in the drawn sizes, and 0.81 fF in `gm1` (IN to the gate). The extracted netlists stay under `build/parasitics/`.

The layout-aware stage (`equations.build_stage` with the table's terms) adds:

| Term | Enters as |
|---|---|
| S to VSS and to LO | C_S of each path |
| X to S | C_XS across each switch |
| Y to S | the path capacitor |
| X to VSS and to LO | the switch drain on IN |
| Y to VSS and to LO | N times on OUT (Miller); Y is VSS in the direct option |
| every pair of IN, OUT, the gate, FB, VDD and VSS in `gm1` | the same pair of the nodal network, VDD and VSS being AC ground |
| switch wiring on both sides | added to R_on |

Its transistors are characterised as drawn (`devices.characterise(..., drawn=True)`): one device per finger with the diffusion areas and perimeters of the kit's PCell and `pre_layout=0`, as the extracted netlist has them, because the model's own pre-layout estimate of overlap and fringe capacitance is then carried by the extraction. `bareareasizer predict` prints every figure as schematic / layout-aware.

### Checks against ngspice

Each derivation is held to ngspice by a pytest case in `tests/test_equations.py` or `tests/test_parasitics.py`, and `bareareasizer/agreement.py` holds the tolerances. A case just past each tolerance fails there too. The measured errors below come from pytest runs of these cases.

| Derivation | Case | Tolerance | Measured error |
|---|---|---|---|
| N-path bandwidth | the formula against the baseband RC (N (R + R_on), C) in AC | 10 % | 0.00 % |
| N-path bandwidth | 8 ideal switches of 5 ohm and 40 pF paths on 50 ohm, fLO 1 GHz: formula, model and signed figure against the transient | 10 % | 1.25 %, 0.00 %, 1.03 % |
| Filter centre | the same filter with 2 pF on its node: model fit and closed form against the transient (centre -4.41 MHz) | a tenth of the bandwidth | 1.40 %, 1.10 % |
| Filter centre | the same case: bandwidth and rejection of both sides | 10 %, 1 dB | 5.36 %, 0.04 and 0.22 dB |
| Z1 in band | R_F with C_FB against AC at 1 GHz, five corners | 5 % | at most 0.10 % |
| Z1 out of band | one path with its switch held on, X to Y at fLO + 100 MHz for the three LO settings, tt | 5 % | at most 0.76 % |
| Switch on-resistance | characterisation against a 1 mV operating point, five corners | 5 % | at most 0.07 % |
| Rejection and its null | Miller tile of ideal switches with the real `gm1`, R_on from 4 to 40 ohm, fLO 1 GHz, tt | 1 dB, null 20 % | at most 0.40 dB; null at 16.7 against 17.1 ohm, 2.7 % |
| Rejection from the source | direct tile of ideal switches, R_on 12 ohm, both sides | 1 dB | 0.16 and 0.43 dB |
| Input match | resistor-only tile against AC at 0.5, 1 and 2 GHz, five corners | 1 dB of S11 | at most 0.09 dB |
| Gain | the same runs | 0.5 dB | at most 0.01 dB |
| Noise figure | resistor-only tile against .noise at 1 GHz, five corners | 0.5 dB | at most 0.012 dB |
| Cell boxes | `gm1` and `z1_path` against the boxes their layout scripts draw | 5 % | 0.00 % |
| Parasitic fit | three sizings outside the fitting set, drawn and extracted (`z1_path` of 36 um at three fingers and of 72 um at six, both with 64 um plates, and `gm1` of 180 um with 65 and 60 um plates): each net's total capacitance | 10 % | at most 8.11 % (Y of both paths, 12.84 fF extracted) |
| Parasitic fit | the same: switch wiring on the X and S sides | 10 % | 7.38 % at six fingers; 23.2 % and 16.4 % at three fingers, a listed miss |
| Lumped capacitance | S of the 72 um path: the reduction against an ngspice AC run of the extracted R and C network | 0.5 % | 0.00 % (53.525 fF) |
| Parasitic fit | the held-out `gm1`: the five wiring resistances | 10 % | at most 0.38 % (G) |
| `gm1` wiring | the held-out `gm1` alone, extracted, in AC and .noise against the model at 2 GHz | 10 % of the change the wiring makes | gain change -0.343 against -0.341 dB, noise figure change 0.253 against 0.263 dB |
| Layout-aware prediction | the extracted tile of the hand sizing at tt and 2 GHz (`tests/cases/extracted_tile_hand_tt_2g.json`, run `compare_extracted_tt_2g`), lower / upper side | 0.5 dB gain, 1 dB S11, 1 dB rejection | gain 0.09 / 0.00 dB, S11 0.81 / 1.74 dB, rejection 0.63 / 0.08 dB; the upper-side S11 is a listed miss |
| Scaled devices | a sizing of 6-finger switches, 12- and 18-finger inverter devices, a 3.305 um R_F and plates of 58.2 to 66.6 um, scaled from the unit devices against its own drawn characterisation at tt and slow_hot (`test_scaled_devices_against_their_own_characterisation`) | 1e-4 relative | 6.9e-7 (the 40 um bias resistors) |
| Objective | the hand sizing's cap_cmim and switch area against a hand sum of its plates and diffusions (`test_objective_by_hand`) | 1e-6 relative | below 1e-6 |
| Offset tuning | the schematic tile of `sizing/before_offset_tuning.json` at code 0 and tt, with an ideal G element on every S node, gx of 0, 0.1, 0.2 and -0.1 mS at 0.5, 1 and 2 GHz (`tests/test_coupling.py`): centre, half-width, the centre's move from gx = 0, and gain, S11 and rejection on each side | a tenth of the bandwidth, 10 %, 10 %, 0.5 dB, 1 dB, 1 dB | centre at most 3.54 %, half-width 4.60 %, move 2.92 %, gain 0.23 dB, S11 0.80 dB and rejection 0.57 dB, but for six listed misses of the stage's own model: the lower-side rejection at 0.5 GHz (1.11 to 1.59 dB, at gx = 0 as well) and two S11 figures below -16 dB (1.70 and 1.71 dB) |

### Prediction check

`tests/test_prediction.py` holds the layout-aware prediction to the extracted tiles of three sizings that the optimiser did not produce. Each lies inside the optimiser's variable ranges and differs from the committed optimum, the hand sizing, the fitting set and the held-out cases, and the wide-switch sizing carries a trim bank at code 21. Each tile was drawn, extracted and run on the rf bench at one point by `bareareasizer compare --sizing tests/cases/prediction_NAME.json --view extracted --corner CORNER --flo FLO --save tests/cases/prediction_NAME_extracted.json`, which took 157, 65 and 95 s on one core. The test computes the prediction at the same point and holds gain, S11 and rejection on both sides of fLO, and the signed bandwidth, to the tolerances of the table above. The cases were never used to fit or tune the model.

| Case | Corner, fLO | Gain error lower / upper (dB) | S11 error lower / upper (dB) | Rejection error lower / upper (dB) | Bandwidth error |
|---|---|---|---|---|---|
| wide switch (96 um, 8 fingers) with a bank | tt, 0.5 GHz | 0.07 / 0.15 | 0.79 / 0.65 | 3.00 (listed miss) / 0.77 | 18.99 % (listed miss) |
| narrow inverter (120 and 224 um) | slow_hot_bcs, 1 GHz | 0.05 / 0.08 | 0.31 / 1.65 (listed miss) | 1.43 (listed miss) / 0.19 | 25.18 % (listed miss) |
| narrow switch (24 um, 2 fingers) | tt, 2 GHz | 0.08 / 0.02 | 0.86 / 0.13 | 0.09 / 0.22 | 8.92 % |

Of the 21 figures, 16 agree. On the side that each row reports, gain, S11 and rejection agree in every case (within 0.15, 0.86 and 0.78 dB). Below fLO the rejection reads 3.00 dB low at 0.5 GHz and 1.43 dB low at 1 GHz, the asymmetry listed below and on the safe side. The narrow inverter's upper-side S11 reads 1.65 dB optimistic, like the hand sizing's at 2 GHz, and the band reads narrow at 0.5 and 1 GHz, the centre-shift pessimism listed below. The five misses stay in the test as listed misses. When you change the equations or the parasitic table, rerun the test, and when you change the layout scripts or the rf bench, rerun the three compare commands first.

### Listed misses and limits

- The tone measurement cannot resolve a band much wider than its four tones. A 400 MHz band with the edge tones 0.02 dB high fails as not a band-pass (`test_wide_band_with_small_tone_error`, a listed miss that does not fail CI).
- Nothing in the measurement detects a window that starts before the bench has settled. A ringing of 10 % that decays in 30 ns moved the gain by 0.025 dB (`test_unsettled_start_is_flagged`, a listed miss). The bench's 100 ns of settling must cover it.
- The equations treat each capacitor voltage as continuous in time, while it is updated once per LO period. Their rejection is symmetric about fLO, while ngspice gives more rejection below fLO. With ideal switches at 0.5 GHz the lower side read 0.9 dB low and the upper side 0.16 dB, and on the transistor tile the lower side reads up to 3.0 dB low. The reported figure is the lower side, where the equations agree within 0.5 dB in every case above, so the error is on the safe side.
- The predicted signed bandwidth of the transistor tile reads 1.1 to 1.9 MHz low on the schematic and 1.6 MHz low on the extracted tile of the hand sizing, because the fitted centre is placed 0.3 to 1.0 MHz further below fLO than ngspice places it. The half-width agrees within 0.13 MHz. The prediction check on unseen sizings holds the bandwidth too, and misses it by 19 and 25 % at 0.5 and 1 GHz (section Prediction check).
- The switch wiring is fitted at even finger counts. With three fingers S takes an outer diffusion column and the fit misses the extracted wiring by 23 % on the X side and 16 % on the S side (`test_fit_holds_the_series_resistance_outside_the_set`, two listed misses). The optimiser must keep an even finger count, and the `release:parasitic_model` row stays in `signoff/pending` for this case. The wiring is under 2 ohm against an R_on of 12 ohm.
- The layout-aware S11 of the hand sizing on the upper side reads -18.44 dB against -16.71 dB on its extracted tile at tt and 2 GHz, 1.74 dB optimistic against the 1 dB tolerance (`test_layout_aware_prediction_holds_the_extracted_tile`, a listed miss). Before the wiring of `gm1` entered the model the same case read 0.86 dB, but only because the missing gate resistance cancelled part of an error that was already there. Against the extracted tile with the gate wiring shorted, the earlier model already read the upper S11 1.39 dB low. The lower side, which is the worse side and so the figure of the s11 row, reads 0.81 dB pessimistic. The committed optimum shows the same pattern at tt (upper side 1.21 dB optimistic at 2 GHz, run `compare_extracted_tt_2g` of the `gm1` wiring work), while its gain now agrees within -0.01 to +0.10 dB where the earlier model read 0.11 to 0.31 dB high.

## Optimiser

`bareareasizer size` (`make size`) sizes the stage for the locked specification. It minimises the cap_cmim area of every plate, C_IN and C_FB included, plus the drawn diffusion area of the eight path switches and their trim switches, on the layout-aware equations. Each candidate is judged at the five corners, the three LO settings and both sides of fLO, each corner and LO setting at the trim code that `trim.pick` finds for it (section Trimmed path capacitor), and the worst figure of each row must clear its limit by that row's margin.

| Variable | Grid | Miller range | Direct range |
|---|---|---|---|
| path switch | pairs of 12 um fingers | 2 to 8 fingers | 2 to 8 fingers |
| path plate, one square plate (the fixed plate of the Miller option) | 0.1 um | 48 to 72 um | 40 to 200 um |
| unit trim plate, square | 0.1 um | 8 to 14 um | no bank |
| finger of the least trim switch, two fingers | 0.5 um | 1 to 2 um | no bank |
| nmos | pairs of 15 um fingers | 8 to 16 fingers | 8 to 16 fingers |
| pmos | pairs of 14 um fingers | 12 to 26 fingers | 12 to 26 fingers |
| R_F length, 2 um wide | 0.005 um | 1 to 6 um | 1 to 6 um |
| C_IN, two square plates | 0.1 um | 55 to 74 um | 55 to 74 um |
| C_FB, one square plate | 0.1 um | 55 to 74 um | 55 to 74 um |

The ranges are those of the parasitic fit, so the Miller option never leaves it. The direct option needs about 1 + A times the path capacitance, so its plate may grow past the fit, which is then extrapolated. Transistors keep an even finger count, because the switch wiring of the fit holds only there and because a drawn device of an even count is two edge fingers plus identical inner ones. `bareareasizer/scaling.py` therefore simulates each family at two or three unit sizes per corner (2 and 4 fingers, rppd lengths of 1 and 8 um, cap_cmim sides of 30, 50 and 75 um) and gives every other size as a weighted sum of the units, exact for any figure linear in the finger count, the rppd length, or the plate area and perimeter. `test_scaled_devices_against_their_own_characterisation` holds the sum to a direct characterisation within 1e-4.

| Constraint | Limit | Source |
|---|---|---|
| every binding row of the specification | its limit less the row's margin, at the worst corner, LO setting and side | the locked table |
| tile box of the floorplan model | 200,000 um2 | tile_area row |
| Metal5 of every plate over the tile box | 60 % | Mn.k |
| TopMetal1 of every plate over the tile box | 70 % | TM1.d |
| MIM area | 174,800 um2 | MIM.gR |

The box model grows the floorplan until both densities hold (section Equations), so the two density rows guard that model. `test_density_row_catches_a_box_that_does_not_grow` applies the deliberate test bug `tests/faults/tile_box_without_growth.patch` to a copy of the package and finds the hand sizing infeasible. The architecture also named the device count of the extracted tile as a constraint. It is left out, because the ranges above already bound the extracted tile at 42 fingers in `gm1` and 8 in each path, 106 transistors against the hand sizing's 58.

The search is SciPy's `differential_evolution` over the grid indices, with integrality on every variable, a fixed seed, one worker, a population of 6 per variable and 40 generations. SciPy's polish leaves integral variables where they are, so a neighbour search on the grid polishes instead, stepping to a neighbour that ranks better until none does or 200 evaluations are spent. A candidate ranks first by the LO settings that it meets wholly. A setting is met when every rf row holds at that setting and every row without a setting (the noise figure, the tile area and the kit rows) holds too, margins included, so a tile box past its row leaves every setting unmet. More settings met rank first, and with the same count the candidate that meets the lower settings ranks first, so meeting 0.5 GHz alone beats meeting 2 GHz alone. Candidates that meet the same settings rank by their summed shortfall and then by their area, so a candidate whose every row holds ranks by its area. Each rf row's miss is taken at each LO setting on its own and summed over the settings. Ranked by the summed shortfall alone, the search traded the 0.5 GHz rows against 2 GHz rows that cannot be reached and kept a sizing that met no setting wholly. SciPy compares infeasible candidates by their constraint violation only, so the violation gives each pattern of missed settings a step of 2 and adds the shortfall s mapped into [0, 1] by s / (1 + s), which no finite shortfall can carry into the next pattern. SciPy does not see the area of an infeasible candidate, so two of them with the same settings and shortfall are told apart by the neighbour search only. Each miss is counted in units of 1 dB (0.5 dB for the noise figure), 1 mA, 10,000 um2 or one percent of density. A bandwidth 4 MHz short loses about 1 dB at the band edge tones, so 4 MHz counts as 1 dB. A candidate the equations cannot describe (no band-pass fit, for example) ranks behind every other, and the command prints how many there were. Each generation's progress line gives the LO settings that its best candidate meets. A search of 1,845 evaluations takes 75 s on one core of an idle machine, and 88 to 114 s beside other runs (section Run ledger).

### Verification on extracted cells

The Miller optimum is written to `build/size/roundN/`, drawn with the layout scripts, and `gm1` and `z1_path` are extracted (R and C) with `signoff extract`. The tile of the optimum's own schematic, around the extracted `gm1` and eight extracted `z1_path`, then runs the rf bench at the five corners and the three LO settings, both sides of fLO in each run, 40 ps step, the figures read by `bareareasizer/measure.py`. The 15 runs share the run pool. A row that misses on the extracted tile can gain its margin step for another round of the search, and a round that lands on an earlier round's sizing reuses its runs. The round whose extracted tile misses least is kept, and its margins go into the sizing file. `make size` now runs one round (`optimise.SETTINGS`), because the rows that miss at 2 GHz stay out of reach whatever margin another round adds, and with the trim bank each round costs about 17 minutes of extracted runs. A first run with the bank and three rounds, stopped at its second search, missed s11, gain, rejection and the channel row on its round-1 tile.

| Row | First margin | Step |
|---|---|---|
| supply_current | 0.5 mA | 0.5 mA |
| s11 | 0.5 dB | 0.5 dB |
| gain | 0.5 dB | 0.5 dB |
| rejection | 0.5 dB | 0.5 dB |
| channel_bandwidth | 1 MHz | 1 MHz |
| noise_figure | 0.2 dB | not simulated |
| tile_area | 0 | not simulated |

The search predicts the noise figure and the tile area only. The noise bench runs in `signoff run` (section Sign-off on the schematic), and the drawn tile's box is given in section Tile layout.

The direct option gets its own search, held to the figure rows only. When its predicted box passes the tile_area row, it is printed as out of reach with that area and gets no runs. Otherwise its extracted tile runs at tt for each LO setting.

The sizing file carries the seed, the counts and the kept margins. `make test` reruns the equation stage from them (`bareareasizer size --equations-only`), and `signoff`'s `[[rebuilt]]` compares the result with the committed file byte for byte.

### Committed optimum

The committed sizing was made by `make size` with the trim bank, the search ranked by the LO settings met wholly (section Search) and the tile box on the drawn floorplan, one round and its verification on extracted cells (runs `size_round1_*`, in `build/size/`, 40 min 30 s on six cores of the 8-core machine beside a two-core CI run and helpers' runs). The report `docs/size.md` is written by the same command, and `make test` reruns the equation stage and compares the result, code table included, with the committed file byte for byte. The sizing before this one, `sizing/before_offset_tuning.json` (`git show 33967bf:sizing/gm1_z1_tile.json`), was found by the summed shortfall alone with the ring floorplan, and the search moved only three sizes from it.

| Device | Hand sizing | Before the offset tuning | Miller optimum |
|---|---|---|---|
| path switch | 48 um, 4 fingers | 24 um, 2 fingers | 24 um, 2 fingers |
| path capacitor | 72 x 72 um | 63 x 63 um fixed, and 31 unit plates of 8 x 8 um in a 5-bit bank | 63.8 x 63.8 um fixed, and the same bank |
| trim switch of the least bit | none | 2 um, 2 fingers | 2 um, 2 fingers |
| nmos | 150 um, 10 fingers | 240 um, 16 fingers | 240 um, 16 fingers |
| pmos | 225 um, 16 fingers | 364 um, 26 fingers | 364 um, 26 fingers |
| R_F | 2 x 2.5 um | 2 x 2.03 um | 2 x 2.08 um |
| C_IN | 2 x 65 x 65 um | 2 x 55 x 55 um | 2 x 55 x 55 um |
| C_FB | 70 x 70 um | 74 x 74 um | 73.7 x 73.7 um |
| cap_cmim area | 54,822 um2 | 59,150 um2 | 59,917 um2 |
| tile box, floorplan model | 94,142 um2 | 116,064 um2 | 117,565 um2 |

Each corner and LO setting runs at the code that `trim.pick` finds on the layout-aware equations (the sizing file's `codes`):

| fLO (GHz) | tt | slow_hot | fast_cold | slow_hot_bcs | fast_cold_wcs |
|---|---|---|---|---|---|
| 0.5 | 0 | 0 | 10 | 4 | 0 |
| 1 | 0 | 0 | 0 | 0 | 0 |
| 2 | 0 | 0 | 0 | 0 | 0 |

No candidate of the search met every row at any LO setting on the equations, so the ranking by settings met left the summed shortfall to decide, and the search landed near the sizing before it (predicted shortfall 30.79 against 30.85). The worst figure of every row at each LO setting, over the five corners and both sides, on the optimum's own extracted cells at those codes (runs `size_round1_*`), with the prediction of the layout-aware equations after the slash:

| Row | Limit | 0.5 GHz | 1 GHz | 2 GHz |
|---|---|---|---|---|
| supply_current | at most 10 mA | 8.00 / 8.10 | 8.00 / 8.10 | 8.00 / 8.10 |
| s11 | at most -10 dB | -9.77 / -9.57 | -11.12 / -10.41 | -12.07 / -11.15 |
| gain | at least 12 dB | 13.67 / 13.71 | 10.96 / 10.89 | 6.92 / 6.45 |
| rejection | at least 15 dB | 13.40 / 13.58 | 11.81 / 11.96 | 8.70 / 8.27 |
| channel_bandwidth | at least 20 MHz | 17.32 / 15.48 | 13.42 / 10.69 | 3.76 / -0.81 |
| noise_figure | at most 4.5 dB | 3.35 dB predicted (slow_hot_bcs), not simulated | | |
| tile_area | at most 200,000 um2 | 117,565 um2 from the drawn floorplan model | | |

At 0.5 GHz the optimum misses the S11 row by 0.23 dB (fast_cold_wcs, lower side, code 0), the rejection row by 1.60 dB (slow_hot_bcs, upper side, code 4) and the channel row by 2.68 MHz (slow_hot, code 0), so the bank does not meet the table at 0.5 GHz after extraction, and no LO setting is met wholly. The search put the codes of three corners at 0, the smallest capacitor, so the fixed plate alone already sets their band there, and the bank trims only the fast corners. The inverter of 240 and 364 um costs S11 and brings the supply to 8 mA. The bank adds its plate nodes and its off switches to S and OUT of every path, and at the held-out bank sizing the model reads the band at code 0 about a quarter too narrow (section Trimmed path capacitor), so the search saw less room at the low codes than the extracted cells have. The direct option is out of reach. Its least-shortfall sizing needs 147.3 um path plates and 8-finger switches, its predicted box of 317,994 um2 fails the tile_area row, and it got no runs.

### Reach of the specification

The rows miss at every LO setting, not only at 2 GHz, and the trim bank of the committed optimum does not yet meet them at 0.5 GHz after extraction (section Committed optimum). The channel and rejection rows cannot hold together at any LO setting with one fixed path capacitor, because the centre of the filter sits below fLO by 0.27 to 0.32 of its half-width at 0.5 GHz, 0.42 to 0.53 at 1 GHz and 0.71 to 0.90 at 2 GHz, and the half-width spreads by a factor of about 1.37 over the corners (section Centre shift). Before the bank, three rounds raised the margins of gain, rejection and bandwidth by 0.5 dB, 0.5 dB and 1 MHz each time, and every round found the same sizing, because no candidate of the fitted ranges meets the three rows together and raising a margin adds the same shortfall to every candidate that already misses. That optimum also sat on three bounds of the fit: the smallest switch, the smallest C_IN plate and the largest C_FB plate. `benches/reach.py` therefore searched a grid wider than the fit, on the model that wrote `sizing/before_gm1_wiring.json`, before the wiring resistance of `gm1` entered it (switches of 2 to 16 fingers, plates of 30 to 75 um, nmos of 6 to 32 and pmos of 8 to 48 fingers, R_F of 0.5 to 10 um), with no margins and with the parasitic table extrapolated:

| Study (`benches/reach.py STUDY`) | Summed shortfall | Gain (dB) | Rejection (dB) | Bandwidth (MHz) | Path plate |
|---|---|---|---|---|---|
| the optimum before `gm1`'s wiring resistance entered the model, fitted grid, margins taken off | 9.80 | 9.34 | 11.89 | 3.92 | 61 um |
| `every_row` | 9.37 | 9.39 | 11.80 | 5.77 | 63.1 um |
| `without_bandwidth` | 4.28 | 10.65 | 12.09 | -4.15 | 59.2 um |
| `without_rejection` | 0 | 12.00 | -0.55 | 20.09 | 30 um |

Each figure is the worst over the five corners and three LO settings, and each shortfall falls at 2 GHz at slow_hot_bcs (gain, rejection) or slow_hot (bandwidth). Without the rejection row every other row is met, with the smallest path plate and no filtering left at all. With the bandwidth row dropped, gain and rejection still miss by 1.35 and 2.91 dB. The path capacitance that sets the rejection is what costs the gain and the bandwidth at 2 GHz: its plate puts about 48 fF per path on S and 10 fF on OUT (section Layout of the cells), and a larger capacitance narrows the band while the reactance of IN and OUT moves its centre below fLO. On the equations, gain of at least 12 dB and rejection of at least 15 dB together at slow_hot_bcs and 2 GHz are out of reach with this stage, so the three rows stay open as unmet with the figures of the extracted cells above. At 0.5 GHz a path capacitor trimmed per corner meets every rf row in the screen, and at 1 GHz only the cancelled reactance does (section Centre shift).

## Centre shift

The filter's fitted centre lies below fLO by a fraction rho of its half-width b, so the band edge nearest fLO lies b (1 - |rho|) from it. The channel row holds that distance against 10 MHz at the corner where it is least, while the rejection row must hold where the band is widest. Each path's baseband voltage is driven through R_on from the rest of the stage, which is an impedance Z across IN and OUT. With S the harmonic sum of the equations (section Equations), the centre moves by -Im(S) / (2 pi N C) and the half-width is Re(S) / (2 pi N C), so rho is Im(S) / Re(S) and does not depend on the path capacitor C. Z is capacitive because the inverter's gain lags and because IN and OUT carry the gate, switch and wiring capacitances. The half-width also spreads over the corners, mostly with the rppd and cap_cmim corners.

`bareareasizer bound` (`make bound`) prints, for a sizing and at every corner and LO setting, Z at fLO, the centre, the half-width and rho from the harmonic sum. For each LO setting it then scales every half-width until b (1 - |rho|) reaches half the channel at the corner where it is least, as one fixed capacitor would, and prints the rejection that a first-order band leaves at the worst corner. `bareareasizer size` prints the same table for the sizing file it replaces before its search. You can run it on another sizing with `make bound SIZING=FILE`.

Three earlier optima are kept beside the committed sizing because the studies of this section ran on them. `sizing/before_bank.json` is the optimum before the trim bank, `sizing/before_gm1_wiring.json` the optimum before the wiring resistance of `gm1` entered the model, and `sizing/before_offset_tuning.json` the optimum of the trim bank that the offset-tuning screens ran on. They were written with `git show b44ab65:sizing/gm1_z1_tile.json`, `git show 71a5c5f:sizing/gm1_z1_tile.json` and `git show 33967bf:sizing/gm1_z1_tile.json`. For the optimum before the trim bank, on the layout-aware equations:

| fLO (GHz) | rho over the corners | Spread of the half-width | Rejection left with 20 MHz of channel (dB) |
|---|---|---|---|
| 0.5 | 0.27 to 0.31 | 1.403 (slow_hot to fast_cold) | 13.42 |
| 1 | 0.41 to 0.51 | 1.374 | 10.25 |
| 2 | 0.68 to 0.86 | 1.341 | -1.46 |

For the committed sizing, whose fixed plate alone `bound` reads, the bound leaves 13.41, 10.45 and -1.12 dB, with rho up to 0.31, 0.49 and 0.85 and a spread of 1.404, 1.382 and 1.363 (13.45, 10.59 and -0.77 dB for `sizing/before_offset_tuning.json`). In both sizings slow_hot has the narrowest b and also the least b (1 - rho) at every LO setting, so slow_hot sets the scale. On the extracted cells of the optimum before the trim bank (runs `size_round1_*` of the `make size` that wrote it) the fitted rho is 0.20 to 0.25 at 0.5 GHz, 0.35 to 0.45 at 1 GHz and 0.63 to 0.81 at 2 GHz, so the printed rho reads 0.04 to 0.07 high there, on the safe side. So the channel and rejection rows cannot hold together with one fixed capacitor at any LO setting. With the spread of the locked corners (1.37), 15 dB of rejection needs rho of 0.18 or less. With a capacitor trimmed to a spread of 1.10 it needs 0.31 or less, and with no spread 0.36. `test_rho_against_the_extracted_tile` holds the printed figures to the fit of the extracted tile of the hand sizing at tt and 2 GHz (run `compare_extracted_tt_2g`): rho 0.87 against 0.84, and a half-width of 13.93 against 14.08 MHz.

### Attempts

Each attempt was first screened on the layout-aware equations with ideal elements, which gives its upper limit (`benches/centre_shift.py STUDY --sizing FILE`). The screens ran on `sizing/before_bank.json`, except where a row names `sizing/before_gm1_wiring.json`. Where a screen picks a capacitor code, it is the code a bandwidth calibration would pick on that chip: the largest capacitor on a grid of 2.5 % steps whose band still meets the channel row, which is the one with the most rejection (`screen.pick_code`). The figures are the worst over the five corners at each LO setting, and the noise figure is that of the resistor-only configuration at 1 GHz.

| Attempt | fLO (GHz) | Largest rho | Spread of b | Gain (dB) | S11 (dB) | Rejection (dB) | Bandwidth (MHz) | IDD (mA) | NF (dB) | Objective (um2) |
|---|---|---|---|---|---|---|---|---|---|---|
| optimum before the trim bank | 0.5 | 0.31 | 1.403 | 14.50 | -10.50 | 14.52 | 15.82 | 5.45 | 3.78 | 41,562 |
| optimum before the trim bank | 1 | 0.51 | 1.374 | 12.59 | -11.58 | 13.55 | 12.75 | 5.45 | 3.78 | 41,562 |
| optimum before the trim bank | 2 | 0.86 | 1.341 | 9.18 | -13.24 | 11.63 | 4.43 | 5.45 | 3.78 | 41,562 |
| trimmed capacitor, one code per LO setting | 0.5 | 0.31 | 1.403 | 14.66 | -11.35 | 12.96 | 20.36 | 5.45 | 3.78 | |
| trimmed capacitor, one code per LO setting | 1 | 0.51 | 1.374 | 12.85 | -12.66 | 10.05 | 20.24 | 5.45 | 3.78 | |
| trimmed capacitor, one code per LO setting and corner | 0.5 | 0.31 | 1.080 | 14.44 | -10.28 | 15.12 | 20.08 | 5.45 | 3.78 | 46,789 with the largest code |
| trimmed capacitor, one code per LO setting and corner | 1 | 0.51 | 1.193 | 12.64 | -11.68 | 12.53 | 20.24 | 5.45 | 3.78 | |
| trimmed capacitor, one code per LO setting and corner | 2 | 0.86 | 1.321 | 9.46 | -14.70 | 4.68 | 8.26 | 5.45 | 3.78 | |
| Gm at 1.5 times the current, trimmed per corner | 0.5 | 0.28 | 1.054 | 14.85 | -9.52 | 15.18 | 20.05 | 8.17 | 3.36 | |
| Gm at 1.5 times the current, trimmed per corner | 1 | 0.45 | 1.170 | 13.43 | -10.34 | 12.95 | 20.26 | 8.17 | 3.36 | |
| Gm at 2.25 times the current, trimmed per corner | 1 | 0.41 | 1.116 | 13.83 | -9.42 | 13.31 | 20.20 | 12.25 | 3.01 | |
| R_F and inverter resized, trimmed per corner | 1 | 0.45 | 1.128 | 12.08 | -10.09 | 13.32 | 20.02 | 5.65 | 4.10 | |
| negative capacitance, R_F and inverter resized, trimmed per corner | 1 | 0.34 | 1.069 | 13.17 | -10.30 | 15.00 | 20.05 | 4.22 | 4.46 | |
| the same, on `sizing/before_gm1_wiring.json` | 0.5 | 0.30 | 1.069 | 13.16 | -10.52 | 15.44 | 20.00 | 4.66 | 4.36 | |
| the same, on `sizing/before_gm1_wiring.json` | 1 | 0.34 | 1.066 | 13.41 | -10.80 | 15.11 | 20.04 | 3.88 | 4.50 | |
| the same, on `sizing/before_gm1_wiring.json` | 2 | 0.48 | 1.099 | 12.41 | -9.82 | 13.06 | 20.01 | 3.88 | 4.56 | |
| realised cancellation, searched at 1 GHz, trimmed per corner | 0.5 | 0.26 | 1.029 | 13.25 | -11.61 | 15.83 | 20.10 | 9.27 | 4.58 | 51,359 with the largest code |
| realised cancellation, searched at 1 GHz, trimmed per corner | 1 | 0.35 | 1.127 | 12.11 | -10.56 | 14.87 | 20.01 | 9.27 | 4.58 | |
| realised cancellation, searched at 1 GHz, trimmed per corner | 2 | no code meets the channel row | | | | | | 9.27 | 4.58 | |

The rows of the optimum before the trim bank come from `bareareasizer predict` and `bareareasizer bound`, the trims from `benches/centre_shift.py trim`, the scaled inverter from `benches/centre_shift.py current`, and the searches from `benches/centre_shift.py resized --flo 1` and `benches/centre_shift.py cancel --flo 1`. The three LO settings on `sizing/before_gm1_wiring.json` come from `benches/centre_shift.py cancel` on that sizing. The realised cancellation's rows come from `benches/centre_shift.py judged --sizing sizing/cancel.json`. The objective of the trim counts the path capacitor at its largest code (1.175 times the plate at fast_cold and 0.5 GHz), and that of the realised cancellation its largest code at 1 GHz (1.325) and C_N. The ideal elements of the other screens carry no area.

- **Trimmed path capacitor.** Kept. With one code per LO setting and corner every rf row holds at 0.5 GHz in the screen (rejection 15.12 dB with 0.08 MHz of bandwidth to spare), as the trim of the plate alone did on the extracted cells of the optimum before `gm1`'s wiring resistance entered the model (worst rejection 15.09 dB). One code per LO setting leaves the spread of b at 1.40 and gains nothing. The picked codes span 0.775 to 1.175 times the capacitor of `sizing/before_bank.json` at 0.5 GHz and 0.625 to 1.025 at 1 GHz, in steps of 2.5 %. At 0.5 GHz they are 0.95 at tt, 0.775 at slow_hot, 1.175 at fast_cold, 1.075 at slow_hot_bcs and 0.85 at fast_cold_wcs. At 1 GHz the trim gains 2.5 dB of rejection but leaves it at 12.53 dB, and at 2 GHz it cannot help, because rho of 0.86 asks for a band of about 70 MHz. The committed sizing realises it as a 5-bit bank of unit plates (section Trimmed path capacitor).
- **Gm at a set current.** Dropped. The same widths at 1.5 times the current (gm rising with its square root) move rho at 1 GHz from 0.51 to 0.45 and at 2 GHz from 0.86 to 0.78, but the rejection at 1 GHz reaches only 12.95 dB with the trim, and S11 at 0.5 GHz falls to -9.52 dB. At 2.25 times the current the supply row fails (12.25 mA) and the rejection at 1 GHz is still 13.31 dB.
- **Reactance cancelled with devices.** Kept for realisation. With ideal negative capacitors at OUT and IN as two more variables of a search that also resizes R_F and the inverter, and with every corner trimmed, the screen meets every row at 1 GHz: 525 fF cancelled at OUT and 25 fF at IN, R_F of 2.41 um and an inverter of 8 and 14 fingers. The same search without the negative capacitors leaves 1.68 units of shortfall at 1 GHz (rejection 13.32 dB). No pole of the stage lies in the right half plane at any corner, with the LO running or held low, and the search ranks any candidate with such a pole behind every stable one. On `sizing/before_gm1_wiring.json` the same search also met every row at 0.5 GHz, and at 2 GHz it still missed rejection (13.06 dB) and S11 (-9.82 dB). The rejection and the noise figure at 1 GHz sit on their limits (15.00 and 4.46 dB), so the realised circuit must add little noise and lose little of the cancellation. The next two items realise it.
- **First realisation of the cancellation.** A schematic prototype drives a cap_cmim C_N (11.9 x 11.9 um, about 214 fF) from OUT through two identical inverter-ratio stages (`benches/checks/negative_capacitance.sp`, sizes in `benches/negative_capacitance.py`). Each stage is an inverter of 12 fingers of 4 um loaded by a diode-connected inverter of 4 fingers, every pmos 1.4 times its nmos. The stages are DC-coupled from OUT, so their bias tracks the self-bias of `gm1` over the corners, and together they give about 5.5 in phase with OUT. It runs on `gm1` of the 1 GHz screen on `sizing/before_gm1_wiring.json` (`tests/cases/negative_capacitance_sizing.json`) with the 200 fF load and without the paths. The added capacitance is not a constant:

| Corner | Added C at 0.5 / 1 / 2 GHz (fF) | Added G at 1 GHz (mS) | Auxiliary / total supply (mA) |
|---|---|---|---|
| tt | -772 / -573 / -112 | -3.61 | 2.88 / 5.76 |
| slow_hot | -798 / -473 / +99 | -4.52 | 2.05 / 4.10 |
| fast_cold | -702 / -585 / -258 | -2.72 | 3.87 / 7.74 |
| slow_hot_bcs | -626 / -382 / +78 | -3.59 | 2.05 / 4.10 |
| fast_cold_wcs | -907 / -748 / -320 | -3.50 | 3.87 / 7.74 |

  Each stage lags by about 15 degrees at 1 GHz, so the element adds a negative conductance about as large as its susceptance and falls off toward 2 GHz. With these stages in the equations, on `gm1` of the 1 GHz screen on `sizing/before_bank.json` (R_F 2.41 um, 8 and 14 fingers), no C_N side from 8 to 16 um moved rho at 1 GHz below 0.49, and S11 fell as the gain rose (`benches/centre_shift.py realised` before the load resistors were added). A start-up transient of 200 ns at every corner settles, while a C_N of 18 um sides oscillates at fast_cold (86 mV), and `tests/test_negative_capacitance.py` holds both.
- **Realised cancellation.** Kept as `sizing/cancel.json`. It does not meet the rows yet, and it is not drawn. The gates of each diode-connected load now reach its drains through an rppd resistor (0.5 um wide), which makes the load inductive and gives each stage a zero that offsets its pole. With OUT held at 0.55 V, stages of 12 fingers loaded by 4 and C_N of 9 um sides, a 3 um resistor brings the conductance at 1 GHz down from about 1 to 0.06 times the susceptance at tt (0.33 at slow_hot, -0.17 at fast_cold). The circuit is the `cancel` cell of `bareareasizer.netlist` (ports OUT, VDD, VSS), built from an optional `cancel` section of the sizing file and placed in the tile on OUT. `bareareasizer.cancel` characterises it at OUT's self-bias at each corner (admittance and short-circuit noise current from 10 MHz to 100 GHz, 10 points a decade, and its supply current), and the equations add it to OUT as an admittance that depends on frequency, to the noise figure and to the supply row. A search over R_F, the inverter, C_N, the load resistors and the auxiliary stage and load fingers, every corner trimmed (`benches/centre_shift.py cancel --sizing` with a cancel section, 300 evaluations), found `sizing/cancel.json`: R_F 2.465 um, an inverter of 10 and 12 fingers, stages of 14 fingers loaded by 6, load resistors of 3.5 um and C_N of 9.5 um sides. A longer search of 700 evaluations ended at a summed shortfall of 0.296 against 0.284. On the layout-aware equations (`benches/centre_shift.py judged --sizing sizing/cancel.json`) it brings rho at 1 GHz from 0.51 to 0.35, as the ideal screen did, and every rf row holds at 0.5 GHz. At 1 GHz the rejection misses by 0.13 dB and the noise figure by 0.08 dB. At 2 GHz no code meets the channel row. The auxiliary circuit draws 4.99 mA at fast_cold, more than `gm1` itself (4.28 mA), so the supply reaches 9.27 mA against the 10 mA limit.

  The rf bench on the schematic tile of `sizing/cancel.json` at 1 GHz, each corner with the code that the schematic equations pick (`benches/cancel.py`, runs `cancel_rf_slow_hot_1g` and `cancel_rf_fast_cold_1g`), agrees with the equations to 0.3 dB:

| Corner | Code | Gain (dB) | S11 (dB) | Rejection (dB) | Bandwidth (MHz) | IDD (mA) |
|---|---|---|---|---|---|---|
| slow_hot | 1.125 | 14.71 / 14.68 | -10.77 / -11.09 | 17.45 / 17.52 | 20.45 / 20.15 | 4.91 / 4.90 |
| fast_cold | 1.475 | 15.75 / 15.65 | -9.37 / -9.48 | 16.42 / 16.63 | 21.18 / 20.22 | 9.27 / 9.27 |

  Each cell is the rf bench / the schematic equations, on the worse side. On the schematic the rejection holds with 1.4 dB to spare, but S11 misses at fast_cold, because the auxiliary circuit's gain raises the loop gain of `gm1` most where the devices are fastest. The cell's own wiring and the path wiring, which cost the first cells 3.8 dB of gain at 2 GHz, are not in these figures, so the layout-aware screen above is the one to judge by. `tests/test_cancel.py` checks the element against ngspice at tt and 1 GHz with every switch off (gain 17.90 dB in both, S11 -12.21 dB in both, noise figure 3.16 against 3.15 dB, against 16.39 dB, -23.49 dB and no added noise for the model without the element) and runs the start-up transient of the tile at fast_cold with every LO input low: from the operating point and after a 1 mV step it settles to under 0.001 mV over its last 50 ns, and no two nodes are more than 1.207 V apart, inside the 1.32 V rating. The pole check of the screens cannot see the element's inner nodes, because the equations hold it as a table of admittance, so this transient stands in for it.
- **Active inductor at OUT.** Not tried. On `sizing/before_gm1_wiring.json`, an ideal 9.12 nH inductor with 10 ohm in series at OUT, sized to cancel the 694 fF on OUT at tt at 2 GHz, gives rho of 0.46 to 0.53 at 2 GHz, but at 0.5 GHz it over-cancels: S11 is -1.7 to -2.6 dB, the gain falls to 2.9 to 7.7 dB and the centre moves above fLO (rho -0.30 to -0.36), from `benches/centre_shift.py inductor`.

- **Offset tuning with cross-coupled baseband transconductors.** Dropped at its screen, because it meets no more rows at 1 or 2 GHz. Each path's node S takes gx (V(S[k+2]) - V(S[k-2])) from ideal transconductors, which moves the centre up by gx / (pi C) at every LO setting (section Equations). The screen (`benches/centre_shift.py coupling --sizing sizing/before_offset_tuning.json`, the sizing of the trim bank before this attempt) lets each corner calibrate its own gx and code: gx puts back a fraction of the centre's offset that the harmonic sum predicts at each code (`coupling.centring`), and the code is then the one that `trim.pick` finds. The fraction is one variable per LO setting, searched with R_F, the inverter and the fixed plate for the least summed shortfall (`coupling.search`, about 640 evaluations a setting). The same search with the fraction held at 0 shows what resizing alone gives. A row counts as met on its worst figure over the five corners, margins left out.

| Attempt | fLO (GHz) | Fraction of the offset put back | Largest rho | Spread of b | Gain (dB) | S11 (dB) | Rejection (dB) | Bandwidth (MHz) | NF (dB) | Codes tt, slow_hot, fast_cold, slow_hot_bcs, fast_cold_wcs | gx (mS) | R_F (um), nmos / pmos fingers, plate (um) | Rows met | Shortfall |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| before the offset tuning | 0.5 | 0 | 0.39 | 1.207 | 13.64 | -9.46 | 13.59 | 16.15 | 3.38 | 0, 0, 13, 7, 0 | 0 | 2.03, 16 / 26, 63 | gain, NF, supply | 2.911 |
| before the offset tuning | 0.5 | 0.5 | 0.19 | 1.044 | 13.67 | -7.37 | 15.10 | 20.02 | 3.38 | 16, 3, 31, 27, 7 | 0.047 to 0.057 | 2.03, 16 / 26, 63 | all but S11 | 2.631 |
| before the offset tuning | 0.5 | 1 | 0.00 | 1.205 | 13.97 | -5.37 | 15.57 | 20.09 | 3.38 | 31, 19, 31, 31, 21 | 0.096 to 0.115 | 2.03, 16 / 26, 63 | all but S11 | 4.626 |
| resized, no coupling | 0.5 | 0 | 0.41 | 1.126 | 13.03 | -10.00 | 13.67 | 20.01 | 3.59 | 11, 0, 24, 17, 5 | 0 | 2.235, 14 / 20, 53.7 | all but rejection | 1.335 |
| resized with coupling | 0.5 | 0.2 | 0.35 | 1.113 | 14.31 | -10.00 | 14.27 | 20.05 | 3.07 | 11, 0, 23, 18, 5 | 0.018 to 0.021 | 2.87, 16 / 24, 53.4 | all but S11 and rejection | 0.728 |
| before the offset tuning | 1 | 0 | 0.62 | 1.331 | 10.89 | -10.50 | 11.81 | 11.28 | 3.38 | 0, 0, 2, 0, 0 | 0 | 2.03, 16 / 26, 63 | S11, NF, supply | 6.483 |
| before the offset tuning | 1 | 0.5 | 0.31 | 1.102 | 10.89 | -6.46 | 13.95 | 20.08 | 3.38 | 15, 1, 31, 25, 6 | 0.084 to 0.099 | 2.03, 16 / 26, 63 | channel, NF, supply | 5.701 |
| before the offset tuning | 1 | 1 | 0.00 | 1.337 | 11.28 | -3.40 | 14.63 | 20.16 | 3.38 | 31 at every corner | 0.172 to 0.203 | 2.03, 16 / 26, 63 | channel, NF, supply | 7.693 |
| resized, no coupling | 1 | 0 | 0.57 | 1.147 | 10.59 | -9.98 | 11.36 | 18.35 | 3.60 | 10, 0, 25, 16, 4 | 0 | 1.7, 16 / 26, 54.5 | NF, supply | 5.481 |
| resized with coupling | 1 | 0.2 | 0.53 | 1.170 | 11.31 | -10.00 | 12.08 | 18.98 | 3.20 | 10, 0, 24, 16, 4 | 0.033 to 0.039 | 2.39, 16 / 26, 52.4 | NF, supply | 3.867 |
| before the offset tuning | 2 | 0 | 0.99 | 1.386 | 6.46 | -11.42 | 8.04 | -0.47 | 3.38 | 0 at every corner | 0 | 2.03, 16 / 26, 63 | S11, NF, supply | 17.617 |
| before the offset tuning | 2 | 0.5 | 0.49 | 1.091 | 6.64 | -6.25 | 11.94 | 18.53 | 3.38 | 4, 0, 19, 20, 0 | 0.169 to 0.192 | 2.03, 16 / 26, 63 | NF, supply | 12.545 |
| before the offset tuning | 2 | 1 | 0.00 | 1.407 | 6.94 | -2.26 | 12.86 | 23.40 | 3.38 | 31 at every corner | 0.342 to 0.395 | 2.03, 16 / 26, 63 | channel, NF, supply | 14.938 |
| resized, no coupling | 2 | 0 | 0.73 | 1.347 | 5.48 | -11.68 | 9.51 | 9.40 | 4.37 | 0 at every corner | 0 | 1, 16 / 26, 72 | S11, NF, supply | 14.658 |
| resized with coupling | 2 | 0.4 | 0.49 | 1.082 | 5.95 | -9.51 | 11.30 | 20.06 | 3.95 | 19, 7, 31, 31, 9 | 0.130 to 0.144 | 1.32, 16 / 26, 60.6 | channel, NF, supply | 10.238 |

  The supply row holds at 8.10 mA throughout, because the ideal transconductors draw nothing. Putting the whole offset back brings rho to 0 and the spread of b to 1.2 to 1.4, because the codes then run into the top of the bank, and S11 on the lower side falls to -5.4, -3.4 and -2.3 dB. The input match has its own centre, which moves with the band, as the schematic runs with ideal G elements showed (`tests/test_coupling.py`: at tt and 1 GHz, 0.1 mS moves the centre from -5.90 to -0.65 MHz and the lower S11 from -11.48 to -8.00 dB). The search therefore puts back only 0.2 to 0.4 of the offset and holds S11 at about -10 dB. It gains 1.6 units of shortfall at 1 GHz and 4.4 at 2 GHz against resizing alone, and meets the same rows at 1 GHz. At 2 GHz it meets the channel row where resizing alone meets S11, and the gain row stays out of reach there (section Reach of the specification). At 0.5 GHz the coupled search trades S11 (on the limit in both searches) for 0.6 dB more rejection, which is still 0.73 dB short. The attempt would pay only with more S11 margin from elsewhere (the input network, the gate bias or the switch), which the screen did not search. No transconductor was therefore drawn, and the realised cell of design review D1 (AC-coupled, biased at mid-rail with common-mode feedback) is not built.

  The pole check takes the coupling (`screen.with_paths`): each path's S node becomes a row of its own, joined to IN through N R_on on average while the LO runs, with the gx terms between the rows. No corner shows a pole in the right half plane with the LO running or held low. With the LO held low, the coupled S nodes form a lossless ring, whose poles sit on the imaginary axis at about 2 gx / C, and the floating S nodes give a pole at zero, so poles within 1e-9 of the largest pole's magnitude from the axis count as marginal (`screen.right_half`). `test_startup_with_every_lo_input_low` powers the tile up at fast_cold with every LO input low and path 1's S node 10 mV off, at gx of 0.4 and -0.4 mS (the largest the screen asks for): the ring between S1 and S5 swings 20.02 mV peak to peak from 100 to 200 ns and 20.01 mV from 300 to 400 ns, so it does not grow, and no two nodes are more than 1.206 V apart. It does not decay either, so a realised cell must bring loss of its own, and its pole check must show it.

- **Offset tuning with switched capacitors.** Dropped at its screen. A capacitor that the LO phases switch from path k's S to the S of the path a quarter period earlier, emptied to ground between, moves charge one way round with no bias and no DC current. Averaged over the LO period, each path then sees G (2 - j) with G the capacitance times fLO, the coupling of gx = G / 2 with 2 G of damping, which adds twice as much to the half-width as it moves the centre (`coupling.SwitchedCapacitor`). Without the emptying the charge goes both ways, and the element is a conductance between the two nodes that moves nothing. On `sizing/before_offset_tuning.json`, each corner with the capacitor scale that a calibration would pick (`benches/centre_shift.py passive`, the ideal trim of the earlier screens), the damping has to be paid back with a larger path capacitor and costs gain and S11:

| fLO (GHz) | Fraction of the offset put back | Largest rho | Gain (dB) | S11 (dB) | Rejection (dB) | Capacitor scale | Switched capacitor (fF) |
|---|---|---|---|---|---|---|---|
| 0.5 | 0 | 0.39 | 13.70 | -9.32 | 13.59 | 0.8 to 1.225 | 0 |
| 0.5 | 0.5 | 0.14 | 12.63 | -6.23 | 14.60 | 1.575 to 2.125 | 188 to 224 |
| 1 | 0 | 0.62 | 10.96 | -11.03 | 8.98 | 0.55 to 1.025 | 0 |
| 1 | 0.5 | 0.19 | 9.75 | -5.41 | 13.29 | 1.925 to 2.6 | 167 to 195 |
| 2 | 0.5 | 0.25 | 5.34 | -5.99 | 11.12 | 2.6 to 3.625 | 165 to 192 |

The pole check (`screen.poles`) takes the generalised eigenvalues of the stage's conductance and capacitance matrices, with the filter held as one switch's R_on across its port when the LO runs, or as its paths' own rows when the stage is coupled. `tests/test_screen.py` holds it to a hand case with a known right-half-plane pole, and shows that a negative capacitor larger than everything on OUT is flagged.

## Trimmed path capacitor

Each path capacitor of the Miller option is a fixed cap_cmim plate and a 5-bit bank of unit plates. Bit k puts 2^k unit plates (`trim_capacitor`) on the path through its own sg13_lv_nmos trim switch, whose width is 2^k times that of the least bit (`trim_switch`), its fingers doubled up to four and widened after that, which keeps the extracted bank at 18 trim fingers a path. The static inputs TRIM0 to TRIM4 are ports of `z1_path` and of the tile and are shared by all eight paths. Each trim switch sits between S and its bit's plates, whose Metal5 bottom plates form the node Tk, and the TopMetal1 top plates join Y. S sits at the DC level of IN (0 V), so a switch there gets the whole 1.2 V of gate drive, where one at OUT's level (about 0.55 V) would get 0.65 V. The trim screen of section Centre shift asked for codes from 0.775 to 1.175 times the capacitor of `sizing/before_bank.json` at 0.5 GHz and 0.625 to 1.025 at 1 GHz, in steps of 2.5 %, so the bank spans 31 steps of the least bit, and the optimiser sizes the unit plate and with it the step.

| Port | Direction | Function |
|---|---|---|
| X, Y | analog | path from IN to OUT (Miller) |
| LO | input | phase of the LO that turns the path switch on |
| TRIM0 to TRIM4 | static input | bit k at VDD switches 2^k unit plates onto the path |
| VSS | supply | substrate and the switches' bulk |

### Layout of the bank

`layout/z1_path.py` places the unit plates beside the fixed plate in rows as tall as the fixed plate. They run in a snake from the bottom left, up the first column and down the next, least bit first, so each bit holds a run of neighbouring plates whose Metal5 bottom plates are joined across their gaps, and every bit of two columns or more has a plate in every row. One TopMetal1 sheet covers the bank and bridges to the fixed plate's top plate. The five trim switches are turned by 90 degrees and stacked in the gap between the fixed plate and the bank, each with its S strap under the fixed plate's Metal5 edge, and each reaches the first plate of its bit in a row beside it on Metal4. The TRIM inputs run down their own Metal3 tracks to labelled pins on the bottom edge. The fixed plate must be 48 um or larger for the stack to fit, and the unit plate 8 to 14 um, which the optimiser's ranges hold. The cell is clean in DRC and LVS at the trim sizing of `tests/cases`, at both ends of the optimiser's ranges and at the committed sizing, and the floorplan model (`equations.bank_box`) gives the drawn box within 0.12 % over 45 drawn sizings (`test_bank_box_against_the_floorplan_model` draws three of them).

### Bank in the equations

`equations.coded` sets a stage's bank to a code. An on bit adds its plates to the path capacitor, both sides of its switch and its plate node's wiring to S, and its switch resistance to R_on weighted by the square of its share of the capacitor. An off bit leaves its switch's S side on S, and its plate node, which follows Y through the plates, puts its own capacitance on OUT. The bank's wiring comes from the parasitic table, which fits the lumped T and TRIM nets of six bank sizings beside the sixteen sizings without a bank, and shares the T terms between the bits by their weight. Two held-out bank sizings hold every node to 10 %.

Checked against ngspice, one path with its switch held on and the bank at codes 0, 21 and 31 agrees with the exact bank network within 0.35 % at 0.6 GHz, and with the folded form of `coded` within 1 % (`test_bank_held_on_against_ac`). The held-out bank sizing of `tests/cases/bank_held_out_code0.json`, drawn and extracted, at tt with all bits off and with all bits on (runs `compare_extracted_tt_*`, `tests/cases/extracted_bank_code*_tt.json`), against the layout-aware prediction, worse side of each row:

| Code | fLO (GHz) | Gain (dB) | S11 (dB) | Rejection (dB) | Bandwidth (MHz) |
|---|---|---|---|---|---|
| 0 | 0.5 | 13.58 / 13.59 | -11.39 / -10.60 | 12.28 / 12.28 | 26.94 / 20.38 |
| 0 | 1 | 9.65 / 9.58 | -11.64 / -10.42 | 10.34 / 9.00 | 19.88 / 9.97 |
| 31 | 0.5 | 12.57 / 12.30 | -5.89 / -5.44 | 16.86 / 18.64 | 7.34 / 7.21 |
| 31 | 1 | 8.54 / 8.46 | -6.25 / -5.27 | 14.91 / 16.49 | 6.13 / 3.41 |

The gain holds everywhere, but seven of the sixteen figures miss their tolerance, and they stay in `tests/test_parasitics.py` as listed misses. With every bit off the model reads the centre shift high and the band too narrow. Most of that error is there without a bank: the schematic tile of the same sizing with the bank left out gives 31.61 MHz against 28.25 MHz predicted at tt and 0.5 GHz, and with the bank at code 0 30.36 against 25.85 MHz (runs `exp_nobank_tt_0.5g` and `compare_tt_0.5g`). So the bank's own part of the error is about 1.2 MHz of the 4.5 MHz, and it lies in how the off bank is held, not in the fitted wiring. With every bit on, the largest bit's switch and plates have a time constant of about 80 ps, near the LO's on-time of 125 ps at 1 GHz, where folding the switch into R_on is unlikely to hold. That cause is not tested yet.

### Codes

`trim.pick` finds the code that a bandwidth calibration would pick on each chip: the one that meets the channel row with the most rejection. The band narrows as the code rises, so it guesses the boundary from the middle code, walks to the largest code that meets the row, and judges it and the two codes below it. `tests/test_trim.py` holds it to all 32 codes at tt and fast_cold at every LO setting. `bareareasizer size` writes the picked codes into the sizing file as `codes`, and `predict`, `compare` and the verification on extracted cells run each corner and LO setting at its code. The rf bench takes the code as the parameter `code`. The sign-off rf bench reads `SIGNOFF_CORNER` and sets each corner's code itself (section Sign-off benches), so no `tool:` row is needed. `signoff/pending` carries `next:bandwidth_calibration`, because the benches set the code that the tool computes and no calibration circuit picks it yet.

### The attempt at 0.5 GHz

The bank was sized with the rest of the stage by `make size` (section Committed optimum). On its extracted cells at 0.5 GHz it misses rejection by 1.59 dB, the channel row by 2.36 MHz and S11 by 0.19 dB. The plate of the trim screen, trimmed per corner without switches, met every rf row on the extracted cells of `sizing/before_gm1_wiring.json` (rejection 15.09 dB, 21.59 MHz).

The bank costs the following on the layout-aware equations of the committed sizing at tt. At code 0 its off switches and wiring add 44 fF to S of each path, paid eight times on OUT, and the plate nodes that follow Y put 0.69 pF more on OUT. With every bit on, its switches add 1.16 ohm to the 27.7 ohm of R_on.

Two faults of the tool held the bank back. The search traded the 0.5 GHz rows against the 1 and 2 GHz rows, which cannot be met, and it now ranks a candidate first by the LO settings that it meets wholly, the lowest first (section Search). No candidate meets 0.5 GHz wholly on the layout-aware equations, so that ranking alone did not move the optimum far. The model also errs at the low codes, which made the search keep a fixed plate too large for the slow corners, and the code picking is not yet checked against extracted runs at mid codes.

## Sign-off on the schematic

Before the tile's layout entered the configuration, `signoff run` held each row to the schematic netlists of the committed optimum, at the five corners, the three LO settings and 30 mismatch samples at tt and 1 GHz, each corner and LO setting at its code. It now holds every row on the extracted tile (section Figures after extraction), and the schematic figures stay here as the reference that the equations are compared with. The figures below come from the `signoff run` of the clean-clone CI at ab5b88a, 50 rf and noise runs, and the CI run at 7b535bb gives the same table. Each worst figure over the five corners is given beside the schematic equations (`benches/signoff_compare.py`):

| Row | Limit | 0.5 GHz | 1 GHz | 2 GHz |
|---|---|---|---|---|
| supply_current | at most 10 mA | 8.09 / 8.10 (fast_cold_wcs) | 8.09 / 8.10 (fast_cold) | 8.09 / 8.10 (fast_cold) |
| s11 | at most -10 dB | -8.38 / -8.25 (fast_cold_wcs) | -8.90 / -8.89 (fast_cold_wcs) | -9.75 / -9.80 (fast_cold_wcs) |
| gain | at least 12 dB | 14.82 / 14.73 (slow_hot_bcs) | 13.22 / 13.08 (slow_hot_bcs) | 9.89 / 9.75 (slow_hot_bcs) |
| rejection | at least 15 dB | 14.01 / 14.15 (slow_hot_bcs) | 12.57 / 12.68 (slow_hot_bcs) | 10.63 / 10.46 (slow_hot_bcs) |
| channel_bandwidth | at least 20 MHz | 18.85 / 18.37 (fast_cold) | 16.86 / 15.47 (slow_hot) | 8.20 / 7.03 (slow_hot) |
| noise_figure | at most 4.5 dB | 3.12 / 3.13 at 1 GHz (slow_hot_bcs) | | |

Each cell is the sign-off figure / the schematic equations, on the worse side. The equations agree within 0.17 dB on every dB row and read the channel row 0.5 to 1.4 MHz narrow, the centre-shift pessimism listed under Equations. On the schematic, S11 misses at the fast corners at every LO setting, while the optimum's extracted cells read -9.81, -11.16 and -12.37 dB (section Committed optimum), so the parasitics of the drawn cells improve the input match at the fast corners. Which parasitic does it has not been studied. The drawn tile's figures are in section Extracted tile.

The 30 mismatch samples at tt and 1 GHz (code 0) give:

| Row | Limit | Worst | Range | Sample of the worst |
|---|---|---|---|---|
| gain_mismatch | at least 12 dB | 15.14 dB | 15.14 to 15.36 dB | 16 |
| s11_mismatch | at most -10 dB | -11.08 dB | -11.55 to -11.08 dB | 9 |
| rejection_mismatch | at least 15 dB | 13.41 dB | 13.41 to 13.52 dB | 13 |

The rejection misses at tt and 1 GHz without mismatch too (13.45 dB), so mismatch costs it only 0.04 dB. The kit's mismatch sections vary both the switches and the path capacitors, which `benches/mismatch.sp` shows over three samples at tt (`signoff sim signoff/gm1_z1_tile.toml mismatch --corner tt --samples 3`): each path's on-resistance ranges over 24.2 to 25.1 ohm and its capacitance over 6.0635 to 6.0668 pF, and within one sample the eight paths spread by 1.3 to 3.3 % in on-resistance and 0.03 to 0.05 % in capacitance. The kit draws each cap_cmim's area factor with a sigma of 1 % over the square root of its area in um2, so a 63 um plate varies by only 0.016 %, and no `tool:` row is needed.

The largest voltage across any device terminal pair is 1.228 V (fast_cold, 0.5 GHz, a trim switch of path 3 from S to its gate) against the 1.32 V rating, and the largest switch conductance in the noise bench is 0.019 uS (slow_hot).

### Two sides in one run

The rf bench drives both sides of fLO in one run. A balanced tile does not fold fLO + f onto fLO - f, but mismatch does, and an image in that run adds to the tone of the other side in an unknown phase. An image under 0.0115 of the direct term moves a tone by at most 0.1 dB in any phase, so the shared run is kept only while every image stays under that fraction (`measure.shared_run_holds`). The benches `rf_lower` and `rf_upper` drive one side's tones alone, and `measure.image_figures` reads the output at 2 fLO - f over the output at f for the in-band, edge and blocker tones. They ran at tt and 2 GHz on the nominal tile and on the 30 mismatch samples of the sign-off seeds (`signoff sim signoff/gm1_z1_tile.toml rf_lower rf_upper --corner tt --samples 30 --at flo=2g ...`, and again with `--samples 0`):

| Tile | Driven side | In-band image | Edge image | Blocker image |
|---|---|---|---|---|
| nominal | lower | 0.00016 | 0.00022 | 0.00043 |
| nominal | upper | 0.00033 | 0.00030 | 0.00116 |
| 30 mismatch samples, largest | lower | 0.00056 | 0.00054 | 0.00363 |
| 30 mismatch samples, largest | upper | 0.00066 (sample 3) | 0.00100 (sample 19) | 0.00382 (sample 5) |

The largest image, 0.0038 of the direct term at the upper blocker of sample 5, is a third of the limit, so both sides share one run and the ledger counts one rf run for each point. The check is judged on the schematic and has to be repeated on the extracted tile. The one-sided runs also print the gain of the driven side, which reads 16.688 dB at tt and 0.5 GHz on the upper side against 16.685 dB in the shared run (`signoff sim ... rf_upper --samples 0 --schematic`).

### Sizing faults

The narrower switch (`switch_width_third`) is caught by its one-point rejection row at slow_hot and 0.5 GHz (15.24 to 9.10 dB, predicted 15.38 to 9.28 dB). The doubled R_F (`feedback_resistor_doubled`) moves S11 at slow_hot_bcs and 2 GHz from -19.02 to -13.91 dB (predicted -19.97 to -14.76 dB) and is not caught, as the review predicted, so it stays listed in `signoff/pending`. The review findings give both in full (Planted faults).

## Tile layout

`layout/gm1_z1_tile.py` draws the tile from the sizing file around the drawn `gm1` and `z1_path` cells (`make layout` runs it after them). The eight paths stand in two mirrored columns of four around a 36 um channel, switches inward and path capacitors outward, and `gm1` sits above them over a 12 um band with its IN gap over the channel's middle. Rows are 8 um apart.

| Net | Route |
|---|---|
| IN | a 4 um Metal5 trunk down the channel's middle from `gm1`'s IN gap, and a Metal2 stub from each X pin with a via stack onto it |
| LO1 to LO8 | from the tile's outer edge along the gap below the path's row on Metal2 (1 um), up a Metal3 riser at the channel's edge and into the LO pin on Metal2 |
| TRIM0 to TRIM4 | each TRIM pin drops on Metal3 to its own Metal2 track in the gap, and the tracks of all eight paths meet five Metal3 buses in the channel, which end at the bottom edge |
| VSS | a Metal1 bus on each side of the channel, joined at the bottom and across the band, taking each path's two VSS pins and `gm1`'s VSS strap, which is reached on Metal4 |
| OUT | `gm1`'s drain strap, reached on Metal4 and lifted to a TopMetal1 bar across the band, and TopMetal1 bridges that join the Y plates of each column to the bar |
| VDD | labelled on `gm1`'s pmos source strap |

Both supply ports are labelled on `gm1`'s own straps. The first drawing labelled VSS at the bottom of the channel, so `gm1`'s current ran through about 30 ohm of Metal1 buses and lifted its nmos sources by 62 mV. The extracted tile then drew 4.40 mA against 5.98 mA for its extracted cells, IN sat at 149 uV, and the gain at tt fell by 1.5 dB. `test_drawn_tile_keeps_the_bias_of_its_cells` now holds the supply current of the extracted tile to that of its extracted cells within 1 % and IN under 10 uV, and the planted fault `tile_vss_at_bottom` shows that the test catches this drawing.

Every LO line has the same shape, shifted or mirrored, so the eight are 148.48 um long (3.31 um of Metal1 and the gate wiring inside the cell, 141.09 um of Metal2 and 4.08 um of Metal3). The lowest row also gets a TopMetal1 stub from its Y plate over its gap, so its LO line runs under OUT like the others.

The tile carries its own fill on the filler datatype, clear of drawn shapes by the kit's fill rules: Activ and GatPoly squares of 4.9 um, squares of Metal1 to Metal4 and 8 um TopMetal2 squares at 12 um. Three rules shape it:

- Each path owns its row, the gap below it and its half of the channel, and the fill there is drawn once in the path's own frame and repeated at all eight placements, keeping only the squares that are free at every placement. The rows are 72.26 um apart, which is no multiple of any fill pitch, so one grid over the whole tile put different fill beside each LO line and spread the LO nets' capacitance by 2.77 % on the own extraction (limit 2 %). Band and `gm1` keep the tile-wide grid.
- No level is filled within 3 um of an LO line.
- Metal1 to Metal4 stay 1 um clear of IN's Metal5 and of each S plate (`PLATE_FILL_CLEARANCE`), filled there with 5 um squares at 5.42 um pitch and then 2 um squares in what is left, so the floating fill adds little to the nets whose capacitance costs most (section Fill as a design lever).

| Level | Density with fill | Kit limits |
|---|---|---|
| Activ | 35.90 % | 35 to 55 % |
| GatPoly | 18.35 % | at least 15 % |
| Metal1 | 39.20 % | 35 to 60 % |
| Metal2 | 40.56 % | 35 to 60 % |
| Metal3 | 36.51 % | 35 to 60 % |
| Metal4 | 37.81 % | 35 to 60 % |
| Metal5 | 59.52 % | 35 to 60 % |
| TopMetal1 | 57.53 % | 25 to 70 % |
| TopMetal2 | 36.54 % | 25 to 70 % |

Activ sits 0.90 points over its floor, because the fill beside the paths keeps only squares that are free at all eight placements, and Metal3 1.51 points over its floor, which rules out a plate clearance of 1.5 um.

The tile is clean in the kit's DRC with the density rules and in LVS when `signoff run` is given its layout (`layout = "build/gds/gm1_z1_tile.gds"` in a copy of the configuration). Its box is 308.68 x 376.24 um, 116,138 um2. The floorplan model of the drawn tile (`equations.drawn_tile_box`) gives 116,064 um2 (0.06 %), and the optimiser's `tile_area` row uses it as its floorplan (`equations.tile_box`, `test_optimiser_box_against_the_drawn_tile`). The ring floorplan that the row used before read 135,130 um2, 16.35 % large.

The tile's layout is in `signoff/gm1_z1_tile.toml` with the density rules, and `signoff run` simulates every row on the project's own extraction of it, reduced (sections Own extraction and Reduced netlist), through `extracted = "build/extracted_own/gm1_z1_tile.reduced.spice"`. `signoff` requires that netlist to match the schematic and to hold at least half of Magic's capacitance. `make test` builds it from source before pytest.

### Layout checks

`bareareasizer/layout_check.py` holds the drawn tile and its extracted netlist (`signoff extract`, R and C) to the matching of the eight paths, each as (largest - smallest) / largest. `tests/test_tile_layout.py` draws and extracts the committed tile and runs them.

| Check | Source | Limit | Committed tile |
|---|---|---|---|
| LO wire length, in all and on each level | the layout: each LO label's net traced through Metal1 to Metal4 and their vias, each polygon taken as the rectangle of equal area and perimeter | 1 % | 148.48 um each, 0.000 % |
| LO net capacitance | every capacitor of the extracted netlist with one end on the net's pieces | 2 % | 20.08 to 20.26 fF, 0.89 % with `signoff extract`; 20.51 to 20.67 fF, 0.78 % on the own extraction |
| Path capacitor | each path's cap_cmim plates of the extracted netlist, from their drawn sides and the kit's area and fringe capacitance | 1 % | fixed plate 5.9636 pF and whole bank 8.9793 pF on every path, 0.000 % |

The plate formula gives 5.96358 pF for a 63 um plate, as an ngspice AC run of the same cap_cmim does (`test_plate_formula_against_ngspice`). LO1 to LO6 see identical fill. The lowest row's two lines read lowest, 20.51 and 20.54 fF on the own extraction, because no row lies below their gap and they run along the tile's edge.

### Extracted tile

Magic's SG13G2 technology keeps the filler datatypes (Metal1 to Metal4 on datatype 22) out of the layer groups that its capacitance rules use. Fill on the filler datatype therefore shields a wire from the substrate, and the wire's capacitance to the fill is dropped. Floating fill can only add capacitance to a net, so a tile extracted without its fill is optimistic as well. Test structures extracted with the kit's Magic set-up (SG13G2 notes, Fill in Magic's extraction: C mode, 4 um squares at 5.8 um pitch on every level below the wire) give:

| Wire | Fill on the filler datatype (fF) | No fill (fF) | Fill as floating metal (fF) |
|---|---|---|---|
| Metal5, 4 x 200 um | 1.09 | 16.94 | 30.68 |
| Metal2 over Metal1 fill | 18.65 | 28.74 | 37.17 |

Neither `signoff`'s extraction of the signed GDS nor an extraction without fill bounds the tile's figures, so the tile is signed off on the project's own extraction.

#### Own extraction

`make extraction` builds it in about a minute:

1. The tile script also writes `build/gds/gm1_z1_tile.metal_fill.gds` (`-rd metal_fill=PATH`), with the GatPoly, Metal1 to Metal4 and TopMetal2 fill on each level's drawing datatype. The Activ fill stays on the filler datatype, because on the drawing datatype it would be an n+ island whose junction to the substrate (about 20 fF a square) outweighs its coupling to the wires, so it behaves as substrate, as Magic already treats it. The signed GDS is unchanged (its XOR against a build without the option is empty).
2. `signoff extract` extracts that copy with R and C (33 s). Its LVS match passes, because the fill nets carry no device, and the fill comes out as nets of their own, each tied to ground by 1e15 ohm.
3. `bareareasizer.fill_extraction` removes every floating node (no device terminal, no port, no resistor below 1e12 ohm) exactly, by the Schur complement of the capacitance matrix, which leaves the coupling that the fill adds between the real nets and to the substrate (1.6 s for 11,836 nodes).
4. Couplings under 1 % of both their nets' totals are moved to ground on both nets, so every net keeps its total. At 1 % a net keeps at most a hundred partners, and a partner that swings as far as the net itself moves its charge by under 1 %, half the 2 % to which the layout checks match the LO nets.
5. The driving-point capacitances of IN, OUT and S of path 1 are checked against an ngspice AC run of the uneliminated capacitor network at 1 GHz, with 1e12 ohm from every floating node to ground (limit 1 %).

On the committed tile the extraction holds 464 devices, 1,874 resistors, 160,922 capacitors and 12,636 nodes. The exact elimination leaves 17,571 couplings on 800 nodes, and the dropping keeps 3,752 of them. 1,799 net pairs are moved to ground, the largest IN to TRIM3 at 1.91 fF (0.70 % of IN, 0.63 % of TRIM3), and the ngspice check reads IN, OUT and S of path 1 within 0.0000 %. The three extractions of the committed tile, each with its floating nodes eliminated, give each net's total capacitance:

| Net | Fill on the filler datatype (fF) | No fill (fF) | Fill as floating metal, own extraction (fF) |
|---|---|---|---|
| IN | 205.02 | 225.71 | 272.33 |
| OUT | 443.42 | 629.15 | 725.90 |
| S of paths 1 and 2 | 62.19 | 68.28 | 73.86 to 73.87 |
| S of paths 3 to 8 | 62.76 to 62.80 | 68.96 to 68.99 | 74.95 to 74.96 |
| LO1 to LO6 | 20.24 to 20.26 | 20.33 to 20.36 | 20.64 to 20.67 |
| LO7 and LO8 | 20.08 to 20.10 | 20.17 to 20.20 | 20.51 to 20.54 |

#### Reduced netlist

An rf run of the own extraction costs 154 to 472 s on one core (below), and most of it is device evaluation. `make reduction` writes `build/extracted_own/gm1_z1_tile.reduced.spice` with `bareareasizer.reduction`:

- A strap resistor, one that joins only the same terminal of fingers of one device (same model, w, l and gate net), is shorted where it is below 30 % of that device's on-resistance (530 ohm um, the fast_cold switch of the device characterisation), and the fingers that then share all four nodes merge into one card with `m`. Only the least trim bit merges (16 fingers into 8 cards), while no finger of `gm1` does (its straps are 2.2 to 50 times its on-resistance) and the 16 switch fingers keep their own cards, because their bulk pieces are shared between paths. The fraction was 70 % until the tile of the committed sizing was drawn. Every trim bit then merged (144 fingers into 40 cards), and on that tile the check against the full netlist missed at fast_cold, 0.5 GHz and code 13 by -0.65 MHz of half-width and +0.78 dB of rejection, where it had held on the tile before. The straps shorted between 30 and 50 % of the on-resistance sit on the plate nodes T of bits 2 to 4, as triangles of about 16 to 31 ohm between the piece that leads on to the bank's plates and the fingers' drains, so they carry whole finger currents rather than the difference between fingers. At 50 % the miss is the same, and at 30 % and with no strap shorted the point holds within 0.07 MHz and 0.08 dB (single runs, `build/red_exp`).
- MIM plates keep their wiring. Shorting the straps of the trim bank's plates (under 1 % of their reactance at 2 GHz, which merged the 255 MIM cards into 50) moved the band at fast_cold, 0.5 GHz and code 13 by -0.75 MHz of half-width and +0.80 dB of rejection against the full netlist, while the MOS straps alone moved it by 0.04 MHz and 0.04 dB and the quick nodes alone by 0.02 MHz and 0.02 dB (one rf run each, `build/diag`). The rule is kept in `bareareasizer.reduction` behind `MIM_STRAPS` and is off.
- A wiring node without device terminal or port whose time constant is under 1 % of the 2 GHz LO period (5 ps) is removed the TICER way, with its capacitance shared among its resistive neighbours, but only where that adds no element. Eliminating every such node filled the matrix in and doubled the factor time of a run.
- The reduction refuses to write a netlist that changes any net's total capacitance, and compares the driving-point impedance of IN, OUT and S of path 1 with the full netlist in ngspice at tt with LO1 on and code 13 (0.022, 0.006 and 0.017 %, limit 1 %).

| Netlist | Devices | MOS cards | Resistors | Capacitors | Nodes |
|---|---|---|---|---|---|
| own extraction, tile before the offset tuning | 464 | 202 | 1,874 | 3,752 | 800 |
| reduced at 70 %, the same tile | 360 | 98 | 1,584 | 3,752 | 680 |
| own extraction, committed tile | 464 | 202 | 1,893 | 3,776 | 808 |
| reduced at 30 %, committed tile | 456 | 194 | 1,835 | 3,776 | 784 |

`signoff extract` splits a net into pieces differently from run to run while every net's total stays the same, so the reduced netlist differs slightly between builds. The clean-clone CI of cb94fdf extracted 1,886 resistors where the build above had 1,874, and its reduction kept 368 devices, bit 3 of the bank merging into 16 cards instead of 8. Its driving points still agreed with the full netlist within 0.002 %.

Merged cards keep their mismatch draws in common: the kit scales the MOS threshold and mobility spread with the whole area of the card, but its width and length offsets are drawn once a card, so the merged trim fingers vary more in the mismatch samples than the drawn ones would. The mismatch rows are pessimistic in that respect.

`make reduction-check` (`benches/reduction_check.py`) runs the rf bench on both netlists at tt at 1 and 2 GHz, slow_hot at 0.5 GHz and fast_cold at 0.5 GHz with code 13, and holds gain, S11 and rejection within 0.1 dB on each side, the fitted centre and half-width within 0.1 MHz and the supply within 0.5 %. Run it whenever the layout or the reduction changes. Differences are reduced minus full. Its first run, on the tile with its fill on one grid and with the MIM straps shorted too (run `build/reduction/check1.log`, four at once on the 8-core machine beside other work), held every figure:

| Point (code) | Gain lower / upper (dB) | S11 lower / upper (dB) | Rejection lower / upper (dB) | Centre (MHz) | Half-width (MHz) | Supply |
|---|---|---|---|---|---|---|
| tt, 2 GHz (0) | +0.0018 / +0.0016 | +0.0001 / +0.0033 | +0.0012 / +0.0014 | +0.0053 | -0.0031 | 0.0000 % |
| tt, 1 GHz (0) | +0.0014 / +0.0013 | -0.0038 / +0.0084 | +0.0004 / +0.0008 | +0.0020 | -0.0007 | 0.0000 % |
| slow_hot, 0.5 GHz (0) | +0.0007 / +0.0007 | -0.0016 / +0.0038 | +0.0002 / +0.0005 | +0.0005 | -0.0004 | 0.0000 % |
| fast_cold, 0.5 GHz (13) | +0.0006 / +0.0007 | -0.0012 / +0.0019 | +0.0005 / +0.0008 | +0.0002 | -0.0001 | 0.0000 % |

The run on the committed tile, with its fill drawn around the paths and the MIM straps kept (`make reduction-check`, log `reduction_check`, four at once on the 8-core machine beside other work), held all 36 figures. At tt and slow_hot with code 0 every difference is under 0.00005, and at fast_cold with code 13:

| Figure | Lower side | Upper side |
|---|---|---|
| Gain (dB) | -0.0038 | -0.0050 |
| S11 (dB) | -0.0189 | -0.0226 |
| Rejection (dB) | +0.0422 | +0.0155 |

The centre moved by +0.0164 MHz, the half-width by -0.0424 MHz and the supply by -0.0006 %. The same run took 197, 356 and 592 s for the full netlist at slow_hot and 0.5 GHz, tt and 1 GHz and tt and 2 GHz, against 131, 215 and 370 s for the reduced one. With the MIM straps shorted as well, the earlier reduction (151 devices) held every figure on the tile with its fill on one grid, and missed six at fast_cold with code 13 once the fill was redrawn: S11 by -0.35 and -0.43 dB, rejection by +0.80 and +0.28 dB, the centre by +0.28 MHz and the half-width by -0.75 MHz.

On the tile of the committed sizing the same check with straps shorted under 70 % (log `build/reduction_check_28.log`) missed six figures at fast_cold with code 13: S11 by -0.31 and -0.39 dB, rejection by +0.78 and +0.26 dB, the centre by +0.24 MHz and the half-width by -0.65 MHz, while the other 30 held within 0.00005. With straps shorted under 30 % (log `build/reduction_check_28b.log`, four at once on four to six cores beside two CI runs) it held all 36. At tt and slow_hot with code 0 every difference is under 0.0001, and at fast_cold with code 13:

| Figure | Lower side | Upper side |
|---|---|---|
| Gain (dB) | +0.0035 | +0.0048 |
| S11 (dB) | +0.0185 | +0.0230 |
| Rejection (dB) | -0.0453 | -0.0161 |

The centre moved by -0.0158 MHz, the half-width by +0.0412 MHz and the supply by +0.0007 %. That run took 355, 511 and 899 s for the full netlist at slow_hot and 0.5 GHz, tt and 1 GHz and tt and 2 GHz, against 260, 516 and 875 s for the reduced one. With the trim fingers kept, the reduced netlist took as long as the full one at 1 and 2 GHz in that run.

#### Fill as a design lever

IN and the S plates sit on Metal5 over stacked Metal1 to Metal4 fill. With the fill drawn as one tile-wide grid the own extraction put 389.69 fF on IN and 110.56 to 115.22 fF on each S, against 225.71 and 68.3 to 69.0 fF without fill. The fill is now kept 1 um clear of IN's Metal5 and of each S plate on Metal1 to Metal4, within the density limits above. OUT keeps its fill: clearing TopMetal2 over it took 30 fF off but left TopMetal2 at 15.6 %, under its 25 % floor, and clearing Metal1 to Metal4 under it took 12 fF off and left Metal3 at 31.2 %. The rf bench at tt and 2 GHz, code 0, on the own extraction of each (unreduced, one run on one core each, `build/fill_study`):

| Figure | Fill as one grid | Fill repeated per path | Fill repeated per path and clear of IN and S (drawn) |
|---|---|---|---|
| IN / S / OUT (fF) | 389.69 / 110.56 to 115.22 / 724.56 | 394.06 / 108.31 to 109.33 / 719.96 | 272.33 / 73.86 to 74.96 / 725.90 |
| LO spread, own extraction | 2.77 % | 0.65 % | 0.78 % |
| Gain, upper / lower (dB) | 6.93 / 7.51 | 7.06 / 7.64 | 7.76 / 8.39 |
| S11, upper / lower (dB) | -11.64 / -12.01 | -11.70 / -12.23 | -13.39 / -14.73 |
| Rejection, lower / upper (dB) | 7.47 / 8.64 | 7.54 / 8.68 | 8.17 / 8.99 |
| Signed bandwidth (MHz) | -1.04 | -1.02 | +1.41 |
| Centre from fLO / half-width (MHz) | -22.03 / 21.51 | -21.90 / 21.39 | -20.14 / 20.84 |

The clearance gains 0.7 dB of gain, 0.6 dB of rejection and 2.4 MHz of band at this point, so it is drawn. The trim bank's plate nodes still sit over Metal4 fill (the plate node of bit 4 couples about 97 fF to it), and clearing them would cost Metal4 density.

#### Figures after extraction

`signoff run` simulates every row on the reduced own extraction at the five corners, each corner at its code, and the 30 mismatch samples at tt and 1 GHz on the same netlist. The `signoff run` of the clean-clone CI of e0c0511 (the committed sizing, on four to six cores) gives the worst figure of each row at each LO setting, with corner, side and code:

| Row | 0.5 GHz | 1 GHz | 2 GHz |
|---|---|---|---|
| supply_current (mA) | 8.00 (fast_cold_wcs, code 0) | 8.00 (fast_cold, code 0) | 8.00 (fast_cold, code 0) |
| s11 (dB) | -9.74 (fast_cold_wcs, lower, code 0) | -11.11 (slow_hot, lower, code 0) | -9.36 (slow_hot, lower, code 0) |
| gain (dB) | 13.22 (slow_hot_bcs, upper, code 4) | 10.03 (slow_hot_bcs, upper, code 0) | 5.31 (slow_hot_bcs, upper, code 0) |
| rejection (dB) | 12.62 (slow_hot_bcs, upper, code 4) | 10.90 (slow_hot_bcs, upper, code 0) | 7.01 (slow_hot_bcs, lower, code 0) |
| channel_bandwidth (MHz) | 15.90 (slow_hot, code 0) | 10.33 (slow_hot, code 0) | -0.92 (fast_cold_wcs, code 0) |

The noise figure of the resistor-only tile is 1.72 to 3.43 dB over the corners, worst at slow_hot_bcs, with the largest of the 56 switch conductances at 0.0087 uS. The 30 mismatch samples give gain 12.22 dB (sample 22), S11 -13.19 dB (sample 19) and rejection 11.61 dB (sample 19). The largest device voltage is 1.224 V (fast_cold, 0.5 GHz), and the tile's box is 117,640 um2. So the supply, noise figure, area and the gain and S11 mismatch rows are met after extraction, S11 misses at two points by at most 0.64 dB, gain misses at 1 and 2 GHz, and rejection and the channel row miss at every LO setting. No LO setting is met wholly: at 0.5 GHz S11, rejection and the channel row miss, and at 1 and 2 GHz gain misses as well. The sizing before the offset tuning gave nearly the same figures in the clean-clone CI of cb94fdf (S11 -9.79, -11.38 and -9.56 dB, gain 13.14, 10.03 and 5.32 dB, rejection 12.61, 10.80 and 6.85 dB, bandwidth 16.59, 10.95 and -0.51 MHz at 0.5, 1 and 2 GHz), so the new ranking and the drawn floorplan moved the extracted figures by at most 0.7 MHz and 0.2 dB.

At slow_hot and 0.5 GHz a one-sided run on the lower side (`signoff sim ... rf_lower`) puts the blocker's image at 0.0123 of the direct term, over the 0.0115 under which both sides may share one run within 0.1 dB (section Two sides in one run). The two-sided rf run may therefore read the rejection there up to about 0.1 dB off. At tt and 1 GHz the upper blocker's image is 0.0131, over the limit as well (section Verilog-A model). The one-sided runs of the other points and of the mismatch samples have not been repeated on the extracted tile.

## Views

Four generated views let you place the tile in a receiver. `make views` writes them into `views/`, and `make size` writes the first three after the layouts. `make test` writes the same three into `build/views/`, and the `[[rebuilt]]` check of `signoff run` holds the committed files to them byte for byte. The datasheet follows the report of the sign-off, so `make test` writes it after `signoff run`, and the committed one comes from a clean-clone CI run of the committed design (its first line names the run).

| View | File | Written by | Checked by |
|---|---|---|---|
| xschem symbol | `views/gm1_z1_tile.sym` | `python -m bareareasizer.views symbol` | xschem netlists one instance in batch, and its nets must follow the ports of `cells/gm1_z1_tile.spice` (`tests/test_views.py`, and `views check` in `make views`) |
| LEF abstract | `views/gm1_z1_tile.lef` | `python -m bareareasizer.views lef` | the `lef` check of `signoff run` against the drawn tile, and `views check` |
| Verilog-A model | `views/gm1_z1_tile.va`, compiled to `build/osdi/gm1_z1_tile.osdi`, fitted to `views/gm1_z1_tile_response.toml` | `python -m bareareasizer.behavioural fit`, after `measure` on the reduced own extraction | OpenVAF, then the model against its fitted functions (`tests/test_behavioural.py`) and against the rf bench on the reduced own extraction at tt and 1 GHz (`tests/test_behavioural_extracted.py`) |
| Datasheet | `views/datasheet.md` and `views/datasheet_*.png` | `bareareasizer datasheet` | `tests/test_datasheet.py` on the small report of `tests/cases/datasheet/` |

Both the symbol and the LEF come from one port table (`bareareasizer/views.py`), which takes the names and their order from the tile's netlist generator, so a port added to the tile reaches both views. A port whose name matches none of the table's roles stops the build, and `python -m bareareasizer.views ports` prints the table.

| Port | Direction | LEF use | Function |
|---|---|---|---|
| IN | input | SIGNAL | analog input, Gm1's input and the X side of every path |
| OUT | output | SIGNAL | analog output |
| LO1 to LO8 | input | SIGNAL | LO phase n, the gate of path n's switch |
| TRIM0 to TRIM4 | input | SIGNAL | bit n of every path's trim bank |
| VDD | inout | POWER | 1.2 V supply |
| VSS | inout | GROUND | ground |

### Symbol

The symbol has the inputs on the left, OUT on the right, VDD on top and VSS at the bottom, and its pins follow the port order, so `@pinlist` matches the subcircuit. It is marked `spice_primitive=true`, because xschem would otherwise write an empty `gm1_z1_tile` subcircuit of its own, so you must include the schematic or an extracted netlist of the tile in your testbench. xschem needs its `v` record on the first line, so the generator's note is the second line, inside that record. The check runs xschem with an empty HOME and no display, and any exit other than 0 fails it (xschem exits with 10 on an open net).

### LEF

The LEF is a CLASS BLOCK macro whose SIZE is the drawn box (308.68 by 376.24 um for the sizing before the offset tuning). Each PIN holds the metal of its label's level on the label's net, traced through the metals and vias (IN on Metal5, OUT on TopMetal1, LO and the supplies on Metal2, TRIM on Metal3). Every other drawn metal from Metal1 to TopMetal2, the fill included, is OBS. The OBS of each level is merged across every gap narrower than a wire and its two spaces and kept one space away from the pins of that level. The fill square by square would add about 11,000 rectangles (420 kB), and one rectangle over the fill of each level would block about 2.7 times the fill's area on Metal1 to Metal4, including the fill-free Metal3 and Metal4 over the VDD and VSS pins. As written, the file is 63 kB.

### Verilog-A model

`views/gm1_z1_tile.va` is a behavioural model of the tile for a system simulation, with the tile's ports in their order so that it can stand in for the tile's subcircuit. It stands for the reduced own extraction that `signoff run` simulates (`build/extracted_own/gm1_z1_tile.reduced.spice`), not for the schematic, at one corner, LO setting and trim code (tt, 1 GHz and code 0). It covers the small-signal band within 130 MHz of fLO, and models no harmonic folding, noise, compression or LO, as its first line says, with its error against that netlist. The LO and TRIM inputs are not connected inside, and VDD draws the measured supply current through a resistor.

The model is fitted to a measured response. The response bench (`benches/response.sp`) drives the netlist from the rf bench's 50 ohm source with 24 tones of 1 mV between fLO - 125 MHz and fLO + 130 MHz, with the LO running, the trim code of the point and OUT loaded by 200 fF. It reads V(IN) and V(OUT) at each tone by the exact DFT over a 400 ns window, whose 2.5 MHz bins separate the tones. No offset appears with both signs, so the image that the paths fold from each tone lands where no source drives, and no tone sits on a tone of the rf bench, which therefore judges the model between the measured points. Each tone gives the input admittance Y = (E - V(IN)) / (50 ohm V(IN)) and the gain H = V(OUT)/V(IN). `make response` (`python -m bareareasizer.behavioural measure`) writes them with the mean supply current into `views/gm1_z1_tile_response.toml`, and `make views` (`python -m bareareasizer.behavioural fit`) fits the model to that file, so the committed view follows from it byte for byte. Run `make response` whenever the layout or the reduction changes. For another point, run `measure --corner C --flo F --out FILE` and then `fit --response FILE --out MODEL`.

The bench settles for 500 ns before its window, because switching the LO on rings through the bias of `gm1`. In response runs at fast_cold and 0.5 GHz (code 10) with 100, 300 and 500 ns of settling (the first two with an earlier set of tones), the empty bins of the window held 1.7e-2, 1.2e-3 and 3e-5 of the in-band tone, and the fit refused the first two. The rf bench of the sign-off settles for 100 ns only, and at that point its figures read 100 to 300 ns and 400 to 600 ns after the start differ by up to 2.3 dB (lower-side rejection 17.06 against 14.73 dB, upper-side S11 -11.43 against -9.995 dB, one run of the rf deck to 600 ns on the reduced netlist, read over both windows). The sign-off's figures are not corrected here.

Y and H are sums of the same taps of V(IN): V(IN) itself, a parallel resonator (a capacitor and a gyrator-C inductor on two internal nodes) with its voltage in phase and its ddt over 2 pi fLO in quadrature, and first-order lags whose corners lie an octave apart. The pole's centre and quality are shared by Y and H and found by least squares, and the real tap weights by linear least squares on the relative error. A fit is refused when it misses Y or H by more than 0.1 % at any tone, or when Re Y of the model is not positive at every frequency from 1 Hz to 10 THz, because such a model could oscillate behind a passive source. The tool tries three sets of lags, fewest first, and keeps the first that is not refused: five from fLO/4 to 4 fLO (the committed model), six up to 8 fLO, and six from fLO/8. Five lags miss H by 0.106 % at tt and 0.5 GHz, where the band spans 30 % of fLO, and the six up to 8 fLO leave Re Y negative near 10 GHz at tt and 2 GHz. A response with fewer tones than the largest set has taps is refused. OUT is an ideal source of H V(IN), where H already holds the 200 fF load. OpenVAF compiles `ddt` and internal nodes, and the model uses neither `idt` nor `laplace_nd`. OpenVAF fails on a whole-number literal past 32 bits, so every parameter is written with a decimal point or an exponent.

The trapezoidal rule moves a resonance by (2 pi f h)^2 / 12 of its frequency, so the model needs a smaller step than the tile: at the rf bench's 40 ps its pole moves by 5 MHz at 1 GHz. Run it at a maximum step of 1/(400 fLO) or less (2.5 ps at 1 GHz), where every figure of the committed model lies within 0.021 dB of a run at half that step (S11 moves most).

`tests/test_behavioural.py` compiles the model, loads it in ngspice with `pre_osdi`, and holds it in AC to the fitted Y and H within 1e-6 from 1 MHz to 20 GHz, and on the rf bench to the fitted functions within 0.05 dB. It also runs the response bench on a stand-in tile of 100 ohm and 1 pF at IN and OUT driven at -4 V(IN) through 50 ohm, and holds the measured Y and H to their closed forms within 1 % (1.7e-3 measured). `tests/test_behavioural_extracted.py` runs the committed model on the rf bench at its own point and holds it to the figures of `signoff sim signoff/gm1_z1_tile.toml rf --corner tt --at flo=1g` on the reduced netlist (`tests/cases/behavioural_reference_tt_1g.toml`), within 0.5 dB of gain, 1 dB of S11 and rejection and 0.5 % of supply current:

| Figure | Model | Extracted tile |
|---|---|---|
| Gain, lower / upper side (dB) | 13.194 / 12.252 | 13.195 / 12.252 |
| S11, lower / upper side (dB) | -13.262 / -17.696 | -13.221 / -17.721 |
| Rejection, lower / upper side (dB) | 12.645 / 11.747 | 12.727 / 11.652 |
| Supply current (mA) | 5.977 | 5.977 |

The rejection differs most, by about 0.1 dB, because the rf bench drives both sides in one run and the paths fold each blocker onto the other (section Two sides in one run), while the model has no image. Each side driven alone (`signoff sim signoff/gm1_z1_tile.toml rf_lower --corner tt --at flo=1g`, and `rf_upper` with the row's offsets and load given by `--at`) reads the rejection at 12.664 and 11.758 dB, within 0.02 dB of the model. The largest image is 0.0106 of the direct term below fLO and 0.0131 above, where the blocker's image passes the 0.0115 under which one shared run holds within 0.1 dB.

Models of other points, each measured with `measure` on the same netlist and fitted with `fit`, against `signoff sim signoff/gm1_z1_tile.toml rf --corner C --at flo=F`, model minus tile:

| Corner, fLO, code | Lags | Gain, lower / upper (dB) | S11, lower / upper (dB) | Rejection, lower / upper (dB) |
|---|---|---|---|---|
| tt, 0.5 GHz, 0 | 6 | -0.001 / -0.001 | -0.010 / +0.023 | -0.108 / +0.074 |
| tt, 2 GHz, 0 | 5 | -0.000 / +0.001 | +0.015 / +0.031 | -0.067 / +0.113 |
| slow_hot_bcs, 1 GHz, 0 | 5 | -0.000 / +0.001 | -0.028 / +0.200 | -0.069 / +0.095 |
| fast_cold, 0.5 GHz, 10 | 5 | +0.279 / +0.361 | +1.227 / +1.438 | -2.430 / -0.841 |

At fast_cold and 0.5 GHz the rf bench has not settled (above). Read over 400 to 600 ns, the same rf run gives gain 16.83 / 16.13 dB, S11 -10.17 / -9.995 dB and rejection 14.73 / 12.97 dB, against the model's 16.832 / 16.134, -10.184 / -9.992 and 14.633 / 13.060 dB. The fit there misses H by 0.099 %, just inside the 0.1 % limit, so a model at another corner can be refused. The run ledger gives the time of a response run (section Sign-off benches).

### Datasheet

`bareareasizer datasheet` writes `views/datasheet.md` and its plots from the report folder of a `signoff run`, so every figure in it is the sign-off's own. It gives the ports, the corners with their process, temperature and passives, every row of the specification with its limit, the worst figure of `spec/values.csv` with its corner, LO setting and side, and its status, for a stretch row without a figure the reason of its row in `signoff/pending`, the plots of gain, S11, rejection and signed bandwidth over the five corners at each LO setting, the extracted netlist that the benches ran on, the area and the trim code table. The side comes from the `command.log` of the worst point, as the side whose figure is the worse one. Every worst figure and status is held to `report.json`, and a report whose parts disagree or cannot be read makes the command fail and write nothing. Two runs on one report give the same bytes, plots included (Agg backend, fixed size, no Software tag).

## Device characterisation

`bareareasizer/devices.py` simulates every device of a sizing at the five corners: diode-connected sweeps of the inverter devices at their drawn finger width (current, admittances and drain noise), a gate sweep of the switch with its drain and source at 0 V (on-conductance and capacitances), and the rppd and cap_cmim values. With `drawn=True` the transistors are simulated as laid out, one device per finger with the drawn diffusions and `pre_layout=0`, for the layout-aware model. Results are cached under `build/devices/`, stamped with their deck, the kit's model files and the ngspice release (the line of `ngspice --version` that names it, because its first line is a row of asterisks). An entry with another stamp is simulated again. Each entry is written to a temporary file and renamed into place, so a reader never sees half of one. `bareareasizer characterise` writes the table `docs/devices.md` for the committed sizing, and a pytest case compares it with a fresh run.

Runs go through a process pool of the smaller of the usable cores (`os.sched_getaffinity`) and the free memory over 4 GB, one thread per run. Each run gets a folder of its own, `build/runs/NAME/pPID-COUNT`, from the process id and a counter of that process, so two commands in one checkout (`make predict` while `make size` runs, for example) never share a folder. Folders of the same name left by processes that have ended are removed when the name runs again. `test_two_processes_characterise_one_device_at_once` starts two processes that characterise one drawn nmos with an empty cache at the same moment and holds both to equal figures. The earlier runner, which gave every run of a name the same folder, failed that case in one of three tries here.

## Run ledger

One ngspice run uses one thread. The tables below give the runs behind the figures of these notes, with what each run measured, the command and its time. The runs were made on the 8-core machine unless a row names the clean-clone CI, and a time on one core is that of a single run, whatever else ran beside it.

### Extracted cells against the schematic

`make ledger` (`benches/ledger.py`) extracts `gm1` and `z1_path` of the committed sizing with `signoff extract`, wraps them in the tile's own subcircuit and runs the rf bench (`benches/rf.sp`, six tones, 300 ns, 40 ps step) at tt with the LO at 2 GHz, once on the schematic netlists and once on the extracted ones. The extracted netlists are flat and keep every finger as its own device. The table below was made on the hand sizing with `benches/ledger.py --stop-ns 300`, while a CI run held two other cores for most of the extracted run.

| Netlist | MOS | Resistors | Capacitors | Time points | 300 ns rf run, one core (s) |
|---|---|---|---|---|---|
| schematic | 10 | 3 | 11 | 73416 | 31.7 |
| extracted (R and C) | 58 | 830 | 256 | 56618 | 184.0 |
| extracted, cells redrawn (run `compare_extracted_tt_2g`) | 58 | 803 | 272 | | 183.6 |

A single-tone 280 ns deck at a 5 ps step took 100.7 s on the extracted tile of the first cells. The six-tone rf bench at the converged 40 ps step takes 184 s, well over the design target of 70 s for an extracted rf run, and the 60 run-equivalents of a full `signoff run` would take about 92 minutes on two cores. Either the cost of an extracted run (830 wiring resistors, 544 of them in `gm1`) or the number of runs must fall before the extracted benches can go into CI, and neither has fallen enough yet (section Cost of the extracted sign-off).

The same extracted run, measured with the exact tone measurement at tt and 2 GHz, is the baseline that the redrawn cells were measured against (section Layout of the cells):

| Netlists | Side | Gain (dB) | S11 (dB) | Rejection (dB) |
|---|---|---|---|---|
| schematic | lower | 14.62 | -14.15 | 18.13 |
| schematic | upper | 12.90 | -13.66 | 15.43 |
| extracted | lower | 10.44 | -15.69 | 15.61 |
| extracted | upper | 9.06 | -16.91 | 13.37 |

The extracted tile's fitted centre sits 12.7 MHz below fLO, so its signed channel bandwidth is only 3.7 MHz (11.3 MHz on the schematic).

The redrawn cells have 27 fewer wiring resistors and 16 more capacitors, and the extracted run costs the same. Runs `redraw_step0` to `redraw_step3` took 174 to 181 s each, four at a time.

### Parasitic fit and equation checks

The fit of the parasitic table and the layout-aware check of the hand sizing:

| Step | Runs | Time |
|---|---|---|
| `python -m bareareasizer.parasitics fit` | 16 sizings drawn with KLayout and extracted with `signoff extract`, 5 at a time | 35 s on the 8-core machine |
| held-out extraction of `tests/test_parasitics.py` | 3 sizings | 13 s for those cases, six cores |
| fresh fit of `tests/test_parasitics.py` | the 16 sizings of the fitting set | 41 s, six cores |
| `bareareasizer compare --view extracted --corner tt --flo 2` | one extraction of both cells and one rf run | 184 s for the run |

The equation checks and the schematic runs of the hand sizing:

| Step | Runs | Time |
|---|---|---|
| `benches/time_step.py`, schematic tile at tt and 2 GHz | 4 rf runs in parallel | 30 to 34 s each on one core |
| `bareareasizer compare --corner tt` | rf runs at 0.5, 1 and 2 GHz in parallel | 10, 17 and 31 s on one core |
| `bareareasizer predict`, cold device cache | 40 device runs of under 1 s in a pool of 8, then the equations | 6 s |
| equation checks (`tests/test_equations.py`) | 6 Miller and 1 direct tile transients of ideal switches (about 5 s each), 2 ideal-switch filters, AC, .noise and operating points | 41 s on 8 cores |

### Sizing runs

The runs of the first optimum, `sizing/before_gm1_wiring.json`, and of the studies of section Reach of the specification:

| Step | Runs | Time |
|---|---|---|
| `make size` that wrote `sizing/before_gm1_wiring.json` | three Miller searches of 1,845 equation evaluations each, one extraction of the optimum and 15 rf runs of its extracted tile (rounds 2 and 3 landed on the same sizing and reused them), and the direct option's search | 12 min 25 s |
| the same run, step by step | round 1 search, extraction of both cells, the 15 rf runs eight at a time, round 2 and 3 searches, the direct search | 113 s, 18 s, 327 s, 114 s, 88 s, 73 s |
| rf runs of that optimum's extracted tile (44 MOS, 551 R, 272 C), runs `size_round1_*` | 15, eight at a time | 38 to 44 s at 0.5 GHz, 71 to 82 s at 1 GHz, 125 to 140 s at 2 GHz |
| two earlier `make size` runs of the same search | the same | 10 min 25 s (three `benches/reach.py` studies shared three cores for its first minutes) and 12 min 5 s |
| `bareareasizer size --equations-only` | one search of 1,845 evaluations | 75 s on one core with the other cores idle |
| `benches/reach.py`, each study | 3,433 to 3,513 evaluations | one core each |

The design target for `make size` was 15 minutes on eight cores. It was met only because the three rounds found one sizing. Three different sizings would each cost a search, an extraction and 15 runs, an estimated 24 minutes in all.

The runs of the optimum before the trim bank, `sizing/before_bank.json`, of the refit with the wiring of `gm1`, and of the screens and the cancellation of section Centre shift:

| Step | Runs | Time |
|---|---|---|
| `benches/time_step.py --extract` on `sizing/before_bank.json` (runs `time_step_extracted_*`) | one extraction and 4 rf runs of the extracted tile at tt and 2 GHz, in parallel | 96 to 137 s each on one core |
| `python -m bareareasizer.parasitics fit` with the wiring of `gm1` | 16 sizings drawn and extracted | 36 s |
| rf runs `gm1wiring_tile_as_drawn_tt_2g`, `gm1wiring_tile_gate_shorted_tt_2g` and `gm1wiring_tile_signal_shorted_tt_2g` | 3, in parallel | 141 to 153 s each |
| `make size` that wrote `sizing/before_bank.json` | three Miller searches (rounds 2 and 3 reused the runs of round 1), one extraction and 15 rf runs of the extracted tile, the direct search, the layouts | 16 min 21 s |
| rf runs of that optimum's extracted tile, runs `size_round1_*` | 15, eight at a time beside other work | 38 to 48 s at 0.5 GHz, 68 to 86 s at 1 GHz, 120 to 138 s at 2 GHz |
| `bareareasizer size --equations-only` | one search of 1,845 evaluations on the 7-node network | 2 min 51 s on one core beside other work |
| `bareareasizer bound` with the device cache warm | 15 corner and LO points | about 6 s |
| `benches/centre_shift.py trim` and `current` | equations only | under 1 min each |
| `benches/centre_shift.py cancel` | one search of about 640 evaluations per LO setting | 42 to 49 s per LO setting |
| `benches/centre_shift.py resized` | one search per LO setting | 12 to 29 s per LO setting |
| pytest, whole suite | 386 cases and 5 listed misses | 158 s |
| prototype of the cancelled reactance (runs `negcap_*` of `benches/negative_capacitance.py`) | 5 corner runs, three at a time | 5 to 6 s each |
| `benches/centre_shift.py realised` on `sizing/cancel.json`, C_N and load resistor grid | 15 sizings, each with 5 characterisations of the auxiliary circuit (under 1 s each, in a pool) | 31 s |
| `benches/centre_shift.py cancel` with a cancel section, the search that wrote `sizing/cancel.json` | 300 evaluations | 3 min 9 s |
| the same with 6 a generation, 16 generations and 150 polish evaluations, not kept | about 700 evaluations | 8 min 9 s |
| `benches/cancel.py`, runs `cancel_rf_slow_hot_1g` and `cancel_rf_fast_cold_1g` | 2 rf runs of the schematic tile with the auxiliary circuit | 22 and 19 s |
| `tests/test_cancel.py`, runs `cancel_startup_fast_cold` and `cancel_resistor_only_tt_1g` | a 2 x 200 ns transient and an AC and .noise run | 6 s and under 3 s |
| pytest, whole suite | 406 cases and 5 listed misses | 197 s beside a search |

The runs of the trim bank and of the committed sizing:

| Step | Runs | Time |
|---|---|---|
| `python -m bareareasizer.parasitics fit` with the bank | 22 sizings drawn and extracted, 5 at a time | 40 s |
| `bareareasizer compare --corner tt --flo 0.5 1` of `tests/cases/bank_held_out_code0.json` (runs `compare_tt_*`) | 2 rf runs of the schematic tile with the bank | 31 and 58 s |
| `bareareasizer compare --view extracted --corner tt --flo 0.5 1` of the held-out bank at codes 0 and 31 (runs `compare_extracted_tt_*`) | one extraction and 2 rf runs for each code, one code after the other | 228 and 344 s at code 0, 211 and 391 s at code 31 |
| the same extracted tile with the trim fingers not capped at four (68 MOS in each extracted path) | one rf run at 0.5 GHz, stopped | more than 6 min |
| layouts of 45 bank sizings for the floorplan model | one `klayout -zz` run each | about 1 s each |
| pytest, whole suite | 466 cases and 12 listed misses | 248 s beside a search |
| `make size` that wrote `sizing/before_offset_tuning.json`, with the bank (runs `size_round1_*`) | one Miller search of 2,318 evaluations (2,210 and 108 of the polish), one extraction, 15 rf runs of the extracted tile eight at a time with the highest LO setting first, the direct search, the layouts | 25 min 15 s |
| rf runs of that extracted tile (44 MOS in `gm1` and 24 in each path) | 15, eight at a time | 203 to 222 s at 0.5 GHz, 372 to 433 s at 1 GHz, 682 to 726 s at 2 GHz |
| an earlier `make size` with three rounds, stopped | its round-1 runs at 2 GHz passed the run limit of 600 s, since raised to 5,400 s for the rf bench | |
| schematic tile of the held-out bank without the bank and with it at code 0, tt, 0.5 GHz (runs `exp_nobank_tt_0.5g`, `exp_bank_tt_0.5g`) | 2 rf runs | about 30 s each |

The runs of the offset tuning and of the committed sizing, on cores 2 to 7 of the 8-core machine while a pinned two-core CI run held cores 0 and 1:

| Step | Runs | Time |
|---|---|---|
| `tests/test_coupling.py`, the schematic tile with ideal G elements at tt (runs `coupling_tt_*`) | 12 rf runs in one pool, and two start-up transients (`coupling_startup_fast_cold_*`) | 254 s for the file beside other runs; 486 s when the runs went in four batches of three; each start-up run 5 to 7 s |
| `benches/centre_shift.py coupling --flo F` on `sizing/before_offset_tuning.json`, one process per LO setting | the committed rows, then a search without and one with the coupling | 496, 485 and 496 evaluations in 93, 83 and 55 s, then 645, 646 and 635 evaluations in 130 to 132 s |
| `benches/centre_shift.py passive` | equations only | under 1 min |
| `make size` that wrote the committed sizing (runs `size_round1_*`) | one Miller search of 2,355 evaluations (2,213 and 142 of the polish), one extraction, 15 rf runs of the extracted tile six at a time, the direct search, the layouts | 40 min 30 s |
| rf runs of that extracted tile | 15, six at a time beside other runs | 245 to 274 s at 0.5 GHz, 430 to 527 s at 1 GHz, 868 to 899 s at 2 GHz |

### Sign-off benches

`signoff run` and `signoff sim` spread the sign-off benches over the cores, one ngspice thread a run. In the clean-clone CI each run has a core of its own, while the runs on the 8-core machine shared it with other work.

| Step | Runs | Time |
|---|---|---|
| rf bench of the schematic tile in `signoff run`, clean-clone CI at ab5b88a, two cores | 5 at 0.5 GHz, 5 + 30 mismatch samples at 1 GHz, 5 at 2 GHz | medians 18.4, 34.9 and 55.7 s a run (`benches/seconds.py`) |
| noise bench in the same run | 5 | under 0.5 s each |
| `rf_lower` and `rf_upper` at tt and 2 GHz, 30 mismatch samples (`signoff sim ... --samples 30`) | 60, six at a time beside other work | about 100 to 150 s each |
| the same benches on the nominal tile (`--samples 0`) | 2 | about 90 s each |
| `benches/mismatch.sp` over three samples | 3 | under 1 s each |
| `bareareasizer compare --view extracted --corner tt` of the committed sizing (extracted cells) | one extraction and 3 rf runs beside other work | 194, 309 and 517 s at 0.5, 1 and 2 GHz |
| `signoff sim` of the rf bench on the drawn tile, extracted whole (R and C, 202 MOS, 1,873 R and 2,095 C), tt | 3, three at a time beside other work | 248, 437 and 741 s at 0.5, 1 and 2 GHz |
| response bench of the Verilog-A model on the reduced own extraction, 900 ns (`python -m bareareasizer.behavioural measure`) | 5, five at a time beside other work | 594 and 578 s at 0.5 GHz (tt, fast_cold), 1,022 and 1,019 s at 1 GHz (tt, slow_hot_bcs), 1,552 s at 2 GHz (tt) |

### Solver

Every transient, AC and operating-point deck runs with KLU (`.options klu`), which ngspice 45 here uses only when a deck asks for it. The noise decks (`benches/noise.sp`, `benches/checks/resistor_only.sp`, the MOS noise sweep of the device characterisation and the deck of `bareareasizer/cancel.py`) keep Sparse 1.3, because ngspice refuses a noise analysis under KLU. `tests/test_klu.py` renders every deck and reads from a short run which solver ngspice used. On the extracted tile KLU changes no figure by more than 1.2e-8 relative, and 38 equation-check runs and 248 device decks move by at most 1.6e-7. On the schematic tile the two solvers take different time points (61,944 against 62,277 at 2 GHz), so the figures differ by up to 0.03 dB (S11 below fLO at 2 GHz). That is the size of the 40 ps step's own error, and at a 5 ps step both solvers take the same points and print the same digits, so the rf deck keeps KLU.

One rf run at tt on one core, each on a quiet machine (`bareareasizer compare --corner tt --save` on the schematic tile, and `--view extracted`, which runs the extracted cells of the committed sizing inside the tile's schematic wiring, 202 MOS, 1,899 R and 2,056 C):

| fLO (GHz) | Schematic, KLU (s) | Schematic, Sparse (s) | Extracted, KLU (s) | Extracted, Sparse (s) |
|---|---|---|---|---|
| 0.5 | 22.8 | 23.7 | 123.9 | 194.0 |
| 1 | 40.1 | 36.3 | 204.9 | 311.2 |
| 2 | 86.9 | 76.6 | 383.1 | 545.3 |

KLU is 1.4 to 1.6 times faster on the extracted tile and no faster on the schematic one. The table `benches/seconds.toml`, which `make mc` reads, holds the KLU columns (`benches/seconds.py --schematic FILE --extracted FILES --write`).

### Clean-clone CI

Each CI run is `.ci/run` (venv set-up, netlists, the equation stage again, layouts, pytest and `signoff run`) on a clean clone with an empty HOME, pinned to two cores with `taskset -c 0,1`, and it is named by the commit of the clone. From ab5b88a on, `signoff run` measures every row on the schematic tile, and from 7b535bb on, pytest also draws and checks the tile's layout. e99c63b adds KLU to every deck but the noise decks. From cb94fdf on, `signoff run` holds every row on the reduced own extraction of the drawn tile. The CI run of cb94fdf was not pinned, so it is no measure of the two-core budget, and 33967bf is the first extracted sign-off measured on two cores (section Cost of the extracted sign-off).

| Step | 0cd5298 | fa7fab8 | 022868a | ab5b88a | 7b535bb | 6e85b81 | e99c63b | cb94fdf | 33967bf | e0c0511 | 885c5d8 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| other work on the machine | not recorded | on the other cores for part of the time | none | not recorded | extracted runs of the tile on the other six cores | none | signoff runs and helpers' ngspice runs on all eight cores | none, and not pinned: all eight cores | make size, helpers' runs and a second CI run on the other six cores | six cores, then four beside the two-core runs and the reduction check, and all eight for the faults; not a measure of the budget | none but the pytest of a CI run of 2fdf28e stopped before it, which ran on beside the first ten minutes; not pinned, all eight cores |
| `.ci/run`, whole | 6 min 3 s | 8 min 22 s | 15 min 51 s | 26 min 38 s | 31 min 4 s | 25 min 13 s | 37 min 38 s | 63 min 36 s | 3 h 1 min 34 s, of which about 11 min for the equation stage again | 2 h 24 min 47 s | 79 min 50 s |
| pytest | 167 s, 305 cases and 4 listed misses | 225 s, 386 cases and 5 listed misses | 288 s, 470 cases and 12 listed misses | 307 s, 545 cases and 17 listed misses | 356 s | 256 s, 568 cases and 18 listed misses | 459 s, 719 cases and 18 listed misses | 460 s, 803 cases and 18 listed misses | 657 s, 803 cases and 18 listed misses | 915 s, 1,116 cases and 23 listed misses | 575 s, 1,132 cases and 23 listed misses |
| DRC, extraction and LVS in `signoff run` | 15, 6 and 2 s | 22, 10 and 1 s | 16, 7 and 1 s | not recorded | not recorded | not recorded | 49, 48 and 2 s | 199 s (with density), 6 and 6 s; Magic's run of the own extraction before pytest took 42 s | 243 s (with density), 29 and 29 s; Magic's run of the own extraction before pytest took 43 s | 215 s (with density), 8 and 6 s, and the LEF check 2 s | 244 s (with density), 6 and 6 s, and the LEF check 2 s |
| spec check in `signoff run` | no benches in the configuration | no benches in the configuration | no benches in the configuration | 870 s, 50 runs | 1,045 s | 881 s | 1,136 s | 2,046 s, 45 rf and 5 noise runs on the reduced own extraction and 2 rf_lower runs | 8,340 s, the same 52 runs | 5,965 s, the same 52 runs, reduced at 30 % | 2,651 s, the same 52 runs |
| faults check in `signoff run` | no faults in the configuration | no faults in the configuration | no faults in the configuration | 68 s | 94 s | 67 s | 145 s | 624 s, five faults | 1,082 s, five faults | 838 s, five faults | 800 s, five faults |

In the clone of 0cd5298, pytest extracted the fitting set and the three held-out sizings again, and `bareareasizer size --equations-only` took 75 s on one core for its search of 1,845 evaluations, with the unit devices cached.

### Cost of the extracted sign-off

One `signoff run` holds 45 rf runs and 5 noise runs on the reduced own extraction, and the faults check adds the builds of five copies and four one-point rf runs. One rf run at tt on one core:

| Netlist | 0.5 GHz (s) | 1 GHz (s) | 2 GHz (s) | Runs at once, load |
|---|---|---|---|---|
| own extraction, full | 196.6 (slow_hot) | 355.8 | 591.9 | `make reduction-check`, four at once beside other work |
| reduced, MIM straps kept (committed) | 130.9 (slow_hot) | 215.4 | 369.7 | the same run |
| reduced with the MIM straps shorted, 151 devices | 78.8 | 139.3 | 242.5 | three at once, load about 5 |
| the same, medians of a `signoff run` with the layout | 102.0 (5 runs) | 150.2 (35 runs) | 245.7 (5 runs) | eight at once on eight cores |
| reduced, MIM straps kept, medians of the clean-clone CI of cb94fdf | 186.1 (5 runs) | 314.6 (35 runs) | 514.6 (5 runs) | eight at once on eight cores |
| reduced, MIM straps kept, medians of the clean-clone CI of 33967bf | 221.6 (5 runs) | 329.2 (35 runs) | 634.0 (5 runs) | two at once on two cores, the other six cores busy |

Keeping the MIM straps costs about half of what the reduction gained: the committed reduction runs about 1.6 times faster than the full netlist, against about 2.2 times with the MIM straps shorted. At the medians of the clean-clone CI of cb94fdf the 45 rf runs hold about 14,400 ngspice seconds, 30 minutes on eight cores. Measured on two cores (clean-clone CI of 33967bf, pinned to cores 0 and 1), the whole CI run took 3 h 1 min 34 s: the equation stage again about 11 minutes, pytest 657 s, DRC with density 243 s, the spec check 8,340 s (139 minutes, the 45 rf runs at medians of 222, 329 and 634 s and the 5 noise and 2 one-sided runs) and the faults check 1,082 s. So the extracted sign-off does not fit the 60-minute CI limit on two cores, by a factor of three, and the target of about 75 s a run averaged over the LO settings is missed by a factor of about 5 there. The reduction of the committed tile now shorts fewer straps (section Reduced netlist), which makes its runs slower still. Device evaluation of the 98 MOS cards is the floor left. What would be cut next, in this order:

- the 42 fingers of `gm1`, drawn as fewer and wider fingers, which needs a new `make size` because finger width moves the bias (SG13G2 notes, Finger width and current density);
- the coupling capacitors of the fill, which double the factor time of a run, by a coarser dropping rule held by `make reduction-check`.

The settling time of the rf bench, 100 ns before its 200 ns window, cannot be cut, because it is already too short at fast_cold and 0.5 GHz (section Verilog-A model).

The table of the specification and the sample count are never cut.
