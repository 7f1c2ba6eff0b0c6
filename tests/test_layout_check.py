"""Layout checks of the tile"""

import math
import subprocess
import sys

import pytest

from bareareasizer import benches, layout_check, spice
from conftest import CASES, ROOT

CASE = CASES / "layout_check_tile.spice"


def lo_layout(path, lengths, labels=None, risers=None):
    """A top cell gm1_z1_tile with one Metal2 LO line of each given length (um), each with its label.

    With risers, each line continues on Metal3 for the given length (um), through a Via2 at the top of its stub.
    """
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("gm1_z1_tile")
    metal2, via2, metal3 = layout.layer(10, 0), layout.layer(29, 0), layout.layer(30, 0)
    text = layout.layer(10, 25)
    for index, length in enumerate(lengths):
        y = 10.0 * index
        top.shapes(metal2).insert(db.DBox(0, y, length, y + 1.0))
        top.shapes(metal2).insert(db.DBox(length - 1.0, y, length, y + 5.0))
        if risers:
            top.shapes(via2).insert(db.DBox(length - 0.8, y + 4.2, length - 0.2, y + 4.8))
            top.shapes(metal3).insert(db.DBox(length - 1.0, y + 4.0, length - 1.0 + risers[index], y + 5.0))
        name = (labels or [f"LO{number}" for number in range(1, 9)])[index]
        top.shapes(text).insert(db.DText(name, 0.5, y + 0.5))
    layout.write(str(path))
    return path


def edited(old, new):
    """The case netlist with one line changed; the line must be in it exactly once."""
    text = CASE.read_text()
    assert text.count(old) == 1, f"{old!r} is not a single line of {CASE.name}"
    return text.replace(old, new)


def test_rectangle_length_by_hand(tmp_path):
    found = layout_check.lo_wires(lo_layout(tmp_path / "tile.gds", [100.0] * 8))
    # An L of 100 x 1 um and 1 x 5 um: area 104 um2, perimeter 210 um, so 52.5 + sqrt(52.5^2 - 104) = 104.0 um
    expected = 52.5 + math.sqrt(52.5 ** 2 - 104)
    print(f"LO1 on Metal2: {found[1]['Metal2']:.4f} um, by hand {expected:.4f} um")
    assert found[1]["Metal2"] == pytest.approx(expected, rel=1e-9)
    assert found[1]["Metal1"] == 0


@pytest.mark.parametrize("longer, passes", [(1.0100, True), (1.0112, False)])
def test_lo_length_just_past_its_limit(tmp_path, longer, passes):
    lengths = [100.0] * 8
    lengths[4] = 100.0 * longer
    found = layout_check.lo_wires(lo_layout(tmp_path / "tile.gds", lengths))
    totals = [sum(values.values()) for values in found.values()]
    print(f"LO5 {longer:.4f} times as long: spread {100 * layout_check.spread(totals):.3f} %")
    if passes:
        layout_check.check_lo_wires(found)
    else:
        with pytest.raises(layout_check.LayoutCheckError, match="LO wire length spreads"):
            layout_check.check_lo_wires(found)


@pytest.mark.parametrize("longer, passes", [(1.0, True), (1.010, True), (1.012, False)])
def test_lo_length_of_one_level_just_past_its_limit(tmp_path, longer, passes):
    # Move length from LO5's Metal2 to its Metal3, so the totals stay equal and only the levels differ
    lengths, risers = [100.0] * 8, [50.0] * 8
    risers[4] = 50.0 * longer
    lengths[4] = 100.0 - (risers[4] - 50.0)
    found = layout_check.lo_wires(lo_layout(tmp_path / "tile.gds", lengths, risers=risers))
    totals = [sum(values.values()) for values in found.values()]
    on_metal3 = [values["Metal3"] for values in found.values()]
    print(f"LO5 Metal3 {longer:.3f} times as long: totals spread {100 * layout_check.spread(totals):.4f} %, "
          f"Metal3 {100 * layout_check.spread(on_metal3):.3f} %")
    assert found[5]["Metal3"] == pytest.approx(risers[4], rel=1e-9)
    assert found[5]["Metal2"] == pytest.approx(lengths[4] + 4.0, rel=1e-9)
    assert max(totals) - min(totals) < 1e-6
    if passes:
        spreads = layout_check.check_lo_wires(found)
        assert set(spreads) == {"total", "Metal2", "Metal3"}
    else:
        with pytest.raises(layout_check.LayoutCheckError, match="LO wire length on Metal3 spreads"):
            layout_check.check_lo_wires(found)


def test_missing_lo_label_fails(tmp_path):
    labels = [f"LO{number}" for number in range(1, 8)] + ["LOX"]
    with pytest.raises(layout_check.LayoutCheckError, match="no label LO8"):
        layout_check.lo_wires(lo_layout(tmp_path / "tile.gds", [100.0] * 8, labels))


def test_missing_layout_fails(tmp_path):
    with pytest.raises(layout_check.LayoutCheckError, match="cannot read the layout"):
        layout_check.lo_wires(tmp_path / "missing.gds")


def test_case_netlist_holds():
    figures = layout_check.check_netlist(CASE.read_text())
    capacitances, _ = figures["lo_capacitance"]
    fixed, _ = figures["fixed_plate"]
    total, _ = figures["path_capacitor"]
    print(f"LO1 {capacitances[1] * 1e15:.2f} fF, fixed plate {fixed[1] * 1e12:.4f} pF, path {total[1] * 1e12:.4f} pF")
    # A capacitor between two pieces of LO1 is inside the net and does not count
    assert capacitances[1] == pytest.approx(12.5e-15)
    assert fixed[1] == pytest.approx(1.5e-15 * 63 * 63 + 40e-18 * 4 * 63)
    assert total[1] == pytest.approx(fixed[1] + 16 * (1.5e-15 * 64 + 40e-18 * 32))


