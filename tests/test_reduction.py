"""Reduction of the extracted tile"""

import os
import sys

import pytest

from bareareasizer import fill_extraction, reduction
from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "benches"))
import reduction_check  # noqa: E402

FEMTO = 1e-15
FULL = ROOT / "build/extracted_own/gm1_z1_tile.spice"


def reduced(name, **settings):
    result = reduction.reduce(CASES / name, **settings)
    for line in reduction.report(result):
        print(f"{name}: {line}")
    return result


def resistors(result):
    return {(first, second): ohms for first, second, ohms in result.network.resistors()}


def capacitors(result):
    return {(first, second): farads for first, second, farads in result.network.capacitors()}


def strap_share(name):
    """The case's strap resistor over the stated fraction of its pair's on-resistance."""
    netlist, _ = reduction.read(CASES / name)
    ohms = next(ohms for resistor, _, _, ohms, _ in netlist.resistors if resistor == "R1")
    on_resistance = reduction.ON_RESISTANCE_OHM_UM / 20
    return ohms / (reduction.STRAP_FRACTION * on_resistance)


# Straps and merging

def test_strap_just_under_its_fraction_merges_the_fingers():
    share = strap_share("reduction_strap_under.spice")
    print(f"strap at {share:.4f} of the limit")
    assert 0.98 < share < 1
    result = reduced("reduction_strap_under.spice")
    assert len(result.shorted) == 1
    card, = [device for device in result.devices if device.model == "sg13_lv_nmos"]

    # the second finger is turned so its drain meets the first one's, as/ad and ps/pd with it
    parameters = dict(card.parameters)
    print(card.card())
    assert card.nodes == ["D__a", "G", "S", "VSS"]
    assert parameters["m"] == "2" and parameters["w"] == "10u" and parameters["l"] == "0.13u"
    assert parameters["ad"] == "1.9p" and parameters["pd"] == "10.38u"
    assert parameters["as"] == "2.65p" and parameters["ps"] == "15.53u"
    assert capacitors(result) == {("0", "D__a"): pytest.approx(3 * FEMTO), ("D__a", "G"): pytest.approx(0.5 * FEMTO)}
    assert "sg13_lv_nmos w=10u l=0.13u, gate G, D-S: 2 cards into 1 in 1 group" in reduction.report(result)


def test_strap_just_over_its_fraction_stays():
    share = strap_share("reduction_strap_over.spice")
    print(f"strap at {share:.4f} of the limit")
    assert 1 < share < 1.02
    result = reduced("reduction_strap_over.spice")
    assert not result.shorted
    assert [device.name for device in result.devices] == ["X0", "X1"]
    assert resistors(result)[("D__a", "D__b")] == pytest.approx(8.0)


def test_mim_units_on_one_node_merge():
    result = reduced("reduction_units.spice", mim_straps=True)
    card, = result.devices
    print(card.card())
    assert card.nodes == ["P__a", "Q"] and dict(card.parameters) == {"l": "8u", "w": "8u", "m": "2"}
    assert resistors(result) == {("P", "P__a"): pytest.approx(1.0)}


def test_mim_straps_are_kept_unless_asked():
    result = reduced("reduction_units.spice")
    print(f"{len(result.devices)} cards, {len(result.shorted)} straps shorted")
    assert len(result.devices) == 2 and not result.shorted
    assert resistors(result)[("P", "P__a")] == pytest.approx(1.0)


@pytest.mark.parametrize("ohms, shorted", [(4.0, True), (4.2, False)])
@pytest.mark.parametrize("reverse", [False, True])
def test_plates_of_two_groups_are_held_to_the_smaller_reactance(ohms, shorted, reverse, tmp_path):
    lines = (CASES / "reduction_shared.spice").read_text().splitlines()
    lines = [f"R1 Y__a Y__b {ohms:g}" if line.startswith("R1 ") else line for line in lines]
    if reverse:
        units = [line for line in lines if line.startswith("X")]
        lines = [line for line in lines if not line.startswith("X")]
        start = next(number for number, line in enumerate(lines) if line.startswith(".subckt")) + 1
        lines[start:start] = units[::-1]
    path = tmp_path / "shared.spice"
    path.write_text("\n".join(lines) + "\n")
    result = reduction.reduce(path, mim_straps=True)
    pair = min(group.reference_ohms for group in result.groups.values())
    print(f"{ohms} ohm against {reduction.SHARED_FRACTION * pair:.4f} ohm")
    assert bool(result.shorted) == shorted
    assert (("Y__a", "Y__b") in resistors(result)) != shorted


