# BareAreaSizer

BareAreaSizer sizes the first stage of a 0.4 to 2 GHz receiver on IHP SG13G2 for least area. The stage is an inverter-based transconductor Gm1 whose feedback impedance Z1 is an rppd resistor in parallel with an 8-path N-path filter of cap_cmim capacitors. The tool writes the schematic netlists with Hdl21 and the layouts with KLayout from one sizing file, and `signoff` judges what was built.

## Getting started

On a fresh machine you need two commands, run from the repository root:

```
make size    # main job: sizing, netlists and layouts
make test    # netlists, layouts and views from source, pytest, then signoff run and the datasheet
```

Both create `.venv` (Python 3.11 with pinned hdl21 and ihp-hdl21 7.0.0, numpy, scipy, matplotlib and pytest) on first use. `make size` sizes both options of Z1 for least area against the locked specification, verifies the Miller optimum on its own extracted cells, and writes `sizing/gm1_z1_tile.json`, the report `docs/size.md`, the netlists and the layouts. The run that wrote the committed sizing took 40 minutes on six cores beside other runs, with one round of the search and its verification on extracted cells (design notes, sections Committed optimum and Run ledger). The equation stage is repeatable: `make test` reruns it with `bareareasizer size --equations-only`, and the `[[rebuilt]]` check of `signoff run` compares the result with the committed file byte for byte on every CI run. The full `make size` with its extracted verification is not rerun in CI. With the trim bank it was run to its end once on the 8-core machine, after an earlier run with three rounds that was stopped at its second search.

`make predict` prints every row's predicted figure at the five corners, the three LO settings and both sides of fLO, each as schematic / layout-aware, with the worst of each row against the specification and the predicted tile box. `make parasitics` draws and extracts the fitting set of the cells and writes the parasitic table `sizing/parasitics.toml` that the layout-aware figures use. `make ledger` extracts `gm1` and `z1_path` and times the rf bench on the extracted tile against the schematic one, for the run ledger in `docs/design.md`.

## Commands

