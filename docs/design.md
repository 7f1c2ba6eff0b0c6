# Gm1 and Z1 tile design notes

The tile is an inverter-based transconductor Gm1 with a feedback impedance Z1. Z1 is the rppd resistor R_F in parallel with an 8-path switched-capacitor filter driven by 12.5 % duty-cycle LO phases. The committed sizing is the Miller option, in which each path capacitor returns to OUT and is multiplied by 1 + A in band.

## Cells

| Cell | Contents | Ports |
|---|---|---|
| `gm1` | Self-biased inverter, R_F in series with a DC-blocking capacitor C_FB from OUT to IN, input coupling capacitor C_IN from IN to the inverter gate, gate bias resistor from OUT to the gate, input bias resistor from IN to VSS | IN, OUT, VDD, VSS |
| `z1_path` | sg13_lv_nmos switch from X to the internal node S, cap_cmim path capacitor from S (Metal5 plate) to Y (TopMetal1 plate) | X, Y, LO, VSS |
| `gm1_z1_tile` | `gm1` and eight `z1_path` instances, X on IN, Y on OUT (Miller) or VSS (direct), LO1 to LO8 on the path gates | IN, OUT, LO1 to LO8, VDD, VSS |

The path capacitor puts its Metal5 plate on the switched node S because that plate carries the larger capacitance to the substrate. On OUT it would add an estimated 30 fF per path to the 200 fF load.

## Gate drive

The tile's IN node is held at VSS by the input bias resistor, and the inverter reaches it only through capacitors. C_IN couples IN to the inverter gate, which self-biases near VDD/2 through the gate bias resistor, and C_FB blocks DC in the feedback branch. Every switch therefore has its source and drain at 0 V DC, and an LO pulse from 0 to 1.2 V gives it the full 1.2 V of gate drive.

This scheme meets both conditions of design review R4:

- The largest voltage across any switch terminal pair is the 1.2 V LO level plus the signal swing at IN, so IN may swing 0.12 V below VSS before the 1.32 V rating is reached. The device-voltage check, which is not built yet, will hold this in the rf transient at every corner. Gate to bulk is at most 1.2 V. The path capacitors hold about 0.58 V (OUT against S).
- With every LO input at 0 V each switch has VGS = 0 V at a 0 V source, so it is off. No gate-bias input is needed, and the resistor-only configuration is set from the LO ports alone.

Three other schemes were rejected:

| Scheme | Reason |
|---|---|
| Switch node at the self-bias point, 0 to 1.2 V gate | Only 0.6 V of drive, so the on-resistance is about 9.5 times that at full drive and the switches must be wide, whose capacitance at IN costs gain and match at 2 GHz |
| Capacitor in series with the filter, switches at VSS behind it | The capacitor's reactance adds to R_on out of band, so it must stay well under 10 ohm at 0.4 GHz, which needs about 100 pF (roughly 67,000 um2 of MIM) |
| LO coupled through a capacitor onto a gate biased from VDD | The gate swings from 1.05 to 2.25 V and never turns off (design review R4) |

In the chosen scheme the coupling capacitors only have to be large against the inverter's gate capacitance and against R_F, so they take about 13,000 um2.

## Hand sizing

### Bias and supply current

The self-bias point follows from the unit-device currents below (diode-connected 10 um devices, L = 0.13 um, tt, 27 °C, the pmos source at 1.2 V). At self-bias the nmos and pmos carry the same current at the same gate and drain voltage V.

| V (V) | nmos current per 10 um (uA) | pmos current per 10 um (uA) |
|---|---|---|
| 0.50 | 93.2 | 292.1 |
| 0.55 | 178.2 | 202.4 |
| 0.60 | 304.1 | 130.9 |
| 0.65 | 475.9 | 77.0 |

