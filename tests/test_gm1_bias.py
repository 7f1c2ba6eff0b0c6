"""Self-bias of the generated gm1 netlist"""

import pytest

from bareareasizer import netlist, spice
from conftest import HAND

# Hand calculation in the design notes, section Hand sizing
HAND_BIAS_V = 0.578
HAND_SUPPLY_MA = 3.58
TOLERANCE = 0.10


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


def within(value, reference):
    return abs(value - reference) <= TOLERANCE * abs(reference)


@pytest.mark.parametrize("value, reference, inside", [
    (0.578 * 1.099, 0.578, True),
    (0.578 * 1.101, 0.578, False),
    (0.578 * 0.899, 0.578, False),
])
def test_tolerance_edges(value, reference, inside):
    print(f"{value:.4f} against {reference} must be {'inside' if inside else 'outside'} 10 %")
    assert within(value, reference) is inside


def test_gm1_bias_matches_hand_calculation(tmp_path, needs_ngspice):
    print("simulating the generated gm1 of the hand sizing at tt")
    netlist.write(HAND, tmp_path, cells=("gm1",))
    figures = spice.run("test_gm1_bias", bias_deck(tmp_path.resolve()), ["v(out)", "supply_ma"])
    print(f"self-bias {figures['v(out)']:.4f} V (hand {HAND_BIAS_V}), "
          f"supply {figures['supply_ma']:.3f} mA (hand {HAND_SUPPLY_MA})")
    assert within(figures["v(out)"], HAND_BIAS_V)
    assert within(figures["supply_ma"], HAND_SUPPLY_MA)
    assert figures["v(in)"] < 0.01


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