def test_largest_strap_is_found_in_either_order():
    groups = {"small": reduction.Group("small", 10.0), "large": reduction.Group("large", 100.0)}
    straps = [("a", "b", 0.5, "small"), ("c", "d", 2.0, "large")]
    for order in (straps, straps[::-1]):
        assert reduction.largest_strap(order, groups) == (0.5, 0.05, "small")


@pytest.mark.parametrize("joins", [[("D__b", "D__a")], [("D__a", "D__b")], [("D__b", "D"), ("D__a", "D__b")]])
def test_merged_node_takes_the_port_or_the_net_name(joins):
    union = reduction.Union(lambda node: (node != "D", "__" in node, len(node), node))
    for first, second in joins:
        union.join(first, second)
    expected = "D" if any("D" in pair for pair in joins) else "D__a"
    assert union.find("D__a") == union.find("D__b") == expected


# Quick nodes

def test_quick_node_just_under_its_limit_goes():
    result = reduced("reduction_quick_under.spice")
    limit = reduction.QUICK_FRACTION / reduction.HIGHEST_LO_HZ
    print(f"A__k at {result.eliminated['A__k'] * 1e12:.3f} ps, limit {limit * 1e12:g} ps")
    assert 0.98 * limit < result.eliminated["A__k"] < limit
    assert resistors(result) == {("A", "A__b"): pytest.approx(200.0)}
    assert capacitors(result)[("0", "A")] == pytest.approx(49.5 * FEMTO)


def test_quick_node_just_over_its_limit_stays():
    result = reduced("reduction_quick_over.spice")
    limit = reduction.QUICK_FRACTION / reduction.HIGHEST_LO_HZ
    print(f"A__k at {result.slow['A__k'] * 1e12:.3f} ps, limit {limit * 1e12:g} ps")
    assert limit < result.slow["A__k"] < 1.02 * limit
    assert not result.eliminated
    assert set(resistors(result)) == {("A", "A__k"), ("A__b", "A__k")}


def test_port_and_device_terminal_stay():
    result = reduced("reduction_held.spice")
    print(f"eliminated {sorted(result.eliminated)}, nodes {sorted(result.network.nodes())}")
    assert set(result.eliminated) == {"P__n"}
    assert result.network.nodes() == {"P", "P__t", "F"}
    assert resistors(result) == {("P", "P__t"): pytest.approx(20.0)}
    assert capacitors(result)[("F", "P")] == pytest.approx(FEMTO)


def test_star_mesh_and_capacitance_split_by_hand():
    # G = 1/10 + 1/20 + 1/40 = 0.175 S, so the mesh is 35, 70 and 140 ohm, each beside its equal, and W, W__b
    # and W__c take 4/7, 2/7 and 1/7 of W__k's capacitors
    network = reduction.network_of(reduction.read(CASES / "reduction_star.spice")[0])
    assert reduction.growth(network, "W__k") == reduction.FILL_LIMIT
    result = reduced("reduction_star.spice")
    assert set(result.eliminated) == {"W__k"}
    assert resistors(result) == {("W", "W__b"): pytest.approx(17.5), ("W", "W__c"): pytest.approx(35.0),
                                 ("W__b", "W__c"): pytest.approx(70.0)}
    assert capacitors(result) == {
        ("0", "W"): pytest.approx(4 * FEMTO), ("0", "W__b"): pytest.approx(2 * FEMTO),
        ("0", "W__c"): pytest.approx(1 * FEMTO), ("W", "X"): pytest.approx(3 * FEMTO),
        ("W__b", "X"): pytest.approx(1 * FEMTO), ("W__c", "X"): pytest.approx(0.5 * FEMTO)}


def test_quick_node_that_would_grow_the_netlist_stays():
    network = reduction.network_of(reduction.read(CASES / "reduction_dense.spice")[0])
    assert reduction.growth(network, "W__k") == reduction.FILL_LIMIT + 1
    result = reduced("reduction_dense.spice")
    print(f"dense {sorted(result.dense)}")
    assert set(result.dense) == {"W__k"} and not result.eliminated


@pytest.mark.parametrize("name", ["reduction_star.spice", "reduction_strap_under.spice", "reduction_held.spice",
                                  "reduction_quick_under.spice"])
def test_every_net_keeps_its_total(name, tmp_path):
    result = reduced(name)
    out = reduction.write(result, tmp_path / name)
    before = fill_extraction.magic_totals(fill_extraction.read(CASES / name))
    after = fill_extraction.magic_totals(fill_extraction.read(out))
    for net, total in before.items():
        print(f"{net}: {total / FEMTO:.4f} fF, reduced {after[net] / FEMTO:.4f} fF")
        assert after[net] == pytest.approx(total, rel=1e-12)
    assert set(after) == set(before)


