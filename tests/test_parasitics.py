"""Parasitic table of the drawn cells"""

import dataclasses
import json
import shutil

import numpy as np
import pytest

from bareareasizer import agreement, devices, equations, extracted, parasitics, predict, spice
from bareareasizer import sizing as sizing_file
from conftest import CASES, HAND, ROOT

SMALL = CASES / "parasitics_small.spice"
SMALL_GM1 = CASES / "parasitics_small_gm1.spice"
EXTRACTED_CASE = CASES / "extracted_tile_hand_tt_2g.json"
FF = 1e-15


# Reduction of an extracted netlist

def test_small_netlist_reduces_to_hand_sums():
    print("the small z1_path netlist must give the pair sums and resistances worked out by hand")
    reduction = parasitics.reduce(SMALL, "z1_path")
    pairs = reduction["capacitance"]
    expected = {"S-VSS": 5.0, "X-S": 2.0, "Y-VSS": 3.0, "Y-S": 0.5, "LO-VSS": 1.5, "X-LO": 0.25, "X-VSS": 0.0}
    for key, value in expected.items():
        print(f"  {key}: {pairs[key] / FF:.3f} fF, by hand {value} fF")
        assert pairs[key] == pytest.approx(value * FF, abs=1e-21)
    assert reduction["totals"]["S"] == pytest.approx(7.5 * FF)
    assert reduction["totals"]["X"] == pytest.approx(2.25 * FF)

    # X: 2 ohm and 4 ohm in parallel; S: 3 and 6 ohm in parallel, the 9 ohm between tied ends carries nothing
    print(f"  R_X {reduction['resistance']['X']:.4f} ohm (4/3 by hand), R_S {reduction['resistance']['S']:.4f} ohm (2 by hand)")
    assert reduction["resistance"]["X"] == pytest.approx(4 / 3)
    assert reduction["resistance"]["S"] == pytest.approx(2.0)


def test_small_gm1_netlist_reduces_to_hand_sums():
    print("the small gm1 netlist must give the wiring resistances worked out by hand")
    reduction = parasitics.reduce(SMALL_GM1, "gm1")

    # IN: 1 ohm, then 2 || 2 || (40 + 60) to the tied plates. G: 6 || 3 to the tied gates, the 12 ohm between
    # them carries nothing. OUT: 0.4 || 0.4 to the drains. RF_OUT: 1 + 4. FB: 8. The bias resistors' wires are dead ends.
    expected = {"IN": 1 + 1 / (1 / 2 + 1 / 2 + 1 / 100), "G": 2.0, "OUT": 0.2, "RF_OUT": 5.0, "FB": 8.0}
    for key, value in expected.items():
        print(f"  {key}: {reduction['resistance'][key]:.4f} ohm, by hand {value:.4f} ohm")
        assert reduction["resistance"][key] == pytest.approx(value)
    assert reduction["capacitance"]["IN-G"] == pytest.approx(0.25 * FF)


def test_gm1_netlist_without_the_feedback_resistor_fails(tmp_path):
    print("a gm1 netlist with no rppd from OUT to FB must fail, since R_F's wiring cannot be found")
    lines = [line for line in SMALL_GM1.read_text().splitlines() if not line.startswith("X5 ")]
    path = tmp_path / "gm1.spice"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(parasitics.ParasiticError, match="one R_F"):
        parasitics.reduce(path, "gm1")


def test_resistance_between_overlapping_ends_is_zero():
    print("two node sets that share a node must read 0 ohm")
    assert parasitics.resistance_between([("a", "b", 1.0)], {"a"}, {"a", "b"}) == 0.0


def test_effective_resistance_of_a_ladder():
    print("a 1 + (2 || 2) ohm ladder to one end must read 2 ohm")
    resistors = [("a", "b", 1.0), ("b", "c", 2.0), ("b", "c", 2.0)]
    assert parasitics.effective_resistance(resistors, "a", {"c"}) == pytest.approx(2.0)


def test_effective_resistance_of_an_island_fails():
    print("a start node with no resistor path to the ends must fail")
    with pytest.raises(parasitics.ParasiticError, match="not connected"):
        parasitics.effective_resistance([("a", "b", 1.0), ("c", "d", 1.0)], "a", {"d"})


