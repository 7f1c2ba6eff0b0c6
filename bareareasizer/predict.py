"""Predicted and simulated figures of a sizing"""

import json
import math
import tomllib
from pathlib import Path

from . import benches, devices, equations, extracted, measure, netlist, parasitics, spice, trim
from . import sizing as sizing_file

LO_SETTINGS = (0.5e9, 1e9, 2e9)
NOISE_FREQUENCY = 1e9
RF_ROWS = ("gain_db", "s11_db", "rejection_db", "bw_mhz", "idd_ma")


class SpecError(ValueError):
    """A specification file that is missing or cannot be read."""


def read_limits(path):
    """Binding rows of a limits file as {figure: (row name, sense, limit)}; stretch rows are left out."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise SpecError(f"{path}: cannot read the specification ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{path}: not valid TOML ({error})") from None
    rows = data.get("spec", [])
    if not isinstance(rows, list) or not all(isinstance(row, dict) for row in rows):
        raise SpecError(f"{path}: spec must be a list of [[spec]] tables")
    limits = {}
    for row in rows:
        if row.get("stretch") or row.get("samples"):
            continue
        name = row.get("name")
        figure = str(row.get("figure", "")).split(".")[-1]
        if not figure:
            raise SpecError(f"{path}: row {name!r} names no figure")
        bounds = {sense: row[sense] for sense in ("min", "max") if sense in row}
        for sense, value in bounds.items():
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise SpecError(f"{path}: row {name!r} has {sense} = {value!r}, not a number")
        if len(bounds) == 2:
            problem = "leave no value between them" if bounds["min"] > bounds["max"] else "make it two-sided"
            raise SpecError(f"{path}: row {name!r} is contradictory, its min and max {problem}; "
                            "give each bound its own figure")
        if not bounds:
            raise SpecError(f"{path}: row {name!r} has neither min nor max")
        if figure in limits:
            raise SpecError(f"{path}: rows {limits[figure][0]!r} and {name!r} both bind {figure}, "
                            "which is contradictory or repeated")
        sense, value = next(iter(bounds.items()))
        limits[figure] = (name, sense, float(value))
    if not limits:
        raise SpecError(f"{path}: holds no binding [[spec]] row")
    return limits


def worst_case(entries, sense):
    """Worst (value, where) of (value, where) pairs: the lowest for a min row, the highest for a max row."""
    entries = list(entries)
    if not entries:
        raise SpecError("no figure to pick the worst of")
    value = measure.worst([value for value, _ in entries], sense)
    return next((entry for entry in entries if entry[0] == value))


VIEWS = ("schematic", "layout-aware")


def prediction(sizing, corners=tuple(spice.CORNERS), lo_settings=LO_SETTINGS, layout=False, table=parasitics.TABLE,
               channel_mhz=None):
    """Predicted figures by (corner, fLO), the noise figure by corner, and the tile box.

    With layout, the transistors are characterised as drawn and the fitted wiring of the drawn
    cells is added (the layout-aware figures); otherwise the schematic's.
    """
    characterised = devices.characterise(sizing, corners, drawn=layout)
    wiring = parasitics.terms(parasitics.read_table(table), sizing) if layout else None
    rf, noise, stages = corner_figures(sizing, characterised, wiring, corners, lo_settings, channel_mhz)
    for corner, stage in stages.items():
        print(f"predict: {corner}, {VIEWS[layout]}: self-bias {stage.inverter.bias:.3f} V, Gm {1e3 * stage.inverter.gm:.1f} mS, "
              f"R_on {stage.r_on:.1f} ohm, path capacitor {1e12 * stage.c_path:.2f} pF", flush=True)
    return rf, noise, equations.tile_box(sizing)


def corner_figures(sizing, characterised, wiring, corners, lo_settings, channel_mhz=None):
    """rf figures by (corner, fLO), the noise figure by corner, and the stage of each corner.

    A stage with a trim bank runs each LO setting at the code of the sizing's code table, or at
    the code trim.pick finds when the sizing has none, and each figure set then holds its code.
    The noise figure takes the code of the LO setting nearest the noise frequency.
    """
    rf, noise, stages = {}, {}, {}
    for corner in corners:
        stage = stages[corner] = equations.build_stage(sizing, corner, characterised, wiring)
        codes = {}
        for flo in lo_settings:
            if not stage.trim:
                rf[corner, flo] = equations.stage_figures(stage, flo)
                continue
            if "codes" in sizing:
                codes[flo] = sizing_file.table(sizing, corner, flo)
                rf[corner, flo] = equations.stage_figures(equations.coded(stage, codes[flo]), flo)
            elif channel_mhz is None:
                raise sizing_file.CodeTableError("a sizing with a trim bank and no code table needs the channel row "
                                                 "to pick its codes")
            else:
                codes[flo], rf[corner, flo] = trim.pick(stage, flo, channel_mhz)
            rf[corner, flo] = dict(rf[corner, flo], code=codes[flo])
        if codes:
            nearest = min(codes, key=lambda flo: abs(flo - NOISE_FREQUENCY))
            noise[corner] = equations.noise_figure(equations.coded(stage, codes[nearest]), NOISE_FREQUENCY)
        else:
            noise[corner] = equations.noise_figure(stage, NOISE_FREQUENCY)
    return rf, noise, stages


def meets(value, sense, limit):
    """Whether a figure holds a min or max row's limit."""
    return value >= limit if sense == "min" else value <= limit


