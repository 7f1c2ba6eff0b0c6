"""Least-area optimiser"""

import json
import math
import os
import shutil
import subprocess
import sys

import pytest

from bareareasizer import cli, devices, equations, optimise, predict, scaling
from bareareasizer import sizing as sizing_file
from conftest import CASES, HAND, ROOT, SIZING

LIMITS = ROOT / "signoff" / "gm1_z1_tile.limits.toml"


@pytest.fixture(scope="module")
def limits():
    return predict.read_limits(LIMITS)


# Worst figure over corners, LO settings and sides

def _point(gain_lower, gain_upper, s11_lower, s11_upper, bandwidth, current):
    return {"gain_db_lower": gain_lower, "gain_db_upper": gain_upper, "s11_db_lower": s11_lower,
            "s11_db_upper": s11_upper, "rejection_db_lower": 20.0, "rejection_db_upper": 20.0,
            "bw_mhz": bandwidth, "idd_ma": current}


POINTS = [
    (("tt", 0.5e9), _point(14.0, 13.5, -12.0, -11.0, 25.0, 4.0)),
    (("slow_hot", 2e9), _point(12.5, 11.2, -10.5, -13.0, 21.0, 3.0)),
    (("fast_cold", 1e9), _point(13.0, 12.9, -9.7, -12.0, 23.0, 6.5)),
]
EXPECTED = {
    "gain": (11.2, "slow_hot, 2 GHz, upper"),
    "s11": (-9.7, "fast_cold, 1 GHz, lower"),
    "channel_bandwidth": (21.0, "slow_hot, 2 GHz"),
    "supply_current": (6.5, "fast_cold, 1 GHz"),
}


@pytest.mark.parametrize("order", ["given", "reversed"])
def test_worst_over_lo_settings_sides_and_corners_in_both_orders(limits, order):
    print(f"the worst of three corners, LO settings and both sides, points in {order} order")
    points = POINTS if order == "given" else POINTS[::-1]
    rf = dict(points)
    rows = {figure: row for figure, row in limits.items() if figure in optimise.SIMULATED}
    worst = predict.worst_rows(rf, None, None, rows)
    for name, (value, where) in EXPECTED.items():
        print(f"{name}: {worst[name][0]} at {worst[name][1]}, expected {value} at {where}")
        assert worst[name][:2] == (value, where)


def test_worst_without_the_figures_of_a_row_fails(limits):
    print("asking for the noise figure row without noise figures must raise")
    with pytest.raises(predict.SpecError, match="nf_db"):
        predict.worst_rows(dict(POINTS), None, None, limits)


# Constraints

@pytest.mark.parametrize("name, inside, outside", [
    ("supply_current", 9.99, 10.01),
    ("s11", -10.01, -9.99),
    ("gain", 12.01, 11.99),
    ("rejection", 15.01, 14.99),
    ("channel_bandwidth", 20.01, 19.99),
    ("noise_figure", 4.49, 4.51),
    ("tile_area", 199999.0, 200001.0),
    ("metal5_density", 0.5999, 0.6001),
    ("topmetal1_density", 0.6999, 0.7001),
    ("mim_area", 174799.0, 174801.0),
])
def test_constraint_just_past_its_limit_is_infeasible(limits, name, inside, outside):
    print(f"{name}: {inside} must be feasible and {outside} infeasible")
    row = next(row for row in optimise.rows(limits, "miller") if row.name == name)
    assert optimise.shortfall([optimise.slack(row, inside)]) == 0
    assert optimise.shortfall([optimise.slack(row, outside)]) > 0


def test_margin_tightens_the_limit(limits):
    print("a gain of 12.3 dB meets the row, and misses it with a margin of 0.5 dB")
    row = next(row for row in optimise.rows(limits, "miller") if row.name == "gain")
    assert optimise.slack(row, 12.3) > 0
    assert optimise.slack(row, 12.3, 0.5) == pytest.approx(-0.2)


def _density_slack(limits, kit_figures):
    row = next(row for row in optimise.rows(limits, "miller") if row.name == "metal5_density")
    return optimise.slack(row, kit_figures["metal5_density"][0])


