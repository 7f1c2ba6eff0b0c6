"""Datasheet command"""

import csv
import json
import shutil
import struct

import pytest

from bareareasizer import cli, datasheet
from conftest import CASES, ROOT, SIZING

CASE = CASES / "datasheet"
LIMITS = ROOT / "signoff" / "gm1_z1_tile.limits.toml"
CONFIG = ROOT / "signoff" / "gm1_z1_tile.toml"
NETLIST = ROOT / "cells" / "gm1_z1_tile.spice"
PLOTS = ("datasheet_gain.png", "datasheet_s11.png", "datasheet_rejection.png", "datasheet_channel_bandwidth.png")


PENDING = ROOT / "signoff" / "pending"


def run(report, out, pending=PENDING, spec=LIMITS):
    return cli.main(["datasheet", "--report", str(report), "--out", str(out), "--sizing", str(SIZING),
                     "--spec", str(spec), "--config", str(CONFIG), "--netlist", str(NETLIST),
                     "--pending", str(pending)])


@pytest.fixture
def case(tmp_path):
    folder = tmp_path / "report"
    shutil.copytree(CASE, folder, ignore=shutil.ignore_patterns("*.py"))
    return folder


def spec_row(text, name):
    """Cells of one row of the specification table, by column."""
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith("| Row | Limit | Worst |"))
    header = [cell.strip() for cell in lines[start].strip("|").split("|")]
    for line in lines[start + 2:]:
        if not line.startswith("|"):
            break
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if cells[0] == name:
            return dict(zip(header, cells))
    raise AssertionError(f"no row {name} in the specification table")


def case_values(folder, row):
    with open(folder / "spec" / "values.csv", newline="") as handle:
        return [record for record in csv.DictReader(handle) if record["row"] == row]


def log_of(folder, bench, where):
    return folder / "spec" / bench / where.replace(" ", "_").replace("=", "_") / "command.log"


def set_value(folder, row, bench, old, new, status=None):
    """Give one point of a row a new value in values.csv, its command.log and the report, and the item a status."""
    records = case_values(folder, row)
    where = next(record["where"] for record in records if record["value"] == old)
    values = folder / "spec" / "values.csv"
    values.write_text(values.read_text().replace(f"{row},{where},{old},", f"{row},{where},{new},"))
    log = log_of(folder, bench, where)
    log.write_text(log.read_text().replace(f"= {old}\n", f"= {new}\n"))
    report = json.loads((folder / "report.json").read_text())
    report["figures"][f"spec.{row}"] = float(new)
    for item in report["checks"]["spec"]["items"]:
        if item["name"] == row and status:
            item["status"] = status
    (folder / "report.json").write_text(json.dumps(report))


# Figures of the case

def test_worst_gain_row_is_as_in_the_values_and_the_log(case, tmp_path):
    print("the gain row must give the worst value of values.csv, its corner and LO setting, and the worse side of its log")
    assert run(case, tmp_path / "views") == 0
    cells = spec_row((tmp_path / "views" / "datasheet.md").read_text(), "gain")

    records = case_values(case, "gain")
    worst = min(records, key=lambda record: float(record["value"]))
    words = worst["where"].split()
    flo = next(word.split("=")[1] for word in words if word.startswith("flo="))
    figures = dict(line.split(" = ") for line in log_of(case, "rf", worst["where"]).read_text().splitlines()
                   if " = " in line)
    side = "lower" if float(figures["gain_db_lower"]) < float(figures["gain_db_upper"]) else "upper"
    assert cells["Worst"] == worst["value"]
    assert cells["Corner"] == words[0]
    assert cells["LO"] == f"{float(flo.rstrip('g')):g} GHz"
    assert cells["Side"] == side
    assert cells["Status"] == "missed"

    # Same point as the run's table.md and its pending reason give
    assert (cells["Worst"], cells["Corner"], cells["LO"], cells["Side"]) == ("5.32353243", "slow_hot_bcs", "2 GHz", "upper")


def test_noise_figure_cell_against_its_line(case, tmp_path):
    print("the noise figure cell must be the slow_hot_bcs value of values.csv, read here line by line")
    assert run(case, tmp_path / "views") == 0
    cells = spec_row((tmp_path / "views" / "datasheet.md").read_text(), "noise_figure")
    line = next(line for line in (case / "spec" / "values.csv").read_text().splitlines()
                if line.startswith("noise_figure,slow_hot_bcs "))
    assert cells["Worst"] == line.split(",")[2] == "3.4578"
    assert (cells["Corner"], cells["LO"], cells["Side"], cells["Status"]) == ("slow_hot_bcs", "none", "no side", "met")


