"""Equations against ngspice"""

import dataclasses
import math
import re
import shutil

import numpy as np
import pytest

from bareareasizer import agreement, benches, devices, equations, measure, netlist, sizing as sizing_file, spice
from conftest import HAND, ROOT

CORNERS = tuple(spice.CORNERS)
OFFSETS = (5e6, 10e6, 100e6)

# Ideal-switch filter on a resistive source, in the 20 MHz class of the design
IDEAL = {"r_node": 50.0, "r_on": 5.0, "c_path": 40e-12}

# Ron sweep of the rejection null, around 1 / Gm of the hand sizing's inverter
NULL_SWEEP_OHMS = (4.0, 8.0, 12.0, 18.0, 27.0, 40.0)


@pytest.fixture(scope="module")
def sizing():
    return sizing_file.load(HAND)


@pytest.fixture(scope="module")
def cells(tmp_path_factory):
    folder = tmp_path_factory.mktemp("hand_cells")
    netlist.write(HAND, folder)
    return folder


@pytest.fixture(scope="module")
def characterised(sizing):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so the equation checks cannot run")
    print("characterising the hand sizing at every corner")
    return devices.characterise(sizing, CORNERS)


@pytest.fixture(scope="module")
def stages(sizing, characterised):
    return {corner: equations.build_stage(sizing, corner, characterised) for corner in CORNERS}


def report(name, predicted, simulated, scale=None):
    print(agreement.describe(name, predicted, simulated, scale))
    return agreement.agrees(name, predicted, simulated, scale)


def spice_value(value):
    return f"{value:.6g}"


# Tolerances

@pytest.mark.parametrize("name, predicted, simulated, inside", [
    ("bandwidth", 21.9, 20.0, True),
    ("bandwidth", 22.1, 20.0, False),
    ("bandwidth", 17.9, 20.0, False),
    ("z1", 10.49 + 0j, 10.0 + 0j, True),
    ("z1", 10.0 + 0.51j, 10.0 + 0j, False),
    ("switch_on_resistance", 12.9, 12.3, True),
    ("switch_on_resistance", 13.0, 12.3, False),
    ("rejection", 15.99, 15.0, True),
    ("rejection", 13.98, 15.0, False),
    ("rejection_null", 11.9, 10.0, True),
    ("rejection_null", 12.1, 10.0, False),
    ("s11", -11.0, -10.01, True),
    ("s11", -8.9, -10.0, False),
    ("gain", 12.49, 12.0, True),
    ("gain", 11.49, 12.0, False),
    ("noise_figure", 4.01, 3.5, False),
    ("noise_figure", 3.99, 3.5, True),
    ("cell_box", 76.8, 73.2, True),
    ("cell_box", 77.0, 73.2, False),
    ("coupling_shift", 5.77, 5.25, True),
    ("coupling_shift", 5.79, 5.25, False),
    ("coupling_shift", 4.70, 5.25, False),
])
def test_tolerance_edges(name, predicted, simulated, inside):
    print(f"{name}: {predicted} against {simulated} must be {'inside' if inside else 'outside'} its tolerance")
    assert agreement.agrees(name, predicted, simulated) is inside


@pytest.mark.parametrize("predicted, simulated, inside", [
    (-4.0 - 1.99, -4.0, True),
    (-4.0 - 2.01, -4.0, False),
    (-4.0 + 2.01, -4.0, False),
])
def test_centre_tolerance_is_a_tenth_of_the_bandwidth(predicted, simulated, inside):
    print(f"centre {predicted:+.2f} MHz against {simulated:+.2f} MHz in a 20 MHz band must be "
          f"{'inside' if inside else 'outside'}")
    assert agreement.agrees("centre", predicted, simulated, 20.0) is inside


@pytest.mark.parametrize("name, predicted, simulated, message", [
    ("nokit_figure", 1.0, 1.0, "no tolerance"),
    ("gain", float("nan"), 12.0, "finite"),
    ("gain", 12.0, "12", "finite"),
    ("bandwidth", 20.0, 0.0, "other than 0"),
    ("gain", 12 + 1j, 12.0, "must be real"),
    ("centre", -4.0, -4.0, "scale"),
])
def test_garbled_comparison_fails(name, predicted, simulated, message):
    print(f"{name}: {predicted!r} against {simulated!r} must raise '{message}'")
    with pytest.raises(agreement.AgreementError, match=message):
        agreement.error(name, predicted, simulated)


