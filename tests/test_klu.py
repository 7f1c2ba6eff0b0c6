"""KLU solver in every deck"""

import importlib.util
import json
import re
import sys
import tomllib
from pathlib import Path

import pytest

from bareareasizer import benches, cancel, devices, sizing as sizing_file, spice
from conftest import ROOT, SIZING

CELLS = [ROOT / "cells" / f"{cell}.spice" for cell in ("gm1", "z1_path", "gm1_z1_tile")]
CHECKS = sorted(path.stem for path in (ROOT / "benches" / "checks").glob("*.sp"))

# Decks that run a noise analysis, which ngspice 45 refuses under KLU, so they keep Sparse 1.3
SPARSE = {"noise", "checks/resistor_only", "mos", "cancel"}

OPTION_CARD = re.compile(r"(?i)^\.opt(ion)?s?$")
CONTROL_OPTION = re.compile(r"(?i)^options?$")
SOLVER_LINE = re.compile(r"^Using (.+) as Direct Linear Solver$", re.MULTILINE)


class SolverError(ValueError):
    """A deck whose solver cannot be read from its text, or that asks for the wrong one."""


def cards(text, title):
    """Cards of a deck or an included file, comments dropped and continuations joined."""
    lines = text.split("\n")[1:] if title else text.split("\n")
    joined = []
    for line in lines:
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise SolverError("the deck starts with a continuation line")
            joined[-1] += " " + stripped[1:].strip()
            continue
        joined.append(stripped)
    return joined


def settings(text, folder=None, title=True, seen=()):
    """Places ('netlist' or 'control') where the deck and its includes name KLU or Sparse, and its noise analyses."""
    found = {"klu": [], "sparse": [], "noise": []}
    control = ended = False
    for card in cards(text, title):
        words = card.split()
        head = words[0].lower()

        # Follow the netlist's structure
        if head == ".end":
            ended = True
            break
        if head == ".control":
            if control:
                raise SolverError("a .control block opens inside another")
            control = True
            continue
        if head == ".endc":
            if not control:
                raise SolverError("an .endc line closes no .control block")
            control = False
            continue

        # Read the included files, which ngspice reads as part of the netlist
        if not control and head in (".include", ".inc"):
            if len(words) < 2:
                raise SolverError(f"{card!r} names no file")
            path = Path(words[1].strip("'\""))
            if not path.is_absolute():
                path = Path(folder or ".") / path
            if path in seen:
                continue
            try:
                included = path.read_text()
            except OSError as error:
                raise SolverError(f"the deck includes {path}, which cannot be read ({error.strerror})") from None
            for key, places in settings(included, path.parent, False, (*seen, path)).items():
                found[key] += places
            continue

        # Note noise analyses and solver names
        place = "control" if control else "netlist"
        if head == ("noise" if control else ".noise"):
            found["noise"].append(place)
            continue
        if not (CONTROL_OPTION if control else OPTION_CARD).match(head):
            continue
        for word in words[1:]:
            if word.lower() in ("klu", "sparse"):
                found[word.lower()].append(place)
    if control:
        raise SolverError("a .control block has no .endc line")
    if title and not ended:
        raise SolverError("the deck has no .end line")
    return found


def solver(text, folder=None):
    """The solver that ngspice 45 runs a deck with: KLU from exactly one option card, or Sparse for a noise deck."""
    if not text.strip():
        raise SolverError("the deck is empty")
    found = settings(text, folder)
    if found["noise"]:
        if found["klu"]:
            raise SolverError("the deck runs a noise analysis, which ngspice 45 refuses under KLU")
        return "sparse"
    if found["sparse"]:
        raise SolverError("the deck names Sparse and runs no noise analysis")
    if "control" in found["klu"]:
        raise SolverError("the deck sets KLU inside .control, where it holds only from the next analysis on")
    if len(found["klu"]) != 1:
        raise SolverError(f"the deck selects KLU {len(found['klu'])} times, not exactly once")
    return "klu"


def header(path, corner):
    """A header as signoff writes it for a command bench."""
    lines = [f"* {corner}", *spice.model_lines(corner), ".option seed=1", ".param vdd=1.2"]
    path.write_text("\n".join(lines) + "\n")
    return path


def netlist(path):
    path.write_text("\n".join(cell.read_text() for cell in CELLS))
    return path


class Captured(Exception):
    """The deck that a bench was about to run."""


