#!/usr/bin/env python3
"""Sign-off figures against the prediction"""

import argparse
import csv
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bareareasizer import predict, sizing, spice  # noqa: E402

VALUES = "build/signoff/gm1_z1_tile/spec/values.csv"
ROWS = {"supply_current": ("idd_ma", "max"), "s11": ("s11_db", "max"), "gain": ("gain_db", "min"),
        "rejection": ("rejection_db", "min"), "channel_bandwidth": ("bw_mhz", "min")}


def read_values(path, netlist):
    """Figures of the rf rows by (row, fLO), each a list of (value, corner), nominal samples only."""
    found = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            if record["row"] not in ROWS or record["netlist"] != netlist or "sample" in record["where"]:
                continue
            words = record["where"].split()
            settings = dict(word.split("=", 1) for word in words[1:])
            found.setdefault((record["row"], spice.number(settings["flo"])), []).append(
                (float(record["value"]), words[0]))
    if not found:
        raise SystemExit(f"signoff_compare: {path} holds no {netlist} figure of the rf rows")
    return found


def main():
    parser = argparse.ArgumentParser(description="print each rf row's worst sign-off figure beside the prediction")
    parser.add_argument("--values", default=VALUES, help="spec/values.csv of a signoff run")
    parser.add_argument("--netlist", default="schematic", choices=("schematic", "layout"), help="netlist column of values.csv: the schematic, or the extracted layout")
    parser.add_argument("--sizing", default="sizing/gm1_z1_tile.json")
    args = parser.parse_args()

    simulated = read_values(args.values, args.netlist)
    rf, noise, _ = predict.prediction(sizing.load(args.sizing), layout=args.netlist == "layout")
    print(f"| Row | fLO (GHz) | signoff, {args.netlist} | prediction | difference |")
    print("|---|---|---|---|---|")
    for row, (figure, sense) in ROWS.items():
        for flo in predict.LO_SETTINGS:
            value, corner = predict.worst_case(simulated[row, flo], sense)
            model, model_corner = predict.worst_case([(rf[where, setting][figure], where) for where, setting in rf
                                                      if setting == flo], sense)
            print(f"| {row} | {flo / 1e9:g} | {value:.2f} ({corner}) | {model:.2f} ({model_corner}) | {model - value:+.2f} |")
    worst_noise, noise_corner = predict.worst_case([(value, corner) for corner, value in noise.items()], "max")
    print(f"\nsignoff_compare: predicted noise figure {worst_noise:.2f} dB at {noise_corner}")


if __name__ == "__main__":
    main()
