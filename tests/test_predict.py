"""Prediction command"""

import pytest

from bareareasizer import cli, predict
from conftest import CASES, ROOT, SIZING

LIMITS = ROOT / "signoff" / "gm1_z1_tile.limits.toml"


def test_locked_limits_give_every_binding_row():
    print("the locked limits must give the seven binding rows, without the mismatch and stretch rows")
    limits = predict.read_limits(LIMITS)
    names = sorted(name for name, _, _ in limits.values())
    assert names == sorted(["supply_current", "s11", "gain", "rejection", "channel_bandwidth", "noise_figure", "tile_area"])
    assert limits["gain_db"] == ("gain", "min", 12.0)
    assert limits["s11_db"] == ("s11", "max", -10.0)


@pytest.mark.parametrize("case, message", [
    ("no_such_limits.toml", "cannot read"),
    ("predict_limits_garbled.toml", "not valid TOML"),
    ("predict_limits_no_bound.toml", "neither min nor max"),
    ("predict_limits_empty.toml", "no binding"),
])
def test_bad_limits_fail(case, message):
    print(f"{case} must fail with '{message}'")
    with pytest.raises(predict.SpecError, match=message):
        predict.read_limits(CASES / case)


@pytest.mark.parametrize("entries, sense, expected", [
    ([(12.5, "tt"), (11.9, "slow_hot")], "min", (11.9, "slow_hot")),
    ([(11.9, "slow_hot"), (12.5, "tt")], "min", (11.9, "slow_hot")),
    ([(-10.5, "tt"), (-9.8, "fast_cold")], "max", (-9.8, "fast_cold")),
    ([(-9.8, "fast_cold"), (-10.5, "tt")], "max", (-9.8, "fast_cold")),
])
def test_worst_case_in_both_orders(entries, sense, expected):
    print(f"worst of {entries} for a {sense} row must be {expected}")
    assert predict.worst_case(entries, sense) == expected


def test_worst_case_of_nothing_fails():
    print("the worst of no figures must raise")
    with pytest.raises(predict.SpecError, match="no figure"):
        predict.worst_case([], "min")


def test_predict_prints_every_row(capsys, needs_ngspice):
    print("predict on the committed sizing must print every corner, LO setting and side, and every row")
    assert cli.main(["predict", "--sizing", str(SIZING), "--spec", str(LIMITS)]) == 0
    output = capsys.readouterr().out
    for corner in ("tt", "slow_hot", "fast_cold", "slow_hot_bcs", "fast_cold_wcs"):
        for flo in ("0.5", "1", "2"):
            for side in ("lower", "upper"):
                assert f"| {corner} | {flo} | {side} |" in output
    for row in ("supply_current", "s11", "gain", "rejection", "channel_bandwidth", "noise_figure", "tile_area"):
        assert f"| {row} |" in output
    assert "Tile box" in output
    assert "Each figure is schematic / layout-aware." in output
    assert "| Row | Worst, schematic | At | Worst, layout-aware |" in output


def test_predict_refuses_a_garbled_parasitic_table(capsys, needs_ngspice):
    print("predict with a garbled parasitic table must fail and name the table")
    table = CASES / "parasitics_table_garbled.toml"
    assert cli.main(["predict", "--sizing", str(SIZING), "--spec", str(LIMITS), "--parasitics", str(table)]) == 2
    assert "parasitics_table_garbled.toml: not valid TOML" in capsys.readouterr().err


@pytest.mark.parametrize("case, message", [
    ("sizing_truncated.json", "not valid JSON"),
    ("no_such_sizing.json", "cannot read"),
])
def test_predict_refuses_bad_sizing(capsys, case, message):
    print(f"predict with {case} must exit 2 with '{message}'")
    assert cli.main(["predict", "--sizing", str(CASES / case), "--spec", str(LIMITS)]) == 2
    assert message in capsys.readouterr().err


def test_predict_refuses_missing_ngspice(capsys, monkeypatch, tmp_path):
    print("predict with no ngspice on PATH and an empty device cache must exit 2 naming ngspice")
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setattr("bareareasizer.devices.CACHE", tmp_path / "devices")
    assert cli.main(["predict", "--sizing", str(SIZING), "--spec", str(LIMITS)]) == 2
    assert "ngspice is not on PATH" in capsys.readouterr().err