With W_n = 150 um and W_p = 225 um the balance is 15 I_n(V) = 22.5 I_p(V), so I_n/I_p = 1.5. Interpolating the logarithm of the ratio between 0.55 V (0.88) and 0.60 V (2.32) gives V = 0.578 V. The nmos current there, interpolated the same way, is 238 uA per 10 um, so the supply current is 15 x 238 uA = 3.58 mA. The pytest case `test_gm1_bias_matches_hand_calculation` holds the generated `gm1` netlist to these two figures within 10 % (it measured 0.571 V and 3.74 mA).

The plan asked for a supply current near 8 mA. That sizing was simulated and rejected. An inverter of W_n = 285 um and W_p = 570 um draws 8.2 mA, but its gate and Miller capacitance load IN so heavily that S11 of `gm1` alone was no better than -7.6 dB at 1.25 GHz for any R_F from 180 to about 680 ohm. The table gives the AC sweep of `gm1` alone (50 ohm source, 200 fF load, tt) that set the current instead.

| W_n (um) | W_p/W_n | IDD (mA) | R_F rppd l (um, w = 2 um) | S11 at 0.5 / 1 / 1.5 / 2 GHz (dB) | Gain at 0.5 / 2 GHz (dB) |
|---|---|---|---|---|---|
| 150 | 1.5 | 3.51 | 3 | -19.3 / -19.1 / -18.3 / -17.2 | 18.7 / 16.9 |
| 150 | 2.0 | 4.09 | 3 | -17.2 / -16.0 / -14.6 / -13.4 | 19.0 / 17.3 |
| 200 | 2.0 | 5.63 | 3 | -14.2 / -11.9 / -10.1 / -8.9 | 19.5 / 17.9 |
| 250 | 2.0 | 7.21 | 3 | -12.4 / -9.6 / -7.8 / -6.7 | 19.5 / 18.2 |

These sweeps and the tile runs below were scratch ngspice runs made during the hand sizing (schematic devices, tt, ideal sources). They are not project files, and the optimiser will replace the sizing.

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
| tt | 0.5 | lower | 17.67 / 17.61 | -11.27 / -11.30 | 22.13 / 19.24 |
| tt | 0.5 | upper | 16.72 / 16.53 | -10.85 / -10.71 | 17.90 / 17.94 |
| tt | 1 | lower | 16.91 / 16.74 | -11.20 / -11.00 | 19.97 / 18.46 |
| tt | 1 | upper | 15.42 / 15.19 | -12.04 / -11.64 | 16.96 / 16.88 |
| tt | 2 | lower | 14.62 / 14.39 | -14.15 / -12.79 | 18.13 / 16.68 |
| tt | 2 | upper | 12.90 / 12.66 | -13.66 / -12.91 | 15.43 / 15.04 |
| slow_hot_bcs | 0.5 | lower | 15.84 / 15.76 | -13.95 / -13.98 | 20.87 / 17.88 |
| slow_hot_bcs | 0.5 | upper | 14.75 / 14.53 | -14.29 / -13.99 | 16.67 / 16.64 |
| slow_hot_bcs | 1 | lower | 14.86 / 14.64 | -13.44 / -13.36 | 18.68 / 16.98 |
| slow_hot_bcs | 1 | upper | 13.28 / 13.01 | -16.84 / -15.93 | 15.72 / 15.58 |
| slow_hot_bcs | 2 | lower | 12.21 / 11.93 | -16.64 / -16.17 | 16.75 / 15.09 |
| slow_hot_bcs | 2 | upper | 10.53 / 10.24 | -18.79 / -18.61 | 14.19 / 13.72 |

| Corner | fLO (GHz) | Bandwidth (MHz) | Centre from fLO (MHz) | IDD (mA) |
|---|---|---|---|---|
| tt | 0.5 | 16.05 / 15.73 | -1.95 / -2.51 | 3.74 / 3.74 |
| tt | 1 | 14.83 / 15.13 | -3.48 / -3.96 | 3.74 / 3.74 |
| tt | 2 | 11.29 / 12.77 | -6.85 / -7.36 | 3.74 / 3.74 |
| slow_hot_bcs | 0.5 | 18.33 / 17.85 | -2.40 / -3.12 | 2.67 / 2.67 |
| slow_hot_bcs | 1 | 17.13 / 17.42 | -4.08 / -4.71 | 2.67 / 2.67 |
| slow_hot_bcs | 2 | 12.92 / 14.70 | -8.07 / -8.65 | 2.67 / 2.67 |