def test_every_row_of_the_limits_file_is_given(case, tmp_path):
    print("every row of the limits file must have its line, the stretch rows marked as in table.md")
    assert run(case, tmp_path / "views") == 0
    text = (tmp_path / "views" / "datasheet.md").read_text()
    rows, _ = datasheet.read_rows(LIMITS)
    for row in rows:
        assert spec_row(text, row.name)["Run"] == f"`{case}`, OPEN"
    assert spec_row(text, "rejection_3flo")["Status"] == "not measured (stretch)"
    assert spec_row(text, "gain_mismatch")["Corner"] == "tt, sample 6"
    assert spec_row(text, "tile_area")["Worst"] == "116137.7632"


def test_corners_and_their_temperatures_are_given(case, tmp_path):
    print("the specification section must list every corner with its process, temperature and passives")
    assert run(case, tmp_path / "views") == 0
    text = (tmp_path / "views" / "datasheet.md").read_text()
    section = text[text.index("## Specification"):text.index("Each row gives the worst figure")]
    for line in ("| tt | tt | 27 | typ | typ | 1.2 |", "| slow_hot | ss | 85 | wcs | wcs | 1.2 |",
                 "| fast_cold | ff | -40 | bcs | bcs | 1.2 |", "| slow_hot_bcs | ss | 85 | bcs | bcs | 1.2 |",
                 "| fast_cold_wcs | ff | -40 | wcs | wcs | 1.2 |"):
        assert line in section
    assert datasheet.TEMPERATURE_NOTE in section


@pytest.mark.parametrize("key, value", [("temp", None), ("process", None), ("vdd", '"high"'), ("name", None)],
                         ids=["no temperature", "no process", "text supply", "no name"])
def test_corner_without_its_settings_fails(case, tmp_path, key, value):
    lines = LIMITS.read_text().splitlines()
    index = next(number for number, line in enumerate(lines) if line.startswith(f"{key} ="))
    if value is None:
        del lines[index]
    else:
        lines[index] = f"{key} = {value}"
    spec = tmp_path / "limits.toml"
    spec.write_text("\n".join(lines) + "\n")
    assert run(case, tmp_path / "views", spec=spec) != 0
    assert not (tmp_path / "views").exists()


def test_row_without_a_figure_takes_its_pending_reason(case, tmp_path):
    print("a stretch row with a release:stretch_ row in the pending list must give that reason")
    pending = tmp_path / "pending"
    pending.write_text("release:stretch_blocker_compression   the tile misses it in a hand run\n")
    assert run(case, tmp_path / "views", pending) == 0
    text = (tmp_path / "views" / "datasheet.md").read_text()
    assert "- blocker_compression: the tile misses it in a hand run" in text
    assert "- rejection_3flo: there is no [[bench]] named harmonic yet" in text


@pytest.mark.parametrize("text", ["release:stretch_rejection_3flo\n", "a   one\na   two\n", None],
                         ids=["no reason", "repeated key", "missing"])
def test_garbled_pending_list_fails(case, tmp_path, text):
    pending = tmp_path / "pending"
    if text is not None:
        pending.write_text(text)
    assert run(case, tmp_path / "views", pending) != 0
    assert not (tmp_path / "views").exists()


def test_first_line_names_the_command_and_the_run(case, tmp_path):
    print("the first line must name the command, the report's name, verdict, signoff version and netlist hash")
    assert run(case, tmp_path / "views") == 0
    first = (tmp_path / "views" / "datasheet.md").read_text().splitlines()[0]
    report = json.loads((case / "report.json").read_text())
    assert first.startswith(f"<!-- Generated by `bareareasizer datasheet --report {case} --sizing {SIZING}")
    assert f"signoff run gm1_z1_tile (verdict OPEN, signoff {report['version']}, " in first
    assert f"cells/gm1_z1_tile.spice sha256 {report['inputs']['cells/gm1_z1_tile.spice']}" in first


# Worst picks

