"""Run ledger and mismatch sample estimates"""

import importlib.util

import pytest

from conftest import ROOT


def script(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


mc = script("mc")
seconds = script("seconds")


def test_expected_time_by_hand():
    # 30 samples on 2 cores at 40 s and at 90 s a run: 15 rounds of each
    minutes = mc.expected_minutes(30, ["1g", "2g"], {"1g": 40.0, "2g": 90.0}, 2)
    print(f"30 samples at 1 and 2 GHz on 2 cores: {minutes:.2f} min, by hand 15 x 130 s = 32.5 min")
    assert minutes == pytest.approx(32.5)
    assert mc.expected_minutes(31, ["1g"], {"1g": 60.0}, 2) == pytest.approx(16.0)


def test_committed_table_gives_every_setting():
    for view in ("schematic", "extracted"):
        for flo in ("0.5g", "1g", "2g"):
            value = mc.seconds_per_run(mc.SECONDS, view, flo)
            print(f"{view} at {flo}: {value:.1f} s")
            assert value > 0


@pytest.mark.parametrize("text, message", [
    (None, "cannot read"),
    ("[rf.schematic\n", "not TOML"),
    ('[rf.schematic]\n"2g" = 90.0\n', "no rf seconds for the schematic tile at 1g"),
    ('[rf.schematic]\n"1g" = "forty"\n', "must be a positive number"),
    ('[rf.schematic]\n"1g" = -40.0\n', "must be a positive number"),
])
def test_bad_table_fails(tmp_path, text, message):
    path = tmp_path / "seconds.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(mc.LedgerError, match=message):
        mc.seconds_per_run(path, "schematic", "1g")


def test_no_samples_fails():
    with pytest.raises(mc.LedgerError, match="at least 1"):
        mc.expected_minutes(0, ["1g"], {"1g": 40.0}, 2)


def write_run(folder, name, text):
    run = folder / "rf" / name
    run.mkdir(parents=True)
    if text is not None:
        (run / "command.log").write_text(text)


def test_run_seconds_by_bench_and_setting(tmp_path):
    write_run(tmp_path, "tt_cload_200f_flo_2g_offset_inband_5meg", "rf: ngspice ran 90.5 s; largest at x\n")
    write_run(tmp_path, "tt_cload_200f_flo_0.5g_offset_inband_5meg", "rf: ngspice ran 30.0 s; largest at x\n")
    found = seconds.run_seconds(tmp_path)
    print(found)
    assert found == {("rf", "2g"): [90.5], ("rf", "0.5g"): [30.0]}


@pytest.mark.parametrize("text, message", [(None, "cannot read"), ("rf: error: no figures\n", "names no ngspice time")])
def test_run_without_a_time_fails(tmp_path, text, message):
    write_run(tmp_path, "tt_cload_200f_flo_1g_offset_inband_5meg", text)
    with pytest.raises(seconds.SecondsError, match=message):
        seconds.run_seconds(tmp_path)


def test_empty_run_fails(tmp_path):
    with pytest.raises(seconds.SecondsError, match="holds no bench runs"):
        seconds.run_seconds(tmp_path)


@pytest.mark.parametrize("order", [[100.0, 10.0, 10.0, 80.0], [10.0, 80.0, 100.0, 10.0]])
def test_projection_in_both_orders(order):
    # Longest first: 100 and 80 on two cores, then both 10 s runs onto the second, so 100 s at most
    minutes = seconds.projection({("rf", "1g"): order}, 2)
    print(f"runs {order} on 2 cores: {60 * minutes:.0f} s")
    assert minutes * 60 == pytest.approx(100.0)