# N-path bandwidth

def test_bandwidth_formula_against_rc_equivalent():
    print("two-sided bandwidth formula against the -3 dB corner of the baseband RC in AC")
    parameters = {"paths": 8, "r_node": IDEAL["r_node"], "r_on": IDEAL["r_on"], "c_path": spice_value(IDEAL["c_path"])}
    _, values = benches.run("equations_rc_equivalent", "checks/rc_equivalent", "tt", [], parameters, figures=["corner_hz"])
    formula = equations.npath_bandwidth(IDEAL["r_node"], IDEAL["r_on"], IDEAL["c_path"])
    assert report("bandwidth", formula, 2 * values["corner_hz"])


def ideal_npath(name, flo, c_node):
    """Transfer from the source EMF to the filter node at the six tones, and the band fit."""
    parameters = {"flo": spice_value(flo), "r_node": IDEAL["r_node"], "r_on": IDEAL["r_on"],
                  "c_path": spice_value(IDEAL["c_path"]), "c_node": spice_value(c_node),
                  "offset_inband": "5meg", "offset_edge": "10meg", "offset_blocker": "100meg"}
    folder, _ = benches.run(name, "checks/npath_ideal", "tt", [], parameters)
    waves = measure.read_wrdata(folder / "npath.txt")
    plan = measure.tone_plan(flo, *OFFSETS)
    transfer = {key: abs(measure.phasor(waves["time"], waves["v(node)"], frequency, 200e-9, 400e-9)
                         / measure.phasor(waves["time"], waves["v(source)"], frequency, 200e-9, 400e-9))
                for key, frequency in plan.items()}
    band = measure.fit_bandpass([plan[key] for key in measure.BAND_TONES],
                                [transfer[key] for key in measure.BAND_TONES], flo)
    rejection = {side: 20 * math.log10(transfer[side, "inband"] / transfer[side, "blocker"]) for side in measure.SIDES}
    return band, rejection


def ideal_npath_model(flo, c_node):
    def z_port(frequency):
        return 1 / (1 / IDEAL["r_node"] + 2j * math.pi * frequency * c_node)

    def transfer(offset):
        frequency = flo + offset
        z_filter = equations.npath_impedance(z_port, flo, offset, IDEAL["r_on"], IDEAL["c_path"])
        thevenin = 1 / (1 + 2j * math.pi * frequency * IDEAL["r_node"] * c_node)
        return abs(thevenin * z_filter / (z_port(frequency) + z_filter))

    offsets = (-10e6, -5e6, 5e6, 10e6)
    band = measure.fit_bandpass([flo + offset for offset in offsets], [transfer(offset) for offset in offsets], flo)
    rejection = {side: 20 * math.log10(transfer(sign * 5e6) / transfer(sign * 100e6))
                 for side, sign in measure.SIDES.items()}
    centre = equations.centre_offset(z_port, flo, IDEAL["r_on"], IDEAL["c_path"])
    return band, rejection, centre


def test_bandwidth_against_ideal_switch_transient(needs_ngspice):
    print("8-path filter of ideal switches on 50 ohm, fLO 1 GHz: bandwidth against the formula and the model")
    simulated, _ = ideal_npath("equations_npath_ideal", 1e9, 1e-15)
    band, _, _ = ideal_npath_model(1e9, 1e-15)
    formula = equations.npath_bandwidth(IDEAL["r_node"], IDEAL["r_on"], IDEAL["c_path"])
    print(f"fitted half-width {simulated['half_width_mhz']:.3f} MHz, centre {simulated['fc_offset_mhz']:+.3f} MHz")
    results = [
        report("bandwidth", formula / 1e6, 2 * simulated["half_width_mhz"]),
        report("bandwidth", 2 * band["half_width_mhz"], 2 * simulated["half_width_mhz"]),
        report("bandwidth", band["bw_mhz"], simulated["bw_mhz"]),
    ]
    assert all(results)