| Command | What it does |
|---|---|
| `.venv/bin/bareareasizer size` | sizes the Miller and direct options for least cap_cmim and switch area, verifies the Miller optimum on its extracted cells at every corner and LO setting, and writes the sizing file, `docs/size.md` and the netlists |
| `.venv/bin/bareareasizer size --equations-only --out FILE` | reruns the equation stage with the seed, counts and margins of the sizing file and writes the result to FILE; `make test` compares it with the committed sizing |
| `.venv/bin/bareareasizer netlist --sizing FILE` | writes `cells/*.spice` with Hdl21 |
| `.venv/bin/bareareasizer characterise --sizing FILE` | simulates every device at the five corners and writes `docs/devices.md` |
| `.venv/bin/bareareasizer predict --sizing FILE` | prints the predicted figures of every row, schematic and layout-aware (equations of `bareareasizer/equations.py`) |
| `.venv/bin/bareareasizer bound --sizing FILE` | prints the filter's centre shift (rho) and half-width at every corner and LO setting, and the rejection that the channel row leaves with one fixed path capacitor (`make bound`); `size` prints it before its search |
| `.venv/bin/bareareasizer compare --sizing FILE --corner tt` | runs the rf bench on the schematic tile at 0.5, 1 and 2 GHz and prints it beside the prediction |
| `.venv/bin/bareareasizer compare --view extracted --corner tt --flo 2` | draws and extracts both cells with `signoff extract`, runs the rf bench on the extracted tile and prints it beside the layout-aware prediction (`--save FILE` keeps the figures) |
| `.venv/bin/python -m bareareasizer.parasitics fit` | draws and extracts the fitting set and writes `sizing/parasitics.toml` |
| `.venv/bin/python -m bareareasizer.measure rf --data FILE ...` | measures a wrdata file of the rf bench and prints its figures as `name = value` |
| `.venv/bin/python -m bareareasizer.benches rf` (or `noise`, or `rf --side lower`) | the command behind each `signoff` bench: reads the `SIGNOFF_*` settings, sets the trim code of the corner, runs the deck and prints its figures |
| `.venv/bin/python -m bareareasizer.layout_check --gds G --extracted N` | holds the tile's eight LO lines (length from the layout, capacitance from the extracted netlist) and its eight path capacitors to their matching limits |
| `.venv/bin/python -m bareareasizer.device_check --netlist N --deck D --log L` | holds every device terminal pair that a run printed to the 1.32 V rating |
| `make extraction` | writes the tile's own extraction, `build/extracted_own/gm1_z1_tile.spice`: the tile with its fill as drawn metal, extracted with `signoff extract` (R and C), every floating node eliminated and couplings under 1 % of both nets' totals moved to ground |
| `make reduction` | writes the reduced netlist that `signoff run` simulates, `build/extracted_own/gm1_z1_tile.reduced.spice`, and compares its driving points with the full one in ngspice |
| `make reduction-check` | runs the rf bench on the full and the reduced netlist at four points and holds every figure to its tolerance; run it whenever the layout or the reduction changes |
| `.venv/bin/python benches/fault_prediction.py` | predicts the gain and rejection of the tile with one path's LO gate cut, at every corner, LO setting and side, on the layout-aware equations |
| `make mc SAMPLES=N LO=0.5g,2g` | runs N more mismatch samples of the rf bench at tt with `signoff sim`, after printing the time that the ledger's table (`benches/seconds.toml`) expects; it exits non-zero when a row misses |
| `.venv/bin/python benches/seconds.py [--write]` | tabulates the ngspice seconds of the last `signoff run` (or of `compare --save` files, `--schematic` and `--extracted`), projects them on two and eight cores, and writes `benches/seconds.toml` |
| `.venv/bin/python benches/signoff_compare.py [--values CSV --netlist layout]` | prints the worst figure of every rf row of the last `signoff run` (or of any `values.csv` of `signoff sim`) beside the schematic or layout-aware prediction, at each LO setting |
| `.venv/bin/python benches/time_step.py [--extract SIZING]` | runs the rf bench at maximum steps of 5 to 40 ps and picks the step, on the schematic tile or on the extracted cells of a sizing |
| `make views` | writes the tile's views into `views/`: the xschem symbol and the LEF abstract from the port table and the drawn tile (`python -m bareareasizer.views symbol` and `lef`, then `check`, which netlists the symbol with xschem and holds the LEF to the layout), the Verilog-A model fitted to `views/gm1_z1_tile_response.toml` and compiled with OpenVAF into `build/osdi/`, and the datasheet |
| `make response` | runs the response bench on the reduced own extraction at tt and 1 GHz and writes `views/gm1_z1_tile_response.toml`, the measured Y and H that the Verilog-A model is fitted to; run it whenever the layout or the reduction changes, then `make views` |
| `.venv/bin/bareareasizer datasheet [--report build/signoff/gm1_z1_tile] [--out views]` | writes `views/datasheet.md` and its plots from the report of a `signoff run` and the reasons of `signoff/pending`; it writes nothing when the report, its values, a run's figures or the pending list are missing or unreadable |
| `.venv/bin/python -m bareareasizer.behavioural measure --corner C --flo F --out RESPONSE`, then `fit --response RESPONSE --out FILE --osdi FILE` | measures the reduced own extraction at another corner and LO setting, at that point's trim code, and writes and compiles the Verilog-A model of that point |
| `.venv/bin/python benches/centre_shift.py STUDY` | screens an attempt on the centre shift: `trim`, `current`, `resized`, `cancel`, `inductor`, `coupling` (offset tuning by transconductors) or `passive` (by switched capacitors) with ideal elements, and `realised` or `judged` for a sizing with a `cancel` section |
| `.venv/bin/python benches/cancel.py --sizing FILE` | runs the rf bench on the schematic tile of a sizing with its auxiliary circuit at slow_hot and fast_cold, each corner with the code that the equations pick |
| `.venv/bin/python benches/reach.py STUDY` | searches a grid wider than the parasitic fit for the least shortfall of the Miller option, with every row or without the bandwidth or the rejection row |

A sizing file holds one entry per device. The Miller option's `z1_path` also holds a trim bank, `trim_capacitor` (the unit plate) and `trim_switch` (the switch of the least bit), and the file then carries a code table, `codes`, with the trim code of every LO setting and corner. Bit k of a code switches 2^k unit plates onto the path capacitor, through the input TRIMk of `z1_path` and of the tile. The table holds the codes that a bandwidth calibration would pick on each chip, and every bench that runs the tile sets them.

Device results are cached under `build/devices/`, and every ngspice run has its own folder `build/runs/NAME/pPID-COUNT`, so two commands may run at once in one checkout. Runs share out over the smaller of the usable cores and the free memory over 4 GB, one thread each.

## Tools

| Tool | Used for |
|---|---|
| IHP SG13G2 PDK under `PDK_ROOT` | models (cornerMOSlv, cornerRES, cornerCAP), the SG13_dev PCells and the DRC and LVS decks |
| ngspice 45 | every simulation, one thread a run |
| KLayout 0.30 | layouts (`klayout -zz -r`) |
| Magic and Netgen | LVS and extraction, called by `signoff` |
| xschem 3.4 | the symbol's netlist check (`make views`, pytest) |
| OpenVAF | the Verilog-A model's build (`make views`, pytest) |
| Python 3.11 | the `bareareasizer` package |
| `signoff` | the project's sign-off |

