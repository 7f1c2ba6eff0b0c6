"""Screens of the centre-shift attempts"""

import dataclasses
from dataclasses import dataclass

import pytest

from bareareasizer import bound, equations, measure, screen, sizing
from conftest import SIZING

CHANNEL_MHZ = 20.0
Candidate = screen.Candidate


@pytest.mark.parametrize("order", ["given", "reversed"])
@pytest.mark.parametrize("candidates, expected", [
    # Both meet the channel row, so the more rejection wins
    ([Candidate(1, 24.0, 14.0), Candidate(2, 21.0, 15.5)], 2),
    # Only one meets the channel row, although the other rejects more
    ([Candidate(1, 20.5, 13.0), Candidate(2, 19.5, 16.0)], 1),
    # Neither meets it, so the wider band wins
    ([Candidate(1, 18.0, 12.0), Candidate(2, 19.0, 11.0)], 2),
])
def test_pick_code_in_both_orders(order, candidates, expected):
    candidates = candidates if order == "given" else candidates[::-1]
    picked = screen.pick_code(candidates, CHANNEL_MHZ)
    print(f"{candidates} in {order} order picks code {picked.code}, expected {expected}")
    assert picked.code == expected


@pytest.mark.parametrize("bandwidth, picked", [(CHANNEL_MHZ - 1e-6, 1), (CHANNEL_MHZ, 2)])
def test_code_just_past_the_channel_row(bandwidth, picked):
    print(f"a code of {bandwidth} MHz against a wider one with less rejection must {'lose' if picked == 1 else 'win'}")
    candidates = [Candidate(1, 25.0, 12.0), Candidate(2, bandwidth, 15.0)]
    assert screen.pick_code(candidates, CHANNEL_MHZ).code == picked


@pytest.mark.parametrize("candidates, message", [
    ([], "no code"),
    ([Candidate(1, float("nan"), 15.0)], "not a finite number"),
    ([Candidate(1, 21.0, "15")], "not a finite number"),
    ([Candidate(1, 21.0, None)], "not a finite number"),
])
def test_missing_or_garbled_codes_fail(candidates, message):
    with pytest.raises(screen.ScreenError, match=message):
        screen.pick_code(candidates, CHANNEL_MHZ)


# Worst figures over the corners

FIGURES = [
    {"gain_db": 20.0, "s11_db": -12.0, "rejection_db": 15.0, "bw_mhz": 20.5, "idd_ma": 3.6},
    {"gain_db": 21.0, "s11_db": -10.0, "rejection_db": 14.0, "bw_mhz": 22.0, "idd_ma": 3.4},
]


@pytest.mark.parametrize("order", ["given", "reversed"])
def test_worst_in_both_orders(order):
    figures = FIGURES if order == "given" else FIGURES[::-1]
    found = screen.worst(figures)
    print(f"{order} order: {found}")
    assert found == {"gain_db": 20.0, "s11_db": -10.0, "rejection_db": 14.0, "bw_mhz": 20.5, "idd_ma": 3.6}


@pytest.mark.parametrize("order", ["given", "reversed"])
@pytest.mark.parametrize("row", ["bw_mhz", "idd_ma"])
def test_worst_of_a_figure_that_is_not_finite_fails(row, order):
    figures = [FIGURES[0], {**FIGURES[1], row: float("nan")}]
    figures = figures if order == "given" else figures[::-1]
    print(f"{order} order: a NaN {row} must fail")
    with pytest.raises((screen.ScreenError, measure.MeasureError), match="finite"):
        screen.worst(figures)


@pytest.mark.parametrize("row", ["gain_db", "idd_ma"])
def test_worst_without_a_row_fails(row):
    figures = [FIGURES[0], {key: value for key, value in FIGURES[1].items() if key != row}]
    print(f"figures without {row} must fail")
    with pytest.raises((KeyError, screen.ScreenError, measure.MeasureError), match=row):
        screen.worst(figures)


@dataclass
class StandInStage:
    corner: str
    c_path: float
    half_width_hz: float
    rho: float


def stand_in_point(stage, flo):
    """Point of a stand-in stage: its rho, and its half-width falling as the scaled path capacitor grows."""
    return bound.Point(stage.corner, flo, 0j, flo, stage.half_width_hz / stage.c_path, stage.rho)


@pytest.mark.parametrize("order", ["given", "reversed"])
def test_rho_and_spread_in_both_orders(monkeypatch, order):
    monkeypatch.setattr(screen.bound, "point", stand_in_point)
    stages = [StandInStage("slow_hot", 1.0, 10e6, 0.3), StandInStage("fast_cold", 1.0, 13e6, 0.5)]
    stages = stages if order == "given" else stages[::-1]

    # Scale 1.25 at fast_cold narrows it to 10.4 MHz against 10 MHz at slow_hot
    rho, spread = screen.rho_and_spread(stages, {"slow_hot": 1.0, "fast_cold": 1.25}, 1e9)
    print(f"{order} order: largest rho {rho:g}, spread of the half-width {spread:.4f}")
    assert rho == 0.5
    assert spread == pytest.approx(10.4 / 10.0, rel=1e-12)