@pytest.mark.parametrize("pair, sense, expected", [
    ((11.9, 12.5), "min", 11.9),
    ((12.5, 11.9), "min", 11.9),
    ((-9.8, -10.5), "max", -9.8),
    ((-10.5, -9.8), "max", -9.8),
])
def test_worst_value_in_both_orders(pair, sense, expected):
    print(f"the worst of {pair} for a {sense} row must be {expected}")
    values = [datasheet.Value("row", f"tt flo={index}g", str(value), value, "dB", "layout", index + 2)
              for index, value in enumerate(pair)]
    assert datasheet.worst_value(values, sense).value == expected


@pytest.mark.parametrize("lower, upper, sense, expected", [
    ("13.17", "12.25", "min", "upper"),
    ("12.25", "13.17", "min", "lower"),
    ("-13.34", "-17.65", "max", "lower"),
    ("-17.65", "-13.34", "max", "upper"),
    ("12.25", "12.25", "min", "both"),
])
def test_worse_side_in_both_orders(lower, upper, sense, expected):
    print(f"sides {lower} and {upper} of a {sense} row must give the {expected} side")
    figures = {"gain_db_lower": lower, "gain_db_upper": upper}
    value = min(float(lower), float(upper)) if sense == "min" else max(float(lower), float(upper))
    assert datasheet.worse_side(figures, "gain_db", sense, value, "command.log") == expected


def test_worse_side_must_be_the_row_value():
    print("a log whose worse side is not the row's value must fail")
    with pytest.raises(datasheet.DatasheetError, match="worse side"):
        datasheet.worse_side({"gain_db_lower": "13.1", "gain_db_upper": "12.2"}, "gain_db", "min", 12.3, "command.log")


# Limits

def limit_cases():
    rows, _ = datasheet.read_rows(LIMITS)
    cases = []
    for row in rows:
        step = 1e-4 * max(1.0, abs(row.limit))
        past = row.limit - step if row.sense == "min" else row.limit + step
        inside = row.limit + step if row.sense == "min" else row.limit - step
        cases += [pytest.param(row, past, "missed", id=f"{row.name}-past"),
                  pytest.param(row, row.limit, "met", id=f"{row.name}-at"),
                  pytest.param(row, inside, "met", id=f"{row.name}-inside")]
    return cases


@pytest.mark.parametrize("row, value, expected", limit_cases())
def test_judge_at_every_limit(row, value, expected):
    print(f"{row.name}: {value!r} against {row.sense} {row.limit:g} must read {expected}")
    assert datasheet.judge(value, row.sense, row.limit) == expected


@pytest.mark.parametrize("row, bench, old, new, status, expected", [
    ("noise_figure", "noise", "3.4578", "4.5001", "fail", "missed"),
    ("noise_figure", "noise", "3.4578", "4.4999", "pass", "met"),
    ("gain_mismatch", "rf", "12.2369104", "11.9999", "fail", "missed"),
    ("gain_mismatch", "rf", "12.2369104", "12.0001", "pass", "met"),
])
def test_case_at_the_limit(case, tmp_path, row, bench, old, new, status, expected):
    print(f"{row} at {new} must read {expected}")
    set_value(case, row, bench, old, new, status)
    assert run(case, tmp_path / "views") == 0
    cells = spec_row((tmp_path / "views" / "datasheet.md").read_text(), row)
    assert (cells["Worst"], cells["Status"]) == (new, expected)


# Inputs that must fail

def remove(path):
    if path.is_dir():
        shutil.rmtree(path)
    else:
        path.unlink()


def edit_json(folder, change):
    report = json.loads((folder / "report.json").read_text())
    change(report)
    (folder / "report.json").write_text(json.dumps(report))


def worst_gain_log(folder):
    worst = min(case_values(folder, "gain"), key=lambda record: float(record["value"]))
    return log_of(folder, "rf", worst["where"])


def drop_line(path, start):
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True) if not line.startswith(start)))


