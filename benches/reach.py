#!/usr/bin/env python3
"""Reach of the Miller option on a wider grid"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bareareasizer import optimise, predict  # noqa: E402

# Grid wider than the parasitic fit, which is then extrapolated
WIDE = (
    optimise.Variable("switch_fingers", 2, 16, 2),
    optimise.Variable("path_side_um", 30, 75, 0.1),
    optimise.Variable("nmos_fingers", 6, 32, 2),
    optimise.Variable("pmos_fingers", 8, 48, 2),
    optimise.Variable("feedback_length_um", 0.5, 10.0, 0.005),
    optimise.Variable("input_side_um", 30, 75, 0.1),
    optimise.Variable("feedback_side_um", 30, 75, 0.1),
)

# Searches: every row, and every row but one of the two that trade against each other
STUDIES = {"every_row": (), "without_bandwidth": ("channel_bandwidth",), "without_rejection": ("rejection",)}


def main():
    parser = argparse.ArgumentParser(description="least shortfall of the Miller option on a wide grid, no margins")
    parser.add_argument("study", choices=sorted(STUDIES))
    parser.add_argument("--spec", default="signoff/gm1_z1_tile.limits.toml")
    args = parser.parse_args()

    limits = predict.read_limits(args.spec)
    model = optimise.Model(limits)
    chosen = [row for row in optimise.rows(limits, "miller") if row.name not in STUDIES[args.study]]
    settings = dict(optimise.SETTINGS, population=8, generations=60)
    found = optimise.optimum("miller", model, {}, settings, chosen, WIDE)

    print(f"reach: {args.study}, summed shortfall {found.result.shortfall:.3f}, {found.result.evaluations} evaluations")
    print(optimise.format_sizing(found.result.sizing))
    print()
    print(optimise.format_option(found, None, limits))


if __name__ == "__main__":
    main()
