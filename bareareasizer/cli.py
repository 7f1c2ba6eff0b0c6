"""Command line"""

import argparse
import sys
from pathlib import Path

from . import benches, bound, datasheet, devices, equations, extracted, measure, netlist, optimise, parasitics, predict, sizing, spice, trim

DEFAULT_SIZING = "sizing/gm1_z1_tile.json"
DEFAULT_TABLE = "docs/devices.md"
DEFAULT_SPEC = "signoff/gm1_z1_tile.limits.toml"
DEFAULT_REPORT = "docs/size.md"
DEFAULT_SIGNOFF = "build/signoff/gm1_z1_tile"
DEFAULT_CONFIG = "signoff/gm1_z1_tile.toml"
DEFAULT_NETLIST = "cells/gm1_z1_tile.spice"
DEFAULT_PENDING = "signoff/pending"


def command_netlist(args):
    print(f"netlist: reading {args.sizing}")
    for path in netlist.write(args.sizing, args.out):
        print(f"netlist: wrote {path}")


def command_size(args):
    print(f"size: reading {args.spec}")
    limits = predict.read_limits(args.spec)
    model = optimise.Model(limits, args.parasitics)

    # Show what the channel and rejection rows leave to the search
    if Path(args.sizing).exists():
        print(f"size: bound of the present {args.sizing}")
        print_bound(sizing.load(args.sizing), limits, args.parasitics)

    # Rerun the equation stage alone with the settings and margins a sizing file holds
    if args.equations_only:
        committed = sizing.load(args.sizing)
        if "optimiser" not in committed:
            raise optimise.OptimiseError(f"{args.sizing} holds no optimiser settings to rerun")
        settings = committed["optimiser"]
        found = optimise.optimum(committed["option"], model, settings["margins"], settings)
        result = optimise.with_settings(found.result.sizing, settings, settings["margins"], settings["margin_step"],
                                        found.prediction.rf)
        path = sizing.write(result, args.out)
        print(f"size: wrote {path}")
        print()
        print(optimise.format_option(found, None, limits))
        return

    settings = dict(optimise.SETTINGS)
    kept, history = optimise.size_miller(model, settings, optimise.MARGINS, optimise.MARGIN_STEP, args.runs, args.max_step)
    direct, direct_simulated = optimise.size_direct(model, settings, optimise.MARGINS, args.runs, args.max_step)

    result = optimise.with_settings(kept.optimum.result.sizing, settings, kept.optimum.margins, optimise.MARGIN_STEP,
                                    kept.optimum.prediction.rf)
    path = sizing.write(result, args.sizing)
    print(f"size: wrote {path}")
    text = optimise.report(f"bareareasizer size --sizing {args.sizing}", kept, history, direct, direct_simulated, limits)
    report = Path(args.report)
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(text)
    print(f"size: wrote {report}")
    print()
    print(text)
    command_netlist(args)


def command_characterise(args):
    print(f"characterise: reading {args.sizing}")
    loaded = sizing.load(args.sizing)
    results = devices.characterise(loaded, spice.CORNERS)
    table = Path(args.table)
    table.parent.mkdir(parents=True, exist_ok=True)
    table.write_text(devices.table(loaded, results, args.sizing))
    print(f"characterise: wrote {table}")


def command_predict(args):
    print(f"predict: reading {args.sizing} and {args.spec}")
    loaded = sizing.load(args.sizing)
    limits = predict.read_limits(args.spec)
    predictions = {view: predict.prediction(loaded, layout=view == "layout-aware", table=args.parasitics,
                                            channel_mhz=limits["bw_mhz"][2])
                   for view in predict.VIEWS}
    print()
    print(predict.format_prediction(loaded, predictions, limits))


def command_bound(args):
    print(f"bound: reading {args.sizing} and {args.spec}")
    print_bound(sizing.load(args.sizing), predict.read_limits(args.spec), args.parasitics)


def print_bound(loaded, limits, table):
    points, lo_settings = bound.bound(loaded, limits, table)
    print()
    print(bound.format_bound(points, lo_settings, limits))
    print()


def command_compare(args):
    print(f"compare: reading {args.sizing}")
    loaded = sizing.load(args.sizing)
    lo_settings = [float(value) * 1e9 for value in args.flo] if args.flo else predict.LO_SETTINGS
    layout = args.view == "extracted"

    # Predict first, so the runs take the codes of the sizing's table or the ones the equations pick
    predicted, _, _ = predict.prediction(loaded, corners=(args.corner,), lo_settings=lo_settings, layout=layout,
                                         channel_mhz=predict.read_limits(DEFAULT_SPEC)["bw_mhz"][2])
    codes = predict.codes_of(predicted)
    if codes:
        print("compare: trim codes " + ", ".join(f"{code} at {flo / 1e9:g} GHz" for (_, flo), code in codes.items()))
    if layout:
        simulated = predict.extracted_simulation(args.sizing, args.corner, lo_settings, max_step=args.max_step,
                                                 codes=codes)
    else:
        simulated = predict.simulation(args.sizing, loaded, args.corner, lo_settings, max_step=args.max_step,
                                       codes=codes)
    if args.save:
        path = predict.save_figures(args.save, args.sizing, args.view, args.corner, simulated)
        print(f"compare: wrote {path}")
    print()
    print(f"Simulated / predicted ({predict.VIEWS[layout]}), {args.view} tile at {args.corner}")
    print()
    print(predict.format_comparison(args.corner, simulated, predicted))


