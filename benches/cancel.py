#!/usr/bin/env python3
"""rf bench of the tile with its auxiliary circuit"""

import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bareareasizer import benches, devices, equations, measure, netlist, predict, screen, sizing  # noqa: E402

FOLDER = Path("build/cancel")


def trimmed(base, scale):
    """The sizing with its path plate scaled to scale times the capacitance, on the 5 nm grid."""
    side = base["z1_path"]["capacitor"]["w_um"] * math.sqrt(scale)
    side = round(round(side / sizing.GRID_UM) * sizing.GRID_UM, 3)
    return {**base, "z1_path": {**base["z1_path"], "capacitor": {**base["z1_path"]["capacitor"], "w_um": side, "l_um": side}}}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sizing", default="sizing/cancel.json")
    parser.add_argument("--spec", default="signoff/gm1_z1_tile.limits.toml")
    parser.add_argument("--corners", nargs="+", default=["slow_hot", "fast_cold"])
    parser.add_argument("--flo", type=float, default=1.0, help="LO setting in GHz")
    args = parser.parse_args()
    flo = args.flo * 1e9
    base = sizing.load(args.sizing)
    limits = predict.read_limits(args.spec)

    # Pick each corner's code on the schematic equations, as a calibration of that chip would
    characterised = devices.characterise(base, args.corners)
    points, predicted = [], {}
    for corner in args.corners:
        stage = equations.build_stage(base, corner, characterised)
        code, figures = screen.calibrated(stage, flo, limits["bw_mhz"][2])
        if code is None:
            raise SystemExit(f"cancel: no code meets the channel row at {corner}")
        path = FOLDER / f"sizing_{corner}.json"
        sizing.write(trimmed(base, code), path)
        cells = FOLDER / f"cells_{corner}"
        netlist.write(path, cells, cells=("gm1_z1_tile",))
        check = equations.build_stage(sizing.load(path), corner, devices.characterise(sizing.load(path), [corner]))
        predicted[corner] = equations.stage_figures(check, flo)
        points.append((corner, code, path, cells / "gm1_z1_tile.spice"))
        print(f"cancel: {corner} code {code:g}, path plate {sizing.load(path)['z1_path']['capacitor']['w_um']:g} um", flush=True)

    # Run the rf bench of each corner on its own trimmed tile
    simulated = {}
    for corner, code, path, cell in points:
        figures = benches.run_rf(f"cancel_rf_{corner}", [cell], [(corner, flo)])
        simulated[corner] = figures[corner, flo]

    print()
    print("| Corner | Code | Gain (dB) | S11 (dB) | Rejection (dB) | Bandwidth (MHz) | IDD (mA) |")
    print("|---|---|---|---|---|---|---|")
    for corner, code, _, _ in points:
        run, model = simulated[corner], predicted[corner]
        cells = " | ".join(f"{run[row]:.2f} / {model[row]:.2f}" for row in predict.RF_ROWS)
        print(f"| {corner} | {code:g} | {cells} |")
    print("\nEach cell is the rf bench / the schematic equations, the worse side of each row.")
    for corner, _, _, _ in points:
        run = simulated[corner]
        print(f"cancel: {corner} centre {run['fc_offset_mhz']:+.2f} MHz from fLO, run {run['seconds']:.0f} s; "
              + ", ".join(f"{side} gain {run[f'gain_db_{side}']:.2f} dB" for side in measure.SIDES))


if __name__ == "__main__":
    main()