def test_density_of_the_grown_box_holds(limits):
    print("the hand sizing's plates fill 61 % of its floorplan, so the box grows until Metal5 is at 60 %")
    loaded = sizing_file.load(HAND)
    box = equations.tile_box(loaded)
    figures = optimise.kit_figures(loaded, box)
    print(f"floorplan density {box['metal5_um2'] / box['floorplan_um2']:.3f}, box density {figures['metal5_density'][0]:.3f}")
    assert box["metal5_um2"] / box["floorplan_um2"] > 0.6
    assert figures["metal5_density"][0] == pytest.approx(0.6)
    assert _density_slack(limits, figures) > -1e-9


def test_density_row_catches_a_box_that_does_not_grow(tmp_path):
    print("with the planted fault tile_box_without_growth the hand sizing must miss the density row")
    shutil.copytree(ROOT / "bareareasizer", tmp_path / "bareareasizer", ignore=shutil.ignore_patterns("__pycache__"))
    patch = ROOT / "tests" / "faults" / "tile_box_without_growth.patch"
    applied = subprocess.run(["patch", "-p1", "-d", str(tmp_path), "-i", str(patch)], capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    script = ("from bareareasizer import equations, optimise, predict, sizing\n"
              f"limits = predict.read_limits({str(LIMITS)!r})\n"
              "row = next(row for row in optimise.rows(limits, 'miller') if row.name == 'metal5_density')\n"
              f"loaded = sizing.load({str(HAND)!r})\n"
              "figures = optimise.kit_figures(loaded, equations.tile_box(loaded))\n"
              "print(optimise.slack(row, figures['metal5_density'][0]))\n")
    result = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True, cwd=tmp_path,
                            env=dict(os.environ, PYTHONPATH=str(tmp_path)))
    assert result.returncode == 0, result.stderr
    print(f"density slack with the fault: {result.stdout.strip()}")
    assert float(result.stdout) < 0


def test_direct_option_is_judged_on_its_figures_only(limits):
    print("the direct option must carry every figure row and none of the area rows")
    names = {row.name for row in optimise.rows(limits, "direct")}
    assert names.isdisjoint(optimise.AREA_ROWS)
    assert {"gain", "s11", "rejection", "channel_bandwidth", "supply_current", "noise_figure"} <= names


@pytest.mark.parametrize("value", [float("nan"), "12", None, True])
def test_garbled_figure_fails(limits, value):
    print(f"a figure of {value!r} must raise")
    row = next(row for row in optimise.rows(limits, "miller") if row.name == "gain")
    with pytest.raises(optimise.OptimiseError, match="not a finite number"):
        optimise.slack(row, value)


# Ranking

def _score(area, short, *met_ghz):
    """A Score at the three LO settings, met at the settings of met_ghz (GHz)."""
    return optimise.Score(area, short, tuple(flo in met_ghz for flo in (0.5, 1, 2)))


# Pairs (winner, loser), each tried in both orders
RANKED_PAIRS = {
    "feasible against infeasible of less area": (_score(30000.0, 0.0, 0.5, 1, 2), _score(20000.0, 0.5, 0.5, 1)),
    "feasible pair by area": (_score(20000.0, 0.0, 0.5, 1, 2), _score(30000.0, 0.0, 0.5, 1, 2)),
    "no setting met, by shortfall": (_score(30000.0, 0.2), _score(20000.0, 0.5)),
    "0.5 GHz met wholly against less shortfall": (_score(30000.0, 3.0, 0.5), _score(20000.0, 0.4)),
    "two settings met against one": (_score(30000.0, 4.0, 1, 2), _score(20000.0, 0.3, 0.5)),
    "0.5 GHz met against 2 GHz met": (_score(30000.0, 2.0, 0.5), _score(20000.0, 0.3, 2)),
    "0.5 and 1 GHz met against 0.5 and 2 GHz": (_score(30000.0, 2.0, 0.5, 1), _score(20000.0, 0.3, 0.5, 2)),
    "same settings met, by shortfall": (_score(30000.0, 0.3, 0.5, 1), _score(20000.0, 0.6, 0.5, 1)),
    "same settings and shortfall, by area": (_score(20000.0, 0.5, 0.5), _score(30000.0, 0.5, 0.5)),
    "largest finite shortfall against none described": (_score(30000.0, sys.float_info.max), _score(20000.0, math.inf)),
    "largest finite shortfall at 0.5 GHz against 2 GHz": (_score(30000.0, sys.float_info.max, 0.5), _score(20000.0, 1e-9, 2)),
}
PAIRS = [pytest.param(*pair, id=name) for name, pair in RANKED_PAIRS.items()]