def captured(monkeypatch, call, runner="run_in"):
    """The deck that call hands spice.run_in or spice.run, without running it."""
    def hold(where, deck, figures, timeout=600):
        raise Captured(deck)

    monkeypatch.setattr(spice, runner, hold)
    with pytest.raises(Captured) as caught:
        call()
    return caught.value.args[0]


def rf_parameters(flo):
    return dict(benches.RF_CONDITIONS, flo=f"{flo:g}", code=0)


def expect(name, deck, folder=None):
    found = solver(deck, folder)
    print(f"{name}: {found}")
    assert found == ("sparse" if name in SPARSE else "klu")


# Bench decks

def test_every_bench_deck_is_named_here():
    decks = sorted(path.stem for path in (ROOT / "benches").glob("*.sp"))
    print(f"bench decks: {', '.join(decks)}")
    assert decks == ["mismatch", "noise", "response", "rf"]


@pytest.mark.parametrize("settings_", [{}, {"max_step": "20p"}, {"stop": "100n"}])
def test_rf_bench_as_rendered(settings_):
    deck = benches.render("rf", "tt", [CELLS[2]], rf_parameters(2e9), **settings_)
    expect("rf", deck)


@pytest.mark.parametrize("side", [None, "lower", "upper"])
def test_rf_bench_as_signoff_runs_it(tmp_path, monkeypatch, side):
    conditions = {"flo": "1g", "offset_inband": "5meg", "offset_edge": "10meg", "offset_blocker": "100meg"}
    deck = captured(monkeypatch, lambda: benches.signoff_rf(tmp_path, header(tmp_path / "header.spice", "tt"),
                                                            netlist(tmp_path / "cells.spice"), "tt", conditions,
                                                            side=side))
    expect("rf", deck)


def test_response_bench_as_the_view_runs_it(monkeypatch):
    # Import here, so the decks above are still checked where this module fails to import
    from bareareasizer import behavioural

    deck = captured(monkeypatch, lambda: behavioural.measure_response(CELLS[2], "tt", 1e9, SIZING), "run")
    expect("response", deck)


def test_noise_bench_as_signoff_runs_it(tmp_path, monkeypatch):
    deck = captured(monkeypatch, lambda: benches.signoff_noise(tmp_path, header(tmp_path / "header.spice", "tt"),
                                                               netlist(tmp_path / "cells.spice")))
    expect("noise", deck)


def test_mismatch_bench_as_signoff_feeds_it(tmp_path):
    deck = benches.signoff_deck("mismatch", header(tmp_path / "header.spice", "tt"), netlist(tmp_path / "cells.spice"),
                                {})
    expect("mismatch", deck)


@pytest.mark.parametrize("name", CHECKS)
def test_equation_check_deck(name):
    deck = benches.render(f"checks/{name}", "tt", CELLS, {})
    expect(f"checks/{name}", deck)


# Characterisation decks

def device_jobs():
    loaded = sizing_file.load(SIZING)
    for corner in spice.CORNERS:
        for drawn in (False, True):
            for _, device, entry in sizing_file.device_entries(loaded):
                yield devices.device_job(device, entry, corner, drawn)


def test_every_device_deck():
    jobs = list(device_jobs())
    kinds = sorted({job.key.split("_")[0] for job in jobs})
    print(f"{len(jobs)} device decks of {', '.join(kinds)}")
    assert kinds == ["cmim", "mos", "rppd", "switch"]
    for job in jobs:
        expect(job.key.split("_")[0], job.deck)


def test_cancel_deck():
    section = json.loads((ROOT / "sizing" / "cancel.json").read_text())["cancel"]
    for corner in spice.CORNERS:
        expect("cancel", cancel.job(section, corner, 0.55).deck)


def test_fill_extraction_deck(monkeypatch):
    # Import here, so the decks above are still checked where this module fails to import
    from bareareasizer import fill_extraction

    wires = fill_extraction.read(ROOT / "tests" / "cases" / "fill_extraction_two_wires.spice")
    deck = captured(monkeypatch, lambda: fill_extraction.driving_point(wires, "A", "klu_fill_extraction"), "run")
    expect("fill_extraction", deck)


def test_reduction_deck():
    # Import here, so the decks above are still checked where this module fails to import
    from bareareasizer import reduction

    expect("reduction", reduction.flat_deck(ROOT / "tests" / "cases" / "reduction_held.spice", "P", "held"))