def test_centre_offset_against_ideal_switch_transient(needs_ngspice):
    print("the same filter with 2 pF on its node: the centre moves below fLO by the node's reactance")
    c_node = 2e-12
    simulated, simulated_rejection = ideal_npath("equations_npath_centre", 1e9, c_node)
    band, rejection, centre = ideal_npath_model(1e9, c_node)
    width = 2 * simulated["half_width_mhz"]
    print(f"simulated centre {simulated['fc_offset_mhz']:+.3f} MHz, model fit {band['fc_offset_mhz']:+.3f} MHz, "
          f"closed form {centre / 1e6:+.3f} MHz, bandwidth {width:.2f} MHz")

    # Hold the centre to a tenth of the bandwidth
    results = [
        report("centre", band["fc_offset_mhz"], simulated["fc_offset_mhz"], width),
        report("centre", centre / 1e6, simulated["fc_offset_mhz"], width),
        report("bandwidth", band["bw_mhz"], simulated["bw_mhz"]),
        report("rejection", rejection["upper"], simulated_rejection["upper"]),
        report("rejection", rejection["lower"], simulated_rejection["lower"]),
    ]
    assert all(results)


@pytest.mark.parametrize("gm, z1, z_load, expected", [
    (0.05, 20.0, 1e12, 0.0),
    (0.05, 10.0, 1e12, 0.5),
    (0.05, 40.0, 1e12, -1.0),
    (0.05, 10.0, 10.0, 0.25),
])
def test_out_of_band_gain_by_hand(gm, z1, z_load, expected):
    print(f"(1 - Gm Z1)/(1 + Z1/Z_L) at Gm {gm} S, Z1 {z1} ohm, Z_L {z_load:g} ohm must be {expected}")
    assert equations.out_of_band_gain(gm, z1, z_load) == pytest.approx(expected, abs=1e-9)


# Z1 in band and out of band

def test_feedback_branch_against_ac(sizing, stages):
    print("Z1 in band, the R_F branch alone, against AC at 1 GHz at every corner")
    resistor = sizing["gm1"]["feedback_resistor"]
    capacitor = sizing["gm1"]["feedback_capacitor"]
    parameters = {"resistor_w": f"{resistor['w_um']}u", "resistor_l": f"{resistor['l_um']}u",
                  "capacitor_w": f"{capacitor['w_um']}u", "capacitor_l": f"{capacitor['l_um']}u",
                  "capacitor_plates": capacitor["plates"], "frequency": "1g"}
    results = []
    for corner in CORNERS:
        _, values = benches.run(f"equations_feedback_{corner}", "checks/feedback_branch", corner, [], parameters,
                                figures=["real(z)", "imag(z)"])
        simulated = complex(values["real(z)"], values["imag(z)"])
        print(f"{corner}:", end=" ")
        results.append(report("z1", equations.feedback_impedance(stages[corner], 1e9), simulated))
    assert all(results)


def test_path_held_on_against_ac(sizing, stages, characterised, cells):
    print("Z1 out of band: one path with its switch held on, X to Y at fLO + 100 MHz for each LO setting, tt")
    switch = characterised["tt"]["z1_path"]["switch"]
    stage = stages["tt"]
    c_drain_on = equations._at(switch, "c_drain", equations.VDD)
    results = []
    for flo in (0.5e9, 1e9, 2e9):
        frequency = flo + 100e6
        _, values = benches.run(f"equations_path_static_{flo / 1e9:g}g", "checks/path_static", "tt",
                                [cells / "z1_path.spice"], {"frequency": spice_value(frequency)},
                                figures=["real(z)", "imag(z)"])
        simulated = complex(values["real(z)"], values["imag(z)"])
        predicted = equations.static_path_impedance(stage.r_on, stage.c_path, frequency, c_drain_on)
        results.append(report("z1", predicted, simulated))
    assert all(results)


def test_switch_on_resistance_against_operating_point(sizing, stages):
    print("switch on-resistance at full drive: AC characterisation against a 1 mV operating point, every corner")
    switch = sizing["z1_path"]["switch"]
    parameters = {"switch_w": f"{switch['w_um']}u", "switch_l": f"{switch['l_um']}u", "switch_ng": switch["ng"]}
    results = []
    for corner in CORNERS:
        _, values = benches.run(f"equations_switch_op_{corner}", "checks/switch_op", corner, [], parameters,
                                figures=["r_on"])
        print(f"{corner}:", end=" ")
        results.append(report("switch_on_resistance", stages[corner].r_on, values["r_on"]))
    assert all(results)


