"""Tile datasheet"""

import csv
import hashlib
import json
import math
import re
import shutil
import tempfile
import tomllib
from dataclasses import dataclass
from pathlib import Path

import matplotlib.style
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

from . import measure, predict, sizing, spice, views

TILE = "gm1_z1_tile"
VALUE_FIELDS = ("row", "where", "value", "unit", "netlist")
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
SAMPLE = "sample"

# Plotted rows, each over the corners at every LO setting
PLOTS = (("gain", "Gain (dB)"), ("s11", "S11 (dB)"), ("rejection", "Rejection (dB)"),
         ("channel_bandwidth", "Signed channel bandwidth (MHz)"))
FIGURE_INCHES = (8.0, 4.5)
DPI = 100
SIDE_STYLES = {"lower": ("v", "-"), "upper": ("^", "--")}

# Temperature behaviour of the tile outside the corners, which the report cannot show
TEMPERATURE_NOTE = ("The rows bind at these corners only, and no other temperature is covered. The self-biased "
                    "inverter sits below its zero-temperature-coefficient point, so its current rises with "
                    "temperature. With fast transistors at 85 °C (ff with either passive corner) the tile draws "
                    "more than the 10 mA limit of the supply_current row.")

PARASITICS = {"rc": "R and C", "c": "C only"}
SENSE_WORDS = {"min": "at least", "max": "at most"}
REPORT_STATUS = {"met": "pass", "missed": "fail"}


class DatasheetError(ValueError):
    """A report, limits file or input that the datasheet cannot be written from."""


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    sense: str
    limit: float
    unit: str
    about: str
    stretch: bool
    samples: int
    corners: tuple
    at: dict


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temperature: float
    res: str
    cap: str
    vdd: float


@dataclass(frozen=True)
class Value:
    row: str
    where: str
    text: str
    value: float
    unit: str
    netlist: str
    line: int


@dataclass(frozen=True)
class Point:
    corner: str
    settings: dict
    sample: int | None


@dataclass(frozen=True)
class Entry:
    row: Row
    worst: Value | None
    corner: str
    lo: str
    side: str
    status: str