@pytest.mark.parametrize("winner, loser", PAIRS)
def test_ranking_in_both_orders(winner, loser):
    print(f"{winner} must rank before {loser} in both orders")
    assert optimise.better(winner, loser) is True
    assert optimise.better(loser, winner) is False


@pytest.mark.parametrize("winner, loser", PAIRS)
def test_violation_orders_as_the_ranking(winner, loser):
    print(f"SciPy's violation of {winner} against {loser}: lower, or equal and both feasible or tied but for the area")
    first, second = optimise.violation(winner), optimise.violation(loser)
    print(f"violations {first!r} and {second!r}")
    if optimise.rank(winner)[:-1] == optimise.rank(loser)[:-1]:
        assert first == second
    else:
        assert first < second
    assert (first == 0) is (winner.shortfall == 0)
    assert (second == 0) is (loser.shortfall == 0)


def test_described_candidate_ranks_before_one_the_equations_cannot_describe():
    print("a shortfall of inf must rank behind a finite one whatever the areas, in both orders")
    described, undescribed = _score(90000.0, 50.0), _score(100.0, math.inf)
    assert optimise.better(described, undescribed) and not optimise.better(undescribed, described)
    assert optimise.violation(undescribed) == math.inf


@pytest.mark.parametrize("value, message", [
    ((1.0, 0.0, (True, False)), "met settings"),
    ((1.0, 0.5, (True, True)), "met settings"),
    ((1.0, math.inf, (True, False)), "met settings"),
    ((1.0, float("nan"), (False,)), "not a number"),
    ((1.0, -0.1, (False,)), "not a number"),
    ((float("nan"), 0.0, (True,)), "not a finite number"),
    (("big", 0.0), "not a finite number"),
    ((1.0, 0.5, (1, 0)), "not flags"),
    ((1.0,), "not \\(area, shortfall\\)"),
    ([1.0, 0.0], "not \\(area, shortfall\\)"),
    (None, "not \\(area, shortfall\\)"),
])
def test_garbled_evaluation_fails(value, message):
    print(f"the evaluation {value!r} must raise")
    with pytest.raises(optimise.OptimiseError, match=message):
        optimise.score_of(value)


def test_single_setting_form_is_met_only_without_shortfall():
    print("(area, shortfall) must read as one LO setting, met at zero shortfall only")
    assert optimise.score_of((5.0, 0.0)) == optimise.Score(5.0, 0.0, (True,))
    assert optimise.score_of((5.0, 1e-12)) == optimise.Score(5.0, 1e-12, (False,))


def test_scores_of_different_setting_counts_fail():
    print("ranking a score of three LO settings against one of a single setting must raise")
    with pytest.raises(optimise.OptimiseError, match="cannot be ranked"):
        optimise.better(_score(1.0, 0.0, 0.5, 1, 2), optimise.score_of((1.0, 0.0)))


# Search

def _settings(**changes):
    return dict(optimise.SETTINGS, **changes)


def test_search_stops_at_its_evaluation_count():
    print("a search of 2 x 9 x (3 + 1) evolution and 5 polish evaluations must make no more")
    calls = []

    def evaluate(sizing):
        calls.append(sizing)
        return optimise.area(sizing), max(0.0, 60.0 - sizing["z1_path"]["capacitor"]["w_um"])

    search = optimise.Search("miller", evaluate, _settings(population=2, generations=3, polish_evaluations=5))
    result = search.run()
    print(f"{len(calls)} evaluations of at most {search.limit()}")
    assert search.limit() == 2 * 9 * 4 + 5
    assert len(calls) == search.evaluations <= search.limit()
    assert result.evaluations == search.evaluations


def test_search_refuses_an_evaluation_past_its_count():
    print("a search that has spent its count must raise on a new candidate")
    search = optimise.Search("miller", lambda sizing: (1.0, 0.0), _settings(population=1, generations=0, polish_evaluations=0))
    search.evaluations = search.limit()
    with pytest.raises(optimise.OptimiseError, match="passed its count"):
        search.score([0] * len(search.variables))