# Rejection from the source EMF

def ideal_stage(stage, r_on, option):
    """The stage with ideal switches: no switch capacitance, the swept on-resistance."""
    return dataclasses.replace(stage, r_on=r_on, option=option, c_switch_drain=0.0, c_switch_source=0.0)


def ideal_tile_jobs(sizing, cells, flo, option, ohms):
    capacitor = sizing["z1_path"]["capacitor"]
    jobs = []
    for r_on in ohms:
        parameters = dict(benches.RF_CONDITIONS, flo=spice_value(flo), direct=int(option == "direct"),
                          r_on=r_on, c_path_w=f"{capacitor['w_um']}u", c_path_l=f"{capacitor['l_um']}u")
        name = f"equations_tile_ideal_{option}_{r_on:g}"
        jobs.append((name, benches.render("checks/tile_ideal", "tt", [cells / "gm1.spice"], parameters), []))
    return jobs


def measured_tiles(jobs, flo):
    results = spice.run_many(jobs)
    return [measure.rf_figures(measure.read_wrdata(values["folder"] / "rf.txt"), flo, *OFFSETS, *benches.RF_WINDOW)
            for values in results]


def peak(ohms, values):
    """On-resistance of the largest rejection, from a parabola in log(Ron) through the top three points."""
    best = int(np.argmax(values))
    if best in (0, len(values) - 1):
        return None
    x = np.log(np.asarray(ohms[best - 1:best + 2]))
    y = np.asarray(values[best - 1:best + 2])
    curve = np.polyfit(x, y, 2)
    return float(np.exp(-curve[1] / (2 * curve[0])))


@pytest.mark.parametrize("ohms, values, expected", [
    ((4, 8, 16), (10.0, 14.0, 10.0), 8.0),
    ((4, 8, 16), (14.0, 10.0, 8.0), None),
    ((4, 8, 16), (8.0, 10.0, 14.0), None),
])
def test_peak_picks_the_inner_maximum(ohms, values, expected):
    print(f"rejection {values} at {ohms} ohm must peak at {expected}")
    found = peak(ohms, values)
    assert found == pytest.approx(expected) if expected else found is None


def test_rejection_null_against_ron_sweep(sizing, stages, cells):
    print(f"Miller tile of ideal switches, fLO 1 GHz, tt: rejection against Ron over {NULL_SWEEP_OHMS} ohm")
    flo = 1e9
    simulated = measured_tiles(ideal_tile_jobs(sizing, cells, flo, "miller", NULL_SWEEP_OHMS), flo)
    predicted = [equations.stage_figures(ideal_stage(stages["tt"], r_on, "miller"), flo) for r_on in NULL_SWEEP_OHMS]
    results = []
    for r_on, model, run in zip(NULL_SWEEP_OHMS, predicted, simulated):
        print(f"Ron {r_on:g} ohm:", end=" ")
        results.append(report("rejection", model["rejection_db"], run["rejection_db"]))

    # Place the null of the out-of-band gain by the peak of the rejection
    model_peak = peak(NULL_SWEEP_OHMS, [model["rejection_db"] for model in predicted])
    run_peak = peak(NULL_SWEEP_OHMS, [run["rejection_db"] for run in simulated])
    print(f"peak rejection at {model_peak} ohm (model) and {run_peak} ohm (ngspice), 1/Gm = "
          f"{1 / stages['tt'].inverter.gm:.2f} ohm")
    assert model_peak is not None and run_peak is not None, "the sweep must bracket the peak"
    results.append(report("rejection_null", model_peak, run_peak))
    assert all(results)


def test_rejection_of_direct_option_from_source(sizing, stages, cells):
    print("direct tile of ideal switches, fLO 1 GHz, tt: rejection from the source EMF, both sides")
    flo = 1e9
    r_on = 12.0
    run = measured_tiles(ideal_tile_jobs(sizing, cells, flo, "direct", (r_on,)), flo)[0]
    model = equations.stage_figures(ideal_stage(stages["tt"], r_on, "direct"), flo)
    results = [report("rejection", model[f"rejection_db_{side}"], run[f"rejection_db_{side}"]) for side in measure.SIDES]
    assert all(results)