def sha256(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def read_toml(path, what):
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read the {what} ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: not valid TOML ({error})") from None


def read_rows(path):
    """Every [[spec]] row of a limits file, stretch and mismatch rows included, and the corner list."""
    data = read_toml(path, "limits file")
    corners = read_corners(path)
    rows = []
    for entry in data.get("spec", []):
        name = entry.get("name")
        bounds = [sense for sense in ("min", "max") if sense in entry]
        if not isinstance(name, str) or len(bounds) != 1:
            raise DatasheetError(f"{path}: row {name!r} must have a name and exactly one of min and max")
        limit = entry[bounds[0]]
        if isinstance(limit, bool) or not isinstance(limit, (int, float)) or not math.isfinite(limit):
            raise DatasheetError(f"{path}: row {name!r} has {bounds[0]} = {limit!r}, not a number")
        if not isinstance(entry.get("figure"), str) or "." not in entry["figure"]:
            raise DatasheetError(f"{path}: row {name!r} names no figure of the form BENCH.NAME")
        if isinstance(entry.get("samples", 0), bool) or not isinstance(entry.get("samples", 0), int):
            raise DatasheetError(f"{path}: row {name!r} has samples = {entry['samples']!r}, not a whole number")
        rows.append(Row(name, entry["figure"], bounds[0], float(limit), str(entry.get("unit", "")),
                        str(entry.get("about", "")), bool(entry.get("stretch", False)), int(entry.get("samples", 0)),
                        tuple(entry.get("corners", ())), dict(entry.get("at", {}))))
    if not rows:
        raise DatasheetError(f"{path}: holds no [[spec]] row")
    return rows, [corner.name for corner in corners]


def read_corners(path):
    """Process, temperature, passives and supply of every [[corner]] of a limits file."""
    corners = []
    entries = read_toml(path, "limits file").get("corner", [])
    for entry in entries if isinstance(entries, list) else [None]:
        name = entry.get("name") if isinstance(entry, dict) else None
        if not isinstance(name, str):
            raise DatasheetError(f"{path}: holds a [[corner]] without a name")
        try:
            corners.append(Corner(str(name), str(entry["process"]), float(entry["temp"]), str(entry["res"]),
                                  str(entry["cap"]), float(entry["vdd"])))
        except (KeyError, TypeError, ValueError):
            raise DatasheetError(f"{path}: corner {name!r} needs process, temp, res, cap and vdd") from None
    if not corners:
        raise DatasheetError(f"{path}: holds no [[corner]] list")
    return corners


def read_pending(path):
    """Reason of every row of a pending list, by its key."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read the pending list ({error.strerror})") from None
    reasons = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        if not reason.strip() or key in reasons:
            raise DatasheetError(f"{path}, line {number}: a row needs a key and a reason, each key once")
        reasons[key] = reason.strip()
    return reasons


def read_report(folder):
    """report.json of a signoff run folder, with the sections that the datasheet reads."""
    folder = Path(folder)
    if not folder.is_dir():
        raise DatasheetError(f"{folder}: no such report folder; run signoff run first")
    path = folder / "report.json"
    try:
        report = json.loads(path.read_text())
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read the report ({error.strerror})") from None
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: not valid JSON ({error.msg}, line {error.lineno})") from None
    if not isinstance(report, dict):
        raise DatasheetError(f"{path}: top level must be an object")
    for key, kind in (("version", str), ("name", str), ("verdict", str), ("figures", dict), ("checks", dict),
                      ("inputs", dict)):
        if not isinstance(report.get(key), kind):
            raise DatasheetError(f"{path}: holds no {key} section")
    for check in ("spec", "pex"):
        section = report["checks"].get(check)
        if not isinstance(section, dict) or not isinstance(section.get("items"), list):
            raise DatasheetError(f"{path}: holds no checks.{check} section with items")
    return report


def read_values(path):
    """Rows of a values.csv; any row that does not parse fails."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read the values ({error.strerror})") from None
    reader = csv.DictReader(text.splitlines())
    if tuple(reader.fieldnames or ()) != VALUE_FIELDS:
        raise DatasheetError(f"{path}: header must be {','.join(VALUE_FIELDS)}")
    values = []
    for record in reader:
        line = reader.line_num
        if None in record or any(record[field] is None for field in VALUE_FIELDS):
            raise DatasheetError(f"{path}: line {line} does not hold exactly {len(VALUE_FIELDS)} fields")
        if not record["row"] or not record["where"].strip():
            raise DatasheetError(f"{path}: line {line} names no row or no point")
        try:
            number = float(record["value"])
        except ValueError:
            number = math.nan
        if not math.isfinite(number):
            raise DatasheetError(f"{path}: line {line} has value {record['value']!r}, not a finite number")
        values.append(Value(record["row"], record["where"].strip(), record["value"].strip(), number, record["unit"],
                            record["netlist"], line))
    if not values:
        raise DatasheetError(f"{path}: holds no values")
    return values


def read_log(path):
    """The name = value figures of a bench's command.log, the last one of each name kept."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read the bench's log ({error.strerror})") from None
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            figures[match.group(1)] = match.group(2)
    return figures


def log_figure(figures, name, path):
    if name not in figures:
        raise DatasheetError(f"{path}: prints no {name}")
    try:
        value = float(figures[name])
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise DatasheetError(f"{path}: {name} = {figures[name]!r} is not a finite number")
    return value


def port_table(netlist):
    """(port, direction, function) of the tile's subcircuit ports, from the port table of the views."""
    try:
        return [(port.name, port.direction, port.function) for port in views.table(views.subckt_ports(netlist, TILE))]
    except views.ViewError as error:
        raise DatasheetError(str(error)) from None