def test_search_with_a_fixed_seed_repeats():
    print("two searches with the same seed must return the same sizing")
    def evaluate(sizing):
        return optimise.area(sizing), max(0.0, 55.0 - sizing["z1_path"]["capacitor"]["w_um"]) / 10
    settings = _settings(population=3, generations=4, polish_evaluations=10)
    first = optimise.Search("miller", evaluate, settings).run()
    second = optimise.Search("miller", evaluate, settings).run()
    assert sizing_file.dumps(first.sizing) == sizing_file.dumps(second.sizing)


def test_polish_finds_the_feasible_least_area_on_a_line():
    print("a search whose only feasible candidates have a path plate of 60 um or more must end at 60 um")
    def evaluate(sizing):
        return optimise.area(sizing), max(0.0, 60.0 - sizing["z1_path"]["capacitor"]["w_um"])
    result = optimise.Search("miller", evaluate, _settings(population=4, generations=20, polish_evaluations=200)).run()
    print(result.values)
    assert result.shortfall == 0
    assert result.values["path_side_um"] == 60.0
    assert result.values["switch_fingers"] == 2


def test_search_keeps_a_met_setting_over_less_shortfall(capsys):
    print("path plates of 66 um or more meet 0.5 GHz wholly with a shortfall near 10, smaller ones meet nothing "
          "with a shortfall near 1, so the search must end on a plate of 66 um or more")

    def evaluate(sizing):
        side = sizing["z1_path"]["capacitor"]["w_um"]
        if side >= 66.0:
            return optimise.area(sizing), 10.0 - 0.1 * (side - 66.0), (True, False, False)
        return optimise.area(sizing), 1.0 + 0.01 * (66.0 - side), (False, False, False)

    search = optimise.Search("miller", evaluate, _settings(population=2, generations=3, polish_evaluations=20),
                             lo_settings=[0.5e9, 1e9, 2e9])
    result = search.run()
    output = capsys.readouterr().out
    print(output)
    print(result.values, result.shortfall, result.met)
    assert result.met == (True, False, False)
    assert result.values["path_side_um"] >= 66.0
    assert "generation 1:" in output and "met at 0.5 GHz" in output


def test_search_refuses_a_candidate_of_another_setting_count():
    print("a search over three LO settings must raise on a candidate judged at one")
    search = optimise.Search("miller", lambda sizing: (1.0, 0.0), _settings(), lo_settings=[0.5e9, 1e9, 2e9])
    with pytest.raises(optimise.OptimiseError, match="judged at 1 LO settings"):
        search.score([0] * len(search.variables))


@pytest.mark.parametrize("option", ["miller", "direct"])
def test_every_grid_point_is_a_valid_sizing(option, tmp_path):
    print(f"{option}: the corners of the grid must give sizing files on the layout grid with even fingers")
    chosen = optimise.variables(option)
    for corner in ("low", "high"):
        values = {variable.name: variable.value(0 if corner == "low" else variable.steps) for variable in chosen}
        path = sizing_file.write(optimise.sizing_of(option, values), tmp_path / f"{corner}.json")
        loaded = sizing_file.load(path)
        for device in ("nmos", "pmos"):
            assert loaded["gm1"][device]["ng"] % 2 == 0
        assert loaded["z1_path"]["switch"]["ng"] % 2 == 0
        scaling.units("switch", loaded["z1_path"]["switch"])


def test_variables_stay_inside_the_parasitic_fit():
    print("the Miller option's switch, plate, trim and gm1 ranges must lie inside the fitting set and the drawable bank")
    ranges = {variable.name: (variable.value(0), variable.value(variable.steps)) for variable in optimise.variables("miller")}
    assert ranges["switch_fingers"] == (2, 8)
    assert ranges["path_side_um"] == (48, 72)
    assert ranges["trim_side_um"] == (8, 14)
    assert ranges["trim_finger_um"] == (1, 2)
    assert 100 <= 15 * ranges["nmos_fingers"][0] and 15 * ranges["nmos_fingers"][1] <= 250
    assert ranges["input_side_um"] == (55, 74)


# Figures that signoff does not simulate

