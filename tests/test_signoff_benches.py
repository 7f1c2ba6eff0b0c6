"""Sign-off benches on the committed tile"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from bareareasizer import benches, device_check, equations, devices, predict, sizing, spice
from conftest import CASES, HAND, ROOT, SIZING

CELLS = [ROOT / "cells" / f"{cell}.spice" for cell in ("gm1", "z1_path", "gm1_z1_tile")]
SWITCHES = [device_check.Device("xdut.xpath1.xswitch", "sg13_lv_nmos", {}),
            device_check.Device("xdut.xpath2.xswitch", "sg13_lv_nmos", {})]


def header(path, corner, parameters):
    """A header as signoff writes it for a command bench, with the kit's sections of one corner."""
    lines = [f"* {corner}", *spice.model_lines(corner), ".param vdd=1.2"]
    lines += [f".param {name}={value}" for name, value in parameters.items()]
    path.write_text("\n".join(lines) + "\n")
    return path


def netlist(path):
    path.write_text("\n".join(cell.read_text() for cell in CELLS))
    return path


def test_code_follows_the_table():
    loaded = sizing.load(SIZING)
    for corner, flo in (("fast_cold", 0.5e9), ("slow_hot_bcs", 0.5e9), ("tt", 2e9)):
        code = benches.code_for(corner, flo)
        print(f"{corner} at {flo / 1e9:g} GHz: code {code}")
        assert code == loaded["codes"][f"{flo / 1e9:g}"][corner]


def test_sizing_without_a_bank_runs_at_code_zero():
    assert benches.code_for("tt", 1e9, HAND) == 0


def test_unknown_corner_or_setting_fails():
    with pytest.raises(sizing.CodeTableError, match="no code for nokit_corner"):
        benches.code_for("nokit_corner", 1e9)
    with pytest.raises(sizing.CodeTableError, match="at 3 GHz"):
        benches.code_for("tt", 3e9)


def test_missing_environment_fails():
    with pytest.raises(benches.BenchError, match="SIGNOFF_NETLIST"):
        benches.environment(("HEADER", "NETLIST"), {"SIGNOFF_HEADER": "header.spice"})


@pytest.mark.parametrize("deck, message", [
    ("* no control\nr1 a 0 1\n.end\n", "exactly one .endc"),
    ("* two saves\n.control\nsave v(a)\nsave v(b)\ntran 1n 10n\n.endc\n.end\n", "exactly one save command"),
])
def test_deck_that_cannot_take_the_checks_fails(deck, message):
    with pytest.raises(benches.BenchError, match=message):
        benches.insert_control(deck, ["echo x"], ["save v(c)"])


def test_every_switch_of_the_tile_is_found(tmp_path):
    deck = benches.signoff_deck("noise", header(tmp_path / "header.spice", "tt", {}), netlist(tmp_path / "cells.spice"), {})
    found = benches.switches((tmp_path / "cells.spice").read_text(), deck)
    gates = sorted({device.nodes["g"] for device in found})
    print(f"{len(found)} switches on {', '.join(gates)}")
    assert len(found) == 8 * 6
    assert gates == [f"lo{index}" for index in range(1, 9)] + [f"trim{bit}" for bit in range(5)]


def test_switches_of_an_extracted_tile_are_found(tmp_path):
    cells = CASES / "switches_extracted.spice"
    deck = benches.signoff_deck("noise", header(tmp_path / "header.spice", "tt", {}), cells, {})
    found = benches.switches(cells.read_text(), deck)
    gates = sorted(device.nodes["g"] for device in found)
    print(f"{len(found)} switches on {', '.join(gates)}")
    assert gates == ["lo8", "xdut.lo1__label0xt0", "xdut.trim2__label13xt1"]


def test_missing_conductance_fails():
    found = device_check.devices("\n".join(cell.read_text() for cell in CELLS),
                                 ["xdut in out lo1 lo2 lo3 lo4 lo5 lo6 lo7 lo8 trim0 trim1 trim2 trim3 trim4 vdd 0 "
                                  "gm1_z1_tile"])[:2]
    with pytest.raises(benches.BenchError, match="no conductance for switch"):
        benches.read_conductances("swg_0 = 1e-8\n", found)
    with pytest.raises(benches.BenchError, match="not a number"):
        benches.read_conductances("swg_0 = 1e-8\nswg_1 = nan?\n", found)


