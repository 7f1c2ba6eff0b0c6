"""Predicted and simulated figures of a sizing"""

import tomllib
from pathlib import Path

from . import benches, devices, equations, measure, netlist, spice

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
    limits = {}
    for row in data.get("spec", []):
        if row.get("stretch") or row.get("samples"):
            continue
        figure = row.get("figure", "").split(".")[-1]
        if "min" in row:
            limits[figure] = (row["name"], "min", float(row["min"]))
        elif "max" in row:
            limits[figure] = (row["name"], "max", float(row["max"]))
        else:
            raise SpecError(f"{path}: row {row.get('name')!r} has neither min nor max")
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


def prediction(sizing, corners=tuple(spice.CORNERS), lo_settings=LO_SETTINGS):
    """Predicted figures by (corner, fLO), the noise figure by corner, and the tile box."""
    characterised = devices.characterise(sizing, corners)
    rf, noise = {}, {}
    for corner in corners:
        stage = equations.build_stage(sizing, corner, characterised)
        print(f"predict: {corner}: self-bias {stage.inverter.bias:.3f} V, Gm {1e3 * stage.inverter.gm:.1f} mS, "
              f"R_on {stage.r_on:.1f} ohm, path capacitor {1e12 * stage.c_path:.2f} pF", flush=True)
        for flo in lo_settings:
            rf[corner, flo] = equations.stage_figures(stage, flo)
        noise[corner] = equations.noise_figure(stage, NOISE_FREQUENCY)
    return rf, noise, equations.tile_box(sizing)


def format_prediction(sizing, rf, noise, box, limits):
    lines = ["| Corner | fLO (GHz) | Side | Gain (dB) | S11 (dB) | Rejection (dB) |", "|---|---|---|---|---|---|"]
    for (corner, flo), figures in rf.items():
        for side in measure.SIDES:
            lines.append(f"| {corner} | {flo / 1e9:g} | {side} | {figures[f'gain_db_{side}']:.2f} "
                         f"| {figures[f's11_db_{side}']:.2f} | {figures[f'rejection_db_{side}']:.2f} |")

    lines += ["", "| Corner | fLO (GHz) | Bandwidth (MHz) | Centre from fLO (MHz) | IDD (mA) | NF at 1 GHz (dB) |",
              "|---|---|---|---|---|---|"]
    for (corner, flo), figures in rf.items():
        lines.append(f"| {corner} | {flo / 1e9:g} | {figures['bw_mhz']:.2f} | {figures['fc_offset_mhz']:+.2f} "
                     f"| {figures['idd_ma']:.2f} | {noise[corner]:.2f} |")

    # Hold the worst corner and LO setting of each row to its limit
    lines += ["", "| Row | Worst predicted | At | Limit | Meets |", "|---|---|---|---|---|"]
    for figure, (name, sense, limit) in limits.items():
        if figure in RF_ROWS:
            entries = [(figures[figure], f"{corner}, {flo / 1e9:g} GHz") for (corner, flo), figures in rf.items()]
        elif figure == "nf_db":
            entries = [(value, corner) for corner, value in noise.items()]
        elif figure == "area_um2":
            entries = [(box["area_um2"], "floorplan model")]
        else:
            raise SpecError(f"row {name} holds {figure}, which the equations do not predict")
        value, where = worst_case(entries, sense)
        meets = value >= limit if sense == "min" else value <= limit
        bound = f"at least {limit:g}" if sense == "min" else f"at most {limit:g}"
        lines.append(f"| {name} | {value:.2f} | {where} | {bound} | {'yes' if meets else 'no'} |")

    lines += ["", f"Tile box {box['area_um2']:.0f} um2 (floorplan {box['floorplan_um2']:.0f} um2, "
              f"Metal5 {box['metal5_um2']:.0f} um2, TopMetal1 {box['topmetal1_um2']:.0f} um2), "
              f"MIM {equations.mim_area(sizing):.0f} um2"]
    return "\n".join(lines)


def simulation(sizing_path, sizing, corner, lo_settings=LO_SETTINGS, max_step=None):
    """rf bench figures of the schematic tile at one corner, one run per LO setting."""
    cells = Path("build/compare/cells")
    netlist.write(sizing_path, cells, cells=("gm1_z1_tile",))
    jobs = []
    for flo in lo_settings:
        parameters = dict(benches.RF_CONDITIONS, flo=f"{flo:g}")
        deck = benches.render("rf", corner, [cells / "gm1_z1_tile.spice"], parameters, max_step)
        jobs.append((f"compare_{corner}_{flo / 1e9:g}g", deck, []))
    print(f"compare: {len(jobs)} rf runs of the schematic tile at {corner}", flush=True)
    results = spice.run_many(jobs)
    figures = {}
    for flo, (name, _, _), values in zip(lo_settings, jobs, results):
        waves = measure.read_wrdata(spice.RUNS / name / "rf.txt")
        figures[flo] = measure.rf_figures(waves, flo, 5e6, 10e6, 100e6, *benches.RF_WINDOW)
        figures[flo]["seconds"] = values["seconds"]
    return figures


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