def test_objective_by_hand():
    print("the objective of the hand sizing by hand: 8 plates of 72 um, 2 of 65 um, one of 70 um, and 8 switches")
    loaded = sizing_file.load(HAND)
    mim = 8 * 72 * 72 + 2 * 65 * 65 + 70 * 70
    switch = 8 * 12 * (2 * 0.34 + 4 * 0.13 + 3 * 0.38)
    print(f"MIM {mim} um2, switches {switch:.2f} um2")
    assert equations.mim_area(loaded) == pytest.approx(mim)
    assert optimise.switch_area(loaded) == pytest.approx(switch)
    assert optimise.area(loaded) == pytest.approx(mim + switch)


# Specification and sizing files

@pytest.mark.parametrize("case, message", [
    ("predict_limits_garbled.toml", "not valid TOML"),
    ("size_spec_contradictory.toml", "contradictory"),
    ("size_spec_repeated.toml", "both bind gain_db"),
    ("size_spec_text_limit.toml", "not a number"),
    ("no_such_spec.toml", "cannot read"),
])
def test_bad_specification_writes_no_sizing(capsys, tmp_path, case, message):
    print(f"size with {case} must exit 2 with '{message}' and write no sizing file")
    out = tmp_path / "sizing.json"
    assert cli.main(["size", "--spec", str(CASES / case), "--sizing", str(out), "--report", str(tmp_path / "size.md")]) == 2
    assert message in capsys.readouterr().err
    assert not out.exists() and not (tmp_path / "size.md").exists()


def test_equation_rerun_needs_settings(capsys, tmp_path):
    print("an equation-only rerun of a sizing file without optimiser settings must exit 2")
    out = tmp_path / "rerun.json"
    assert cli.main(["size", "--equations-only", "--sizing", str(HAND), "--out", str(out)]) == 2
    assert "holds no optimiser settings" in capsys.readouterr().err
    assert not out.exists()


@pytest.mark.parametrize("change, message", [
    ({"seed": -1}, "optimiser.seed"),
    ({"rounds": 2.5}, "optimiser.rounds"),
    ({"margins": {"gain": "half"}}, "optimiser.margins.gain"),
    ({"margin_step": {"gain": float("inf")}}, "optimiser.margin_step.gain"),
    ({"extra": 1}, "exactly"),
])
def test_garbled_optimiser_section_fails(write_sizing, change, message):
    print(f"an optimiser section with {change} must fail naming {message}")
    loaded = json.loads(HAND.read_text())
    loaded["optimiser"] = {"seed": 1, "population": 2, "generations": 3, "polish_evaluations": 4, "rounds": 3,
                           "margins": {"gain": 0.5}, "margin_step": {"gain": 0.5}}
    loaded["optimiser"].update(change)
    with pytest.raises(sizing_file.SizingError, match=message):
        sizing_file.load(write_sizing(loaded))


def test_sizing_text_round_trips(tmp_path):
    print("the hand sizing written again must give the same text")
    loaded = sizing_file.load(HAND)
    assert sizing_file.dumps(loaded) == HAND.read_text()


def test_committed_sizing_names_its_search():
    print("the committed sizing must carry the seed, counts and margins that reproduce it")
    loaded = sizing_file.load(SIZING)
    assert "optimiser" in loaded
    assert loaded["optimiser"]["rounds"] <= 3
    assert set(loaded["optimiser"]["margins"]) <= set(optimise.MARGINS)


# Scaled device figures

def test_scaled_devices_against_their_own_characterisation(tmp_path):
    print("devices scaled from the units must equal their own drawn characterisation at tt and slow_hot")
    values = {"switch_fingers": 6, "path_side_um": 61.3, "nmos_fingers": 12, "pmos_fingers": 18,
              "feedback_length_um": 3.305, "input_side_um": 58.2, "feedback_side_um": 66.6}
    loaded = sizing_file.load(sizing_file.write(optimise.sizing_of("miller", values), tmp_path / "sizing.json"))
    corners = ("tt", "slow_hot")
    scaled = scaling.characterise(loaded, corners)
    direct = devices.characterise(loaded, corners, drawn=True)
    largest = 0.0
    for corner in corners:
        for cell, cell_devices in direct[corner].items():
            for device, result in cell_devices.items():
                for key, reference in result.items():
                    reference = [reference] if isinstance(reference, float) else list(reference)
                    value = scaled[corner][cell][device][key]
                    value = [value] if isinstance(value, float) else list(value)
                    error = max(abs(a - b) for a, b in zip(value, reference)) / max(abs(b) for b in reference)
                    largest = max(largest, error)
                    assert error < 1e-4, f"{corner} {device} {key}: {error:.2e}"
    print(f"largest relative error {largest:.1e}")