def parse_point(where, corners):
    """Corner, settings and sample of a values.csv point such as 'tt cload=200f flo=1g sample 6'."""
    words = where.split()
    if not words or words[0] not in corners:
        raise DatasheetError(f"point {where!r} does not begin with a corner of the limits file")
    settings = {}
    sample = None
    index = 1
    while index < len(words):
        word = words[index]
        if word == SAMPLE and index + 1 < len(words) and words[index + 1].isdigit() and sample is None:
            sample = int(words[index + 1])
            index += 2
            continue
        key, equals, value = word.partition("=")
        if not equals or not key or not value or key in settings:
            raise DatasheetError(f"point {where!r} has {word!r}, neither a setting nor a sample")
        settings[key] = value
        index += 1
    return Point(words[0], settings, sample)


def point_log(report_folder, bench, where):
    """command.log of one run: spec/BENCH/POINT, its spaces and equals signs turned to underscores."""
    return Path(report_folder) / "spec" / bench / re.sub(r"[ =]", "_", where) / "command.log"


def hertz(text):
    try:
        return spice.number(text)
    except spice.SimulationError:
        raise DatasheetError(f"LO setting {text!r} is not a SPICE number") from None


def lo_label(text):
    return f"{hertz(text) / 1e9:g} GHz"


def judge(value, sense, limit):
    """met or missed; a figure exactly at its limit meets it."""
    if sense == "min":
        return "met" if value >= limit else "missed"
    if sense == "max":
        return "met" if value <= limit else "missed"
    raise DatasheetError(f"limit sense {sense!r} is neither min nor max")


def worst_value(values, sense):
    """The worst Value of a row, the first of equal ones in file order."""
    _, index = predict.worst_case([(value.value, index) for index, value in enumerate(values)], sense)
    return values[index]


def worse_side(figures, figure, sense, value, path):
    """The side whose figure is the worse one, or both when they are equal; it must be the row's value."""
    sides = {side: log_figure(figures, f"{figure}_{side}", path) for side in measure.SIDES}
    worst = measure.worst(sides, sense)
    if not math.isclose(worst, value, rel_tol=1e-9):
        raise DatasheetError(f"{path}: the worse side of {figure} is {worst:g}, not the row's {value:g}")
    found = [side for side, figure_value in sides.items() if figure_value == worst]
    return found[0] if len(found) == 1 else "both"


def bench_figures(report_folder, bench, value, figure):
    """A point's printed figures, held to its values.csv value."""
    path = point_log(report_folder, bench, value.where)
    figures = read_log(path)
    printed = log_figure(figures, figure, path)
    if not math.isclose(printed, value.value, rel_tol=1e-9):
        raise DatasheetError(f"{path}: {figure} = {figures[figure]}, but values.csv line {value.line} "
                             f"gives {value.text}")
    return figures, path


def stretch_notes(spec):
    notes = {}
    for note in spec.get("notes", []):
        match = re.match(r"stretch row (\w+), ([\w ]+):", str(note))
        if match:
            notes[match.group(1)] = match.group(2)
    return notes


