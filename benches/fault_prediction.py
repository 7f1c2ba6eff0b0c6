#!/usr/bin/env python3
"""Predicted effect of the planted faults"""

import argparse
import sys
from dataclasses import replace

from bareareasizer import devices, equations, parasitics, predict, spice
from bareareasizer import sizing as sizing_file

SIZING = "sizing/gm1_z1_tile.json"


def open_path(stage):
    """First-order stand-in for one path whose LO gate is cut: seven of the eight paths carry the filter.

    The equations hold eight equal paths only, so the open path is spread over all of them as
    7/8 of the path capacitance and 8/7 of the on-resistance, which takes 1/8 of the filter's
    admittance away and keeps each path's R_on C. The image that the broken symmetry folds onto
    the other side of fLO is not modelled.
    """
    paths = stage.paths
    return replace(stage, c_path=stage.c_path * (paths - 1) / paths, r_on=stage.r_on * paths / (paths - 1))


def gate_open(sizing, table=parasitics.TABLE, corners=tuple(spice.CORNERS), lo_settings=predict.LO_SETTINGS):
    """Layout-aware gain and rejection on each side, clean and with one open path, by (corner, fLO)."""
    characterised = devices.characterise(sizing, corners, drawn=True)
    wiring = parasitics.terms(parasitics.read_table(table), sizing)
    rows = []
    for corner in corners:
        stage = equations.build_stage(sizing, corner, characterised, wiring)
        for flo in lo_settings:
            coded = equations.coded(stage, sizing_file.table(sizing, corner, flo)) if stage.trim else stage
            clean = equations.stage_figures(coded, flo)
            faulted = equations.stage_figures(open_path(coded), flo)
            for side in ("lower", "upper"):
                rows.append((corner, flo, side, clean[f"gain_db_{side}"], faulted[f"gain_db_{side}"],
                             clean[f"rejection_db_{side}"], faulted[f"rejection_db_{side}"]))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="predict the driven side's gain and rejection with one path's LO "
                                                 "gate cut, at every corner, LO setting and side")
    parser.add_argument("--sizing", default=SIZING)
    args = parser.parse_args(argv)
    try:
        rows = gate_open(sizing_file.load(args.sizing))
    except (sizing_file.SizingError, equations.EquationError, devices.DeviceError, spice.SimulationError,
            parasitics.ParasiticError) as error:
        print(f"fault_prediction: error: {error}", file=sys.stderr)
        return 2

    # Print every point and the largest gain drop
    print("| Corner | fLO (GHz) | Side | Gain clean (dB) | Gain, one path open (dB) | Rejection clean (dB) "
          "| Rejection, one path open (dB) |")
    print("|---|---|---|---|---|---|---|")
    for corner, flo, side, gain, gain_open, rejection, rejection_open in rows:
        print(f"| {corner} | {flo / 1e9:g} | {side} | {gain:.2f} | {gain_open:.2f} | {rejection:.2f} | {rejection_open:.2f} |")
    corner, flo, side, gain, gain_open, *_ = max(rows, key=lambda row: row[3] - row[4])
    print(f"largest gain drop: {gain - gain_open:.3f} dB at {corner}, {flo / 1e9:g} GHz, {side} side "
          f"({gain:.2f} to {gain_open:.2f} dB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
