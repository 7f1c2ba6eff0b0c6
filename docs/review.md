# Review findings and their coverage

Each finding of the design review of the plan is listed with the test or run of the project that covers it. Where that test is not built yet, the State column says what is missing, and the finding stays open until it is built.

| ID | Finding | Covered by | State |
|---|---|---|---|
| R1 | Rejection taken at IN cannot see filtering that acts at IN | The rejection of the rf measurement and of the equations is taken from the source EMF to OUT. `test_rejection_of_direct_option_from_source` holds the equations to a direct tile of ideal switches on both sides (0.16 and 0.43 dB against 1 dB), and the null sweep does the same for the Miller option. `test_measure.py` checks the figure on a hand-calculated band-pass | Covered for the equations and the measurement, and the rf bench of `signoff run` takes rejection the same way (design notes, Sign-off benches) |
| R2 | Rejection is not monotonic in switch on-resistance | `test_rejection_null_against_ron_sweep`: a Miller tile of ideal switches with the real `gm1`, R_on from 4 to 40 ohm at 1 GHz. ngspice peaks at 17.1 ohm and the equations at 16.7 ohm (2.7 % against 20 %), every point within 0.40 dB | Covered |
| R3 | Three of the planted faults may not move the rows they name | The `[[fault]]` entries with their predicted and simulated effects in the table of planted faults below. The two sizing faults are built. The layout faults need the tile's layout in the sign-off configuration | Sizing faults built: `switch_width_third` is caught and `feedback_resistor_doubled` is not, as predicted; layout faults not built, because the tile's layout stays out of the configuration until the project's own extraction with the fill as floating conductors is built |
| R4 | The suggested gate drive never turns the switches off | The gate-drive choice in the design notes, section Gate drive: switches at 0 V DC, full 1.2 V drive, off at LO = 0 V. The noise bench holds every LO and TRIM input at 0 V, prints the largest conductance of the 48 switches and fails its run above 1 uS (`test_noise_bench_fails_when_a_switch_is_on`, with the planted fault `noise_lo1_high`). The rf bench fails its run when any device terminal pair passes 1.32 V (`tests/test_device_check.py`, a case just past 1.32 V, and the planted fault `rf_lo_over_rating`) | Covered on the schematic: at most 0.019 uS and 1.228 V over the five corners (design notes, Sign-off on the schematic) |
| R5 | The area model and the area row measured different things | `equations.drawn_tile_box` models the box of the drawn tile (`layout/gm1_z1_tile.py`) from the cell boxes and the tile's floorplan, and `test_drawn_box_against_the_floorplan_model` holds it to the drawn tile within 5 % (116,064 against 116,138 um2, 0.06 %). The optimiser's `tile_area` row still uses the ring floorplan of `equations.tile_box`, 16.35 % large, a listed miss until the next `make size`. The tile carries its own fill and is clean in the kit's density rules | Covered for the drawn tile; the optimiser's row is a listed miss |
| R6 | Nothing held the filter at the 20 MHz channel setting | The signed bandwidth of `measure.fit_bandpass`, tested on centred, off-centre and excluded bands, and predicted by `equations.stage_figures`, which hands the model's phasors to the same measurement code. The hand sizing reads 11.3 to 16.1 MHz at tt in the rf bench | Built in `signoff run`: the row misses on the schematic at 18.85, 16.86 and 8.20 MHz at worst at 0.5, 1 and 2 GHz (design notes, Sign-off on the schematic) |
| R7 | The locked extreme corners compensated Gm against R_F | The five locked corners in `signoff/gm1_z1_tile.limits.toml`, which `signoff run` uses for every row, and the same five in `bareareasizer.spice.CORNERS` | Covered on the schematic: `signoff run` runs every row at the five corners (design notes, Sign-off on the schematic) |
| R8 | Sign-off simulation count against the CI budget | The run ledger in the design notes: the ngspice seconds of every bench of `signoff run` (`benches/seconds.py`), the clean-clone `.ci/run` on two cores, and the projection for the extracted tile | Measured for the schematic sign-off; the extracted tile is projected from its cells |
| R9 | Extraction with R and C multiplies the run time by the device count | The run ledger: the whole tile extracted by `signoff` (202 MOS, 1,873 R, 2,095 C) takes 248, 437 and 741 s an rf run at 0.5, 1 and 2 GHz on one core, against 18, 35 and 56 s for the schematic, so its sign-off does not fit CI yet | Measured; the run cost is not cut yet |
| R10 | Stretch benches and `make mc` were not budgeted | `make mc SAMPLES=N LO=...` prints its expected time from `benches/seconds.toml` before it starts. The stretch benches are not built | `make mc` built; stretch benches open |

## Second round of the design review