@pytest.mark.parametrize("value, passes", [("12.74f", True), ("12.76f", False)])
def test_lo_capacitance_just_past_its_limit(value, passes):
    # LO3 holds 10 fF plus the changed 2.5 fF capacitor; 2 % over 12.5 fF is 12.755 fF
    text = edited("Cw13 LO3 IN__label1xn2 2.5f", f"Cw13 LO3 IN__label1xn2 {value}")
    text = text.replace("Cw3 LO3__label3xt0 VSS 10f", "Cw3 LO3__label3xt0 VSS 0f")
    if passes:
        layout_check.check_netlist(text)
    else:
        with pytest.raises(layout_check.LayoutCheckError, match="LO net capacitance spreads"):
            layout_check.check_netlist(text)


@pytest.mark.parametrize("side, passes", [("63.6u", True), ("63.7u", False)])
def test_path_capacitor_just_past_its_limit(side, passes):
    text = edited("X6 OUT xpath6_s__a_1_2t6 cap_cmim l=63u w=63u", f"X6 OUT xpath6_s__a_1_2t6 cap_cmim l={side} w=63u")
    if passes:
        layout_check.check_netlist(text)
    else:
        with pytest.raises(layout_check.LayoutCheckError, match="fixed path capacitor spreads"):
            layout_check.check_netlist(text)


@pytest.mark.parametrize("length, passes", [("8.3u", True), ("8.4u", False)])
def test_bank_just_past_its_limit(length, passes):
    # Lengthen the unit plate of path 6's 16-plate bit, so the fixed plates stay equal and only the whole path spreads
    text = edited("X16 OUT xpath6_t4__a_3_4t6 cap_cmim l=8u w=8u m=16",
                  f"X16 OUT xpath6_t4__a_3_4t6 cap_cmim l={length} w=8u m=16")
    fixed, total = layout_check.path_capacitors(text)
    print(f"unit plate of {length}: fixed plates spread {100 * layout_check.spread(fixed.values()):.3f} %, "
          f"paths with their bank {100 * layout_check.spread(total.values()):.3f} %")
    assert layout_check.spread(fixed.values()) == 0
    if passes:
        figures = layout_check.check_netlist(text)
        assert figures["path_capacitor"][1] == pytest.approx(0.00765, abs=1e-5)
    else:
        with pytest.raises(layout_check.LayoutCheckError, match="path capacitor with its bank spreads 1.018 %"):
            layout_check.check_netlist(text)


@pytest.mark.parametrize("values", [{1: 1.0, 2: 1.02}, {1: 1.02, 2: 1.0}])
def test_spread_in_both_orders(values):
    assert layout_check.spread(values.values()) == pytest.approx(0.02 / 1.02)


@pytest.mark.parametrize("edit, message", [
    (("Cw15 LO5 IN__label1xn2 2.5f", "Cw15 LO5 IN__label1xn2 2.5q"), "not a capacitance"),
    (("X4 OUT xpath4_s__a_1_2t4 cap_cmim l=63u w=63u", "X4 OUT xpath4_s__a_1_2t4 cap_cmim w=63u"), "has no l"),
    (("X8 OUT xpath8_s__a_1_2t8 cap_cmim l=63u w=63u", ""), "fixed plates on 7"),
])
def test_garbled_netlist_fails(edit, message):
    print(f"{edit[0]!r} changed to {edit[1]!r} must fail with {message!r}")
    with pytest.raises(layout_check.LayoutCheckError, match=message):
        layout_check.check_netlist(edited(*edit))


def test_lo_capacitor_without_a_value_fails():
    # Dropping the card would leave LO1 at 10 fF against 12.5 fF on the other lines
    text = edited("Cw11 LO1 IN__label1xn2 2.5f", "Cw11 LO1 IN__label1xn2")
    with pytest.raises(layout_check.LayoutCheckError, match="'cw11 lo1 in__label1xn2' must have two nodes and a value"):
        layout_check.lo_capacitances(text)


def test_netlist_without_an_lo_net_fails():
    text = "\n".join(line for line in CASE.read_text().splitlines() if "LO7" not in line)
    with pytest.raises(layout_check.LayoutCheckError, match="no capacitor on LO7"):
        layout_check.lo_capacitances(text)


def test_missing_extracted_netlist_fails_the_command(tmp_path):
    gds = lo_layout(tmp_path / "tile.gds", [100.0] * 8)
    result = subprocess.run([sys.executable, "-m", "bareareasizer.layout_check", "--gds", str(gds),
                             "--extracted", str(tmp_path / "missing.spice")], cwd=ROOT, capture_output=True, text=True)
    print(result.stdout + result.stderr)
    assert result.returncode == 1 and "error" in result.stderr


def test_plate_formula_against_ngspice(tmp_path, needs_ngspice):
    deck = ("* one cap_cmim at 1 MHz\n" + "\n".join(spice.model_lines("tt")) + "\n"
            "xplate top 0 cap_cmim w=63u l=63u\nvtop top 0 dc 0 ac 1\n.ac lin 1 1meg 1meg\n"
            ".control\nset num_threads=1\nrun\nlet c_pf = 1e12 * imag(-i(vtop)) / (2 * pi * 1e6)\nprint c_pf\n.endc\n.end\n")
    values = spice.run_in(tmp_path, deck, ["c_pf"])
    fixed, _ = layout_check.path_capacitors(CASE.read_text())
    print(f"63 um plate: {fixed[1] * 1e12:.5f} pF from the formula, {values['c_pf']:.5f} pF in ngspice")
    assert fixed[1] * 1e12 == pytest.approx(values["c_pf"], rel=1e-3)