@pytest.mark.parametrize("device, entry, message", [
    ("switch", {"w_um": 36, "l_um": 0.13, "ng": 3}, "even count"),
    ("switch", {"w_um": 40, "l_um": 0.13, "ng": 4}, "finger width"),
    ("nmos", {"w_um": 150, "l_um": 0.15, "ng": 10}, "length"),
])
def test_size_the_units_cannot_give_fails(device, entry, message):
    print(f"{device} {entry} must raise '{message}'")
    with pytest.raises(devices.DeviceError, match=message):
        scaling.units(device, entry)


def test_unit_weights_by_hand():
    print("six fingers are twice the four-finger unit less the two-finger one")
    units, features = scaling.units("switch", {"w_um": 72, "l_um": 0.13, "ng": 6})
    weights = scaling.weights(units, features, {"w_um": 72, "l_um": 0.13, "ng": 6})
    assert [unit["ng"] for unit in units] == [2, 4]
    assert weights == pytest.approx([-1.0, 2.0])
    assert math.fsum(weights) == pytest.approx(1.0)


# Rounds of the Miller option

class FakeModel:
    corners = ["tt"]
    lo_settings = [2e9]

    def __init__(self, limits):
        self.limits = limits


def _fake_rounds(monkeypatch, limits, gains):
    """Run size_miller with the search and the extracted runs replaced: round N finds path plate 40 + N
    and its extracted tile has gains[N - 1] on both sides."""
    calls = {"margins": [], "verify": 0}

    def optimum(option, model, margins, settings):
        calls["margins"].append(dict(margins))
        number = len(calls["margins"])
        values = {variable.name: variable.value(0) for variable in optimise.variables(option)}
        values["path_side_um"] = 40 + number
        result = optimise.Result(values, optimise.sizing_of(option, values), 1.0, 0.0, (True,), 1)
        return optimise.Optimum(option, result, optimise.Prediction({}, None, None, None), dict(margins), 0)

    def verify(sizing, folder, tag, points, max_step=None, codes=None):
        calls["verify"] += 1
        gain = gains[int(sizing["z1_path"]["capacitor"]["w_um"]) - 41]
        return {point: _point(gain, gain, -12.0, -12.0, 25.0, 4.0) for point in points}

    monkeypatch.setattr(optimise, "optimum", optimum)
    monkeypatch.setattr(optimise, "verify", verify)
    return optimise.size_miller(FakeModel(limits), _settings(rounds=3), {"gain": 0.5}, {"gain": 0.5}, "unused"), calls


def test_a_missed_row_raises_its_margin_and_a_met_round_stops(monkeypatch, limits):
    print("round 1 misses gain, so round 2 runs with the gain margin raised by its step, meets, and is kept")
    (kept, history), calls = _fake_rounds(monkeypatch, limits, [11.5, 12.5, 13.0])
    assert [entry.missed for entry in history] == [["gain"], []]
    assert calls["margins"] == [{"gain": 0.5}, {"gain": 1.0}]
    assert kept.number == 2


@pytest.mark.parametrize("gains, kept_round", [
    ([11.8, 11.2, 11.5], 1),
    ([11.2, 11.5, 11.8], 3),
])
def test_every_round_missing_keeps_the_least_miss_in_both_orders(monkeypatch, limits, gains, kept_round):
    print(f"extracted gains {gains} over three rounds must keep round {kept_round}")
    (kept, history), calls = _fake_rounds(monkeypatch, limits, gains)
    assert len(history) == 3 and calls["verify"] == 3
    assert [margins["gain"] for margins in calls["margins"]] == [0.5, 1.0, 1.5]
    assert kept.number == kept_round