# Resistor-only configuration

def test_resistor_only_against_ac_and_noise(stages, cells, needs_ngspice):
    print("every switch off: S11 and gain at 0.5, 1 and 2 GHz and NF at 1 GHz, model against AC and .noise, every corner")
    results = []
    for corner in CORNERS:
        for frequency in (0.5e9, 1e9, 2e9):
            _, values = benches.run(f"equations_resistor_only_{corner}_{frequency / 1e9:g}g", "checks/resistor_only",
                                    corner, [cells / "gm1_z1_tile.spice"],
                                    {"cload": "200f", "frequency": spice_value(frequency)},
                                    figures=["real(gamma)", "imag(gamma)", "real(gain)", "imag(gain)", "nf_db"])
            model = equations.resistor_only(stages[corner], frequency)
            gamma = complex(values["real(gamma)"], values["imag(gamma)"])
            gain = complex(values["real(gain)"], values["imag(gain)"])
            print(f"{corner} {frequency / 1e9:g} GHz:", end=" ")
            results.append(report("s11", model["s11_db"], 20 * math.log10(abs(gamma))))
            print(f"{corner} {frequency / 1e9:g} GHz:", end=" ")
            results.append(report("gain", model["gain_db"], 20 * math.log10(abs(gain))))
            if frequency == 1e9:
                print(f"{corner} 1 GHz:", end=" ")
                results.append(report("noise_figure", equations.noise_figure(stages[corner], frequency),
                                      values["nf_db"]))
    assert all(results)


# Wiring of gm1 in the network

def test_gm1_wiring_adds_one_inner_node_each(stages):
    print("the schematic network keeps four nodes; each wiring resistance of gm1 adds one inner node joined by 1/R")
    plain = stages["tt"]
    assert equations.network(plain, 1e9).shape == (4, 4)
    wired = dataclasses.replace(plain, r_wiring={"IN": 0.5, "G": 4.0, "OUT": 0.25})
    index, size = equations.node_index(wired)
    matrix = equations.network(wired, 1e9)
    print(f"  {size} nodes, the inner ones at rows " + ", ".join(f"{key} {index[inner]}" for inner, (_, key) in equations.INNER.items()))
    assert matrix.shape == (7, 7)
    for inner, (outer, key) in equations.INNER.items():
        coupling = -matrix[index[outer], index[inner]].real
        print(f"  {key}: conductance {coupling:.4f} S, 1/R {1 / wired.r_wiring[key]:.4f} S")
        assert coupling == pytest.approx(1 / wired.r_wiring[key], rel=1e-9)

    # Zero wiring leaves the four-node network exactly as it was
    unwired = dataclasses.replace(plain, r_wiring={"IN": 0.0, "G": 0.0, "OUT": 0.0})
    assert np.array_equal(equations.network(unwired, 1e9), equations.network(plain, 1e9))


# Floorplan

def test_cell_boxes_against_layout(sizing, tmp_path):
    print("gm1 and z1_path boxes of the floorplan model against the boxes their layout scripts draw")
    from test_layout import draw

    predicted = equations.cell_boxes(sizing)
    results = []
    for cell in ("gm1", "z1_path"):
        result = draw(cell, HAND, tmp_path / f"{cell}.gds")
        assert result.returncode == 0, result.stderr
        match = re.search(rf"^{cell}: ([0-9.]+) x ([0-9.]+) um", result.stdout, re.MULTILINE)
        assert match, f"the {cell} layout script printed no box: {result.stdout[-400:]}"
        for model, drawn in zip(predicted[cell], (float(match[1]), float(match[2]))):
            print(f"{cell}:", end=" ")
            results.append(report("cell_box", model, drawn))
    assert all(results)