def bound(sense, limit):
    return f"at least {limit:g}" if sense == "min" else f"at most {limit:g}"


def where(corner, flo, side=None):
    return f"{corner}, {flo / 1e9:g} GHz" + (f", {side}" if side else "")


def worst_rows(rf, noise, box, limits):
    """Worst (value, where, sense, limit) of every binding row, over corners, LO settings and both sides.

    noise or box may be None, when the rows they hold are not asked for.
    """
    rows = {}
    for figure, (name, sense, limit) in limits.items():
        if figure in measure.ROWS:
            entries = [(figures[f"{figure}_{side}"], where(corner, flo, side))
                       for (corner, flo), figures in rf.items() for side in measure.SIDES]
        elif figure in RF_ROWS:
            entries = [(figures[figure], where(corner, flo)) for (corner, flo), figures in rf.items()]
        elif figure == "nf_db" and noise is not None:
            entries = [(value, corner) for corner, value in noise.items()]
        elif figure == "area_um2" and box is not None:
            entries = [(box["area_um2"], "floorplan model")]
        else:
            raise SpecError(f"row {name} holds {figure}, which is not among the figures given")
        rows[name] = worst_case(entries, sense) + (sense, limit)
    return rows


def format_prediction(sizing, predictions, limits):
    """Tables of the predicted figures, each cell giving the schematic / layout-aware values."""
    schematic, layout = predictions["schematic"], predictions["layout-aware"]
    rf, drawn = schematic[0], layout[0]
    lines = ["Each figure is schematic / layout-aware.", "",
             "| Corner | fLO (GHz) | Side | Gain (dB) | S11 (dB) | Rejection (dB) |", "|---|---|---|---|---|---|"]
    for key, figures in rf.items():
        corner, flo = key
        for side in measure.SIDES:
            cells = [f"{figures[f'{row}_{side}']:.2f} / {drawn[key][f'{row}_{side}']:.2f}"
                     for row in ("gain_db", "s11_db", "rejection_db")]
            lines.append(f"| {corner} | {flo / 1e9:g} | {side} | " + " | ".join(cells) + " |")

    lines += ["", "| Corner | fLO (GHz) | Bandwidth (MHz) | Centre from fLO (MHz) | IDD (mA) | NF at 1 GHz (dB) |",
              "|---|---|---|---|---|---|"]
    for key, figures in rf.items():
        corner, flo = key
        lines.append(f"| {corner} | {flo / 1e9:g} | {figures['bw_mhz']:.2f} / {drawn[key]['bw_mhz']:.2f} "
                     f"| {figures['fc_offset_mhz']:+.2f} / {drawn[key]['fc_offset_mhz']:+.2f} "
                     f"| {figures['idd_ma']:.2f} / {drawn[key]['idd_ma']:.2f} "
                     f"| {schematic[1][corner]:.2f} / {layout[1][corner]:.2f} |")

    # Hold the worst corner and LO setting of each row to its limit
    lines += ["", "| Row | Worst, schematic | At | Worst, layout-aware | At | Limit | Meets, layout-aware |",
              "|---|---|---|---|---|---|---|"]
    worst = {view: worst_rows(*predictions[view], limits) for view in VIEWS}
    for name, (value, where, sense, limit) in worst["layout-aware"].items():
        first, first_where, _, _ = worst["schematic"][name]
        lines.append(f"| {name} | {first:.2f} | {first_where} | {value:.2f} | {where} | {bound(sense, limit)} | "
                     f"{'yes' if meets(value, sense, limit) else 'no'} |")

    box = layout[2]
    lines += ["", f"Tile box {box['area_um2']:.0f} um2 (floorplan {box['floorplan_um2']:.0f} um2, "
              f"Metal5 {box['metal5_um2']:.0f} um2, TopMetal1 {box['topmetal1_um2']:.0f} um2), "
              f"MIM {equations.mim_area(sizing):.0f} um2"]
    return "\n".join(lines)