@pytest.mark.parametrize("box, runs", [(200001.0, False), (199999.0, True)])
def test_direct_option_past_the_area_row_gets_no_runs(monkeypatch, limits, box, runs):
    print(f"a direct optimum with a predicted box of {box:.0f} um2 must {'get its tt runs' if runs else 'get no runs'}")
    verify_calls = []

    def optimum(option, model, margins, settings):
        values = {variable.name: variable.value(0) for variable in optimise.variables(option)}
        result = optimise.Result(values, optimise.sizing_of(option, values), 1.0, 0.0, (True,), 1)
        return optimise.Optimum(option, result, optimise.Prediction(None, None, {"area_um2": box}, None), {}, 0)

    def verify(sizing, folder, tag, points, max_step=None, codes=None):
        verify_calls.append(points)
        return {}

    monkeypatch.setattr(optimise, "optimum", optimum)
    monkeypatch.setattr(optimise, "verify", verify)
    model = FakeModel(limits)
    model.lo_settings = [0.5e9, 1e9, 2e9]
    _, simulated = optimise.size_direct(model, _settings(), {}, "unused")
    assert (simulated is not None) is runs
    assert verify_calls == ([[("tt", 0.5e9), ("tt", 1e9), ("tt", 2e9)]] if runs else [])


# Sizing report

@pytest.mark.parametrize("name, predicted, simulated, expected", [
    ("gain", 12.4, 11.6, ("no", "simulated")),
    ("gain", 11.6, 12.4, ("yes", "simulated")),
    ("noise_figure", 4.4, None, ("yes", "predicted")),
    ("noise_figure", 4.6, None, ("no", "predicted")),
    ("tile_area", 199999.0, None, ("yes", "floorplan model")),
    ("tile_area", 200001.0, None, ("no", "floorplan model")),
])
def test_report_judges_each_row_on_its_named_source(monkeypatch, limits, name, predicted, simulated, expected):
    print(f"{name}: predicted {predicted}, simulated {simulated} must read {expected}")
    figure = {"gain": "gain_db", "noise_figure": "nf_db", "tile_area": "area_um2"}[name]
    _, sense, limit = limits[figure]
    where = optimise.FLOORPLAN if name == "tile_area" else "slow_hot_bcs, 2 GHz, upper"
    values = {variable.name: variable.value(0) for variable in optimise.variables("miller")}
    sizing = optimise.sizing_of("miller", values)
    result = optimise.Result(values, sizing, optimise.area(sizing), 0.0, (True,), 1)
    prediction = optimise.Prediction(None, None, {"area_um2": 1.0}, {name: (predicted, where, sense, limit)})
    found = optimise.Optimum("miller", result, prediction, {}, 0)
    simulated_worst = {} if simulated is None else {name: (simulated, "tt, 2 GHz, lower")}
    monkeypatch.setattr(predict, "worst_rows", lambda *args: simulated_worst)
    text = optimise.format_option(found, {"unused": {}} if simulated is not None else None, limits)
    row = next(line for line in text.splitlines() if line.startswith(f"| {name} |"))
    cells = [cell.strip() for cell in row.strip("|").split("|")]
    print(row)
    assert tuple(cells[-2:]) == expected
    assert "Judged on" in text and "simulated worst figure where a row has one" in text


# Shortfall of each LO setting

def _prediction(gains, limits):
    """A prediction whose LO settings have the given gain on both sides, every other rf row met."""
    rf = {("tt", flo): _point(gain, gain, -12.0, -12.0, 25.0, 4.0) for flo, gain in gains.items()}
    worst = predict.worst_rows(rf, None, None, optimise.simulated_rows(limits))
    return optimise.Prediction(rf, None, None, worst)


@pytest.mark.parametrize("order", [(0.5e9, 2e9), (2e9, 0.5e9)])
def test_each_setting_counts_its_own_miss(limits, order):
    print("gain 1 dB short at 2 GHz only counts 1 dB; short by 0.6 dB at both settings counts 1.2 dB, in both orders")
    rows_ = [row for row in optimise.rows(limits, "miller") if row.figure in optimise.SIMULATED]
    one = _prediction({flo: 11.0 if flo == 2e9 else 13.0 for flo in order}, limits)
    both = _prediction({flo: 11.4 for flo in order}, limits)
    assert optimise.shortfall(optimise.judge_each_setting(rows_, one, {})) == pytest.approx(1.0)
    assert optimise.shortfall(optimise.judge_each_setting(rows_, both, {})) == pytest.approx(1.2)
    assert optimise.shortfall(optimise.judge(rows_, both.worst, {})) == pytest.approx(0.6)


