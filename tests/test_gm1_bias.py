"""Self-bias of the generated gm1 netlist"""

import shutil
import subprocess

import pytest

from bareareasizer import netlist, spice
from conftest import HAND, ROOT

# Hand calculation in the design notes, section Hand sizing
HAND_FIGURES = {"v(out)": 0.578, "supply_ma": 3.58}

# Windows are the measured error of the generated gm1 (0.5708 V, -1.24 %, and 3.743 mA, +4.54 %, at tt)
# plus 0.5 and 1 point, so a pmos 20 % narrow (-3.0 % and -6.5 %) falls outside both.
WINDOWS = {"v(out)": 0.0175, "supply_ma": 0.055}


def bias_deck(cells):
    lines = ["* gm1 self-bias at tt"] + spice.model_lines("tt") + [
        f".include {cells / 'gm1.spice'}",
        "xdut in out vdd 0 gm1",
        "vdd vdd 0 1.2",
        ".control",
        "set num_threads=1",
        "op",
        "let supply_ma = -i(vdd) * 1000",
        "print v(out) v(in) supply_ma",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def error(name, value):
    return value / HAND_FIGURES[name] - 1


def misses(figures):
    """Figures outside their window of the hand calculation, one line each."""
    return [f"{name} = {figures[name]:.4g} is {error(name, figures[name]):+.2%} from the hand "
            f"{HAND_FIGURES[name]}, window {window:.2%}"
            for name, window in WINDOWS.items() if abs(error(name, figures[name])) > window]


def simulate(sizing_path, folder, name):
    netlist.write(sizing_path, folder, cells=("gm1",))
    figures = spice.run(name, bias_deck(folder.resolve()), ["v(out)", "v(in)", "supply_ma"])
    print(f"self-bias {figures['v(out)']:.4f} V ({error('v(out)', figures['v(out)']):+.2%}), "
          f"supply {figures['supply_ma']:.3f} mA ({error('supply_ma', figures['supply_ma']):+.2%})")
    return figures


@pytest.mark.parametrize("name", list(WINDOWS))
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("past, inside", [(-1e-4, True), (1e-4, False)])
def test_tolerance_edges(name, sign, past, inside):
    value = HAND_FIGURES[name] * (1 + sign * (WINDOWS[name] + past))
    other = next(other for other in WINDOWS if other != name)
    print(f"{name} = {value:.5f} against {HAND_FIGURES[name]} must be {'inside' if inside else 'outside'} "
          f"{WINDOWS[name]:.2%}")
    found = misses({name: value, other: HAND_FIGURES[other]})
    if inside:
        assert found == []
    else:
        assert len(found) == 1 and found[0].startswith(f"{name} = ")


def test_gm1_bias_matches_hand_calculation(tmp_path, needs_ngspice):
    print("simulating the generated gm1 of the hand sizing at tt")
    figures = simulate(HAND, tmp_path, "test_gm1_bias")
    assert misses(figures) == []
    assert abs(figures["v(in)"]) < 0.01


def test_bias_check_catches_a_narrow_pmos(tmp_path, needs_ngspice):
    print("with the planted fault gm1_pmos_narrow both the self-bias and the supply current must miss")
    (tmp_path / "sizing").mkdir()
    shutil.copy(HAND, tmp_path / "sizing" / "hand.json")
    patch = ROOT / "tests" / "faults" / "gm1_pmos_narrow.patch"
    applied = subprocess.run(["patch", "-p1", "-d", str(tmp_path), "-i", str(patch)], capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    assert '"w_um": 180' in (tmp_path / "sizing" / "hand.json").read_text()

    figures = simulate(tmp_path / "sizing" / "hand.json", tmp_path / "cells", "test_gm1_bias_narrow_pmos")
    found = misses(figures)
    print("\n".join(found))
    assert [line.split(" = ")[0] for line in found] == list(WINDOWS)


def test_failed_run_raises(tmp_path, needs_ngspice):
    print("a deck that names a missing subcircuit must raise")
    deck = "* broken\nxdut a b nosuchcell\n.control\nop\nprint v(a)\n.endc\n.end\n"
    with pytest.raises(spice.SimulationError, match="failed"):
        spice.run("test_broken", deck, ["v(a)"])


def test_missing_figure_raises(needs_ngspice):
    print("a run that prints no requested figure must raise")
    deck = "* quiet\nr1 a 0 1k\nv1 a 0 1\n.control\nop\n.endc\n.end\n"
    with pytest.raises(spice.SimulationError, match="printed no"):
        spice.run("test_quiet", deck, ["v(a)"])


def test_missing_ngspice_raises(monkeypatch, tmp_path):
    print("a PATH without ngspice must raise, naming ngspice")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SimulationError, match="ngspice is not on PATH"):
        spice.run("test_no_ngspice", "* empty\n.end\n", ["x"])


def test_unknown_corner_raises():
    print("a corner outside the locked five must raise")
    with pytest.raises(spice.SimulationError, match="unknown corner"):
        spice.model_lines("nokit_corner")