# Faulty input

@pytest.mark.parametrize("name, message", [
    ("reduction_garbled.spice", r"line 3: R1 must have two nodes and a value"),
    ("reduction_unknown.spice", r"X0: unknown device nokit_device"),
    ("reduction_bad_parameter.spice", r"X0: cannot read the parameter 'w='"),
    ("reduction_two_nets.spice", r"R1 joins the nets A and B"),
    ("reduction_absent.spice", r"cannot read the netlist"),
])
def test_garbled_or_missing_netlist_fails(name, message, tmp_path, capsys):
    print(f"{name} must fail with: {message}")
    with pytest.raises(reduction.ReductionError, match=message):
        reduction.reduce(CASES / name)
    status = reduction.main(["--netlist", str(CASES / name), "--out", str(tmp_path / "out.spice")])
    assert status == 1 and "reduction: error:" in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()


def test_command_writes_the_reduced_netlist(tmp_path, capsys):
    out = tmp_path / "pair.spice"
    assert reduction.main(["--netlist", str(CASES / "reduction_strap_under.spice"), "--out", str(out)]) == 0
    printed = capsys.readouterr().out
    print(printed)
    assert "2 cards into 1" in printed and "wrote" in printed
    lines = out.read_text().splitlines()
    assert lines[0].startswith("* pair, generated by bareareasizer.reduction from reduction_strap_under.spice")
    assert lines[1] == ".subckt pair D G S VSS"
    netlist, devices = reduction.read(out)
    assert [device.name for device in devices] == ["X0"] and netlist.ports == ["D", "G", "S", "VSS"]


# Driving-point comparison

def test_command_writes_nothing_when_its_check_cannot_run(tmp_path, capsys):
    out = tmp_path / "star.spice"
    status = reduction.main(["--netlist", str(CASES / "reduction_star.spice"), "--out", str(out), "--ac", "W", "V"])
    assert status == 1 and "no node V" in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []

@pytest.mark.parametrize("scale", [1.009, 1.011, 1 / 1.009, 1 / 1.011, 1j ** 0.0063, 1j ** -0.0065])
def test_impedance_check_around_its_limit(scale):
    # 0.0063 and 0.0065 of a quarter turn move the phase by 0.0099 and 0.0102 rad, just under and over 1 %
    full = {"IN": complex(14.7, -0.3)}
    apart = abs(scale - 1)
    print(f"reduced Z {full['IN'] * scale:.5g} ohm, {100 * apart:.3f} % apart")
    if apart < reduction.AC_LIMIT:
        reduction.hold_impedances(full, {"IN": full["IN"] * scale})
    else:
        with pytest.raises(reduction.ReductionError, match=r"IN: reduced .* % apart \(limit 1 %\)"):
            reduction.hold_impedances(full, {"IN": full["IN"] * scale})


def test_impedance_check_needs_every_node():
    with pytest.raises(reduction.ReductionError, match="no impedance at OUT"):
        reduction.hold_impedances({"IN": 1 + 1j, "OUT": 2 + 0j}, {"IN": 1 + 1j})


@pytest.mark.parametrize("reverse", [False, True])
def test_net_is_driven_on_its_widest_plate(reverse, tmp_path):
    plates = ["X0 S__a B cap_cmim l=8u w=8u", "X1 S__b B cap_cmim l=10u w=10u"]
    if reverse:
        plates.reverse()
    path = tmp_path / "plates.spice"
    path.write_text("\n".join(["* two plates on S", ".subckt plates A B", *plates, "R1 S__a S__b 1", "R2 S S__a 1",
                               "R3 A S 1", ".ends plates"]) + "\n")
    assert reduction.drive_node(path, "S") == "S__b"
    assert reduction.drive_node(path, "A") == "A" and reduction.drive_node(path, "B") == "B"
    assert reduction.drive_node(path, "S__a") == "S__a"
    with pytest.raises(reduction.ReductionError, match="no node V and no MIM plate on a net V"):
        reduction.drive_node(path, "V")


def test_star_against_ngspice(tmp_path, needs_ngspice):
    result = reduced("reduction_star.spice")
    out = reduction.write(result, tmp_path / "star.spice")
    errors = reduction.compare(CASES / "reduction_star.spice", out, ["W", "W__b", "X"], result.renamed,
                               tag="reduction_star")
    assert max(errors.values()) < 1e-3