def test_each_setting_just_inside_its_limit_counts_nothing(limits):
    rows_ = [row for row in optimise.rows(limits, "miller") if row.figure in optimise.SIMULATED]
    prediction = _prediction({0.5e9: 12.0, 1e9: 12.001}, limits)
    assert optimise.shortfall(optimise.judge_each_setting(rows_, prediction, {})) == 0.0


# LO settings met

def _rf_rows(limits):
    return [row for row in optimise.rows(limits, "miller") if row.figure in optimise.SIMULATED]


@pytest.mark.parametrize("gain, met", [(12.0, (True, True, True)), (11.999, (True, False, True))])
def test_setting_just_past_its_limit_is_not_met(limits, gain, met):
    print(f"a gain of {gain} dB at 1 GHz, 13 dB elsewhere, must meet {met}")
    prediction = _prediction({0.5e9: 13.0, 1e9: gain, 2e9: 13.0}, limits)
    score = optimise.score_settings(_rf_rows(limits), prediction, {}, 1000.0)
    print(score)
    assert score.met == met
    assert (score.shortfall == 0) is all(met)


@pytest.mark.parametrize("order", [(0.5e9, 1e9, 2e9), (2e9, 1e9, 0.5e9)])
def test_settings_met_lowest_first_in_both_orders(limits, order):
    print(f"a gain miss at 0.5 GHz only, settings given in the order {order}, must read (no, yes, yes)")
    prediction = _prediction({flo: 11.0 if flo == 0.5e9 else 13.0 for flo in order}, limits)
    score = optimise.score_settings(_rf_rows(limits), prediction, {}, 1000.0)
    assert score.met == (False, True, True)
    assert score.shortfall == pytest.approx(1.0)


def test_setting_met_counts_the_margin(limits):
    print("a gain of 12.3 dB at every setting meets them all, and none with a gain margin of 0.5 dB")
    prediction = _prediction({0.5e9: 12.3, 1e9: 12.3, 2e9: 12.3}, limits)
    assert optimise.score_settings(_rf_rows(limits), prediction, {}, 1000.0).met == (True, True, True)
    assert optimise.score_settings(_rf_rows(limits), prediction, {"gain": 0.5}, 1000.0).met == (False, False, False)


@pytest.mark.parametrize("box, met", [(199999.0, (True, True, True)), (200001.0, (False, False, False))])
def test_missed_row_without_a_setting_fails_every_setting(limits, box, met):
    print(f"every rf row met at every setting and a tile box of {box:.0f} um2 must meet {met}")
    rows_ = _rf_rows(limits) + [row for row in optimise.rows(limits, "miller") if row.name == "tile_area"]
    prediction = _prediction({0.5e9: 13.0, 1e9: 13.0, 2e9: 13.0}, limits)
    prediction.worst["tile_area"] = (box, optimise.FLOORPLAN, "max", 200000.0)
    score = optimise.score_settings(rows_, prediction, {}, 1000.0)
    print(score)
    assert score.met == met
    assert (score.shortfall == 0) is all(met)


class SideModel(FakeModel):
    """Gains by path plate: under 56 um the equations fail, under 66 um every setting misses by 0.5 dB,
    and from 66 um 0.5 GHz is met while 1 and 2 GHz miss by 2 and 3 dB."""

    lo_settings = [2e9, 0.5e9, 1e9]

    def predict(self, sizing):
        side = sizing["z1_path"]["capacitor"]["w_um"]
        if side < 56.0:
            raise equations.EquationError("no band-pass fit")
        gains = {0.5e9: 13.0, 1e9: 10.0, 2e9: 9.0} if side >= 66.0 else dict.fromkeys(self.lo_settings, 11.5)
        return _prediction(gains, self.limits)


def test_optimum_keeps_the_setting_it_meets(limits):
    print("an optimum over a model whose least summed shortfall meets no setting must end meeting 0.5 GHz")
    settings = _settings(population=2, generations=3, polish_evaluations=20)
    found = optimise.optimum("miller", SideModel(limits), {}, settings, _rf_rows(limits))
    print(found.result.values, found.result.shortfall, found.result.met, f"{found.unjudged} undescribed")
    assert found.result.met == (True, False, False)
    assert found.result.shortfall == pytest.approx(5.0)
    assert found.unjudged > 0
