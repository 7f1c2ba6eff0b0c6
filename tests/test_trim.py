"""Trim bank of the path capacitor"""

import dataclasses
import json
import math

import pytest

from bareareasizer import agreement, benches, devices, equations, netlist, predict, trim
from bareareasizer import sizing as sizing_file
from conftest import CASES

TRIM_SIZING = CASES / "trim_sizing.json"
CHANNEL_MHZ = 20.0


@pytest.fixture(scope="module")
def loaded():
    return sizing_file.load(TRIM_SIZING)


@pytest.fixture(scope="module")
def characterised(loaded):
    return devices.characterise(loaded, ("tt", "fast_cold"))


@pytest.fixture(scope="module")
def stages(loaded, characterised):
    return {corner: equations.build_stage(loaded, corner, characterised) for corner in ("tt", "fast_cold")}


# Picking a code

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_best_takes_the_most_rejection_among_codes_that_meet_the_row(order):
    print("two codes meeting the channel row with unequal rejection, in both orders: the larger rejection wins")
    pair = [trim.Candidate(5, 20.4, 15.2), trim.Candidate(4, 21.0, 14.8)]
    assert trim.best([pair[index] for index in order], CHANNEL_MHZ).code == 5


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_best_takes_the_widest_band_when_none_meets_the_row(order):
    pair = [trim.Candidate(3, 19.5, 16.0), trim.Candidate(2, 19.9, 15.0)]
    assert trim.best([pair[index] for index in order], CHANNEL_MHZ).code == 2


def test_a_code_just_past_the_channel_row_is_not_taken():
    print("a code 0.01 MHz short of the channel row loses to one that meets it, whatever its rejection")
    candidates = [trim.Candidate(9, CHANNEL_MHZ - 0.01, 17.0), trim.Candidate(8, CHANNEL_MHZ, 15.1)]
    assert trim.best(candidates, CHANNEL_MHZ).code == 8


@pytest.mark.parametrize("candidates, message", [
    ([], "no code"),
    ([trim.Candidate(1, float("nan"), 15.0)], "not a finite number"),
    ([trim.Candidate(1, 20.5, "15")], "not a finite number"),
])
def test_best_refuses_garbled_candidates(candidates, message):
    with pytest.raises(trim.TrimError, match=message):
        trim.best(candidates, CHANNEL_MHZ)


def test_pick_agrees_with_every_code(stages):
    print("pick against all 32 codes judged by best(), tt and fast_cold at 0.5, 1 and 2 GHz")
    for stage in stages.values():
        for flo in (0.5e9, 1e9, 2e9):
            every = [equations.stage_figures(equations.coded(stage, code), flo) for code in range(32)]
            candidates = [trim.Candidate(code, item["bw_mhz"], item["rejection_db"]) for code, item in enumerate(every)]
            expected = trim.best(candidates, CHANNEL_MHZ).code
            code, figures = trim.pick(stage, flo, CHANNEL_MHZ)
            print(f"{stage.corner} {flo / 1e9:g} GHz: code {code}, {figures['bw_mhz']:.2f} MHz, "
                  f"{figures['rejection_db']:.2f} dB")
            assert code == expected


# Code table

def test_code_table_round_trip():
    codes = {(corner, flo): index for index, (corner, flo) in enumerate(
        (corner, flo) for corner in sizing_file.CODE_CORNERS for flo in predict.LO_SETTINGS)}
    table = sizing_file.code_table(codes)
    assert list(table) == list(sizing_file.CODE_SETTINGS)
    assert all(sizing_file.table({"codes": table}, corner, flo) == code for (corner, flo), code in codes.items())


def test_code_table_with_a_missing_point_is_refused():
    codes = {(corner, flo): 1 for corner in sizing_file.CODE_CORNERS for flo in predict.LO_SETTINGS}
    del codes["slow_hot", 1e9]
    with pytest.raises(sizing_file.CodeTableError, match="slow_hot at 1 GHz"):
        sizing_file.code_table(codes)