@pytest.fixture(scope="module")
def tile(tmp_path_factory):
    if not FULL.exists():
        pytest.fail(f"{FULL} is missing; make extraction writes it")
    out = tmp_path_factory.mktemp("reduction") / "gm1_z1_tile.spice"
    result = reduction.reduce(FULL)
    reduction.write(result, out)
    for line in reduction.report(result):
        print(f"tile: {line}")
    return result, out


def test_tile_keeps_every_net_total(tile):
    result, out = tile
    before = fill_extraction.magic_totals(fill_extraction.read(FULL))
    after = fill_extraction.magic_totals(fill_extraction.read(out))
    worst = max(abs(after[net] - total) / total for net, total in before.items())
    print(f"{len(before)} nets, largest change {worst:.2e}")
    assert set(after) == set(before) and worst < 1e-9


def test_tile_against_the_full_netlist_at_a_fixed_operating_point(tile, needs_ngspice):
    result, out = tile
    plate = reduction.drive_node(FULL, "xpath1_s")
    print(f"S of path 1 driven at {plate}")
    assert fill_extraction.net_of(plate) == "xpath1_s"
    errors = reduction.compare(FULL, out, ["IN", "OUT", "xpath1_s"], result.renamed, tag="reduction_tile")
    print({node: f"{100 * error:.4f} %" for node, error in errors.items()})


# Comparison on the rf bench

def figures(**changes):
    found = {name: 1.0 for name in reduction_check.LIMITS}
    found["idd_ma"] = 6.0
    found.update(changes)
    return found


@pytest.mark.parametrize("name, change, held", [
    ("gain_db_lower", 0.099, True), ("gain_db_lower", 0.101, False), ("gain_db_upper", -0.101, False),
    ("s11_db_upper", -0.099, True), ("rejection_db_lower", -0.101, False), ("rejection_db_upper", 0.101, False),
    ("fc_offset_mhz", 0.099, True), ("fc_offset_mhz", -0.101, False), ("half_width_mhz", 0.101, False),
    ("idd_ma", 6.0 * 0.00499, True), ("idd_ma", -6.0 * 0.00501, False),
])
def test_rf_comparison_around_each_limit(name, change, held):
    full = figures()
    reduced_figures = figures(**{name: full[name] + change})
    points = (("tt", 2e9, None),)
    results = {("full", "tt", 2e9): (full, 1.0, ""), ("reduced", "tt", 2e9): (reduced_figures, 1.0, "")}
    rows, misses = reduction_check.compare(results, points, {("tt", 2e9): 0})
    print(misses)
    assert len(rows) == len(reduction_check.LIMITS)
    assert (not misses) == held
    if not held:
        assert misses[0].startswith(f"tt 2 GHz {name}")


def test_rf_comparison_needs_every_figure():
    full = figures()
    short = figures()
    del short["half_width_mhz"]
    results = {("full", "tt", 2e9): (full, 1.0, ""), ("reduced", "tt", 2e9): (short, 1.0, "")}
    with pytest.raises(reduction_check.CheckError, match="no half_width_mhz"):
        reduction_check.compare(results, (("tt", 2e9, None),), {("tt", 2e9): 0})


def test_rf_comparison_refuses_a_missing_or_foreign_netlist(tmp_path):
    full = tmp_path / "gm1_z1_tile.spice"
    full.write_text((CASES / "reduction_strap_under.spice").read_text())
    missing = tmp_path / "absent.spice"
    with pytest.raises(reduction_check.CheckError, match="no such netlist"):
        reduction_check.check_netlists(full, missing)

    # a reduction of another netlist, then one older than the full netlist
    other = tmp_path / "other.spice"
    reduction.write(reduction.reduce(CASES / "reduction_star.spice"), other)
    with pytest.raises(reduction_check.CheckError, match="does not name"):
        reduction_check.check_netlists(full, other)
    own = tmp_path / "own.spice"
    reduction.write(reduction.reduce(full), own)
    reduction_check.check_netlists(full, own)
    stamp = own.stat().st_mtime
    os.utime(own, (stamp - 10, stamp - 10))
    with pytest.raises(reduction_check.CheckError, match="is older than"):
        reduction_check.check_netlists(full, own)


def test_codes_come_from_the_sizing_table_unless_given():
    codes = reduction_check.codes_of(reduction_check.CHECK_POINTS, reduction_check.benches.SIZING)
    print(codes)
    assert codes["fast_cold", 0.5e9] == 13
    sizing = reduction_check.sizing_file.load(reduction_check.benches.SIZING)
    for corner, flo, given in reduction_check.CHECK_POINTS:
        if given is None:
            assert codes[corner, flo] == reduction_check.sizing_file.table(sizing, corner, flo)