# The helper itself

RF = benches.render("rf", "tt", [CELLS[2]], rf_parameters(1e9))


@pytest.mark.parametrize("change, message", [
    (lambda deck: deck.replace(".options klu\n", ""), "selects KLU 0 times"),
    (lambda deck: deck.replace(".options klu", "* .options klu"), "selects KLU 0 times"),
    (lambda deck: deck.replace(".options klu", ".options kluu"), "selects KLU 0 times"),
    (lambda deck: ".options klu\n" + deck.replace(".options klu\n", ""), "selects KLU 0 times"),
    (lambda deck: deck.replace(".options klu\n", "") + ".options klu\n", "selects KLU 0 times"),
    (lambda deck: deck.replace(".options klu", ".options klu\n.option klu"), "selects KLU 2 times"),
    (lambda deck: deck.replace(".options klu\n", "").replace("set num_threads=1", "set num_threads=1\noption klu"),
     "inside .control"),
    (lambda deck: deck.replace("set num_threads=1", "set num_threads=1\noption klu"), "inside .control"),
    (lambda deck: deck.replace("set num_threads=1", "set num_threads=1\noption sparse"), "names Sparse"),
    (lambda deck: deck.replace(".options klu", ".options klu\n.noise v(out) vdd lin 1 1g 1g"), "refuses under KLU"),
    (lambda deck: deck.replace(".end\n", ""), "no .end line"),
    (lambda deck: deck.replace(".endc\n", ""), "no .endc line"),
    (lambda deck: deck.replace(".control\n", ""), "closes no .control"),
    (lambda deck: deck.replace(".control\n", ".control\n.control\n"), "opens inside another"),
    (lambda deck: deck.replace(str(CELLS[2].resolve()), "/nokit/gm1_z1_tile.spice"), "cannot be read"),
    (lambda deck: "", "is empty"),
    (lambda deck: "\n+ klu\n" + deck, "continuation line"),
])
def test_bad_deck_fails(change, message):
    print(f"a changed rf deck must fail with '{message}'")
    with pytest.raises(SolverError, match=message):
        solver(change(RF))


def test_option_in_an_included_file_counts(tmp_path):
    print("a second KLU card in an included file makes two")
    (tmp_path / "extra.spice").write_text(".options klu\n")
    with pytest.raises(SolverError, match="selects KLU 2 times"):
        solver(RF.replace(".options klu", ".options klu\n.include extra.spice"), tmp_path)


# What ngspice 45 does with each

SMALL = "* small\nr1 a b 1k\nr2 b 0 1k\nc1 b 0 1p\nv1 a 0 dc 1 ac 1\n{netlist}\n.control\n{first}\nop\n{second}\n" \
        "ac lin 1 1meg 1meg\nlet g = real(-i(v1))\nprint g\n.endc\n.end\n"


@pytest.mark.parametrize("netlist_card, first, second, solvers", [
    ("", "", "", ["SPARSE 1.3", "SPARSE 1.3"]),
    (".options klu", "", "", ["KLU", "KLU"]),
    ("", "option klu", "", ["KLU", "KLU"]),
    ("", "", "option klu", ["SPARSE 1.3", "KLU"]),
])
def test_where_ngspice_reads_the_option(netlist_card, first, second, solvers, needs_ngspice):
    deck = SMALL.format(netlist=netlist_card, first=first, second=second)
    values = spice.run("klu_small", deck, ["g"])
    found = SOLVER_LINE.findall((values["folder"] / "run.log").read_text())
    print(f"netlist {netlist_card!r}, before op {first!r}, after op {second!r}: {found}")
    assert found == solvers
    assert values["g"] == pytest.approx(0.5e-3, rel=1e-4)


def test_check_deck_runs_klu_with_the_same_figure(needs_ngspice):
    print("rc_equivalent as rendered runs KLU, and without its card Sparse, to the same corner frequency")
    parameters = {"paths": 8, "r_node": 100, "r_on": 10, "c_path": "20p"}
    deck = benches.render("checks/rc_equivalent", "tt", [], parameters)
    figures = {}
    for name, text in (("klu", deck), ("sparse", deck.replace(spice.KLU + "\n", ""))):
        values = spice.run(f"klu_rc_equivalent_{name}", text, ["corner_hz"])
        found = SOLVER_LINE.findall((values["folder"] / "run.log").read_text())
        print(f"{name}: {found}, corner {values['corner_hz']:.7g} Hz")
        assert found == [{"klu": "KLU", "sparse": "SPARSE 1.3"}[name]]
        figures[name] = values["corner_hz"]
    assert figures["klu"] == pytest.approx(figures["sparse"], rel=1e-7)