| ID | Finding | Covered by | State |
|---|---|---|---|
| S1 | The schematic was 3.8 dB optimistic on gain at 2 GHz | The cells were redrawn and measured step by step on the extracted tile (design notes, Layout of the cells: gain 9.06 to 9.45 dB on the upper side at tt and 2 GHz). `sizing/parasitics.toml` is fitted from 16 extracted sizings, and `tests/test_parasitics.py` holds it to three held-out extracted sizings (each net within 8.11 % against 10 %; the wiring of a three-finger switch misses, a listed miss) and the layout-aware prediction, with the wiring resistance of `gm1` in its network, to the extracted tile of the hand sizing (gain within 0.09 dB and rejection within 0.63 dB on both sides, S11 within 0.81 dB on the lower side and 1.74 dB on the upper side, where the 1 dB tolerance is a listed miss). `bareareasizer size` sizes on the layout-aware equations and verifies each round's optimum on its own extracted `gm1` and `z1_path` at every corner and LO setting (design notes, section Optimiser) | Covered for the cells. The drawn tile adds 49 fF on IN and 40 fF on OUT, and its unfilled extraction agrees with the prediction within the tolerances of gain and rejection at every LO setting, S11 aside at 1 GHz (1.13 dB, on the safe side). That extraction is optimistic, because it leaves out the capacitance that the floating fill adds, and these routing terms are not in the table yet (design notes, Extracted tile) |
| S2 | A resampled waveform read the rejection 0.9 dB low | `measure.phasor` integrates over the simulator's own time points. Its tests compare it with closed-form phasors of a ramp, a square wave and a sine with a kink on an uneven grid with repeated points. The time-step table in the design notes, section Time step, reads 15.41 to 15.43 dB at 5 to 40 ps, the figure of the exact DFT in the kit's notes | Covered |
| S3 | A step-size rule would have blown both run budgets | The same table: 40 ps meets the rule, and a run takes 30 to 34 s on one core at every step. The run ledger times the extracted tile at 184 s before and after the redraw | Covered. The extracted tile of the committed sizing (runs `time_step_extracted_5p` to `_40p`) moves no figure past the rule from 40 to 5 ps (0.007 dB of S11 and 0.5 % of bandwidth at most), and takes 96 s at 40 ps against 137 s at 5 ps. The cost of an extracted run is not cut yet (R9) |
| S4 | The free-centre bandwidth passed a filter that misses fLO | `measure.fit_bandpass` reports 2 (b - \|fc - fLO\|) with its sign and fails past 0.1 dB of fit residual. Tests: a centred band, an off-centre band, a band 22 MHz below fLO that reads -20 MHz, residuals of 0.099 and 0.101 dB, and two shapes that are no band-pass | Covered |
| S5 | The gate drive breaks the rating at the stretch blocker level | The device check runs on the rf bench at every corner and LO setting, and its lines go into any transient bench with a `save` command. The blocker bench, which needs it most, is not built | Covered for the rf bench; the blocker bench is open |
| S6 | A phase-blind check approved the shared two-sided run | `measure.image_figures` reads the image at 2 fLO - f from one-sided runs (benches `rf_lower` and `rf_upper`), and `measure.shared_run_holds` holds the largest to 0.0115 of the direct term, tested in both orders and just past the limit. The runs at tt and 2 GHz on the nominal tile and its 30 mismatch samples are in the design notes (section Two sides in one run) | Covered on the schematic: the largest image is 0.0038 (tt, 2 GHz, sample 5, upper blocker), a third of the limit, so both sides share one run; the extracted tile must be checked again |
| S7 | The run pool ignored the two-core pin | `spice.pool_size` takes the smaller of `os.sched_getaffinity` and the free memory over 4 GB. `test_devices.py` pins a child process to one core (pool of 1, while `os.cpu_count()` says 8) and fakes the memory | Covered |

## Third round: the centre shift

| ID | Finding | Covered by | State |
|---|---|---|---|
| C1 | The half-width spreads with the rppd and cap_cmim corners, not with Gm | `bareareasizer bound` prints the spread of the half-width at each LO setting (1.404, 1.383 and 1.365 for the committed sizing, narrowest at slow_hot and widest at fast_cold). `benches/centre_shift.py trim` screens one code per LO setting and one code per LO setting and corner, and the design notes (section Centre shift) give both. `tests/test_bound.py` holds the first-order bound to hand figures at two values of rho and spread, and just past the largest rho | Covered |
| C2 | Negative capacitance can put a pole in the right half plane | `screen.poles` and `screen.unstable`: generalised eigenvalues of the stage's conductance and capacitance matrices at every corner, with the LO running and held low, a constraint of the cancellation search. `tests/test_screen.py` holds them to a hand case with a known right-half-plane pole and flags a negative capacitor larger than everything on OUT. The realised circuit is held as a table of admittance, which the pole check cannot see into, so `test_startup_with_every_lo_input_low` (`tests/test_cancel.py`) runs its tile at fast_cold with every LO input low from the operating point and after a 1 mV step | Covered |
| C3 | An active inductor at OUT over-cancels at 0.5 GHz | `benches/centre_shift.py inductor`: an ideal inductor sized for 2 GHz gives S11 of -1.7 to -2.6 dB at 0.5 GHz, recorded in the design notes as the reason it is not tried | Covered |
| C4 | Gm at a set current moves rho but not b | `benches/centre_shift.py current`: the same widths at 1.5, 2.25 and 3 times the current, with the trim per corner. The rejection at 1 GHz reaches 12.95 dB at 1.5 times, and 2.25 times fails the supply row | Covered, attempt dropped |
| C5 | The closed form of rho reads 25 to 43 % high | `bound.point` takes rho as Im(S) / Re(S) of the harmonic sum. `test_rho_against_the_extracted_tile` holds it to the fitted centre and half-width of the extracted tile of the hand sizing at tt and 2 GHz (0.87 against 0.84, within 0.1) | Covered |

