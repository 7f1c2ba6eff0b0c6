"""Auxiliary circuit of the cancellation attempt"""

import dataclasses
import json
import math

import numpy as np
import pytest

from bareareasizer import benches, cancel, devices, equations, netlist, screen, sizing as sizing_file, spice
from conftest import ROOT
from test_netlist import subcircuits

CANCEL = ROOT / "sizing" / "cancel.json"

# Start-up of the tile with every LO input low, and the voltage every device must stay within
SETTLED_MV = 0.01
DEVICE_V = 1.32


@pytest.fixture
def cancel_sizing():
    return json.loads(CANCEL.read_text())


def auxiliary(frequency, conductance, capacitance, noise):
    return cancel.Auxiliary(frequency=np.array(frequency), conductance=np.array(conductance),
                            capacitance=np.array(capacitance), current=1e-3, noise=np.array(noise))


# Sizing file and netlist

def test_cancel_sizing_round_trips():
    text = CANCEL.read_text()
    assert sizing_file.dumps(sizing_file.load(CANCEL)) == text


@pytest.mark.parametrize("change, message", [
    (lambda data: data["cancel"].pop("capacitor"), "cancel.capacitor is missing"),
    (lambda data: data["cancel"]["first_n"].update(wl_um=1), "unknown keys"),
    (lambda data: data["cancel"].update(third_n={"w_um": 4, "l_um": 0.13, "ng": 1}), "unknown devices"),
    (lambda data: data["cancel"]["second_load_resistor"].update(l_um="3"), "must be a number"),
    (lambda data: data.update(cancel=[]), "cancel section is missing"),
])
def test_garbled_cancel_section_is_refused(cancel_sizing, write_sizing, change, message):
    change(cancel_sizing)
    with pytest.raises(sizing_file.SizingError, match=message):
        sizing_file.load(write_sizing(cancel_sizing))


def test_tile_carries_the_auxiliary_circuit(tmp_path):
    print("the tile of the cancel sizing: the auxiliary circuit on OUT, VDD and VSS, both stages and C_N wired")
    netlist.write(CANCEL, tmp_path, cells=("gm1_z1_tile",))
    cells = subcircuits((tmp_path / "gm1_z1_tile.spice").read_text())
    assert cells["cancel"]["ports"] == ["OUT", "VDD", "VSS"]
    assert cells["gm1_z1_tile"]["instances"]["xcancel"] == ("cancel", ["OUT", "VDD", "VSS"])

    # Map every device of the cell onto its nets
    wired = {name: nets for name, (_, nets) in cells["cancel"]["instances"].items()}
    assert wired["xfirst_n"] == ["FIRST", "OUT", "VSS", "VSS"]
    assert wired["xfirst_p"] == ["FIRST", "OUT", "VDD", "VDD"]
    assert wired["xfirst_load_n"] == ["FIRST", "FIRST_GATE", "VSS", "VSS"]
    assert wired["xsecond_n"] == ["DRIVE", "FIRST", "VSS", "VSS"]
    assert wired["xsecond_load_p"] == ["DRIVE", "DRIVE_GATE", "VDD", "VDD"]
    assert wired["xfirst_load_resistor"] == ["FIRST", "FIRST_GATE", "VSS"]
    assert wired["xsecond_load_resistor"] == ["DRIVE", "DRIVE_GATE", "VSS"]
    assert wired["xcapacitor_0"] == ["OUT", "DRIVE"]


def test_committed_sizing_has_no_cancel_cell(tmp_path):
    with pytest.raises(netlist.NetlistError, match="no cancel cell"):
        netlist.write(ROOT / "sizing" / "gm1_z1_tile.json", tmp_path, cells=("cancel",))
    assert not list(tmp_path.iterdir())


# Admittance table

def test_admittance_between_and_beyond_the_sweep():
    print("G and C interpolate on log f: at the geometric middle of two points they are the means, and hold beyond")
    aux = auxiliary([1e8, 1e10], [-2e-3, 4e-3], [-500e-15, 100e-15], [1e-23, 9e-23])
    middle = aux.admittance(1e9)
    assert middle.real == pytest.approx(1e-3)
    assert middle.imag == pytest.approx(2 * math.pi * 1e9 * -200e-15)
    above = aux.admittance(1e11)
    assert above.real == pytest.approx(4e-3)
    assert above.imag == pytest.approx(2 * math.pi * 1e11 * 100e-15)
    assert aux.noise_at(1e9) == pytest.approx(5e-23)


def test_admittance_enters_the_network_at_out(stage_without_auxiliary):
    print("a 2 mS conductance from OUT to ground adds exactly 2 mS to OUT's diagonal and nothing elsewhere")
    aux = auxiliary([1e7, 1e11], [2e-3, 2e-3], [0.0, 0.0], [0.0, 0.0])
    bare = equations.network(stage_without_auxiliary, 1e9)
    loaded = equations.network(dataclasses.replace(stage_without_auxiliary, auxiliary=aux), 1e9)
    index, _ = equations.node_index(stage_without_auxiliary)
    difference = loaded - bare
    assert difference[index[equations.OUT], index[equations.OUT]] == pytest.approx(2e-3)
    difference[index[equations.OUT], index[equations.OUT]] = 0
    assert np.abs(difference).max() == 0


