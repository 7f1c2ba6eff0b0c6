"""Command line"""

import argparse
import sys
from pathlib import Path

from . import benches, devices, equations, extracted, measure, netlist, parasitics, predict, sizing, spice

DEFAULT_SIZING = "sizing/gm1_z1_tile.json"
DEFAULT_TABLE = "docs/devices.md"
DEFAULT_SPEC = "signoff/gm1_z1_tile.limits.toml"


def command_netlist(args):
    print(f"netlist: reading {args.sizing}")
    for path in netlist.write(args.sizing, args.out):
        print(f"netlist: wrote {path}")


def command_size(args):
    # Report the committed sizing until the optimiser exists
    print("size: the optimiser is not built yet; the committed hand sizing is used as it stands")
    loaded = sizing.load(args.sizing)
    path = loaded["z1_path"]
    amplifier = loaded["gm1"]
    print(f"size: option {loaded['option']}, {loaded['paths']} paths")
    print(f"size: switch W {path['switch']['w_um']} um, path capacitor "
          f"{path['capacitor']['plates']} x {path['capacitor']['w_um']} x {path['capacitor']['l_um']} um")
    print(f"size: nmos W {amplifier['nmos']['w_um']} um, pmos W {amplifier['pmos']['w_um']} um")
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
    predictions = {view: predict.prediction(loaded, layout=view == "layout-aware", table=args.parasitics)
                   for view in predict.VIEWS}
    print()
    print(predict.format_prediction(loaded, predictions, limits))


def command_compare(args):
    print(f"compare: reading {args.sizing}")
    loaded = sizing.load(args.sizing)
    lo_settings = [float(value) * 1e9 for value in args.flo] if args.flo else predict.LO_SETTINGS
    layout = args.view == "extracted"
    if layout:
        simulated = predict.extracted_simulation(args.sizing, args.corner, lo_settings, max_step=args.max_step)
    else:
        simulated = predict.simulation(args.sizing, loaded, args.corner, lo_settings, max_step=args.max_step)
    predicted, _, _ = predict.prediction(loaded, corners=(args.corner,), lo_settings=lo_settings, layout=layout)
    if args.save:
        path = predict.save_figures(args.save, args.sizing, args.view, args.corner, simulated)
        print(f"compare: wrote {path}")
    print()
    print(f"Simulated / predicted ({predict.VIEWS[layout]}), {args.view} tile at {args.corner}")
    print()
    print(predict.format_comparison(args.corner, simulated, predicted))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bareareasizer")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, function, text in (
        ("size", command_size, "size the tile (now: use the committed sizing) and write its netlists"),
        ("netlist", command_netlist, "write cells/*.spice from a sizing file"),
    ):
        sub = commands.add_parser(name, help=text)
        sub.add_argument("--sizing", default=DEFAULT_SIZING)
        sub.add_argument("--out", default="cells")
        sub.set_defaults(function=function)
    sub = commands.add_parser("characterise", help="simulate every device of a sizing file at the five corners and write their table")
    sub.add_argument("--sizing", default=DEFAULT_SIZING)
    sub.add_argument("--table", default=DEFAULT_TABLE)
    sub.set_defaults(function=command_characterise)
    sub = commands.add_parser("predict", help="print every row's predicted figure at every corner, LO setting and side")
    sub.add_argument("--sizing", default=DEFAULT_SIZING)
    sub.add_argument("--spec", default=DEFAULT_SPEC)
    sub.add_argument("--parasitics", default=str(parasitics.TABLE), help="fitted parasitic table of the drawn cells")
    sub.set_defaults(function=command_predict)
    sub = commands.add_parser("compare", help="simulate the schematic tile's rf bench and print it beside the prediction")
    sub.add_argument("--sizing", default=DEFAULT_SIZING)
    sub.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    sub.add_argument("--max-step", default=None, help="maximum transient step, for example 40p")
    sub.add_argument("--view", default="schematic", choices=("schematic", "extracted"),
                     help="simulate the schematic cells, or the cells drawn and extracted with signoff extract")
    sub.add_argument("--flo", nargs="*", help="LO settings in GHz (default 0.5 1 2)")
    sub.add_argument("--save", help="write the simulated figures to this JSON file")
    sub.set_defaults(function=command_compare)
    args = parser.parse_args(argv)
    try:
        args.function(args)
    except (sizing.SizingError, netlist.NetlistError, devices.DeviceError, spice.SimulationError,
            equations.EquationError, measure.MeasureError, benches.BenchError, predict.SpecError,
            parasitics.ParasiticError, extracted.ExtractionError) as error:
        print(f"{args.command}: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