def test_trim_per_corner_meets_the_channel_row_at_half_a_gigahertz(needs_ngspice):
    print("ideal trim of the committed sizing at 0.5 GHz, one code per corner and one code for all")
    stages = bound.stages(sizing.load(SIZING))
    common = screen.trim(stages, 0.5e9, CHANNEL_MHZ, per_corner=False)
    own = screen.trim(stages, 0.5e9, CHANNEL_MHZ, per_corner=True)
    print(f"one code: {common.worst['rejection_db']:.2f} dB, {common.worst['bw_mhz']:.2f} MHz, spread {common.spread:.3f}; "
          f"per corner: {own.worst['rejection_db']:.2f} dB, {own.worst['bw_mhz']:.2f} MHz, spread {own.spread:.3f}")
    assert len(set(common.codes.values())) == 1
    assert common.worst["bw_mhz"] >= CHANNEL_MHZ and own.worst["bw_mhz"] >= CHANNEL_MHZ
    assert own.worst["rejection_db"] > common.worst["rejection_db"]
    assert own.spread < common.spread


# Pole check

def test_pole_of_a_negative_conductance_by_hand():
    print("1 pF with -1 mS across it has its pole at +1e9 rad/s, and with +1 mS at -1e9 rad/s")
    for conductance, expected in ((-1e-3, 1e9), (1e-3, -1e9)):
        (pole,) = screen.poles([[conductance]], [[1e-12]])
        print(f"G {conductance:g} S: pole {pole.real:.4g} rad/s")
        assert pole.real == pytest.approx(expected) and abs(pole.imag) < 1e-3


def test_poles_of_two_nodes_with_one_held_by_no_capacitor():
    print("a node without capacitance gives an infinite eigenvalue, which is dropped")
    poles = screen.poles([[2e-3, -1e-3], [-1e-3, 1e-3]], [[1e-12, 0.0], [0.0, 0.0]])
    print(f"poles {poles}")
    assert len(poles) == 1 and poles[0].real == pytest.approx(-1e9)


@pytest.mark.parametrize("conductance, capacitance", [
    ([[1.0, 0.0]], [[1.0, 0.0]]),
    ([[1.0]], [[1.0, 0.0], [0.0, 1.0]]),
    ([[float("nan")]], [[1.0]]),
])
def test_garbled_matrices_fail(conductance, capacitance):
    with pytest.raises(screen.ScreenError):
        screen.poles(conductance, capacitance)


@pytest.mark.parametrize("values, kept", [
    ([-1e9, 2e-1j, 0.9 + 1e7j], []),
    ([-1e9, 1.1 + 1e7j], [1.1 + 1e7j]),
    ([1.1 + 1e7j, -1e9], [1.1 + 1e7j]),
    ([], []),
])
def test_right_half_leaves_marginal_poles_out(values, kept):
    print(f"poles {values}: a real part over 1e-9 of the largest magnitude (1 rad/s here) counts, {kept} must be kept")
    assert screen.right_half(values).tolist() == kept


def test_coupled_stage_adds_one_row_a_path(needs_ngspice):
    print("an ideal coupling puts eight S rows into the pole check, the floating S nodes held low stay marginal")
    stage = dataclasses.replace(equations.coded(bound.stages(sizing.load(SIZING), corners=("fast_cold",))[0], 0),
                                coupling=2e-4)
    for lo_running in (True, False):
        conductance, capacitance = screen.matrices(stage, lo_running)
        plain = screen.matrices(dataclasses.replace(stage, coupling=None), lo_running)[0]
        assert conductance.shape[0] == plain.shape[0] + stage.paths
    assert screen.unstable([stage]) == []

    # Make each S node's own conductance negative, which no coupling can hide
    conductance, capacitance = screen.matrices(stage, False)
    for row in range(conductance.shape[0] - stage.paths, conductance.shape[0]):
        conductance[row, row] -= 1e-6
    assert screen.right_half(screen.poles(conductance, capacitance)).size


def test_cancelling_more_than_out_holds_is_unstable(needs_ngspice):
    print("the committed stage is stable; a negative capacitor larger than all of OUT's own is not")
    stages = bound.stages(sizing.load(SIZING), corners=("tt",))
    assert screen.unstable(stages) == []
    total = screen.to_ground(stages[0], screen.equations.OUT)
    print(f"{total * 1e15:.0f} fF from OUT to ground at tt")
    over = [screen.cancelled(stages[0], 1.2 * total, 0.0)]
    assert ("tt", "held low") in screen.unstable(over)


def test_calibrated_code_equals_the_grid_pick(needs_ngspice):
    print("the walked code of each corner at 0.5 GHz must equal the pick over the whole grid")
    stages = bound.stages(sizing.load(SIZING))
    grid = screen.trim(stages, 0.5e9, CHANNEL_MHZ, per_corner=True)
    for stage in stages:
        code, _ = screen.calibrated(stage, 0.5e9, CHANNEL_MHZ)
        print(f"{stage.corner}: walked {code}, grid {grid.codes[stage.corner]}")
        assert code == grid.codes[stage.corner]


def test_rho_and_spread_without_a_stage_fails():
    print("no stage leaves no rho to pick")
    with pytest.raises(measure.MeasureError, match="no figures"):
        screen.rho_and_spread([], {}, 1e9)