def test_supply_counts_the_auxiliary_current(stage_without_auxiliary):
    aux = auxiliary([1e7, 1e11], [0.0, 0.0], [0.0, 0.0], [0.0, 0.0])
    stage = dataclasses.replace(stage_without_auxiliary, auxiliary=aux)
    assert equations.supply_current(stage) == pytest.approx(stage_without_auxiliary.inverter.current + 1e-3)


@pytest.mark.parametrize("corner, bias, message", [
    ("nokit_corner", 0.55, "unknown corner"),
    ("tt", 1.25, "between 0 and 1.2 V"),
    ("tt", float("nan"), "between 0 and 1.2 V"),
])
def test_job_refuses_bad_points(cancel_sizing, corner, bias, message):
    with pytest.raises(cancel.CancelError, match=message):
        cancel.job(cancel_sizing["cancel"], corner, bias)


def test_realised_variables_set_both_stages(cancel_sizing):
    print("the search's aux_fingers, aux_load_fingers, load_resistor_um and cn_side_um land on both stages")
    sized = screen.realised(cancel_sizing["cancel"], {"aux_fingers": 6, "aux_load_fingers": 3, "load_resistor_um": 2.5,
                                                      "cn_side_um": 10.5})
    for stage in ("first", "second"):
        assert sized[f"{stage}_n"] == {"w_um": 24.0, "l_um": 0.13, "ng": 6}
        assert sized[f"{stage}_p"] == {"w_um": 33.6, "l_um": 0.13, "ng": 6}
        assert sized[f"{stage}_load_n"] == {"w_um": 12.0, "l_um": 0.13, "ng": 3}
        assert sized[f"{stage}_load_resistor"]["l_um"] == 2.5
    assert sized["capacitor"] == {"w_um": 10.5, "l_um": 10.5, "plates": 1}
    assert cancel_sizing["cancel"]["capacitor"]["w_um"] != 10.5


# Against ngspice

@pytest.fixture(scope="module")
def schematic_stages():
    sizing = sizing_file.load(CANCEL)
    characterised = devices.characterise(sizing, ("tt", "fast_cold"))
    return {corner: equations.build_stage(sizing, corner, characterised) for corner in ("tt", "fast_cold")}


@pytest.fixture
def stage_without_auxiliary(schematic_stages):
    return dataclasses.replace(schematic_stages["tt"], auxiliary=None)


@pytest.fixture(scope="module")
def cancel_cells(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cancel_cells")
    netlist.write(CANCEL, folder, cells=("gm1_z1_tile",))
    return folder / "gm1_z1_tile.spice"


def test_resistor_only_with_the_auxiliary_against_ac_and_noise(schematic_stages, cancel_cells, needs_ngspice):
    print("tile with the auxiliary circuit, every switch off, tt and 1 GHz: model against AC, .noise and the operating point")
    _, values = benches.run("cancel_resistor_only_tt_1g", "checks/resistor_only", "tt", [cancel_cells],
                            {"cload": "200f", "frequency": "1e+09"},
                            figures=["real(gamma)", "imag(gamma)", "real(gain)", "imag(gain)", "nf_db"])
    stage = schematic_stages["tt"]
    model = equations.resistor_only(stage, 1e9)
    without = equations.resistor_only(dataclasses.replace(stage, auxiliary=None), 1e9)
    gain = 20 * math.log10(abs(complex(values["real(gain)"], values["imag(gain)"])))
    s11 = 20 * math.log10(abs(complex(values["real(gamma)"], values["imag(gamma)"])))
    noise = equations.noise_figure(stage, 1e9)
    print(f"gain {model['gain_db']:.2f} dB model, {gain:.2f} dB ngspice, {without['gain_db']:.2f} dB model without it")
    print(f"S11 {model['s11_db']:.2f} dB model, {s11:.2f} dB ngspice, {without['s11_db']:.2f} dB model without it")
    print(f"NF {noise:.2f} dB model, {values['nf_db']:.2f} dB ngspice")
    assert model["gain_db"] == pytest.approx(gain, abs=0.2)
    assert model["s11_db"] == pytest.approx(s11, abs=0.5)
    assert noise == pytest.approx(values["nf_db"], abs=0.15)


def test_startup_with_every_lo_input_low(schematic_stages, cancel_cells, needs_ngspice):
    print("fast_cold, every LO input low: the tile settles from its operating point and after a 1 mV step")
    _, values = benches.run("cancel_startup_fast_cold", "checks/cancel_startup", "fast_cold", [cancel_cells],
                            {"cload": "200f"}, figures=["supply_ma", "still_pp_mv", "kick_pp_mv", "widest_v"])
    print(f"left over the last 50 ns: {values['still_pp_mv']:.2e} mV at rest, {values['kick_pp_mv']:.2e} mV after the "
          f"step; widest swing between two nodes {values['widest_v']:.3f} V; supply {values['supply_ma']:.2f} mA")
    assert values["still_pp_mv"] < SETTLED_MV
    assert values["kick_pp_mv"] < SETTLED_MV
    assert values["widest_v"] <= DEVICE_V
    model = 1e3 * equations.supply_current(schematic_stages["fast_cold"])
    assert model == pytest.approx(values["supply_ma"], rel=0.03)