def row_entry(row, values, report, report_folder, benches, corners):
    """The table entry of one row, held to the report's figure and status."""
    spec = report["checks"]["spec"]
    items = {item.get("name"): item for item in spec["items"] if isinstance(item, dict)}
    suffix = " (stretch)" if row.stretch else ""
    reported = report["figures"].get(f"spec.{row.name}")
    bench, figure = row.figure.split(".", 1)
    item = items.get(row.name)
    if item is None and not row.stretch:
        raise DatasheetError(f"report.json's spec check has no item for {row.name}")

    # Give a row without values its status
    if not values:
        if reported is not None:
            raise DatasheetError(f"report.json gives spec.{row.name} = {reported}, but values.csv has no {row.name} value")
        if item is not None and item.get("status") == "pass":
            raise DatasheetError(f"report.json passes {row.name}, but values.csv has no {row.name} value")
        return Entry(row, None, "", "", "", "not measured" + suffix)

    # Pick the worst figure and judge it
    for value in values:
        if value.unit != row.unit:
            raise DatasheetError(f"values.csv line {value.line} gives {row.name} in {value.unit!r}, "
                                 f"not the limits file's {row.unit!r}")
    worst = worst_value(values, row.sense)
    if not isinstance(reported, (int, float)) or not math.isclose(reported, worst.value, rel_tol=1e-9):
        raise DatasheetError(f"report.json gives spec.{row.name} = {reported}, but the worst of values.csv "
                             f"is {worst.text} (line {worst.line})")
    status = judge(worst.value, row.sense, row.limit)
    if row.stretch:
        said = stretch_notes(spec).get(row.name)
        if said is not None and said != status:
            raise DatasheetError(f"report.json calls stretch row {row.name} {said}, but {worst.text} "
                                 f"{SENSE_WORDS[row.sense]} {row.limit:g} is {status}")
    elif item.get("status") != REPORT_STATUS[status]:
        raise DatasheetError(f"report.json's spec check gives {row.name} {item.get('status')!r}, but "
                             f"{worst.text} {SENSE_WORDS[row.sense]} {row.limit:g} is {status}")

    # Find the corner, LO setting and side of a bench's point
    if bench not in benches:
        if report["figures"].get(row.figure) != reported:
            raise DatasheetError(f"report.json gives {row.figure} = {report['figures'].get(row.figure)}, "
                                 f"but spec.{row.name} = {reported}")
        return Entry(row, worst, "none", "none", "no side", status + suffix)
    point = parse_point(worst.where, corners)
    figures, path = bench_figures(report_folder, bench, worst, figure)
    side = worse_side(figures, figure, row.sense, worst.value, path) if figure in measure.ROWS else "no side"
    corner = point.corner if point.sample is None else f"{point.corner}, sample {point.sample}"
    lo = lo_label(point.settings["flo"]) if "flo" in point.settings else "none"
    return Entry(row, worst, corner, lo, side, status + suffix)


def curves(row, values, report_folder, corners):
    """Figures of a plotted row by (LO setting, side) over the corners; every corner and setting must be there."""
    bench, figure = row.figure.split(".", 1)
    settings = row.at.get("flo")
    if not isinstance(settings, list) or not settings:
        raise DatasheetError(f"row {row.name} has no list of LO settings to plot")
    points = {}
    for value in values:
        point = parse_point(value.where, corners)
        if point.sample is None:
            key = (point.corner, hertz(point.settings.get("flo", "0")))
            if key in points:
                raise DatasheetError(f"values.csv lines {points[key].line} and {value.line} both give {row.name} "
                                     f"at {value.where}")
            points[key] = value
    sides = tuple(measure.SIDES) if figure in measure.ROWS else (None,)
    result = {}
    for setting in settings:
        for side in sides:
            result[(setting, side)] = []
        for corner in corners:
            value = points.get((corner, hertz(setting)))
            if value is None:
                raise DatasheetError(f"values.csv has no {row.name} value at {corner} and {setting}")
            figures, path = bench_figures(report_folder, bench, value, figure)
            for side in sides:
                name = figure if side is None else f"{figure}_{side}"
                result[(setting, side)].append(log_figure(figures, name, path))
    return result


