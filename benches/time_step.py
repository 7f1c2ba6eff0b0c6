#!/usr/bin/env python3
"""Time-step convergence of the rf bench"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bareareasizer import benches, extracted, measure, spice  # noqa: E402

STEPS_PS = (5, 10, 20, 40)
FIGURES = ("gain_db", "s11_db", "rejection_db", "bw_mhz", "idd_ma")
DECIBEL_LIMIT = 0.1
BANDWIDTH_LIMIT = 0.01


def converged(finer, coarser):
    """True when halving the coarser step moves no figure past its limit."""
    for name in FIGURES:
        if name == "bw_mhz":
            if abs(coarser[name] - finer[name]) > BANDWIDTH_LIMIT * abs(finer[name]):
                return False
        elif name.endswith("_db") and abs(coarser[name] - finer[name]) > DECIBEL_LIMIT:
            return False
    return True


def main():
    parser = argparse.ArgumentParser(description="rf bench figures against the maximum time step")
    parser.add_argument("--cells", default="cells/gm1_z1_tile.spice")
    parser.add_argument("--extract", metavar="SIZING",
                        help="draw and extract the cells of this sizing file and run the tile around them instead")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--flo", type=float, default=2e9)
    args = parser.parse_args()

    # Draw and extract the cells, and wrap the tile around them
    cells, tag = args.cells, "time_step"
    if args.extract:
        folder = Path("build/time_step")
        print(f"time_step: drawing and extracting the cells of {args.extract} into {folder}", flush=True)
        netlists = extracted.extract(args.extract, folder)
        cells = extracted.tile_netlist(netlists["gm1"], netlists["z1_path"], folder / "tile.spice")
        tag = "time_step_extracted"

    parameters = dict(benches.RF_CONDITIONS, flo=f"{args.flo:g}", code=0)
    jobs = []
    for step in STEPS_PS:
        deck = benches.render("rf", args.corner, [cells], parameters, max_step=f"{step}p")
        jobs.append((f"{tag}_{step}p", deck, []))
    print(f"time_step: {len(jobs)} rf runs at {args.corner}, fLO {args.flo / 1e9:g} GHz, one thread each")
    results = spice.run_many(jobs)

    rows = []
    for step, (name, _, _), values in zip(STEPS_PS, jobs, results):
        waves = measure.read_wrdata(values["folder"] / "rf.txt")
        figures = measure.rf_figures(waves, args.flo, *benches.OFFSETS_HZ.values(), *benches.RF_WINDOW)
        rows.append((step, figures, values["seconds"], len(waves["time"])))

    # Pick the largest step whose halving moves nothing past the limits
    chosen = None
    for (step, figures, _, _), (_, finer, _, _) in zip(rows[1:], rows[:-1]):
        if converged(finer, figures):
            chosen = step

    print()
    print("| Maximum step (ps) | Gain (dB) | S11 (dB) | Rejection (dB) | Bandwidth (MHz) | IDD (mA) | Time points | One core (s) |")
    print("|---|---|---|---|---|---|---|---|")
    for step, figures, seconds, points in rows:
        print(f"| {step} | {figures['gain_db']:.3f} | {figures['s11_db']:.3f} | {figures['rejection_db']:.3f} "
              f"| {figures['bw_mhz']:.3f} | {figures['idd_ma']:.3f} | {points} | {seconds:.1f} |")
    if chosen is None:
        sys.exit("time_step: no step meets the convergence rule")
    print(f"\ntime_step: largest converged step {chosen} ps")


if __name__ == "__main__":
    main()
