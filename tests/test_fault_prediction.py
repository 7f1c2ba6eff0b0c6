"""Predicted effect of the planted faults"""

import importlib.util
from dataclasses import dataclass

import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("fault_prediction", ROOT / "benches" / "fault_prediction.py")
fault_prediction = importlib.util.module_from_spec(spec)
spec.loader.exec_module(fault_prediction)


@dataclass
class StandInStage:
    paths: int
    c_path: float
    r_on: float


def test_open_path_takes_an_eighth_of_the_filter_away():
    stage = StandInStage(paths=8, c_path=8e-12, r_on=28.0)
    opened = fault_prediction.open_path(stage)
    print(f"one path open: {opened.c_path * 1e12:.3f} pF and {opened.r_on:.3f} ohm from 8 pF and 28 ohm")
    assert opened.c_path == pytest.approx(7e-12)
    assert opened.r_on == pytest.approx(32.0)

    # Keep each path's R_on C
    assert opened.c_path * opened.r_on == pytest.approx(stage.c_path * stage.r_on)


def test_missing_sizing_fails(tmp_path, capsys):
    status = fault_prediction.main(["--sizing", str(tmp_path / "none.json")])
    print(capsys.readouterr().err.strip())
    assert status == 2