# Tile box by hand. A path cell is its switch column, 2 + 0.3 + ng (0.38 + l) + 1 um, beside its plate
# with 0.6 um of Metal5 around the MIM. The tile stands the paths in two mirrored columns of four around a
# 36 um channel, each row above an 8 um gap, and gm1 sits on top after a 12 um band. Each half of the width is
# the wider of a path plus half the channel and the part of gm1 on that side of its IN gap's middle, which
# lies 1.8 um past the feedback plate. Metal5 counts the eight path plates and the whole gm1 box, the gap
# between its plates included.
TILE_BOXES = {
    # path 5.34 + 73.2 = 78.54 by 73.2 um, gm1 71.2 + 3.6 + 2 x 66.2 = 207.2 by 71.2 um with IN at 73 um
    "hand": {"floorplan_um2": ((78.54 + 18) + (207.2 - 73)) * (4 * (73.2 + 8) + 12 + 71.2),
             "metal5_um2": 8 * 73.2**2 + 207.2 * 71.2,
             "topmetal1_um2": 8 * 72**2 + 70**2 + 2 * 65**2,
             "sets": "metal5"},
    # path 4.32 + 41.2 = 45.52 by 41.2 um, gm1 56.2 + 3.6 + 2 x 56.2 = 172.2 by 56.2 um with IN at 58 um
    "miller low end": {"floorplan_um2": ((45.52 + 18) + (172.2 - 58)) * (4 * (41.2 + 8) + 12 + 56.2),
                       "metal5_um2": 8 * 41.2**2 + 172.2 * 56.2,
                       "topmetal1_um2": 8 * 40**2 + 3 * 55**2,
                       "sets": "floorplan"},
}
MAX_DENSITY = {"metal5": 0.60, "topmetal1": 0.70}


def miller_low_end(sizing):
    """The hand sizing with every variable at the low end of the Miller range."""
    low = dict(sizing, **{cell: {device: dict(entry) for device, entry in sizing[cell].items()}
                          for cell in ("gm1", "z1_path")})
    low["z1_path"]["switch"].update(w_um=24, ng=2)
    low["z1_path"]["capacitor"].update(w_um=40, l_um=40)
    low["gm1"]["nmos"].update(w_um=120, ng=8)
    low["gm1"]["pmos"].update(w_um=168, ng=12)
    low["gm1"]["feedback_resistor"].update(l_um=1)
    low["gm1"]["input_capacitor"].update(w_um=55, l_um=55)
    low["gm1"]["feedback_capacitor"].update(w_um=55, l_um=55)
    return low


@pytest.mark.parametrize("case", list(TILE_BOXES))
def test_tile_box_against_hand_figures(sizing, case):
    hand = TILE_BOXES[case]
    print(f"tile box of the {case} sizing against the hand floorplan and plate sums, set by {hand['sets']}")
    box = equations.tile_box(sizing if case == "hand" else miller_low_end(sizing))
    print({key: round(value, 2) for key, value in box.items()})
    for key in ("floorplan_um2", "metal5_um2", "topmetal1_um2"):
        assert box[key] == pytest.approx(hand[key], rel=1e-9), key

    # Check which term sets the box
    terms = {"floorplan": hand["floorplan_um2"]}
    terms |= {metal: hand[f"{metal}_um2"] / density for metal, density in MAX_DENSITY.items()}
    print({term: round(value) for term, value in terms.items()})
    assert max(terms, key=terms.get) == hand["sets"]
    assert box["area_um2"] == pytest.approx(terms[hand["sets"]], rel=1e-9)


# Bad input

def test_self_bias_without_crossing_fails():
    print("an nmos that always out-draws the pmos has no self-bias point and must raise")
    volts = np.linspace(0.35, 0.85, 51)
    nmos = {"v": volts, "current": np.full(51, 1e-3)}
    pmos = {"v": volts, "current": np.full(51, 1e-6)}
    with pytest.raises(equations.EquationError, match="0 self-bias points"):
        equations.self_bias(nmos, pmos)


def test_missing_corner_fails(sizing, characterised):
    print("a stage at a corner with no characterisation must raise, naming the corner")
    with pytest.raises(equations.EquationError, match="nokit_corner"):
        equations.build_stage(sizing, "nokit_corner", characterised)


def test_missing_bench_fails():
    print("a bench deck that does not exist must raise, naming the file")
    with pytest.raises(benches.BenchError, match="no_such_bench.sp"):
        benches.render("no_such_bench", "tt", [], {})


def test_step_without_tran_line_fails():
    print("setting the step of a deck with no tran line must raise")
    with pytest.raises(benches.BenchError, match="tran"):
        benches.render("checks/switch_op", "tt", [], {}, max_step="10p")