## Planted faults

Each fault is predicted with the schematic equations at the committed optimum (`bareareasizer predict` on the patched sizing), at the corner and LO setting where the change of its row is largest, and that point becomes a one-point row of the project with the locked row's limit. The simulated figures come from the `signoff run` of the clean-clone CI at ab5b88a (section Sign-off on the schematic of the design notes), and the faulted figure of the uncaught fault from run `fault_feedback_resistor_doubled_slow_hot_bcs_2g`.

| Fault | Patch | Row and point | Predicted, clean to faulted | Simulated, clean to faulted | Caught |
|---|---|---|---|---|---|
| switch_width_third | `tests/faults/switch_width_third.patch` (switch 24 to 8 um) | rejection_switch_fault, slow_hot, 0.5 GHz, at least 15 dB | 15.38 to 9.28 dB | 15.24 to 9.10 dB | yes |
| feedback_resistor_doubled | `tests/faults/feedback_resistor_doubled.patch` (R_F 2.03 to 4.06 um long) | s11_feedback_fault, slow_hot_bcs, 2 GHz, at most -10 dB | -19.97 to -14.76 dB | -19.02 to -13.91 dB | no, listed in `signoff/pending` |

The narrower switch moves rejection by 5 to 6 dB at every corner, because the committed switch sits on the high-resistance side of the rejection null. Doubling R_F moves S11 by at most 5.2 dB on the equations, and nowhere past -10 dB from a passing point. The point nearest the limit is slow_hot at 0.5 GHz, predicted -11.52 to -10.28 dB and simulated -10.52 dB with the fault (run `fault_feedback_resistor_doubled_slow_hot_0.5g`). The design is not changed to catch it.

Two more planted faults guard the checks that the benches make themselves, in `tests/test_signoff_benches.py`:

| Patch | Check | Result |
|---|---|---|
| `noise_lo1_high.patch` | the noise bench with LO1 at VDD | the run fails, switch of path 1 at 40,600 uS |
| `rf_lo_over_rating.patch` | the rf bench with LO1 swinging to 1.5 V | the run fails, switch of path 1 at 1.501 V from gate to source |

The other patches in `tests/faults/` guard the netlist, bias and floorplan checks, and their first lines name them.

## Tones on both sides of fLO

One more case was raised after the first cells landed. It was simulated on the hand sizing before it was entered.

| Case | Finding | Simulation | State |
|---|---|---|---|
| 1 | Every test tone lies above fLO, so a filter centred below fLO can pass every row and fail on the lower side | The rf bench now drives six tones on both sides. At tt and 2 GHz the schematic tile has 1.7 dB more gain at fLO - 5 MHz than at fLO + 5 MHz, and the fitted centre sits 6.85 MHz below fLO (run `compare_tt_2g`, design notes, Tile figures of the hand sizing) | Built in the measurement, the equations and `signoff run`: every row is held on its worse side, and the bandwidth is the signed figure of a fit with a free centre |

## Found while drawing the tile

| Case | Finding | Simulation | State |
|---|---|---|---|
| Supply port | The first drawing labelled VSS at the bottom of the channel, so `gm1`'s current ran through about 30 ohm of Metal1 buses | The extracted tile drew 4.40 mA against 5.98 mA for its extracted cells, with IN at 149 uV and OUT at 0.605 V | Fixed: both supplies are labelled on `gm1`'s straps. `test_drawn_tile_keeps_the_bias_of_its_cells` holds the bias, with the planted fault `tile_vss_at_bottom` |
| Fill in the extraction | Magic's SG13G2 technology keeps the filler datatypes out of the layer groups of its capacitance rules, so fill on the filler datatype shields a wire from the substrate and its capacitance to the fill is dropped. Floating fill can only add capacitance to a net, so a tile extracted without fill is optimistic too | The filled tile's extraction holds 73 fF on IN, 28 fF on each S and 446 fF on OUT, against 226, 68 and 629 fF for the same tile without fill, and at tt and 2 GHz it reads 1.7 dB more gain than its extracted cells. Test structures put a Metal5 wire at 1.09 fF with the fill on the filler datatype, 16.94 fF without fill and 30.68 fF with the fill as floating metal (design notes, Extracted tile) | Open: neither extraction bounds the tile's figures, and the unfilled one is optimistic by roughly 1.3 to 2.2 times on a wire's capacitance to ground. The tile's layout stays out of the sign-off configuration until the project's own extraction with the fill as floating conductors is built |