The hand sizing misses the channel bandwidth at every LO setting, because the filter centre sits 2 to 8 MHz below fLO and the signed figure counts that offset against the half-width. At slow_hot_bcs it also misses gain and rejection at 2 GHz. `bareareasizer predict` puts the worst predicted figures of the five corners at 10.24 dB of gain, -8.50 dB of S11 (fast_cold_wcs, 0.5 GHz), 13.72 dB of rejection and 9.80 MHz of bandwidth. These rows are the optimiser's work. The earlier figures of this section came from a measurement on a resampled grid and from tones above fLO only, and are replaced by the table above.

## Benches

The rf bench (`benches/rf.sp`) drives the tile from a 50 ohm source with six tones of 1 mV EMF each, at fLO minus and plus 5, 10 and 100 MHz, while ideal pulses from 0 to 1.2 V run the eight LO phases at 12.5 % duty with 20 ps edges. OUT carries the 200 fF load. The transient settles for 100 ns and then keeps 200 ns, which holds whole periods of fLO and of every tone. The deck writes the simulator's own time points of the EMF, IN, OUT and the supply current with `wrdata`. You can run it through `bareareasizer compare`, and `signoff` will run the same deck once the tile is drawn.

`bareareasizer/measure.py` reads those points. A tone's phasor is the exact integral of the waveform against the tone, with the waveform taken as piecewise linear between the simulator's points and repeated points dropped. No waveform is ever resampled onto a grid, because linear interpolation across the switching kinks read the rejection of this tile 0.9 dB low at 2 GHz. The figures follow from the phasors:

| Figure | Definition | Side reported |
|---|---|---|
| gain_db | V(OUT)/V(IN) at fLO - 5 MHz and fLO + 5 MHz | the lower |
| s11_db | Gamma = (V - 50 I)/(V + 50 I) at the port, at the same tones | the higher |
| rejection_db | transfer from the EMF to OUT at 5 MHz over the same at 100 MHz, on each side | the lower |
| bw_mhz | 2 (b - \|fc - fLO\|) from a first-order band-pass fitted with a free centre fc and half-width b to the EMF-to-OUT transfer at fLO - 10, - 5, + 5 and + 10 MHz | one figure, negative when fLO lies outside the -3 dB band |
| idd_ma | mean supply current over the window | one figure |

The measurement fails when the fit misses a tone by more than 0.1 dB, when a tone or a wave is missing, or when the window holds no whole number of periods.

### Time step

The maximum transient step is the largest at which halving it moves no figure by more than 0.1 dB and the bandwidth by at most 1 %. The schematic tile of the hand sizing at tt, LO at 2 GHz, both sides, gave this table (`benches/time_step.py`, runs `time_step_5p` to `time_step_40p`, four runs in parallel on the 8-core machine):

| Maximum step (ps) | Gain (dB) | S11 (dB) | Rejection (dB) | Bandwidth (MHz) | IDD (mA) | Time points | One core (s) |
|---|---|---|---|---|---|---|---|
| 5 | 12.895 | -13.629 | 15.411 | 11.220 | 3.743 | 94462 | 34.2 |
| 10 | 12.898 | -13.654 | 15.414 | 11.235 | 3.743 | 81700 | 34.1 |
| 20 | 12.898 | -13.647 | 15.418 | 11.289 | 3.743 | 73431 | 29.7 |
| 40 | 12.897 | -13.660 | 15.426 | 11.287 | 3.743 | 73416 | 31.9 |