def simulation(sizing_path, sizing, corner, lo_settings=LO_SETTINGS, max_step=None, codes=None):
    """rf bench figures of the schematic tile at one corner, one run per LO setting."""
    cells = Path("build/compare/cells")
    netlist.write(sizing_path, cells, cells=("gm1_z1_tile",))
    print(f"compare: {len(lo_settings)} rf runs of the schematic tile at {corner}", flush=True)
    points = [(corner, flo) for flo in lo_settings]
    figures = benches.run_rf("compare", [cells / "gm1_z1_tile.spice"], points, max_step, codes)
    return {flo: figures[corner, flo] for flo in lo_settings}


def extracted_simulation(sizing_path, corner, lo_settings=LO_SETTINGS, max_step=None, folder="build/compare/extracted",
                         codes=None):
    """rf bench figures of the tile around the sizing's cells as drawn and extracted, one run per LO setting."""
    netlists = extracted.extract(sizing_path, folder)
    print(f"compare: extracted {', '.join(str(path) for path in netlists.values())}", flush=True)
    points = [(corner, flo) for flo in lo_settings]
    tile = netlist.write(sizing_path, Path(folder) / "tile", cells=("gm1_z1_tile",))[0]
    figures = extracted.simulate("compare_extracted", netlists["gm1"], netlists["z1_path"], points, max_step, tile=tile,
                                 codes=codes)
    return {flo: figures[corner, flo] for _, flo in points}


def codes_of(rf):
    """Trim code of each (corner, fLO) point of predicted figures; None when the stage has no bank."""
    codes = {point: figures["code"] for point, figures in rf.items() if "code" in figures}
    return codes or None


def save_figures(path, sizing_path, view, corner, simulated):
    """Write simulated figures as a JSON case that names the command that made it."""
    data = {
        "made_by": f"bareareasizer compare --sizing {sizing_path} --view {view} --corner {corner}",
        "view": view,
        "corner": corner,
        "figures": {f"{flo / 1e9:g}": {key: value for key, value in figures.items() if isinstance(value, float)}
                    for flo, figures in simulated.items()},
    }
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")
    return path


def format_comparison(corner, simulated, predicted):
    lines = ["| fLO (GHz) | Side | Gain (dB) | S11 (dB) | Rejection (dB) |", "|---|---|---|---|---|"]
    for flo, run in simulated.items():
        model = predicted[corner, flo]
        for side in measure.SIDES:
            cells = [f"{run[f'{row}_{side}']:.2f} / {model[f'{row}_{side}']:.2f}"
                     for row in ("gain_db", "s11_db", "rejection_db")]
            lines.append(f"| {flo / 1e9:g} | {side} | " + " | ".join(cells) + " |")
    lines += ["", "| fLO (GHz) | Bandwidth (MHz) | Centre from fLO (MHz) | IDD (mA) | Run (s) |", "|---|---|---|---|---|"]
    for flo, run in simulated.items():
        model = predicted[corner, flo]
        lines.append(f"| {flo / 1e9:g} | {run['bw_mhz']:.2f} / {model['bw_mhz']:.2f} "
                     f"| {run['fc_offset_mhz']:+.2f} / {model['fc_offset_mhz']:+.2f} "
                     f"| {run['idd_ma']:.2f} / {model['idd_ma']:.2f} | {run['seconds']:.0f} |")
    return "\n".join(lines)