def plot(row, label, lines, corners, path):
    """One PNG of a row over the corners, written the same byte for byte from the same figures."""
    with matplotlib.style.context("default"):
        figure = Figure(figsize=FIGURE_INCHES, dpi=DPI)
        FigureCanvasAgg(figure)
        axes = figure.add_subplot()
        positions = list(range(len(corners)))
        colours = {setting: f"C{index}" for index, setting in enumerate(dict.fromkeys(key[0] for key in lines))}
        for (setting, side), figures in lines.items():
            marker, style = SIDE_STYLES.get(side, ("o", "-"))
            name = lo_label(setting) + (f", {side}" if side else "")
            axes.plot(positions, figures, marker=marker, linestyle=style, color=colours[setting], label=name)
        axes.axhline(row.limit, color="black", linestyle=":",
                     label=f"limit, {SENSE_WORDS[row.sense]} {row.limit:g} {row.unit}")
        axes.set_xticks(positions, corners)
        axes.set_xlabel("Corner")
        axes.set_ylabel(label)
        axes.set_title(f"{row.name} over the corners")
        axes.grid(True, alpha=0.3)
        axes.legend(fontsize="small", loc="center left", bbox_to_anchor=(1.01, 0.5))
        figure.subplots_adjust(left=0.09, right=0.75, bottom=0.13, top=0.92)
        figure.savefig(path, dpi=DPI, format="png", metadata={"Software": None})


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell).replace("|", "\\|") for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def conditions(row):
    settings = ", ".join(f"{key}={value}" for key, value in row.at.items() if key != "flo")
    parts = [settings] if settings else []
    if row.samples:
        parts.append(f"{row.samples} mismatch samples")
    if row.corners:
        parts.append(f"{', '.join(row.corners)} only")
    return "; ".join(parts)


def definition(row, rows):
    if row.about:
        return row.about
    base = next((other for other in rows if other.figure == row.figure and not other.samples and other.about), None)
    if row.samples and base:
        return f"the {base.name} row under mismatch of the switches and path capacitors"
    return row.name


def sized_netlist(report):
    """Name and hash of the tile's netlist, or its GDS, among the run's inputs."""
    for name in (f"cells/{TILE}.spice", f"build/gds/{TILE}.gds"):
        if isinstance(report["inputs"].get(name), str):
            return name, report["inputs"][name]
    raise DatasheetError(f"report.json's inputs hold neither cells/{TILE}.spice nor build/gds/{TILE}.gds")


def read_configuration(path):
    """The tile's extracted netlist (or None), the extraction kind and the bench names of a signoff configuration."""
    data = read_toml(path, "signoff configuration")
    cells = [cell for cell in data.get("cell", []) if isinstance(cell, dict) and cell.get("name") == TILE]
    extracted = cells[0].get("extracted") if cells else None
    if extracted is not None and not isinstance(extracted, str):
        raise DatasheetError(f"{path}: extracted of {TILE} must be a path")
    benches = {bench.get("name") for bench in data.get("bench", []) if isinstance(bench, dict)}
    if not benches:
        raise DatasheetError(f"{path}: holds no [[bench]]")
    return extracted, str(data.get("library", {}).get("parasitics", "")), benches