Every step from 5 to 40 ps agrees within 0.03 dB and 0.6 % of bandwidth, so 40 ps is used in every transient of the project. The LO edges set the time points at 2 GHz, so a longer step saves little time there.

## Equations

`bareareasizer/equations.py` predicts every row from the device characterisation. The stage outside the N-path filter is linear at its operating point, so `network()` writes its nodal admittance matrix over IN, the inverter gate, OUT and the feedback node. The inverter enters with the admittances of both devices at the self-bias point, where the diode-connected sweeps of the nmos and the pmos carry the same current. The switch drains add their capacitance to IN. The filter is a port across IN and OUT (Miller) or across IN and VSS (direct).

Each path holds a baseband voltage on its capacitor C. With the rest of the stage seen as an impedance Z(f) across the port, the filter presents

Z_N = 1 / (Y_1 (1 - a_1 Y_1 / (j 2 pi df N C + S))) - Z(fLO + df), with S = sum over m of a_m Y_m,

at fLO + df, where Y_m = 1 / (Z(m fLO + df) + R_on), a_m = sinc^2(m pi / N) and m = 1 + l N for every whole l. The sum S carries the harmonics that the staircase of capacitor voltages drives back into the port, so capacitance at IN and OUT both loads the filter and moves its centre, by about -Im(S) / (2 pi N C). On a resistive port R the baseband pole gives the two-sided bandwidth 1 / (pi N (R + R_on) C), and far out of band the filter is R_on in series with the held capacitor voltages. V(OUT)/V(IN) out of band is then (1 - Gm Z1) / (1 + Z1 / Z_L), which has its null near Gm R_on = 1, so rejection is not monotonic in R_on.

The switched node S of each Miller path follows OUT while its switch is off and is pulled to IN when it closes. The equations therefore put (N - 1) C_S on OUT and a conductance N fLO C_S between IN and OUT, where C_S is the switch's source-side capacitance. With every LO input at 0 V all N of them load OUT. In the direct option C_S adds to the path capacitor.

The noise figure of the resistor-only configuration sums the thermal noise of R_F, the bias resistors and the drain noise of both devices at OUT, and refers it to the 50 ohm source at 290 K. The tile box is a floorplan of eight path cells on a 3 x 3 ring with `gm1` along one side, grown until Metal5 stays at or below 60 % and TopMetal1 at or below 70 % of the box.

### Checks against ngspice

Each derivation is held to ngspice by a pytest case in `tests/test_equations.py`, and `bareareasizer/agreement.py` holds the tolerances. A case just past each tolerance fails there too. The measured errors below come from the pytest run of this issue.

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

### Listed misses and limits

- The tile box has no drawn tile to compare with, so its 5 % check against `gm1_z1_tile.area_um2` is not built. The `release:equations` row stays in `signoff/pending` for it until the tile layout exists.
- The tone measurement cannot resolve a band much wider than its four tones. A 400 MHz band with the edge tones 0.02 dB high fails as not a band-pass (`test_wide_band_with_small_tone_error`, a listed miss that does not fail CI).
- Nothing in the measurement detects a window that starts before the bench has settled. A ringing of 10 % that decays in 30 ns moved the gain by 0.025 dB (`test_unsettled_start_is_flagged`, a listed miss). The bench's 100 ns of settling must cover it.
- The equations treat each capacitor voltage as continuous in time, while it is updated once per LO period. Their rejection is symmetric about fLO, while ngspice gives more rejection below fLO. With ideal switches at 0.5 GHz the lower side read 0.9 dB low and the upper side 0.16 dB, and on the transistor tile the lower side reads up to 3.0 dB low. The reported figure is the lower side, where the equations agree within 0.5 dB in every case above, so the error is on the safe side.
- On the transistor tile at 2 GHz the predicted bandwidth is 13 to 14 % wide of the simulated one (12.77 against 11.29 MHz at tt), outside the 10 % of the ideal-switch check. The comparison on unseen sizings (`release:prediction_check`) will hold this, and it is not one of the checks above.

