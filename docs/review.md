# Review findings and their coverage

Each finding of the design review of the plan is listed with the test or run of the project that covers it. Where that test is not built yet, the issue part that will build it is named, and the finding stays open until then.

| ID | Finding | Covered by | State |
|---|---|---|---|
| R1 | Rejection taken at IN cannot see filtering that acts at IN | The rf bench's post script, tested on a hand-calculated two-tone case, and the equation check of rejection from the source EMF (sized core and equations issues) | Open, not built |
| R2 | Rejection is not monotonic in switch on-resistance | A Ron sweep in the equation checks that places the null within 20 % of ngspice (equations issue). The hand sizing already shows it: narrower switches gave more rejection (design notes, Switch) | Open, not built |
| R3 | Three of the planted faults may not move the rows they name | The fault entries with their predicted and simulated effects in the table below (sized core and tile layout issues) | Open, not built |
| R4 | The suggested gate drive never turns the switches off | The gate-drive choice in the design notes, section Gate drive: switches at 0 V DC, full 1.2 V drive, off at LO = 0 V. The noise bench's largest switch conductance and the device-voltage check with a case just past 1.32 V (sized core issue) | Scheme chosen; checks not built |
| R5 | The area model and the area row measured different things | The bounding-box model compared with `gm1_z1_tile.area_um2` within 5 % (optimiser and tile layout issues) | Open, not built |
| R6 | Nothing held the filter at the 20 MHz channel setting | The locked row `channel_bandwidth`, held by `signoff` once the rf bench exists, and the bench's bandwidth fit tested against an AC run of an RC equivalent (sized core issue) | Open, not built |
| R7 | The locked extreme corners compensated Gm against R_F | The five locked corners in `signoff/gm1_z1_tile.limits.toml`, which `signoff run` uses for every row, and the same five in `bareareasizer.spice.CORNERS` | Corners in place; runs not built |
| R8 | Sign-off simulation count against the CI budget | The run ledger in the design notes, measured with `make ledger` | Measured for the first cells |
| R9 | Extraction with R and C multiplies the run time by the device count | The same ledger: extracted against schematic transient time and device count for `gm1` and eight `z1_path` instances. The layouts use 10, 16 and 4 fingers and one MIM plate per capacitor | Measured for the first cells |
| R10 | Stretch benches and `make mc` were not budgeted | Ledger rows for each stretch bench and for `make mc` (stretch and sized core issues) | Open, not built |

## Planted faults

No fault entry exists yet. Each entry is added with the part it tests, after its effect has been predicted with the equations at the committed optimum and recorded here.

## Second review

The second review of the plan found one case. It was simulated on the hand sizing before it was entered.

| Case | Finding | Simulation | State |
|---|---|---|---|
| 1 | Every test tone lies above fLO, so a filter centred below fLO can pass every row and fail on the lower side | Schematic tile at tt with tones on both sides (design notes, Tile figures of the hand sizing). At 2 GHz the filter centre sits below fLO: 1.8 dB more gain at fLO - 5 MHz than at fLO + 5 MHz, and a 0.12 dB drop to fLO - 10 MHz against 1.43 dB to fLO + 10 MHz. For this sizing the upper side is the worse one for every row, but the rows as written can only see one side | Not built yet. The rule (tones on both sides, each row held on the worse side, bandwidth fitted with a free centre and both edges within 3 dB) is in the design notes, section Benches, and in the reasons of the pending rows for the rf bench and the equations |