def test_noise_deck_under_klu_fails(needs_ngspice):
    print("the resistor-only check with a KLU card must fail, because ngspice 45 runs no noise analysis under KLU")
    deck = benches.render("checks/resistor_only", "tt", [CELLS[2]], {"cload": "200f", "frequency": "1g"})
    deck = deck.replace(".noise", spice.KLU + "\n.noise")
    with pytest.raises(spice.SimulationError, match=r"Noise simulation is not \(yet\) supported"):
        spice.run("klu_resistor_only", deck, ["nf_db"])


# Run seconds of compare --save files

def script(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


seconds = script("seconds")


def saved(path, view, figures):
    path.write_text(json.dumps({"made_by": "bareareasizer compare", "view": view, "corner": "tt", "figures": figures}))
    return path


def test_saved_seconds_by_setting(tmp_path):
    first = saved(tmp_path / "a.json", "schematic", {"0.5": {"seconds": 17.5, "gain_db_lower": 15.0},
                                                     "1": {"seconds": 30.25}})
    second = saved(tmp_path / "b.json", "schematic", {"2": {"seconds": 52.0}})
    found = seconds.saved_seconds([first, second], "schematic")
    print(found)
    assert found == {"0.5g": 17.5, "1g": 30.25, "2g": 52.0}


@pytest.mark.parametrize("view, figures, message", [
    ("extracted", {"1": {"seconds": 30.0}}, "of the schematic view"),
    ("schematic", {}, "holds no figures"),
    ("schematic", {"1": {"gain_db_lower": 15.0}}, "no seconds at 1 GHz"),
    ("schematic", {"1": {"seconds": "thirty"}}, "no seconds at 1 GHz"),
    ("schematic", {"1": {"seconds": 0.0}}, "no seconds at 1 GHz"),
    ("schematic", {"1": 30.0}, "no seconds at 1 GHz"),
])
def test_bad_saved_file_fails(tmp_path, view, figures, message):
    with pytest.raises(seconds.SecondsError, match=message):
        seconds.saved_seconds([saved(tmp_path / "case.json", view, figures)], "schematic")


def test_setting_given_twice_fails(tmp_path):
    cases = [saved(tmp_path / f"{name}.json", "extracted", {"2": {"seconds": value}})
             for name, value in (("a", 400.0), ("b", 700.0))]
    with pytest.raises(seconds.SecondsError, match="2 GHz is given twice"):
        seconds.saved_seconds(cases, "extracted")


def test_unreadable_saved_file_fails(tmp_path):
    (tmp_path / "broken.json").write_text('{"view": "schematic", ')
    with pytest.raises(json.JSONDecodeError):
        seconds.saved_seconds([tmp_path / "broken.json"], "schematic")
    with pytest.raises(OSError):
        seconds.saved_seconds([tmp_path / "missing.json"], "schematic")


def test_table_from_saved_files(tmp_path, monkeypatch, capsys):
    schematic = saved(tmp_path / "schematic.json", "schematic",
                      {"0.5": {"seconds": 17.54}, "1": {"seconds": 30.0}, "2": {"seconds": 52.0}})
    extracted = [saved(tmp_path / f"extracted_{setting}.json", "extracted", {setting: {"seconds": value}})
                 for setting, value in (("0.5", 150.0), ("1", 250.0), ("2", 400.0))]
    table = tmp_path / "seconds.toml"
    monkeypatch.setattr(seconds, "SECONDS", table)
    monkeypatch.setattr(sys, "argv", ["seconds.py", "--schematic", str(schematic), "--extracted",
                                      *map(str, extracted), "--write"])
    seconds.main()
    print(capsys.readouterr().out)
    text = table.read_text()
    assert text.splitlines()[0].startswith(f"# Generated by benches/seconds.py --schematic {schematic} --extracted "
                                           f"{extracted[0]}")
    assert tomllib.loads(text)["rf"] == {"schematic": {"0.5g": 17.5, "1g": 30.0, "2g": 52.0},
                                         "extracted": {"0.5g": 150.0, "1g": 250.0, "2g": 400.0}}