@pytest.mark.parametrize("log, message", [
    ("swg_0 = nan\nswg_1 = 5e-06\n", "xpath1.xswitch: conductance 'nan' is not a finite number"),
    ("swg_0 = 5e-06\nswg_1 = inf\n", "xpath2.xswitch: conductance 'inf' is not a finite number"),
    ("swg_0 = 5e-06\nswg_1 = 1e-08\nswg_0 = 1e-08\n", "swg_0 is printed twice"),
    ("swg_0 = 1e-08\nswg_1 = 1e-08\nswg_7 = 1e-08\n", "swg_7, which names no switch"),
])
def test_garbled_conductance_fails(log, message):
    print(f"log {log!r} must be refused with {message!r}")
    with pytest.raises(benches.BenchError, match=message):
        benches.read_conductances(log, SWITCHES)


def test_every_printed_conductance_is_read():
    values = benches.read_conductances("swg_1 = -2.5e-09\nswg_0 = 1.000000e-06\n", SWITCHES)
    assert values == [(SWITCHES[0], 1e-6), (SWITCHES[1], -2.5e-9)]


def test_noise_bench_against_the_equations_and_an_off_switch(tmp_path, needs_ngspice):
    run = tmp_path / "run"
    run.mkdir()
    figures, where = benches.signoff_noise(run, header(tmp_path / "header.spice", "tt", {"fnoise": "1g", "cload": "200f"}),
                                           netlist(tmp_path / "cells.spice"))
    print(f"noise bench at tt: NF {figures['nf_db']:.3f} dB, largest switch conductance "
          f"{figures['switch_g_max_us']:.5f} uS at {where}")

    # Noise figure against the equations of the same schematic
    loaded = sizing.load(SIZING)
    stage = equations.build_stage(loaded, "tt", devices.characterise(loaded, ("tt",)))
    code = sizing.table(loaded, "tt", predict.NOISE_FREQUENCY)
    model = equations.noise_figure(equations.coded(stage, code), 1e9)
    print(f"equations: NF {model:.3f} dB at code {code}")
    assert abs(figures["nf_db"] - model) <= 0.5

    # Largest switch against the same device alone, 1 mV across it
    bit = max(range(sizing.TRIM_BITS), key=lambda index: sizing.trim_switch(loaded, index)["w_um"])
    widest = sizing.trim_switch(loaded, bit)
    if widest["w_um"] < loaded["z1_path"]["switch"]["w_um"]:
        widest = loaded["z1_path"]["switch"]
    _, values = benches.run("signoff_benches_switch_off", "checks/switch_off", "tt", [],
                            {"switch_w": f"{widest['w_um']}u", "switch_l": f"{widest['l_um']}u",
                             "switch_ng": widest["ng"]}, figures=["g_off"])
    print(f"widest switch alone ({widest['w_um']} um, {widest['ng']} fingers): {1e6 * values['g_off']:.5f} uS")
    assert figures["switch_g_max_us"] == pytest.approx(1e6 * values["g_off"], rel=0.05)


def bench_copy(tmp_path, fault):
    """A copy of the package, benches, sizing and cells, with a planted fault applied when one is named."""
    copy = tmp_path / "copy"
    for folder in ("bareareasizer", "benches", "sizing", "cells"):
        shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))
    if fault:
        patch = ROOT / "tests" / "faults" / f"{fault}.patch"
        applied = subprocess.run(["patch", "-p1", "-d", str(copy), "-i", str(patch)], capture_output=True, text=True)
        assert applied.returncode == 0, applied.stdout + applied.stderr
    return copy


def run_bench(copy, tmp_path, bench, corner, parameters):
    run = tmp_path / "run"
    run.mkdir()
    environment = dict(os.environ, PYTHONPATH=str(copy), SIGNOFF_DIR=str(run), SIGNOFF_CORNER=corner,
                       SIGNOFF_HEADER=str(header(tmp_path / "header.spice", corner, parameters)),
                       SIGNOFF_NETLIST=str(netlist(tmp_path / "cells.spice")))
    environment |= {f"SIGNOFF_{name.upper()}": value for name, value in parameters.items()}
    return subprocess.run([sys.executable, "-m", "bareareasizer.benches", bench], cwd=copy, env=environment,
                          capture_output=True, text=True, timeout=1800)