def command_datasheet(args):
    print(f"datasheet: reading {args.report}")
    command = f"bareareasizer datasheet --report {args.report} --sizing {args.sizing}"
    for option, value, default in (("--spec", args.spec, DEFAULT_SPEC), ("--config", args.config, DEFAULT_CONFIG),
                                   ("--netlist", args.netlist, DEFAULT_NETLIST),
                                   ("--pending", args.pending, DEFAULT_PENDING)):
        if value != default:
            command += f" {option} {value}"
    for path in datasheet.write(args.report, args.out, args.spec, args.config, args.netlist, args.sizing, command,
                                args.pending):
        print(f"datasheet: wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bareareasizer")
    commands = parser.add_subparsers(dest="command", required=True)
    sub = commands.add_parser("size", help="size both options for least area, verify on extracted cells, "
                              "and write the sizing file, its report and netlists")
    sub.add_argument("--sizing", default=DEFAULT_SIZING, help="sizing file to write, or to rerun with --equations-only")
    sub.add_argument("--spec", default=DEFAULT_SPEC)
    sub.add_argument("--parasitics", default=str(parasitics.TABLE), help="fitted parasitic table of the drawn cells")
    sub.add_argument("--report", default=DEFAULT_REPORT)
    sub.add_argument("--runs", default="build/size", help="folder of the extracted candidates")
    sub.add_argument("--max-step", default=None, help="maximum transient step, for example 40p")
    sub.add_argument("--equations-only", action="store_true",
                     help="rerun the equation stage with the sizing file's settings and margins, and write --out")
    sub.add_argument("--out", default="cells", help="netlist folder, or the sizing file of --equations-only")
    sub.set_defaults(function=command_size)
    sub = commands.add_parser("netlist", help="write cells/*.spice from a sizing file")
    sub.add_argument("--sizing", default=DEFAULT_SIZING)
    sub.add_argument("--out", default="cells")
    sub.set_defaults(function=command_netlist)
    sub = commands.add_parser("characterise", help="simulate every device of a sizing file at the five corners and write their table")
    sub.add_argument("--sizing", default=DEFAULT_SIZING)
    sub.add_argument("--table", default=DEFAULT_TABLE)
    sub.set_defaults(function=command_characterise)
    sub = commands.add_parser("predict", help="print every row's predicted figure at every corner, LO setting and side")
    sub.add_argument("--sizing", default=DEFAULT_SIZING)
    sub.add_argument("--spec", default=DEFAULT_SPEC)
    sub.add_argument("--parasitics", default=str(parasitics.TABLE), help="fitted parasitic table of the drawn cells")
    sub.set_defaults(function=command_predict)
    sub = commands.add_parser("bound", help="print the filter's centre shift and the rejection that the channel row leaves, "
                              "at every corner and LO setting")
    sub.add_argument("--sizing", default=DEFAULT_SIZING)
    sub.add_argument("--spec", default=DEFAULT_SPEC)
    sub.add_argument("--parasitics", default=str(parasitics.TABLE), help="fitted parasitic table of the drawn cells")
    sub.set_defaults(function=command_bound)
    sub = commands.add_parser("compare", help="simulate the schematic tile's rf bench and print it beside the prediction")
    sub.add_argument("--sizing", default=DEFAULT_SIZING)
    sub.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    sub.add_argument("--max-step", default=None, help="maximum transient step, for example 40p")
    sub.add_argument("--view", default="schematic", choices=("schematic", "extracted"),
                     help="simulate the schematic cells, or the cells drawn and extracted with signoff extract")
    sub.add_argument("--flo", nargs="*", help="LO settings in GHz (default 0.5 1 2)")
    sub.add_argument("--save", help="write the simulated figures to this JSON file")
    sub.set_defaults(function=command_compare)
    sub = commands.add_parser("datasheet", help="write the tile's datasheet and its plots from the report of the last signoff run")
    sub.add_argument("--report", default=DEFAULT_SIGNOFF, help="report folder of a signoff run")
    sub.add_argument("--out", default="views", help="folder of datasheet.md and its plots")
    sub.add_argument("--sizing", default=DEFAULT_SIZING, help="sizing file whose trim code table is given")
    sub.add_argument("--spec", default=DEFAULT_SPEC)
    sub.add_argument("--config", default=DEFAULT_CONFIG, help="signoff configuration that names the extracted tile")
    sub.add_argument("--netlist", default=DEFAULT_NETLIST, help="netlist whose subcircuit line gives the ports")
    sub.add_argument("--pending", default=DEFAULT_PENDING,
                     help="pending list whose stretch rows explain a row without a figure")
    sub.set_defaults(function=command_datasheet)
    args = parser.parse_args(argv)
    try:
        args.function(args)
    except (sizing.SizingError, netlist.NetlistError, devices.DeviceError, spice.SimulationError,
            equations.EquationError, measure.MeasureError, benches.BenchError, predict.SpecError,
            parasitics.ParasiticError, extracted.ExtractionError,
            optimise.OptimiseError, bound.BoundError, trim.TrimError, datasheet.DatasheetError) as error:
        print(f"{args.command}: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
