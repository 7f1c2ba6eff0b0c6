"""Predictions against extracted tiles of unseen sizings"""

import json

import pytest

from bareareasizer import agreement, parasitics, predict
from bareareasizer import sizing as sizing_file
from conftest import CASES, ROOT

# Corner and LO setting of each sizing's extracted run
POINTS = {
    "wide_switch_bank": ("tt", 0.5e9),
    "narrow_inverter": ("slow_hot_bcs", 1e9),
    "narrow_switch": ("tt", 2e9),
}
FIGURES = (("gain_db", "gain"), ("s11_db", "s11"), ("rejection_db", "rejection"))
SIDES = ("lower", "upper")


def sizing_path(name):
    return CASES / f"prediction_{name}.json"


def extracted_case(name):
    return json.loads((CASES / f"prediction_{name}_extracted.json").read_text())


@pytest.fixture(scope="module")
def predictions():
    result = {}
    for name, (corner, flo) in POINTS.items():
        rf, _, _ = predict.prediction(sizing_file.load(sizing_path(name)), corners=(corner,), lo_settings=(flo,),
                                      layout=True, table=ROOT / parasitics.TABLE)
        result[name] = rf[corner, flo]
    return result


# A miss must be an assertion of the agreement, so a missing case or a crash still fails
LOWER_REJECTION = ("listed miss: the model reads the rejection below fLO {error} dB low, the known asymmetry of "
                   "equations that hold each path capacitor's voltage continuous in time; it is largest at the "
                   "lowest LO setting and on the safe side")
MISSES = {
    ("wide_switch_bank", "rejection_db", "lower"): pytest.mark.xfail(
        strict=True, raises=AssertionError, reason=LOWER_REJECTION.format(error="3.00") + " (20.93 against 23.93 dB)"),
    ("narrow_inverter", "rejection_db", "lower"): pytest.mark.xfail(
        strict=True, raises=AssertionError, reason=LOWER_REJECTION.format(error="1.43") + " (12.07 against 13.50 dB)"),
    ("narrow_inverter", "s11_db", "upper"): pytest.mark.xfail(
        strict=True, raises=AssertionError, reason="listed miss: the model's upper-side S11 reads 1.65 dB low "
        "(-20.26 against -18.61 dB), the same optimistic error as on the hand sizing's extracted tile"),
}
CASES_BY_FIGURE = [(name, row, figure, side) for name in POINTS for side in SIDES for row, figure in FIGURES]


@pytest.mark.parametrize("name, row, figure, side", [
    pytest.param(*case, marks=MISSES[case[0], case[1], case[3]]) if (case[0], case[1], case[3]) in MISSES else case
    for case in CASES_BY_FIGURE])
def test_prediction_holds_the_extracted_tile(predictions, name, row, figure, side):
    corner, flo = POINTS[name]
    simulated = extracted_case(name)["figures"][f"{flo / 1e9:g}"][f"{row}_{side}"]
    predicted = predictions[name][f"{row}_{side}"]
    print(f"{name}, {corner}, {flo / 1e9:g} GHz, {side} side: " + agreement.describe(figure, predicted, simulated))
    assert agreement.agrees(figure, predicted, simulated)


@pytest.mark.parametrize("name", POINTS)
def test_case_names_its_run(name):
    corner, flo = POINTS[name]
    case = extracted_case(name)
    print(f"{name}: {case['made_by']}")
    assert case["made_by"] == (f"bareareasizer compare --sizing tests/cases/prediction_{name}.json "
                               f"--view extracted --corner {corner}")
    assert case["view"] == "extracted" and case["corner"] == corner
    assert list(case["figures"]) == [f"{flo / 1e9:g}"]


def test_bank_case_runs_at_its_table_code(predictions):
    corner, flo = POINTS["wide_switch_bank"]
    code = sizing_file.load(sizing_path("wide_switch_bank"))["codes"][f"{flo / 1e9:g}"][corner]
    print(f"wide_switch_bank: predicted at code {predictions['wide_switch_bank']['code']}, table code {code}")
    assert predictions["wide_switch_bank"]["code"] == code



# The model places the centre too far below fLO, so its signed band reads narrow
BANDWIDTH_MISS = ("listed miss: the model reads the signed bandwidth {error} % narrow ({predicted} against {simulated} "
                  "MHz), the centre-shift pessimism listed in the design notes")
BANDWIDTH_MISSES = {
    "wide_switch_bank": pytest.mark.xfail(strict=True, raises=AssertionError, reason=BANDWIDTH_MISS.format(
        error="18.99", predicted="6.40", simulated="7.90")),
    "narrow_inverter": pytest.mark.xfail(strict=True, raises=AssertionError, reason=BANDWIDTH_MISS.format(
        error="25.18", predicted="13.29", simulated="17.76")),
}


@pytest.mark.parametrize("name", [pytest.param(name, marks=BANDWIDTH_MISSES[name]) if name in BANDWIDTH_MISSES
                                  else name for name in POINTS])
def test_bandwidth_prediction_holds_the_extracted_tile(predictions, name):
    corner, flo = POINTS[name]
    simulated = extracted_case(name)["figures"][f"{flo / 1e9:g}"]["bw_mhz"]
    predicted = predictions[name]["bw_mhz"]
    print(f"{name}, {corner}, {flo / 1e9:g} GHz: " + agreement.describe("bandwidth", predicted, simulated))
    assert agreement.agrees("bandwidth", predicted, simulated)