def test_code_table_as_markdown():
    codes = {(corner, flo): 7 for corner in sizing_file.CODE_CORNERS for flo in predict.LO_SETTINGS}
    codes["fast_cold", 2e9] = 12
    lines = sizing_file.format_table(sizing_file.code_table(codes)).splitlines()
    print("\n".join(lines))
    assert lines[0] == "| fLO (GHz) | tt | slow_hot | fast_cold | slow_hot_bcs | fast_cold_wcs |"
    assert lines[1] == "|---|---|---|---|---|---|"
    assert lines[2:] == ["| 0.5 | 7 | 7 | 7 | 7 | 7 |", "| 1 | 7 | 7 | 7 | 7 | 7 |", "| 2 | 7 | 7 | 12 | 7 | 7 |"]


def test_missing_code_is_refused():
    with pytest.raises(sizing_file.CodeTableError, match="no code for tt at 0.5 GHz"):
        sizing_file.table({"codes": {"1": {"tt": 3}}}, "tt", 0.5e9)


def test_prediction_without_codes_needs_the_channel_row(loaded):
    with pytest.raises(sizing_file.CodeTableError, match="needs the channel row"):
        predict.prediction(loaded, corners=("tt",), lo_settings=(0.5e9,))


# Setting a code

def test_coded_stage_by_hand(stages):
    print("code 16 by hand: bit 4's plates join the path capacitor and its switch adds (C4 / C)^2 R4 to R_on")
    stage = stages["tt"]
    bits = stage.trim
    set_ = equations.coded(stage, 16)
    c_path = stage.c_path + bits[4].c_plate
    assert set_.c_path == pytest.approx(c_path)
    assert set_.r_on == pytest.approx(stage.r_on + (bits[4].c_plate / c_path) ** 2 * bits[4].r_on)
    assert set_.c_switch_source == pytest.approx(stage.c_switch_source + bits[4].c_s_on
                                                 + sum(bit.c_s_off for bit in bits[:4]))
    floating = sum(bit.c_plate * bit.c_t_off / (bit.c_plate + bit.c_t_off) for bit in bits[:4])
    assert set_.wiring[equations.OUT, None] == pytest.approx(stage.paths * floating)


@pytest.mark.parametrize("code, message", [(32, "from 0 to 31"), (-1, "from 0 to 31"), (3.0, "from 0 to 31"),
                                           (True, "from 0 to 31")])
def test_coded_refuses_a_code_out_of_range(stages, code, message):
    with pytest.raises(equations.EquationError, match=message):
        equations.coded(stages["tt"], code)


def test_coded_refuses_a_stage_set_twice(stages):
    with pytest.raises(equations.EquationError, match="already set"):
        equations.coded(equations.coded(stages["tt"], 3), 3)


def test_coded_refuses_a_stage_without_a_bank(stages):
    with pytest.raises(equations.EquationError, match="no trim bank"):
        equations.coded(dataclasses.replace(stages["tt"], trim=()), 0)


def test_larger_code_narrows_the_band(stages):
    stage = stages["tt"]
    widths = [equations.stage_figures(equations.coded(stage, code), 0.5e9)["bw_mhz"] for code in (0, 15, 16, 31)]
    assert widths == sorted(widths, reverse=True)


# Against ngspice

@pytest.mark.parametrize("code", [0, 21, 31])
def test_bank_held_on_against_ac(tmp_path, loaded, characterised, stages, code, needs_ngspice):
    print(f"one path with the bank at code {code} and its switch held on, X to Y at 0.6 GHz, tt")
    netlist.write(TRIM_SIZING, tmp_path, cells=("z1_path",))
    frequency = 0.6e9
    _, values = benches.run(f"trim_bank_static_{code}", "checks/bank_static", "tt", [tmp_path / "z1_path.spice"],
                            {"frequency": f"{frequency:.6g}", "code": code}, figures=["real(z)", "imag(z)"])
    simulated = complex(values["real(z)"], values["imag(z)"])
    c_drain = equations._at(characterised["tt"]["z1_path"]["switch"], "c_drain", equations.VDD)
    exact = equations.static_bank_impedance(stages["tt"], code, frequency, c_drain)
    folded = equations.coded(stages["tt"], code)
    approximate = equations.static_path_impedance(folded.r_on, folded.c_path, frequency, c_drain,
                                                  folded.c_switch_source)
    print(agreement.describe("z1", exact, simulated))
    print(f"with the bank folded into R_on and C: {approximate.real:.2f}{approximate.imag:+.2f}j ohm")
    assert agreement.agrees("z1", exact, simulated)
    assert abs(approximate - simulated) / abs(simulated) < 0.1
