"""Negative capacitance at OUT"""

import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))

import negative_capacitance  # noqa: E402

# Measured at tt and 1 GHz with the sizing of benches/negative_capacitance.py, window about 5 %
CAPACITANCE_FF = -573.4
CAPACITANCE_WINDOW_FF = 30.0

# The 1 mV step gives about 7 mV at OUT in its first 50 ns. A settled stage keeps the last 50 ns far
# below that, while an oscillating one stays near 100 mV (86 mV with C_N of 18 um sides at fast_cold).
SETTLED_PP_MV = 0.05
SUPPLY_LIMIT_MA = 10.0


@pytest.fixture(scope="module")
def cell(tmp_path_factory):
    folder = tmp_path_factory.mktemp("negcap_cells")
    print(f"writing gm1 of {negative_capacitance.SIZING.name}")
    return negative_capacitance.write_cells(folder)


def simulate(cell, corner):
    print(f"running the negative_capacitance deck at {corner}")
    figures = negative_capacitance.simulate(f"negcap_test_{corner}", corner, cell, negative_capacitance.parameters())
    print(f"{corner}: C_aux at 1 GHz {figures['c_aux_ff_1g']:.1f} fF, G_aux {figures['g_aux_ms_1g']:.2f} mS, "
          f"aux supply {figures['aux_supply_ma']:.2f} mA, total {figures['total_supply_ma']:.2f} mA")
    print(f"{corner}: start-up p-p over the last 50 ns {figures['still_pp_mv']:.3g} mV from the operating point, "
          f"{figures['kick_pp_mv']:.3g} mV after the kick")
    return figures


def test_capacitance_at_tt(cell, needs_ngspice):
    figures = simulate(cell, "tt")
    capacitance = figures["c_aux_ff_1g"]
    print(f"C_aux {capacitance:.1f} fF against {CAPACITANCE_FF} +/- {CAPACITANCE_WINDOW_FF} fF")
    assert capacitance < 0
    assert abs(capacitance - CAPACITANCE_FF) <= CAPACITANCE_WINDOW_FF


def test_start_up_settles_at_fast_cold(cell, needs_ngspice):
    figures = simulate(cell, "fast_cold")
    print(f"bound {SETTLED_PP_MV} mV on both start-ups, {SUPPLY_LIMIT_MA} mA on the supply")
    assert figures["still_pp_mv"] < SETTLED_PP_MV
    assert figures["kick_pp_mv"] < SETTLED_PP_MV
    assert figures["total_supply_ma"] < SUPPLY_LIMIT_MA


def test_start_up_check_catches_an_oversized_capacitor(cell, needs_ngspice):
    print("C_N of 18 um sides, 2.3 times the area, must oscillate at fast_cold")
    parameters = negative_capacitance.parameters(cn_side_um=18)
    figures = negative_capacitance.simulate("negcap_test_fast_cold_oversized", "fast_cold", cell, parameters)
    print(f"fast_cold, oversized: p-p over the last 50 ns {figures['kick_pp_mv']:.3g} mV after the kick")
    assert figures["kick_pp_mv"] > SETTLED_PP_MV