## Device characterisation

`bareareasizer/devices.py` simulates every device of a sizing at the five corners: diode-connected sweeps of the inverter devices at their drawn finger width (current, admittances and drain noise), a gate sweep of the switch with its drain and source at 0 V (on-conductance and capacitances), and the rppd and cap_cmim values. Results are cached under `build/devices/`, stamped with their deck and the kit's model files. `bareareasizer characterise` writes the table `docs/devices.md` for the committed sizing, and a pytest case compares it with a fresh run.

Runs go through a process pool of the smaller of the usable cores (`os.sched_getaffinity`) and the free memory over 4 GB, one thread and one folder per run.

## Run ledger

One ngspice run uses one thread. `make ledger` (`benches/ledger.py`) extracts `gm1` and `z1_path` with `signoff extract`, wraps them in the tile's own subcircuit and runs the rf bench (`benches/rf.sp`, six tones, 300 ns, 40 ps step) at tt with the LO at 2 GHz, once on the schematic netlists and once on the extracted ones. The extracted netlists are flat and keep every finger as its own device. The runs below were made with `benches/ledger.py --stop-ns 300` on the 8-core machine while a CI run of the project held two other cores for most of the extracted run.

| Netlist | MOS | Resistors | Capacitors | Time points | 300 ns rf run, one core (s) |
|---|---|---|---|---|---|
| schematic | 10 | 3 | 11 | 73416 | 31.7 |
| extracted (R and C) | 58 | 830 | 256 | 56618 | 184.0 |

The first cells' ledger timed a single-tone 280 ns deck at a 5 ps step and got 100.7 s for the extracted tile. The six-tone rf bench at the converged 40 ps step takes 184 s, so an extracted rf run costs well over the design target of 70 s, and the 60 run-equivalents of a full `signoff run` would take about 92 minutes on two cores. The sized-core issue must cut the cost of an extracted run (the 830 wiring resistors, 544 of them in `gm1`) or the number of runs before the benches go into CI.

The same extracted run, measured with the exact tone measurement, gives the baseline of the parasitics issue (tt, 2 GHz):

| Netlists | Side | Gain (dB) | S11 (dB) | Rejection (dB) |
|---|---|---|---|---|
| schematic | lower | 14.62 | -14.15 | 18.13 |
| schematic | upper | 12.90 | -13.66 | 15.43 |
| extracted | lower | 10.44 | -15.69 | 15.61 |
| extracted | upper | 9.06 | -16.91 | 13.37 |

The extracted tile's fitted centre sits 12.7 MHz below fLO, so its signed channel bandwidth is only 3.7 MHz (11.3 MHz on the schematic).

Other runs of this issue:

| Step | Runs | Time |
|---|---|---|
| `benches/time_step.py`, schematic tile at tt and 2 GHz | 4 rf runs in parallel | 30 to 34 s each on one core |
| `bareareasizer compare --corner tt` | rf runs at 0.5, 1 and 2 GHz in parallel | 10, 17 and 31 s on one core |
| `bareareasizer predict`, cold device cache | 40 device runs of under 1 s in a pool of 8, then the equations | 6 s |
| equation checks (`tests/test_equations.py`) | 6 Miller and 1 direct tile transients of ideal switches (about 5 s each), 2 ideal-switch filters, AC, .noise and operating points | 41 s on 8 cores |

The steps of CI were timed on a clean clone with an empty HOME, pinned to two cores (`taskset -c 0,1`).

| Step | Runs | Two cores |
|---|---|---|
| `.ci/run`, whole (venv set-up, netlists, layouts, pytest, `signoff run`) | 1 | 3 min 18 s |
| pytest | 192 cases and 2 listed misses | 99 s |
| `signoff run` (DRC, LVS, extraction and rebuilt of `gm1` and `z1_path`) | 1 | DRC 23 s, extraction 10 s, LVS 1 s |
