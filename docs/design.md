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

With the switch node at 0 V the on-resistance scales from 62 ohm for W = 10 um (kit notes, Switch drive), so W = 48 um gives R_on = 12.9 ohm. The inverter's Gm is 68 mS (AC at 1 GHz with OUT held at its bias, tt), so Gm R_on is about 0.88, close to the null of the out-of-band transfer (1 - Gm Z1) of design review R2. This is why a narrower switch gave more rejection in the tile runs (40 um: 16.8 dB, 120 um: 14.8 dB, with 75 um path capacitors at 1 GHz). Four fingers of 12 um keep the device count low under R and C extraction.

### Path capacitor

The two-sided bandwidth of the filter is 1 / (pi N (R_node + R_on) C (1 + A)). With N = 8, R_node = R_s || R_in = 25 ohm, R_on = 12.9 ohm and A = 6, a 7.8 pF capacitor (72 x 72 um, one plate, under the PCell's 8 pF limit) gives 19 MHz by this formula. The tile run at 1 GHz measured about 22 MHz (from the drop of -1.75 dB between the 5 and 10 MHz tones, first-order fit). A smaller capacitor widens the band but loses rejection (60 um plates gave 12.6 to 14.3 dB at 1 GHz), so rejection sets the capacitor, as in the kit notes.

### Coupling and bias parts

| Part | Size | Value | Reason |
|---|---|---|---|
| C_IN | two cap_cmim plates of 65 x 65 um | 12.7 pF | The inverter's input capacitance is 0.46 pF with OUT held (tt, 1 GHz), so the divider alone loses 0.3 dB before the Miller part of C_gd is added |
| C_FB | one cap_cmim plate of 70 x 70 um | 7.4 pF | 54 ohm at 0.4 GHz in series with 360 ohm, so \|Z\| rises by 1 % |
| Gate bias resistor | rppd 0.5 x 40 um | 20.5 kohm | Large against the gate node impedance at 0.4 GHz |
| Input bias resistor | rppd 0.5 x 40 um | 20.5 kohm | Adds about 0.01 dB to the noise figure (50 ohm against 20.5 kohm) |

The MIM area is 41,472 um2 for the eight paths and 13,350 um2 for the coupling capacitors, 54,822 um2 in all.

### Tile figures of the hand sizing

Scratch transient runs of the schematic tile (tt, ideal LO pulses from 0 to 1.2 V, tones 60 dB below 1 V from a 50 ohm source, a single-bin DFT over 200 ns after 100 ns) gave these figures. The bandwidth is the first-order fit from the 5 and 10 MHz tones.

| fLO (GHz) | Side | Gain (dB) | S11 (dB) | Rejection at 100 MHz (dB) | Drop from 5 to 10 MHz (dB) | IDD (mA) |
|---|---|---|---|---|---|---|
| 0.5 | above fLO | 16.65 | -10.85 | 17.11 | -1.93 | 3.73 |
| 0.5 | below fLO | 17.68 | -11.27 | 23.27 | -1.90 | 3.73 |
| 1 | above fLO | 15.33 | -12.08 | 16.13 | -1.75 | 3.73 |
| 1 | below fLO | 16.90 | -11.17 | 20.88 | -1.30 | 3.73 |
| 2 | above fLO | 12.78 | -13.62 | 14.55 | -1.43 | 3.73 |
| 2 | below fLO | 14.57 | -14.27 | 18.85 | -0.12 | 3.73 |

The hand sizing misses rejection at 2 GHz (14.55 dB against the specification's 15 dB) and leaves little margin on S11 at 0.5 GHz and on gain at 2 GHz. Those rows are the optimiser's work. Note that the filter centre sits below fLO at 2 GHz (1.8 dB more gain 5 MHz below fLO than 5 MHz above, and almost no drop to 10 MHz below), which the benches must see on both sides (second review, case 1, in the review notes).

## Benches

The rf bench is not built yet. When it is, it will place its tones on both sides of fLO, at fLO plus and minus offset_inband, offset_edge and offset_blocker. Each row is then held on the worse side: the lower gain, the higher S11 and the lower rejection. The bandwidth is fitted with a free centre frequency, and both channel edges must lie within 3 dB of the in-band gain. The equations will model both sides the same way.

## Run ledger

One ngspice run uses one thread. The figures below come from `make ledger` (benches/ledger.py) on this 8-core machine with nothing else running. It extracts `gm1` and `z1_path` with `signoff extract`, builds `gm1` with eight `z1_path` instances at tt with the LO at 2 GHz, and times a transient from the schematic netlists and from the extracted ones. The extracted netlists are flat and keep every finger as its own device.

| Netlist | MOS | Resistors | Capacitors | 40 ns (s) | 280 ns (s) |
|---|---|---|---|---|---|
| schematic | 10 | 3 | 11 | 2.5 | 16.8 |
| extracted (R and C) | 58 | 830 | 256 | 14.5 | 100.7 |

The 280 ns column is a full-length run (`benches/ledger.py --stop-ns 280`), and it agrees with the 40 ns run scaled by 7 (101 s projected). An extracted rf run at 2 GHz therefore costs about 100 s on one core, over the design target of 70 s. The extracted netlist holds 830 wiring resistors, 544 of them in `gm1`.

The steps of CI were timed on a clean clone with an empty HOME, pinned to two cores (`taskset -c 0,1`).

| Step | Runs | Two cores |
|---|---|---|
| `.ci/run`, whole (venv set-up, netlists, layouts, pytest, `signoff run`) | 1 | 77 s |
| pytest | 40 cases | 25 s |
| `signoff run` (lock, DRC, LVS, extraction and rebuilt of `gm1` and `z1_path`) | 1 | 14 s |
| rf transients of the extracted tile, projected (design review R8) | 60 run-equivalents at 2 GHz, 100.7 s each | 50 min (13 min on eight cores) |

The projected rf load alone takes 50 minutes on two cores, which leaves too little of the 60-minute CI budget once the tile's own DRC, LVS and extraction are added. The sized-core issue must therefore cut the cost of an extracted run (fewer wiring resistors, a longer time step where the LO edges allow it) or the number of runs, and measure it again before the benches go into CI.