@pytest.mark.parametrize("case, message", [
    ("no_such_netlist.spice", "cannot read"),
    ("parasitics_garbled.spice", "cannot read the element"),
    ("parasitics_truncated.spice", "no complete .subckt"),
    ("parasitics_continued_garbled.spice", "line 5: cannot read the element"),
    ("measure_good.txt", "no complete .subckt|unknown line|cannot read"),
])
def test_bad_netlist_fails(case, message):
    print(f"{case} must fail with '{message}'")
    with pytest.raises(parasitics.ParasiticError, match=message):
        parasitics.reduce(CASES / case, "z1_path")


def test_netlist_of_the_other_cell_fails():
    print("a z1_path netlist read as gm1 must fail, since IN and OUT carry no capacitance")
    with pytest.raises(parasitics.ParasiticError, match="not an extracted gm1"):
        parasitics.reduce(SMALL, "gm1")


def test_pairs_are_named_in_net_order():
    print("every pair of the table must be named as the reduction names it")
    for cell, pairs in parasitics.PAIRS.items():
        order = list(parasitics.NETS[cell])
        for key in pairs:
            first, second = key.split("-")
            assert order.index(first) < order.index(second), f"{cell}: {key}"


# Fit and table

def _rows(coefficients, group, sizes):
    base = json.loads(HAND.read_text())
    rows = []
    for size in sizes:
        sizing = parasitics.path_sizing(base, *size) if len(size) == 2 else parasitics.bank_sizing(base, *size)
        values = parasitics.features(sizing, group)
        vector = np.array([values[name] for name in parasitics.FEATURES[group]])
        rows.append((sizing, {"S-VSS": float(np.dot(coefficients, vector))}))
    return rows


def test_fit_recovers_known_coefficients():
    print("a fit to values made from known coefficients must return them")
    known = [1e-15, 2e-17, 7e-18, 3e-17, 5e-17, 4e-18, 2e-17]
    rows = _rows(known, "z1_path", [(24, 40), (48, 56), (96, 72), (48, 40), (24, 72),
                                    (24, 48, 8.0, 1.0), (48, 56, 11.0, 2.0), (96, 64, 14.0, 1.5), (24, 72, 10.0, 2.0)])
    coefficients, residuals = parasitics.fit(rows, "z1_path", ["S-VSS"])
    assert coefficients["S-VSS"] == pytest.approx(known, rel=1e-6)
    assert residuals["S-VSS"] < 1e-24


def test_fit_with_too_few_sizings_fails():
    print("six sizings cannot fit seven coefficients")
    rows = _rows([1e-15, 0, 0, 0, 0, 0, 0], "z1_path", [(24, 40), (48, 56), (96, 72), (48, 40), (24, 72), (24, 48, 8.0, 1.0)])
    with pytest.raises(parasitics.ParasiticError, match="cannot fit"):
        parasitics.fit(rows, "z1_path", ["S-VSS"])


def test_committed_table_names_its_generator_and_reads():
    print("the committed table must start by naming its generator and hold every pair")
    first = (ROOT / parasitics.TABLE).read_text().splitlines()[0]
    assert first.startswith("# Generated by python -m bareareasizer.parasitics fit")
    table = parasitics.read_table(ROOT / parasitics.TABLE)
    terms = parasitics.terms(table, sizing_file.load(HAND))
    print(f"  S to VSS {terms['z1_path']['S-VSS'] / FF:.1f} fF, series wiring {terms['resistance']['X'] + terms['resistance']['S']:.2f} ohm")
    print("  gm1 wiring " + ", ".join(f"{key} {value:.3f} ohm" for key, value in terms["gm1_resistance"].items()))
    assert 20 * FF < terms["z1_path"]["S-VSS"] < 100 * FF
    assert all(0 < value < 20 for value in terms["gm1_resistance"].values())


@pytest.mark.parametrize("case, message", [
    ("no_such_table.toml", "cannot read"),
    ("parasitics_table_garbled.toml", "not valid TOML"),
    ("parasitics_table_text_value.toml", "needs 7 numbers"),
    ("parasitics_table_other_features.toml", "other features"),
    ("parasitics_table_without_gm1_wiring.toml", r"\[gm1_resistance\] is missing"),
])
def test_bad_table_fails(case, message):
    print(f"{case} must fail with '{message}'")
    with pytest.raises(parasitics.ParasiticError, match=message):
        parasitics.read_table(CASES / case)


