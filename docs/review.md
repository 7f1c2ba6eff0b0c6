# Review findings and their coverage

Each finding of the design review of the plan is listed with the test or run of the project that covers it. Where that test is not built yet, the State column says what is missing, and the finding stays open until it is built.

| ID | Finding | Covered by | State |
|---|---|---|---|
| R1 | Rejection taken at IN cannot see filtering that acts at IN | The rejection of the rf measurement and of the equations is taken from the source EMF to OUT. `test_rejection_of_direct_option_from_source` holds the equations to a direct tile of ideal switches on both sides (0.16 and 0.43 dB against 1 dB), and the null sweep does the same for the Miller option. `test_measure.py` checks the figure on a hand-calculated band-pass | Covered for the equations and the measurement, and the rf bench of `signoff run` takes rejection the same way (design notes, Sign-off benches) |
| R2 | Rejection is not monotonic in switch on-resistance | `test_rejection_null_against_ron_sweep`: a Miller tile of ideal switches with the real `gm1`, R_on from 4 to 40 ohm at 1 GHz. ngspice peaks at 17.1 ohm and the equations at 16.7 ohm (2.7 % against 20 %), every point within 0.40 dB | Covered |
| R3 | Three of the planted faults may not move the rows they name | The five `[[fault]]` entries with their predicted and simulated effects in the table of planted faults below | Built: `switch_width_third`, `feedback_resistor_doubled`, `path_capacitor_halved` and `path_gate_open_lvs` are caught, and `path_gate_open_gain` is not, as predicted, and stays listed in `signoff/pending` |
| R4 | The suggested gate drive never turns the switches off | The gate-drive choice in the design notes, section Gate drive: switches at 0 V DC, full 1.2 V drive, off at LO = 0 V. The noise bench holds every LO and TRIM input at 0 V, prints the largest conductance of the 48 switches and fails its run above 1 uS (`test_noise_bench_fails_when_a_switch_is_on`, with the planted fault `noise_lo1_high`). The rf bench fails its run when any device terminal pair passes 1.32 V (`tests/test_device_check.py`, a case just past 1.32 V, and the planted fault `rf_lo_over_rating`) | Covered on the schematic: at most 0.019 uS and 1.228 V over the five corners (design notes, Sign-off on the schematic) |
| R5 | The area model and the area row measured different things | `equations.drawn_tile_box` models the box of the drawn tile (`layout/gm1_z1_tile.py`) from the cell boxes and the tile's floorplan, and `test_drawn_box_against_the_floorplan_model` holds it to the drawn tile within 5 % (116,064 against 116,138 um2, 0.06 %). The optimiser's `tile_area` row takes the same floorplan, grown for the density limits (`equations.tile_box`), and `test_optimiser_box_against_the_drawn_tile` holds it to the drawn tile. The tile carries its own fill and is clean in the kit's density rules | Covered |
| R6 | Nothing held the filter at the 20 MHz channel setting | The signed bandwidth of `measure.fit_bandpass`, tested on centred, off-centre and excluded bands, and predicted by `equations.stage_figures`, which hands the model's phasors to the same measurement code. The hand sizing reads 11.3 to 16.1 MHz at tt in the rf bench | Built in `signoff run`: the row misses on the schematic at 18.85, 16.86 and 8.20 MHz at worst at 0.5, 1 and 2 GHz (design notes, Sign-off on the schematic) |
| R7 | The locked extreme corners compensated Gm against R_F | The five locked corners in `signoff/gm1_z1_tile.limits.toml`, which `signoff run` uses for every row, and the same five in `bareareasizer.spice.CORNERS` | Covered on the schematic: `signoff run` runs every row at the five corners (design notes, Sign-off on the schematic) |
| R8 | Sign-off simulation count against the CI budget | The run ledger in the design notes: the ngspice seconds of every bench of `signoff run`, the clean-clone `.ci/run` on two cores split into pytest, extraction, spec and faults, and the projection for the extracted tile | Measured on the extracted tile; over the 60-minute limit on two cores (D4) |
| R9 | Extraction with R and C multiplies the run time by the device count | The run ledger: the own extraction of the tile (202 MOS, 1,874 R, 3,752 C after the fill's elimination) and its reduced netlist (98 MOS cards, 1,584 R, 3,752 C), each timed on the rf bench at 0.5, 1 and 2 GHz (design notes, Reduced netlist and Cost of the extracted sign-off) | Measured: the reduction takes the run time down about 1.6 times, and the extracted sign-off does not fit 60 minutes on two cores (D4) |
| R10 | Stretch benches and `make mc` were not budgeted | `make mc SAMPLES=N LO=...` prints its expected time from `benches/seconds.toml` before it starts. The stretch benches are not built | `make mc` built; stretch benches open |

## Second round of the design review

| ID | Finding | Covered by | State |
|---|---|---|---|
| S1 | The schematic was 3.8 dB optimistic on gain at 2 GHz | The cells were redrawn and measured step by step on the extracted tile (design notes, Layout of the cells: gain 9.06 to 9.45 dB on the upper side at tt and 2 GHz). `sizing/parasitics.toml` is fitted from 16 extracted sizings, and `tests/test_parasitics.py` holds it to three held-out extracted sizings (each net within 8.11 % against 10 %; the wiring of a three-finger switch misses, a listed miss) and the layout-aware prediction, with the wiring resistance of `gm1` in its network, to the extracted tile of the hand sizing (gain within 0.09 dB and rejection within 0.63 dB on both sides, S11 within 0.81 dB on the lower side and 1.74 dB on the upper side, where the 1 dB tolerance is a listed miss). `bareareasizer size` sizes on the layout-aware equations and verifies each round's optimum on its own extracted `gm1` and `z1_path` at every corner and LO setting (design notes, section Optimiser) | Covered for the cells. The drawn tile adds 49 fF on IN and 40 fF on OUT, and its unfilled extraction agrees with the prediction within the tolerances of gain and rejection at every LO setting, S11 aside at 1 GHz (1.13 dB, on the safe side). That extraction is optimistic, because it leaves out the capacitance that the floating fill adds, and these routing terms are not in the table yet (design notes, Extracted tile) |
| S2 | A resampled waveform read the rejection 0.9 dB low | `measure.phasor` integrates over the simulator's own time points. Its tests compare it with closed-form phasors of a ramp, a square wave and a sine with a kink on an uneven grid with repeated points. The time-step table in the design notes, section Time step, reads 15.41 to 15.43 dB at 5 to 40 ps, the figure of the exact DFT in the kit's notes | Covered |
| S3 | A step-size rule would have blown both run budgets | The same table: 40 ps meets the rule, and a run takes 30 to 34 s on one core at every step. The run ledger times the extracted tile at 184 s before and after the redraw | Covered. The extracted tile of the committed sizing (runs `time_step_extracted_5p` to `_40p`) moves no figure past the rule from 40 to 5 ps (0.007 dB of S11 and 0.5 % of bandwidth at most), and takes 96 s at 40 ps against 137 s at 5 ps. The cost of an extracted run is not cut yet (R9) |
| S4 | The free-centre bandwidth passed a filter that misses fLO | `measure.fit_bandpass` reports 2 (b - \|fc - fLO\|) with its sign and fails past 0.1 dB of fit residual. Tests: a centred band, an off-centre band, a band 22 MHz below fLO that reads -20 MHz, residuals of 0.099 and 0.101 dB, and two shapes that are no band-pass | Covered |
| S5 | The gate drive breaks the rating at the stretch blocker level | The device check runs on the rf bench at every corner and LO setting, and its lines go into any transient bench with a `save` command. The blocker bench, which needs it most, is not built | Covered for the rf bench; the blocker bench is open |
| S6 | A phase-blind check approved the shared two-sided run | `measure.image_figures` reads the image at 2 fLO - f from one-sided runs (benches `rf_lower` and `rf_upper`), and `measure.shared_run_holds` holds the largest to 0.0115 of the direct term, tested in both orders and just past the limit. The runs at tt and 2 GHz on the nominal tile and its 30 mismatch samples are in the design notes (section Two sides in one run) | Covered on the schematic: the largest image is 0.0038 (tt, 2 GHz, sample 5, upper blocker). Open on the extracted tile: at slow_hot and 0.5 GHz the lower blocker's image is 0.0123 and at tt and 1 GHz the upper blocker's 0.0131, both over the limit, so the shared run may read the rejection there up to about 0.1 dB off, and the other points are not rerun (design notes, Figures after extraction) |
| S7 | The run pool ignored the two-core pin | `spice.pool_size` takes the smaller of `os.sched_getaffinity` and the free memory over 4 GB. `test_devices.py` pins a child process to one core (pool of 1, while `os.cpu_count()` says 8) and fakes the memory | Covered |

## Third round: the centre shift

| ID | Finding | Covered by | State |
|---|---|---|---|
| C1 | The half-width spreads with the rppd and cap_cmim corners, not with Gm | `bareareasizer bound` prints the spread of the half-width at each LO setting (1.404, 1.383 and 1.365 for the committed sizing, narrowest at slow_hot and widest at fast_cold). `benches/centre_shift.py trim` screens one code per LO setting and one code per LO setting and corner, and the design notes (section Centre shift) give both. `tests/test_bound.py` holds the first-order bound to hand figures at two values of rho and spread, and just past the largest rho | Covered |
| C2 | Negative capacitance can put a pole in the right half plane | `screen.poles` and `screen.unstable`: generalised eigenvalues of the stage's conductance and capacitance matrices at every corner, with the LO running and held low, a constraint of the cancellation search. `tests/test_screen.py` holds them to a hand case with a known right-half-plane pole and flags a negative capacitor larger than everything on OUT. The realised circuit is held as a table of admittance, which the pole check cannot see into, so `test_startup_with_every_lo_input_low` (`tests/test_cancel.py`) runs its tile at fast_cold with every LO input low from the operating point and after a 1 mV step | Covered |
| C3 | An active inductor at OUT over-cancels at 0.5 GHz | `benches/centre_shift.py inductor`: an ideal inductor sized for 2 GHz gives S11 of -1.7 to -2.6 dB at 0.5 GHz, recorded in the design notes as the reason it is not tried | Covered |
| C4 | Gm at a set current moves rho but not b | `benches/centre_shift.py current`: the same widths at 1.5, 2.25 and 3 times the current, with the trim per corner. The rejection at 1 GHz reaches 12.95 dB at 1.5 times, and 2.25 times fails the supply row | Covered, attempt dropped |
| C5 | The closed form of rho reads 25 to 43 % high | `bound.point` takes rho as Im(S) / Re(S) of the harmonic sum. `test_rho_against_the_extracted_tile` holds it to the fitted centre and half-width of the extracted tile of the hand sizing at tt and 2 GHz (0.87 against 0.84, within 0.1) | Covered |

## Fourth round: extraction of the filled tile, run cost, offset tuning

| ID | Finding | Covered by | State |
|---|---|---|---|
| D1 | The offset-tuning transconductors cannot be DC-coupled to S, because IN's only DC return is its bias resistor | The screen with ideal transconductors (design notes, Centre shift, Attempts) gains no row at 1 or 2 GHz over resizing alone, so no transconductor was drawn and the AC-coupled cell with common-mode feedback is not built. The ideal coupling is in the pole check (`screen.with_paths`, `test_coupled_stage_adds_one_row_a_path`), and `test_startup_with_every_lo_input_low` powers the tile up at fast_cold with every LO input low | Not built, attempt dropped at its screen: the DC check of IN with the source removed and the pole check at the LO-running operating point wait for a realised cell |
| D2 | Eliminating the fill exactly gives a dense netlist | `bareareasizer/fill_extraction.py` eliminates the floating nodes by the Schur complement of the capacitance matrix and moves every coupling under 1 % of both its nets' totals to ground, keeping each net's total to 1e-9. It reports the largest moved coupling and every net's total against the exact result. `tests/test_fill_extraction.py` holds it to hand figures (a wire over one square, two wires through one square, a node on a resistor that must stay), a case just past 1 % in both orders, garbled and missing inputs, and a driving-point AC run of the uneliminated netlist with 1e12 ohm ties (IN, OUT and one S within 1 %) | Covered: on the committed tile 160,922 extracted capacitors become 17,571 exact couplings and 3,752 kept ones, the largest moved coupling is IN to TRIM3 at 1.91 fF (0.70 % of IN), and `make extraction` checks IN, OUT and S of path 1 against ngspice at 0.0000 % (design notes, Own extraction) |
| D3 | The reduction cannot reach 100 s while the wiring resistance is kept | `bareareasizer/reduction.py` shorts strap resistors under a fraction of their device's on-resistance and merges the fingers that then share their nodes, and removes quick wiring nodes where that adds no element. At 70 % the 144 trim fingers became 40 cards, but on the tile of the committed sizing that broke the check against the full netlist at fast_cold, 0.5 GHz and code 13 (D5), because straps on the bank's plate nodes carry whole finger currents. The fraction is now 30 %, which merges only the least bit. Shorting the MIM plates' straps as well broke the check on the earlier tile, so they are kept | Measured: at 70 %, 98 MOS cards and a reduced rf run of 131, 215 and 370 s at slow_hot and 0.5 GHz, tt and 1 GHz and tt and 2 GHz, four at once beside other work, against 197, 356 and 592 s for the full netlist; at 30 %, 194 MOS cards (design notes, Reduced netlist and the run ledger). Far from the target of about 75 s averaged |
| D4 | 100 s a run does not bring CI within 60 minutes | The run ledger splits the clean-clone CI into pytest, extraction, spec and faults. The comparison of the reduced and full netlists on the rf bench is `make reduction-check`, outside CI, and pytest keeps a seconds-long AC comparison (`tests/test_reduction.py`) | Open, measured: the clean-clone CI of 33967bf pinned to two cores took 3 h 1 min 34 s, of which 139 minutes were the spec check and 18 minutes the faults check, so it does not fit 60 minutes (design notes, Cost of the extracted sign-off) |
| D5 | The reduction's check points miss the trim bank, and 1 % of signed bandwidth cannot be held | `make reduction-check` runs tt at 1 and 2 GHz, slow_hot at 0.5 GHz and fast_cold at 0.5 GHz with code 13, and holds gain, S11 and rejection within 0.1 dB on each side, the fitted centre and half-width within 0.1 MHz and the supply within 0.5 %. `tests/test_reduction.py` has a case just past each tolerance | Covered, and it caught a fault: after the fill was redrawn, the reduction with the MIM straps shorted missed six figures at fast_cold with code 13 (rejection +0.80 dB, half-width -0.75 MHz), which the AC driving points at 1 GHz and 5 MHz did not show. With the MIM straps kept, all 36 figures hold, the worst at rejection +0.042 dB (design notes, Reduced netlist) |

## Planted faults

The simulated figures are those of the clean-clone CI of e0c0511, except where a cell names the tile before the offset tuning. Each fault is predicted with the equations at the committed optimum before its entry is added, and its row is a one-point row of the project at the point where the equations put the largest change, with the locked row's limit. A row that misses without its fault can catch nothing, so where the row's worse side misses everywhere after extraction, the point is read on one side of a one-sided run (`rf_lower`), at the point that meets the row where the change is largest. The simulated figures come from the `signoff run` of the clean-clone CI of cb94fdf on the reduced own extraction (design notes, Figures after extraction), each faulted figure from that run's fault folder, the clean figure of rejection_switch_fault from `signoff sim ... rf_lower` at slow_hot and 0.5 GHz, and the faulted figure of gain_gate_fault from `signoff sim ... rf_lower` on a copy with its patch.

| Fault | Patch | Row and point | Predicted, clean to faulted | Simulated, clean to faulted | Caught |
|---|---|---|---|---|---|
| switch_width_third | `tests/faults/switch_width_third.patch` (switch 24 to 8 um) | rejection_switch_fault, lower side of `rf_lower`, slow_hot, 0.5 GHz, at least 15 dB | 16.08 to 9.77 dB (layout-aware) | 15.71 to 8.94 dB | yes |
| feedback_resistor_doubled | `tests/faults/feedback_resistor_doubled.patch` (R_F 2.08 to 4.16 um long) | s11_feedback_fault, slow_hot_bcs, 2 GHz, at most -10 dB | -19.97 to -14.44 dB (schematic) | -10.81 to -7.27 dB | yes |
| path_capacitor_halved | `tests/faults/path_capacitor_halved.patch` (path 1's fixed MIM cut to its lower half, layout only) | lvs | lvs reports path 1's cap_cmim at half the schematic's area | `xpath1/xcapacitor_0 is cap_cmim area=4070.4 in the schematic and area=2035.2 in the layout` | yes |
| path_gate_open_lvs | `tests/faults/path_gate_open_lvs.patch` (no Via2 between path 1's LO stub and riser) | lvs | lvs reports LO1 without one gate | `port LO1 lacks 1 sg13_lv_nmos gate` | yes |
| path_gate_open_gain | `tests/faults/path_gate_open_gain.patch` (the same cut, in the schematic generator too, so both views match) | gain_gate_fault, lower side of `rf_lower`, slow_hot, 1 GHz, at least 12 dB | 12.48 to 12.43 dB (layout-aware, `benches/fault_prediction.py`) | 11.49 without the fault (11.47 to 11.43 dB on the tile before the offset tuning) | no, listed in `signoff/pending` |

After extraction the rejection row misses at every point on its worse side, so the first placement of rejection_switch_fault (the worse side at slow_hot and 0.5 GHz, 13.47 dB without the fault) could catch nothing. The lower side at the same point is the only one that the equations put over 15 dB with the largest drop (6.14 dB), so the row reads it there. The doubled R_F is caught after extraction, where S11 at slow_hot_bcs and 2 GHz starts at -11.04 dB, while on the schematic it started at -19.02 dB and stayed under -10 dB with the fault.

The equations hold eight equal paths only, so `benches/fault_prediction.py` spreads the open path over all eight as 7/8 of the path capacitance and 8/7 of the on-resistance, which takes 1/8 of the filter's admittance away and leaves the image out. It moves gain by at most 0.05 dB and rejection by up to 1.4 dB. The gain row cannot see an open path, as the design review expected. The gate fault is cut in both views for the gain row, because `signoff extract` and the spec check need a layout that matches its schematic, and a layout-only cut fails that match before any simulation.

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
| Fill in the extraction | Magic's SG13G2 technology keeps the filler datatypes out of the layer groups of its capacitance rules, so fill on the filler datatype shields a wire from the substrate and its capacitance to the fill is dropped. Floating fill can only add capacitance to a net, so a tile extracted without fill is optimistic too | The first filled tile's extraction held 73 fF on IN, 28 fF on each S and 446 fF on OUT, against 226, 68 and 629 fF without fill. Test structures put a Metal5 wire at 1.09 fF with the fill on the filler datatype, 16.94 fF without fill and 30.68 fF with the fill as floating metal (design notes, Extracted tile) | Built: the tile is signed off on the project's own extraction, its fill drawn as metal and eliminated as floating conductors (IN 272.33, OUT 725.90 and each S 73.86 to 74.96 fF), reduced, and checked against ngspice and the full netlist (design notes, Own extraction and Reduced netlist) |
