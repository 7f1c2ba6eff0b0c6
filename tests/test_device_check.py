"""Device terminal voltages"""

import shutil
import subprocess

import pytest

from bareareasizer import benches, device_check, spice
from conftest import CASES, ROOT

TOP = ["xdut a b clk 0 wrapper"]


def cell_pairs():
    return device_check.pairs(device_check.devices((CASES / "device_check_cell.spice").read_text(), TOP))


def test_devices_of_a_nested_cell_carry_their_ngspice_node_names():
    found = device_check.devices((CASES / "device_check_cell.spice").read_text(), TOP)
    print("devices: " + "; ".join(f"{device.name} {device.model} {device.nodes}" for device in found))
    assert [device.name for device in found] == ["xdut.xinner.xswitch", "xdut.xinner.xplate", "xdut.xload"]
    assert found[0].nodes == {"d": "a", "g": "clk", "s": "xdut.xinner.s", "b": "0"}
    assert found[1].nodes == {"plus": "b", "minus": "xdut.xinner.s"}
    assert found[2].nodes == {"1": "b", "2": "0", "bn": "0"}


def test_pairs_skip_terminals_on_one_node():
    found = cell_pairs()
    print(f"{len(found)} pairs: " + ", ".join(device_check.describe(pair) for pair in found))
    # switch: 6 pairs on 4 nodes; plate: 1; resistor: 2 and bn share ground, so 2 pairs
    assert len(found) == 6 + 1 + 2


def test_committed_tile_has_every_device():
    text = "\n".join((ROOT / "cells" / f"{cell}.spice").read_text() for cell in ("gm1", "z1_path", "gm1_z1_tile"))
    top = ["xdut in out lo1 lo2 lo3 lo4 lo5 lo6 lo7 lo8 trim0 trim1 trim2 trim3 trim4 vdd 0 gm1_z1_tile"]
    found = device_check.devices(text, top)
    models = {model: sum(device.model == model for device in found) for model in device_check.TERMINALS}
    print(f"{len(found)} devices: {models}")
    # gm1: 2 MOS, 3 rppd, 3 plates; each of 8 paths: a switch, 5 trim switches and 6 plates
    assert models["sg13_lv_nmos"] == 1 + 8 * 6 and models["sg13_lv_pmos"] == 1
    assert models["rppd"] == 3 and models["cap_cmim"] == 3 + 8 * 6


@pytest.mark.parametrize("case, message", [
    ("device_check_unknown.spice", "neither in the netlist nor a kit device"),
    ("device_check_open.spice", "has no .ends line"),
])
def test_bad_netlist_fails(case, message):
    with pytest.raises(device_check.DeviceCheckError, match=message):
        device_check.devices((CASES / case).read_text(), TOP)


def test_instance_with_too_few_nodes_fails():
    with pytest.raises(device_check.DeviceCheckError, match="4 nodes for the 3 terminals"):
        device_check.devices(".subckt wrapper a b clk gnd\nxload a b clk gnd rppd w=1u l=1u\n.ends\n", TOP)


def log_of(values):
    return "\n".join(f"devv_{index} = {value}" for index, value in enumerate(values)) + "\n"


def test_case_just_past_the_rating_fails():
    found = cell_pairs()
    inside = [0.5] * len(found)
    inside[3] = 1.32
    pair, value = device_check.judge(device_check.read(log_of(inside), found))
    print(f"at the rating: {device_check.describe(pair)} {value} V passes")
    outside = list(inside)
    outside[3] = 1.3201
    with pytest.raises(device_check.DeviceCheckError, match="over the 1.32 V rating"):
        device_check.judge(device_check.read(log_of(outside), found))


def test_largest_pair_in_both_orders():
    found = cell_pairs()[:2]
    for values in ([0.4, 1.1], [1.1, 0.4]):
        pair, value = device_check.largest(device_check.read(log_of(values), found))
        print(f"{values}: largest {device_check.describe(pair)} at {value} V")
        assert value == 1.1 and pair == found[values.index(1.1)]


@pytest.mark.parametrize("log, message", [
    ("", "printed no voltage for 9 of 9"),
    ("devv_0 = 0.5\n", "printed no voltage for 8 of 9"),
    (log_of([0.5] * 9).replace("devv_4 = 0.5", "devv_4 = nan"), "not a finite magnitude"),
    (log_of([0.5] * 9) + "devv_9 = 0.5\n", "names no device pair"),
    (log_of([0.5] * 9) + "devv_2 = 0.6\n", "printed twice"),
])
def test_missing_or_garbled_voltages_fail(log, message):
    with pytest.raises(device_check.DeviceCheckError, match=message):
        device_check.judge(device_check.read(log, cell_pairs()))


def test_missing_waveform_file_fails_the_command(tmp_path):
    result = subprocess.run(["python3", "-m", "bareareasizer.device_check", "--netlist", str(CASES / "device_check_cell.spice"),
                             "--deck", str(CASES / "device_check_hand.sp"), "--log", str(tmp_path / "missing.log")],
                            cwd=ROOT, capture_output=True, text=True)
    print(result.stderr.strip())
    assert result.returncode == 1 and "error" in result.stderr


def test_hand_case_against_ngspice(tmp_path, needs_ngspice):
    deck = (CASES / "device_check_hand.sp").read_text()
    top = device_check.top_cards(deck)
    found = device_check.pairs(device_check.devices(deck, top))
    deck = benches.insert_control(deck, device_check.measure_lines(found), device_check.save_lines(found))
    values = spice.run_in(tmp_path, deck, [])
    pair, value = device_check.largest(device_check.read((tmp_path / "run.log").read_text(), found))
    print(f"plate from a 1 V sine to 0.3 V: {device_check.describe(pair)} at {value:.5f} V, by hand 1.3 V "
          f"({values['seconds']:.1f} s)")
    assert pair.device == "xdut.xplate" and value == pytest.approx(1.3, abs=1e-3)
    for other, volts in device_check.read((tmp_path / "run.log").read_text(), found):
        if other.device == "xdut.xload" and "bn" not in (other.first, other.second):
            assert volts == pytest.approx(0.3, abs=1e-6)