# Tolerances of both checks

@pytest.mark.parametrize("name, inside, outside", [
    ("node_capacitance", 1.099, 1.101),
    ("series_resistance", 0.901, 0.899),
    ("gain", 0.499, 0.501),
    ("s11", -0.999, -1.001),
    ("rejection", 0.999, 1.001),
])
def test_case_just_past_each_tolerance_fails(name, inside, outside):
    kind, limit = agreement.TOLERANCES[name]
    print(f"{name}: {inside} must agree with 1 and {outside} must not ({kind}, {limit:g})")
    reference = 1.0 if kind == "relative" else 0.0
    assert agreement.agrees(name, inside, reference)
    assert not agreement.agrees(name, outside, reference)


# Fit against sizings outside the fitting set, drawn and extracted

@pytest.fixture(scope="module")
def held_out(tmp_path_factory):
    for tool in ("klayout", "signoff"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH, so the held-out extraction cannot run")
    base = sizing_file.load(HAND)
    members = parasitics.held_out(base)
    folder = tmp_path_factory.mktemp("held_out")
    reductions = parasitics.extract_all(members, folder)
    table = parasitics.read_table(ROOT / parasitics.TABLE)
    return {name: (cell, sizing, reduction, table, folder / name / f"{cell}.spice")
            for (name, cell, sizing), reduction in zip(members, reductions)}


PATH_NODES = [node for node in parasitics.NETS["z1_path"] if node not in parasitics.BANK_NETS]
BANK_MEMBERS = ("z1_path_w36_c60_t9.5_f1.5", "z1_path_w72_c52_t12.5_f1")
HELD_OUT_NODES = [("z1_path_w36_c64", node) for node in PATH_NODES] + \
                 [("z1_path_w72_c64", node) for node in PATH_NODES] + \
                 [(member, node) for member in BANK_MEMBERS for node in parasitics.NETS["z1_path"]] + \
                 [("gm1_n180_fb65_in60", node) for node in parasitics.NETS["gm1"]]


@pytest.mark.parametrize("member, node", HELD_OUT_NODES)
def test_fit_holds_each_node_outside_the_set(held_out, member, node):
    cell, sizing, reduction, table, _ = held_out[member]
    predicted = parasitics.predicted_totals(table, sizing, cell)[node]
    extracted = reduction["totals"][node]
    print(f"{member}, {node}: " + agreement.describe("node_capacitance", predicted, extracted))
    assert agreement.agrees("node_capacitance", predicted, extracted)


ODD_FINGERS = pytest.mark.xfail(strict=True, raises=AssertionError, reason="listed miss: the fit is made at even finger counts, and with "
                                "three fingers S takes an outer diffusion column, so its wiring differs")


@pytest.mark.parametrize("member, side", [
    pytest.param("z1_path_w36_c64", "X", marks=ODD_FINGERS),
    pytest.param("z1_path_w36_c64", "S", marks=ODD_FINGERS),
    ("z1_path_w72_c64", "X"),
    ("z1_path_w72_c64", "S"),
])
def test_fit_holds_the_series_resistance_outside_the_set(held_out, member, side):
    cell, sizing, reduction, table, _ = held_out[member]
    predicted = parasitics.terms(table, sizing)["resistance"][side]
    extracted = reduction["resistance"][side]
    print(f"{member}, {side} side: " + agreement.describe("series_resistance", predicted, extracted))
    assert agreement.agrees("series_resistance", predicted, extracted)


@pytest.mark.parametrize("key", parasitics.WIRES)
def test_fit_holds_the_gm1_wiring_outside_the_set(held_out, key):
    cell, sizing, reduction, table, _ = held_out["gm1_n180_fb65_in60"]
    predicted = parasitics.terms(table, sizing)["gm1_resistance"][key]
    extracted = reduction["resistance"][key]
    print(f"gm1_n180_fb65_in60, {key}: " + agreement.describe("series_resistance", predicted, extracted))
    assert agreement.agrees("series_resistance", predicted, extracted)


def test_gm1_wiring_just_past_the_tolerance_fails(held_out):
    print("each extracted gm1 wiring term of the held-out sizing, 9.99 % off, must agree and 10.01 % off must not")
    reduction = held_out["gm1_n180_fb65_in60"][2]
    for key, extracted in reduction["resistance"].items():
        print(f"  {key}: {extracted:.4f} ohm")
        assert agreement.agrees("series_resistance", 1.0999 * extracted, extracted)
        assert not agreement.agrees("series_resistance", 1.1001 * extracted, extracted)


def test_lumped_total_matches_an_ac_run_of_the_extracted_netlist(held_out, needs_ngspice):
    print("the lumped capacitance of S must match an ngspice AC run of the extracted R and C network")
    netlist = held_out["z1_path_w72_c64"][4]
    body = []
    for line in netlist.read_text().splitlines():
        head = line.split()[0].lower() if line.split() else ""
        if head[:1] in ("r", "c"):
            body.append(line)
    deck = ["* S node of an extracted z1_path, R and C only", *body,
            "vs s 0 dc 0 ac 1", "vx X 0 0", "vy Y 0 0", "vlo LO 0 0", "vvss VSS 0 0",
            ".control", "set num_threads=1", "ac lin 1 1meg 1meg",
            "let c_s = imag(-i(vs))/(2*pi*1e6)", "print c_s", ".endc", ".end"]
    figures = spice.run("test_parasitics_lumped_s", "\n".join(deck) + "\n", ["c_s"])
    lumped = held_out["z1_path_w72_c64"][2]["totals"]["S"]
    print(f"  ngspice {figures['c_s'] / FF:.3f} fF, lumped {lumped / FF:.3f} fF")
    assert figures["c_s"] == pytest.approx(lumped, rel=0.005)


# gm1 alone in AC, extracted against the layout-aware network

AC_FREQUENCIES = (0.5e9, 1e9, 2e9)
NOISE_FREQUENCY = 1e9

# A shorted wire keeps a resistor of this value, well under every other term of the cell (ohm)
SHORT_OHM = 1e-6

# The model's change in gain from gm1's wiring against the extracted cell's at 2 GHz, relative to the
# latter. Below 2 GHz the change is a few hundredths of a dB, so it is printed but not held.
WIRING_EFFECT_TOLERANCE = 0.10


def shorted_wiring(netlist, shorted_nets, out):
    """Copy of an extracted gm1 with every wiring resistor inside the given nets set to SHORT_OHM."""
    lines = []
    for line in netlist.read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "Rr" and not words[0].lower().startswith("rfloat"):
            first, second = (parasitics.net(node, parasitics.NETS["gm1"]) for node in words[1:3])
            if first == second and first in shorted_nets:
                words[3] = f"{SHORT_OHM:g}"
                line = " ".join(words)
        lines.append(line)
    out.write_text("\n".join(lines) + "\n")
    return out


def gm1_ac(name, netlist):
    """Gain V(OUT)/V(IN) and S11 (dB) of gm1 alone at AC_FREQUENCIES, 50 ohm source and 200 fF load, and its NF."""
    deck = ["* gm1 alone in AC, 50 ohm source and 200 fF load", *spice.model_lines("tt"),
            f".include {netlist.resolve()}", "xdut in out vdd 0 gm1", "vdd vdd 0 1.2", "cload out 0 200f",
            "vsource source 0 dc 0 ac 1", "rsource source in 50 noisy=0", ".control", "set num_threads=1"]
    for number, frequency in enumerate(AC_FREQUENCIES):
        deck += [f"ac lin 1 {frequency:g} {frequency:g}", f"let gain{number} = db(v(out) / v(in))",
                 f"let s11_{number} = db(2 * v(in) - 1)", f"print gain{number} s11_{number}"]
    deck += [f"noise v(out) vsource lin 1 {NOISE_FREQUENCY:g} {NOISE_FREQUENCY:g}",
             "let nf_db = 10 * log10(1 + inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 50))", "print nf_db",
             ".endc", ".end"]
    names = [f"{kind}{number}" for number in range(len(AC_FREQUENCIES)) for kind in ("gain", "s11_")] + ["nf_db"]
    values = spice.run(name, "\n".join(deck) + "\n", names)
    figures = [(values[f"gain{number}"], values[f"s11_{number}"]) for number in range(len(AC_FREQUENCIES))]
    return figures, values["nf_db"]


def gm1_alone(sizing, characterised, wiring):
    """Gain and S11 (dB) of the layout-aware gm1 without its paths at AC_FREQUENCIES, and its NF."""
    stage = dataclasses.replace(equations.build_stage(sizing, "tt", characterised, wiring), paths=0)
    figures = [(values["gain_db"], values["s11_db"])
               for values in (equations.resistor_only(stage, frequency) for frequency in AC_FREQUENCIES)]
    return figures, equations.noise_figure(stage, NOISE_FREQUENCY)


def test_gm1_wiring_against_ac_of_the_extracted_cell(held_out, needs_ngspice, tmp_path):
    print("held-out gm1 alone in AC and .noise: the layout-aware network against the extracted cell with its rails "
          "shorted, and the change that IN, G, OUT and FB wiring make in each")
    _, sizing, _, table, netlist = held_out["gm1_n180_fb65_in60"]
    wiring = parasitics.terms(table, sizing)
    wiring["z1_path"] = dict.fromkeys(wiring["z1_path"], 0.0)
    unwired = dict(wiring, gm1_resistance=dict.fromkeys(wiring["gm1_resistance"], 0.0))
    characterised = devices.characterise(sizing, ["tt"], drawn=True)

    # Short the rails in both runs, since the model holds VDD and VSS at AC ground
    wired, noise = gm1_ac("test_parasitics_gm1_wired", shorted_wiring(netlist, ("VDD", "VSS"), tmp_path / "wired.spice"))
    bare, bare_noise = gm1_ac("test_parasitics_gm1_bare",
                              shorted_wiring(netlist, ("VDD", "VSS", "IN", "G", "OUT", "FB"), tmp_path / "bare.spice"))
    (model, model_noise), (model_bare, model_bare_noise) = (gm1_alone(sizing, characterised, wiring),
                                                             gm1_alone(sizing, characterised, unwired))
    print(f"{NOISE_FREQUENCY / 1e9:g} GHz: " + agreement.describe("noise_figure", model_noise, noise))
    print(f"{NOISE_FREQUENCY / 1e9:g} GHz: the wiring adds {noise - bare_noise:.3f} dB of NF in ngspice and "
          f"{model_noise - model_bare_noise:.3f} dB in the model")
    results = [agreement.agrees("noise_figure", model_noise, noise)]
    effects = {}
    for frequency, (gain, s11), (bare_gain, _), (model_gain, model_s11), (model_bare_gain, _) in zip(
            AC_FREQUENCIES, wired, bare, model, model_bare):
        for name, predicted, simulated in (("gain", model_gain, gain), ("s11", model_s11, s11)):
            print(f"{frequency / 1e9:g} GHz: " + agreement.describe(name, predicted, simulated))
            results.append(agreement.agrees(name, predicted, simulated))
        effects[frequency] = (gain - bare_gain, model_gain - model_bare_gain)
        print(f"{frequency / 1e9:g} GHz: the wiring moves the gain by {effects[frequency][0]:+.4f} dB in ngspice and "
              f"{effects[frequency][1]:+.4f} dB in the model")

    # Hold the change in gain at 2 GHz
    effect, model_effect = effects[2e9]
    results.append(abs(model_effect - effect) <= WIRING_EFFECT_TOLERANCE * abs(effect))
    print(f"2 GHz: the change in gain {'agrees' if results[-1] else 'MISSES'} within {100 * WIRING_EFFECT_TOLERANCE:g} %")
    assert all(results)


# Drawn devices against the extractor's own reading

def test_drawn_fingers_match_the_extracted_diffusions():
    print("the drawn switch's per-finger diffusions must equal those Magic reported for a four-finger 48 um switch")
    lines = devices.drawn_fingers("sg13_lv_nmos", 48, 0.13, 4, "x", "s", "lo", "0")
    assert len(lines) == 4
    assert "xf0 x lo s 0 sg13_lv_nmos w=12u l=0.13u ad=4.08p pd=24.68u as=2.28p ps=12.38u pre_layout=0" == lines[0]
    assert "ad=2.28p pd=12.38u as=4.08p ps=24.68u" in lines[3]
    assert lines[1].startswith("xf1 s lo x 0")


# Layout-aware prediction against the extracted-cell tile

@pytest.fixture(scope="module")
def layout_prediction():
    loaded = sizing_file.load(HAND)
    rf, _, _ = predict.prediction(loaded, corners=("tt",), lo_settings=(2e9,), layout=True, table=ROOT / parasitics.TABLE)
    return rf["tt", 2e9]


UPPER_S11 = pytest.mark.xfail(strict=True, raises=AssertionError, reason="listed miss: the model's upper-side S11 reads 1.7 dB low once the "
                               "gate wiring is in; with IN, G, OUT and FB wiring shorted in the tile it already "
                               "misses by 1.4 dB, so the error lies outside gm1's wiring")


@pytest.mark.parametrize("row, name, side", [
    ("gain_db", "gain", "lower"), ("s11_db", "s11", "lower"), ("rejection_db", "rejection", "lower"),
    ("gain_db", "gain", "upper"), pytest.param("s11_db", "s11", "upper", marks=UPPER_S11),
    ("rejection_db", "rejection", "upper"),
])
def test_layout_aware_prediction_holds_the_extracted_tile(layout_prediction, row, name, side):
    case = json.loads(EXTRACTED_CASE.read_text())
    simulated = case["figures"]["2"][f"{row}_{side}"]
    predicted = layout_prediction[f"{row}_{side}"]
    print(f"tt, 2 GHz, {side} side, {case['view']} tile: " + agreement.describe(name, predicted, simulated))
    assert agreement.agrees(name, predicted, simulated)


# Held-out trim bank at its all-off and all-on codes, against its extracted tile

BANK_CODES = {0: CASES / "bank_held_out_code0.json", 31: CASES / "bank_held_out_code31.json"}


@pytest.fixture(scope="module")
def bank_predictions():
    predictions = {}
    for code, path in BANK_CODES.items():
        rf, _, _ = predict.prediction(sizing_file.load(path), corners=("tt",), lo_settings=(0.5e9, 1e9), layout=True,
                                      table=ROOT / parasitics.TABLE)
        predictions[code] = rf
    return predictions


BANK_OFF = pytest.mark.xfail(strict=True, raises=AssertionError, reason="listed miss: the model reads the centre shift of this sizing high "
                             "even without a bank (its schematic tile gives 31.61 against 28.25 MHz at 0.5 GHz), and "
                             "the off bank widens the error, so the band is too narrow at code 0")
BANK_ON = pytest.mark.xfail(strict=True, raises=AssertionError, reason="listed miss: with every trim switch on, the model folds each switch "
                            "into R_on by its share of the capacitor, which misses once R C of the largest bit nears "
                            "the LO's on-time")
BANK_CASES = [(code, flo, row, name) for code in sorted(BANK_CODES) for flo in (0.5e9, 1e9)
              for row, name in (("gain_db", "gain"), ("s11_db", "s11"), ("rejection_db", "rejection"), ("bw_mhz", "bandwidth"))]
BANK_MISSES = {(0, 1e9, "s11_db"): BANK_OFF, (0, 1e9, "rejection_db"): BANK_OFF, (0, 0.5e9, "bw_mhz"): BANK_OFF,
               (0, 1e9, "bw_mhz"): BANK_OFF, (31, 0.5e9, "rejection_db"): BANK_ON, (31, 1e9, "rejection_db"): BANK_ON,
               (31, 1e9, "bw_mhz"): BANK_ON}


@pytest.mark.parametrize("code, flo, row, name", [
    pytest.param(*case, marks=BANK_MISSES[case[:3]]) if case[:3] in BANK_MISSES else case for case in BANK_CASES])
def test_layout_aware_bank_holds_its_extracted_tile(bank_predictions, code, flo, row, name):
    case = json.loads((CASES / f"extracted_bank_code{code}_tt.json").read_text())
    assert case["made_by"] == f"bareareasizer compare --sizing tests/cases/bank_held_out_code{code}.json --view extracted --corner tt"
    simulated = case["figures"][f"{flo / 1e9:g}"][row]
    predicted = bank_predictions[code]["tt", flo][row]
    print(f"held-out bank at code {code}, tt, {flo / 1e9:g} GHz, worse side: " + agreement.describe(name, predicted, simulated))
    assert bank_predictions[code]["tt", flo]["code"] == code
    assert agreement.agrees(name, predicted, simulated)


def test_extracted_case_names_its_run():
    print("the extracted-tile case must name the command that made it")
    case = json.loads(EXTRACTED_CASE.read_text())
    assert case["made_by"].startswith("bareareasizer compare")
    assert case["view"] == "extracted" and case["corner"] == "tt"


def test_layout_aware_stage_adds_the_wiring():
    print("the layout-aware stage must carry the fitted terms: more R_on, more capacitance at S, IN and OUT")
    loaded = sizing_file.load(HAND)
    table = parasitics.read_table(ROOT / parasitics.TABLE)
    wiring = parasitics.terms(table, loaded)
    characterised = devices.characterise(loaded, ["tt"], drawn=True)
    plain = equations.build_stage(loaded, "tt", characterised)
    drawn = equations.build_stage(loaded, "tt", characterised, wiring)
    added = wiring["resistance"]["X"] + wiring["resistance"]["S"]
    assert drawn.r_on == pytest.approx(plain.r_on + added)
    series = wiring["gm1_resistance"]
    assert drawn.r_feedback == pytest.approx(plain.r_feedback + series["RF_OUT"] + series["FB"])
    assert drawn.r_wiring == {key: series[key] for key in ("IN", "G", "OUT")}
    assert drawn.c_switch_source == pytest.approx(plain.c_switch_source + wiring["z1_path"]["S-VSS"] + wiring["z1_path"]["S-LO"])
    assert drawn.wiring[equations.OUT, None] > 8 * wiring["z1_path"]["Y-VSS"]
    assert drawn.c_switch_bridge == wiring["z1_path"]["X-S"]


def test_committed_table_matches_a_fresh_fit(tmp_path):
    print("the fitting set drawn and extracted again must give the committed table")
    for tool in ("klayout", "signoff"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH, so the fitting set cannot be extracted")
    members = parasitics.fitting_set(sizing_file.load(HAND))
    reductions = parasitics.extract_all(members, tmp_path)
    table = parasitics.build_table([(name, cell, sizing, reduction)
                                    for (name, cell, sizing), reduction in zip(members, reductions)])
    fresh = parasitics.read_table(parasitics.write_table(table, tmp_path / "parasitics.toml", "sizing/gm1_z1_tile.json"))
    committed = parasitics.read_table(ROOT / parasitics.TABLE)

    # Compare the terms at every member, since coefficients near zero carry rounding noise
    for name, _, sizing in members:
        new, old = parasitics.terms(fresh, sizing), parasitics.terms(committed, sizing)
        for group in ("z1_path", "gm1"):
            for key in parasitics.PAIRS[group]:
                assert new[group][key] == pytest.approx(old[group][key], abs=0.01 * FF), f"{name}: {key}"
        for side in parasitics.SIDES:
            assert new["resistance"][side] == pytest.approx(old["resistance"][side], abs=1e-4), f"{name}: {side}"
        for key in parasitics.WIRES:
            assert new["gm1_resistance"][key] == pytest.approx(old["gm1_resistance"][key], abs=1e-4), f"{name}: {key}"


# Extracted cells

def test_device_count_of_the_small_netlist():
    print("the small netlist holds 2 MOS, 5 wiring resistors, 7 wiring capacitors and the path capacitor")
    assert extracted.device_count(SMALL) == {"mos": 2, "resistor": 5, "capacitor": 8}


def test_tile_netlist_without_a_tile_fails(tmp_path):
    print("a tile file that holds no gm1_z1_tile subcircuit must fail")
    bare = tmp_path / "tile.spice"
    bare.write_text(".SUBCKT other A B\n.ENDS\n")
    with pytest.raises(extracted.ExtractionError, match="no gm1_z1_tile subcircuit"):
        extracted.tile_netlist(SMALL, SMALL, tmp_path / "out.spice", tile=bare)


def test_extraction_of_a_refused_sizing_fails(tmp_path):
    print("a sizing that the layout script refuses must fail before signoff extract runs")
    with pytest.raises(extracted.ExtractionError, match="layout/z1_path.py failed"):
        extracted.extract(CASES / "sizing_missing_plates.json", tmp_path, cells=("z1_path",))
    assert not (tmp_path / "z1_path.spice").exists()