FAILURES = {
    "no report folder": (lambda folder: remove(folder), "no such report folder"),
    "no report.json": (lambda folder: remove(folder / "report.json"), "cannot read the report"),
    "no values.csv": (lambda folder: remove(folder / "spec" / "values.csv"), "cannot read the values"),
    "no spec section": (lambda folder: edit_json(folder, lambda report: report["checks"].pop("spec")),
                        "no checks.spec section"),
    "no pex section": (lambda folder: edit_json(folder, lambda report: report["checks"].pop("pex")),
                       "no checks.pex section"),
    "garbled report.json": (lambda folder: (folder / "report.json").write_text((folder / "report.json").read_text()[:900]),
                            "not valid JSON"),
    "text value": (lambda folder: (folder / "spec" / "values.csv").write_text(
        (folder / "spec" / "values.csv").read_text().replace(",5.9765366,", ",abc,")), "not a finite number"),
    "short row": (lambda folder: (folder / "spec" / "values.csv").write_text(
        (folder / "spec" / "values.csv").read_text() + "gain,tt flo=1g,12.5\n"), "exactly 5 fields"),
    "log without a side": (lambda folder: drop_line(worst_gain_log(folder), "gain_db_upper"), "prints no gain_db_upper"),
    "log without its figure": (lambda folder: drop_line(worst_gain_log(folder), "gain_db ="), "prints no gain_db"),
    "no log of a plotted point": (lambda folder: remove(log_of(folder, "rf", case_values(folder, "s11")[0]["where"])),
                                  "cannot read the bench's log"),
    "report figure not the worst": (lambda folder: edit_json(folder, lambda report: report["figures"].update(
        {"spec.gain": 5.4})), "the worst of values.csv is 5.32353243"),
    "report status against the limit": (lambda folder: edit_json(folder, lambda report: report["checks"]["spec"]["items"][0]
                                                                 .update({"status": "fail"})), "is met"),
    "no item of a binding row": (lambda folder: edit_json(folder, lambda report: report["checks"]["spec"].update(
        {"items": [item for item in report["checks"]["spec"]["items"] if item["name"] != "gain"]})),
                                 "spec check has no item for gain"),
    "no sized netlist among the inputs": (lambda folder: edit_json(folder, lambda report: report.update({"inputs": {}})),
                                          "inputs hold neither"),
}


@pytest.mark.parametrize("name", FAILURES)
def test_bad_report_fails_and_writes_nothing(case, tmp_path, capsys, name):
    change, message = FAILURES[name]
    print(f"{name}: the datasheet must fail with '{message}' and leave no file")
    change(case)
    assert run(case, tmp_path / "views") == 2
    assert message in capsys.readouterr().err
    assert not (tmp_path / "views").exists()
    assert sorted(path.name for path in tmp_path.iterdir()) == (["report"] if case.exists() else [])


def test_failure_leaves_an_earlier_datasheet_alone(case, tmp_path):
    print("a failing run must leave the files of an earlier run as they were")
    out = tmp_path / "views"
    assert run(case, out) == 0
    before = {path.name: path.read_bytes() for path in out.iterdir()}
    remove(case / "spec" / "values.csv")
    assert run(case, out) == 2
    assert {path.name: path.read_bytes() for path in out.iterdir()} == before


def test_tile_ports_from_the_netlist():
    print("the port table must list the tile's subcircuit ports in order, each with a direction and a function")
    ports = datasheet.port_table(NETLIST)
    assert [port for port, _, _ in ports] == ["IN", "OUT", *(f"LO{k}" for k in range(1, 9)),
                                              *(f"TRIM{k}" for k in range(5)), "VDD", "VSS"]
    assert all(direction and function for _, direction, function in ports)


@pytest.mark.parametrize("text, message", [
    (".SUBCKT gm1_z1_tile IN OUT BIAS VDD VSS\n.ENDS\n", "BIAS has no role"),
    (".SUBCKT gm1\n+ IN OUT VDD VSS\n.ENDS\n", "no .SUBCKT gm1_z1_tile"),
])
def test_bad_netlist_fails(tmp_path, text, message):
    print(f"a netlist that gives '{message}' must fail")
    path = tmp_path / "tile.spice"
    path.write_text(text)
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.port_table(path)


# Reproducible files

def test_two_runs_give_identical_files(case, tmp_path):
    print("two runs into two folders must give the same files byte for byte, the plots at a fixed size")
    assert run(case, tmp_path / "first") == 0
    assert run(case, tmp_path / "second") == 0
    first = {path.name: path.read_bytes() for path in (tmp_path / "first").iterdir()}
    second = {path.name: path.read_bytes() for path in (tmp_path / "second").iterdir()}
    assert sorted(first) == sorted(["datasheet.md", *PLOTS])
    assert first == second
    for name in PLOTS:
        width, height = struct.unpack(">II", first[name][16:24])
        assert (width, height) == (800, 450)
        assert b"Software" not in first[name]