def render(command, report, report_folder, entries, rows, ports, plots, extraction, sizing_text, areas, corners,
           pending_reasons):
    folder = str(report_folder)
    netlist_name, netlist_hash = sized_netlist(report)
    run = f"`{folder}`, {report['verdict']}"
    lines = [f"<!-- Generated by `{command}` from signoff run {report['name']} (verdict {report['verdict']}, "
             f"signoff {report['version']}, {netlist_name} sha256 {netlist_hash}). Do not edit this file; "
             "run the command again instead. -->",
             "# Gm1 and Z1 tile datasheet", ""]
    lines += [sizing_text["design"], "",
              f"Every figure here is from the signoff run in `{folder}`, whose verdict is {report['verdict']}.", ""]

    # List the ports
    lines += ["## Ports", "", table(("Port", "Direction", "Function"), ports), ""]

    # Tabulate the specification
    lines += ["## Specification", "",
              "The sign-off holds each row at every corner of the specification on the extracted tile. The corners "
              "are these:", "",
              table(("Corner", "MOS", "Temperature (°C)", "rppd", "cap_cmim", "VDD (V)"),
                    [(corner.name, corner.process, f"{corner.temperature:g}", corner.res, corner.cap, f"{corner.vdd:g}")
                     for corner in corners]), "", TEMPERATURE_NOTE, "",
              "Each row gives the worst figure over its points and where it was found. The side is the side of "
              "fLO whose figure is the worse one at that point. Stretch rows gate nothing.", ""]
    lines.append(table(("Row", "Limit", "Worst", "Unit", "Corner", "LO", "Side", "Status", "Run"),
                       [(entry.row.name, f"{SENSE_WORDS[entry.row.sense]} {entry.row.limit:g}",
                         entry.worst.text if entry.worst else "", entry.row.unit, entry.corner, entry.lo, entry.side,
                         entry.status, run) for entry in entries]))
    lines += ["", table(("Row", "Definition", "Conditions"),
                        [(row.name, definition(row, rows), conditions(row)) for row in rows]), ""]
    items = {item.get("name"): item for item in report["checks"]["spec"]["items"] if isinstance(item, dict)}
    pending = [(entry.row.name, items[entry.row.name]["pending"]) for entry in entries
               if entry.status == "missed" and isinstance(items.get(entry.row.name, {}).get("pending"), str)]
    if pending:
        lines += ["The sign-off carries the missed rows as pending, for these reasons:", ""]
        lines += [f"- {name}: {reason}" for name, reason in pending]
        lines.append("")
    unmeasured = [entry.row.name for entry in entries if entry.status.startswith("not measured")]
    if unmeasured:
        reasons = {}
        for note in report["checks"]["spec"].get("notes", []):
            match = re.match(r"stretch row (\w+), not measured: (.*)", str(note))
            if match:
                reasons[match.group(1)] = match.group(2)
        lines += ["Rows without a figure:", ""]
        for name in unmeasured:
            lines.append(f"- {name}: " + pending_reasons.get(f"release:stretch_{name}",
                                                             reasons.get(name, "the run gives no value")))
        lines.append("")

    # Show the plots
    lines += ["## Figures over the corners", "",
              "Each plot gives a row at every corner and LO setting, the lower side of fLO as a solid "
              "line and the upper side as a dashed one, with the row's limit as a dotted line.", ""]
    lines += [f"![{name} over the corners]({file})" for name, file in plots]
    lines.append("")

    # Name the extraction
    extracted, parasitics, netlists = extraction
    lines += ["## Extraction", ""]
    if extracted:
        lines.append(f"The benches simulate `{extracted}`, the extracted netlist of the tile that the configuration "
                     f"names (sha256 {report['inputs'][extracted]} in the run). Every value of the run is from "
                     f"the {' and '.join(netlists)} netlist.")
    else:
        lines.append(f"The benches simulate the sign-off's own extraction of the tile. Every value of the run is "
                     f"from the {' and '.join(netlists)} netlist.")
    pex = report["checks"]["pex"]
    kind = PARASITICS.get(parasitics, parasitics or "the configured parasitics")
    lines += ["", f"The sign-off's own extraction of each cell's layout ({kind}, its pex check) gives the wiring below, "
              f"and the check reads {pex.get('status')}.", "",
              table(("Cell", "Status", "Wiring"), [(item.get("name"), item.get("status"), item.get("text"))
                                                  for item in pex["items"] if isinstance(item, dict)]), ""]

    # Give the area
    tile_area, area_entry = areas
    lines += ["## Area", "",
              f"The tile's layout measures {report['figures'][f'{TILE}.area_um2']:.1f} um2 (its bounding box). "
              f"The tile_area row allows {SENSE_WORDS[area_entry.row.sense]} {area_entry.row.limit:g} "
              f"{area_entry.row.unit}, so it is {area_entry.status}.", "",
              table(("Cell", "Area (um2)"), tile_area), ""]

    # Give the trim codes
    lines += ["## Trim codes", "", sizing_text["codes"], ""]
    return "\n".join(lines)