@pytest.mark.parametrize("fault, status, message", [
    (None, 0, "switch_g_max_us = "),
    ("noise_lo1_high", 1, "so it is not off"),
])
def test_noise_bench_fails_when_a_switch_is_on(tmp_path, needs_ngspice, fault, status, message):
    result = run_bench(bench_copy(tmp_path, fault), tmp_path, "noise", "tt", {"fnoise": "1g", "cload": "200f"})
    print(f"{fault or 'clean copy'}: exit {result.returncode}\n{result.stdout}{result.stderr}")
    assert result.returncode == status and message in result.stdout + result.stderr


def test_rf_bench_fails_past_the_device_rating(tmp_path, needs_ngspice):
    result = run_bench(bench_copy(tmp_path, "rf_lo_over_rating"), tmp_path, "rf", "tt",
                       {"flo": "0.5g", "cload": "200f", "offset_inband": "5meg", "offset_edge": "10meg",
                        "offset_blocker": "100meg"})
    print(f"LO1 at 1.5 V: exit {result.returncode}\n{result.stdout}{result.stderr}")
    assert result.returncode == 1 and "over the 1.32 V rating" in result.stderr
    assert "xpath1.xswitch" in result.stderr


def test_largest_conductance_in_both_orders():
    for values, largest in (([1e-8, -3e-8], 3e-8), ([5e-6, 1e-8], 5e-6)):
        for order in (values, values[::-1]):
            device, value = benches.largest_conductance(list(zip(SWITCHES, order)))
            print(f"{order}: largest {device.name} at {value:g} S")
            assert device == SWITCHES[[abs(item) for item in order].index(largest)] and value == largest
    with pytest.raises(benches.BenchError, match="no switch conductance"):
        benches.largest_conductance([])


@pytest.mark.parametrize("values", [[float("nan"), 5e-6], [5e-6, float("nan")]])
def test_largest_conductance_refuses_nan_in_either_place(values):
    print(f"{values}: a NaN must not hide the 5 uS switch")
    with pytest.raises(benches.BenchError, match="not a finite number"):
        benches.largest_conductance(list(zip(SWITCHES, values)))


@pytest.mark.parametrize("printed, status, message", [
    ("1.000000e-06", 0, "switch_g_max_us = 1\n"),
    ("1.001000e-06", 1, "conducts 1.001 uS, so it is not off"),
    ("nan", 1, "is not a finite number"),
])
def test_noise_bench_at_the_off_limit(tmp_path, monkeypatch, capsys, printed, status, message):
    netlist_path = tmp_path / "cells.spice"
    netlist_path.write_text("* cells\n")
    for name, value in (("HEADER", tmp_path / "header.spice"), ("NETLIST", netlist_path), ("DIR", tmp_path)):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))

    # Stand in for the netlist's switches and for ngspice, which prints the forced figure first
    def run_in(folder, deck, figures, timeout):
        assert "let swg_1 = @n.xdut.xpath2.xswitch.nsg13_lv_nmos[gds]" in deck
        (Path(folder) / "run.log").write_text(f"swg_0 = {printed}\nswg_1 = 5.000000e-12\nnf_db = 2.5\n")
        return {"nf_db": 2.5, "seconds": 0.1}

    monkeypatch.setattr(benches, "switches", lambda text, deck: SWITCHES)
    monkeypatch.setattr(benches.spice, "run_in", run_in)
    result = benches.main(["noise"])
    output = capsys.readouterr()
    print(f"swg_0 = {printed}: exit {result}\n{output.out}{output.err}")
    assert result == status and message in output.out + output.err


def test_bench_module_loads_no_equations_or_hdl21():
    heavy = ("bareareasizer.equations", "bareareasizer.trim", "hdl21")
    code = f"import sys, bareareasizer.benches; print(sorted(name for name in {heavy!r} if name in sys.modules))"
    result = subprocess.run([sys.executable, "-c", code], cwd=ROOT, env=dict(os.environ, PYTHONPATH=str(ROOT)),
                            capture_output=True, text=True, timeout=120)
    print(f"loaded by bareareasizer.benches: {result.stdout.strip()}{result.stderr}")
    assert result.returncode == 0 and result.stdout.strip() == "[]"