## Sign-off

`signoff run signoff/gm1_z1_tile.toml` is the project's sign-off. It runs the kit's DRC, LVS with Magic and Netgen, R and C extraction, and the rf and noise benches at the five locked corners, three LO settings and 30 mismatch samples, and holds every figure to the specification table. The benches are command benches (`python -m bareareasizer.benches`), because each corner and LO setting runs at its own trim code. They run on the project's own extraction of the tile, reduced (`make extraction` and `make reduction`), because Magic's extraction of the signed GDS drops the capacitance to the fill. Its last line decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which `make test` prints last. The corners and the specification table are the locked file `signoff/gm1_z1_tile.limits.toml`, which you must never edit.

## Repository

| Folder | Contents |
|---|---|
| `bareareasizer/` | sizing file reader, Hdl21 netlist generators, ngspice runner, tone measurement, device characterisation, equations, command line |
| `sizing/` | the committed optimum, the hand sizing that the parasitic fit and the equation checks use, the generated parasitic table, the realised cancellation (`cancel.json`) and three earlier optima that the centre-shift notes compare with (`before_bank.json`, `before_gm1_wiring.json`, `before_offset_tuning.json`) |
| `cells/` | generated schematic netlists (their first line names the generator) |
| `layout/` | KLayout scripts, one per cell and one for the tile, and their geometry helpers (`layout/geometry.py`) |
| `benches/` | the rf bench deck, the decks of the equation checks (`benches/checks/`) and the timing scripts |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `views/` | the tile's generated views: xschem symbol, LEF abstract, Verilog-A model with the measured response it is fitted to, and datasheet with its plots (their first lines name the generator) |
| `docs/` | design notes with the run ledger, and the review findings |
| `tests/` | pytest cases; `tests/cases` holds the project's own inputs |

GDS, extraction output and waveforms stay under `build/` and are never committed.

## Status

`gm1` and `z1_path` are drawn and run through DRC, LVS and extraction, `z1_path` now with a 5-bit trim bank on its path capacitor. The equations of the stage are built, each is checked against ngspice in pytest, and their layout-aware form is checked against extracted tiles (design notes, section Equations, and section Trimmed path capacitor for the bank, whose model still misses at its all-off and all-on codes). `bareareasizer size` sizes both options for least area, picks the trim code of every corner and LO setting, and verifies the Miller optimum on its own extracted cells. On those cells the optimum misses S11, rejection and the channel row at 0.5 GHz, and S11 aside the same rows and the gain row at 1 and 2 GHz (design notes, section Committed optimum). `bareareasizer bound` shows why one fixed capacitor cannot serve: the filter's centre sits below fLO by 0.3, 0.5 and 0.9 of its half-width at 0.5, 1 and 2 GHz, and the half-width spreads by a factor of about 1.37 over the corners. The screens of the design notes (section Centre shift) keep a path capacitor trimmed per corner, which met every rf row at 0.5 GHz as a plate without switches, and a cancelled reactance at OUT, which meets every row at 1 GHz with ideal elements. Its realisation with devices (`sizing/cancel.json`) brings the centre shift at 1 GHz from 0.51 to 0.35 of the half-width on the layout-aware equations, but still misses the rejection row by 0.13 dB and the noise figure row by 0.08 dB there, and it is not drawn yet. The tile is drawn (`layout/gm1_z1_tile.py`), with its fill, matched LO lines and its own layout checks, and it is clean in DRC with the density rules and in LVS. `signoff run` holds every row on the project's own extraction of the tile, whose fill is drawn as metal and eliminated as floating conductors, reduced for run time and checked against the full netlist (design notes, Extracted tile). After extraction the supply, noise figure, area and the gain and S11 mismatch rows are met, S11 misses at two points by at most 0.64 dB, gain misses at 1 and 2 GHz, and rejection and the channel row miss at every LO setting (design notes, Figures after extraction). Five faults are planted: the narrower switch, the doubled R_F, the halved path capacitor and the open LO gate in LVS are caught, while the open gate moves the gain by less than the equations' 0.05 dB and stays listed. The search now ranks a sizing first by the LO settings it meets wholly, but no sizing meets one on the equations. Offset tuning of the band centre by cross-coupled baseband transconductors was screened with ideal elements and dropped, because it meets no more rows at 1 or 2 GHz than resizing alone (design notes, Centre shift). The tile's xschem symbol, LEF abstract, Verilog-A model and datasheet are generated in `views/` (design notes, Views). The clean-clone CI run took 3 hours on two cores, 139 minutes of it the extracted sign-off's rf runs, so it does not fit 60 minutes there (design notes, Cost of the extracted sign-off). `signoff/pending` lists every row and part that is still open.
