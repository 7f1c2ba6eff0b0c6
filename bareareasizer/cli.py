"""Command line"""

import argparse
import sys

from . import netlist, sizing

DEFAULT_SIZING = "sizing/gm1_z1_tile.json"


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
    args = parser.parse_args(argv)
    try:
        args.function(args)
    except (sizing.SizingError, netlist.NetlistError) as error:
        print(f"{args.command}: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