def sizing_section(path, report):
    """The design sentence and the trim code section of a sizing file."""
    loaded = sizing.load(path)
    design = (f"The tile is the first stage of a 0.4 to 2 GHz receiver on IHP SG13G2, sized for least area. It is an "
              f"inverter-based transconductor Gm1 whose feedback impedance Z1 is an rppd resistor in parallel with "
              f"a switched-capacitor filter of {loaded['paths']} paths. The sizing is the "
              f"{loaded['option'].capitalize()} option.")
    digest = sha256(path)
    signed = digest in report["inputs"].values()
    origin = ("the sizing that the run signed" if signed
              else f"which is not the sizing that the run signed (sha256 {digest}), so the run may have used other codes")
    if "codes" not in loaded:
        return {"design": design, "codes": f"`{path}`, {origin}, has no trim bank."}
    text = (f"Every LO setting and corner runs at its own trim code, from `{path}`, {origin}. Bit k of a code "
            f"switches 2^k unit plates onto each path capacitor through TRIMk.\n\n{sizing.format_table(loaded['codes'])}")
    return {"design": design, "codes": text}


def write(report_folder, out, spec, configuration, netlist, sizing_path, command, pending_path):
    """Write the datasheet and its plots into out; nothing is written unless every input reads."""
    report_folder = Path(report_folder)
    report = read_report(report_folder)
    values = read_values(report_folder / "spec" / "values.csv")
    rows, corners = read_rows(spec)
    pending = read_pending(pending_path)
    extracted, parasitics, benches = read_configuration(configuration)
    sized_netlist(report)

    # Hold every row to the report
    by_row = {}
    for value in values:
        by_row.setdefault(value.row, []).append(value)
    entries = [row_entry(row, by_row.get(row.name, []), report, report_folder, benches, corners) for row in rows]

    # Read the ports, extraction, area and codes
    ports = port_table(netlist)
    if extracted and extracted not in report["inputs"]:
        raise DatasheetError(f"the configuration's extracted netlist {extracted} is not among the inputs of the run")
    netlists = sorted({value.netlist for value in values})
    area_figures = [(name.removesuffix(".area_um2"), f"{figure:.1f}") for name, figure in report["figures"].items()
                    if name.endswith(".area_um2")]
    if f"{TILE}.area_um2" not in report["figures"]:
        raise DatasheetError(f"report.json holds no {TILE}.area_um2 figure")
    area_entry = next((entry for entry in entries if entry.row.figure == f"{TILE}.area_um2"), None)
    if area_entry is None:
        raise DatasheetError(f"{spec}: holds no row on {TILE}.area_um2")
    sizing_text = sizing_section(sizing_path, report)

    # Gather the plotted rows
    named = {row.name: row for row in rows}
    plotted = []
    for name, label in PLOTS:
        if name not in named:
            raise DatasheetError(f"{spec}: holds no {name} row to plot")
        plotted.append((named[name], label, curves(named[name], by_row.get(name, []), report_folder, corners)))

    # Stage every file, then move them into place
    out = Path(out)
    base = out.parent if out.parent.is_dir() else Path(tempfile.gettempdir())
    stage = Path(tempfile.mkdtemp(prefix=".datasheet-", dir=base))
    try:
        files = []
        for row, label, lines in plotted:
            name = f"datasheet_{row.name}.png"
            plot(row, label, lines, corners, stage / name)
            files.append((row.name, name))
        text = render(command, report, report_folder, entries, rows, ports, files,
                      (extracted, parasitics, netlists), sizing_text, (area_figures, area_entry), read_corners(spec),
                      pending)
        (stage / "datasheet.md").write_text(text + "\n")
        out.mkdir(parents=True, exist_ok=True)
        written = []
        for path in sorted(stage.iterdir()):
            shutil.move(str(path), out / path.name)
            written.append(out / path.name)
        return written
    finally:
        shutil.rmtree(stage, ignore_errors=True)
