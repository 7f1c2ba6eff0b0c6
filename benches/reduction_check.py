#!/usr/bin/env python3
"""Reduced tile against the full one on the rf bench"""

import argparse
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from bareareasizer import benches, measure, reduction, spice  # noqa: E402
from bareareasizer import sizing as sizing_file  # noqa: E402

FULL = ROOT / "build/extracted_own/gm1_z1_tile.spice"
REDUCED = ROOT / "build/extracted_own/gm1_z1_tile.reduced.spice"
JOBS = 4

# Points of the comparison as corner, fLO and a code that overrides the sizing's table
CHECK_POINTS = (("tt", 2e9, None), ("tt", 1e9, None), ("slow_hot", 0.5e9, None), ("fast_cold", 0.5e9, 13))
TIMING_POINTS = (("tt", 2e9, None), ("tt", 1e9, None), ("tt", 0.5e9, None))

# Figures held at every point: limit, unit and whether the difference is taken relative to the full netlist
LIMITS = {
    **{f"{row}_{side}": (0.1, "dB", False) for row in ("gain_db", "s11_db", "rejection_db") for side in measure.SIDES},
    "fc_offset_mhz": (0.1, "MHz", False),
    "half_width_mhz": (0.1, "MHz", False),
    "idd_ma": (0.5, "%", True),
}


class CheckError(RuntimeError):
    """A netlist or run that the comparison cannot use."""


def point_name(tag, view, corner, flo):
    return f"{tag}_{view}_{corner}_{flo / 1e9:g}g"


def simulate(name, deck, flo):
    """One rf run in its own folder; returns its figures and seconds."""
    values = spice.run(name, deck, [], timeout=benches.RF_TIMEOUT)
    waves = measure.read_wrdata(values["folder"] / "rf.txt")
    figures = measure.rf_figures(waves, flo, *benches.OFFSETS_HZ.values(), *benches.RF_WINDOW)
    return figures, values["seconds"], str(values["folder"])


def codes_of(points, sizing_path):
    sizing = sizing_file.load(sizing_path)
    return {(corner, flo): code if code is not None else sizing_file.table(sizing, corner, flo)
            for corner, flo, code in points}


def run_all(netlists, points, codes, jobs, tag="reduction_check"):
    """Run every netlist at every point, at most jobs at once, the slowest first; the runs are named after tag."""
    work = []
    for view, netlist in netlists.items():
        for corner, flo, _ in points:
            parameters = dict(benches.RF_CONDITIONS, flo=f"{flo:g}", code=codes[corner, flo])
            deck = benches.render("rf", corner, [netlist], parameters)
            work.append(((view, corner, flo), point_name(tag, view, corner, flo), deck))
    work.sort(key=lambda item: (-item[0][2], item[0][0]))

    results = {}
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(simulate, name, deck, key[2]): (key, name) for key, name, deck in work}
        for done, future in enumerate(as_completed(futures), start=1):
            key, name = futures[future]
            try:
                results[key] = future.result()
            except (spice.SimulationError, measure.MeasureError) as error:
                for other in futures:
                    other.cancel()
                raise CheckError(f"{name}: {error}") from None
            print(f"reduction_check: {done}/{len(work)} {name} in {results[key][1]:.1f} s", flush=True)
    return results


def difference(name, full, reduced):
    _, _, relative = LIMITS[name]
    return 100 * (reduced - full) / full if relative else reduced - full


def compare(results, points, codes):
    """Table rows of both netlists' figures and their differences, and the misses."""
    rows, misses = [], []
    for corner, flo, _ in points:
        full, _, _ = results["full", corner, flo]
        reduced, _, _ = results["reduced", corner, flo]
        for name, (limit, unit, _) in LIMITS.items():
            if name not in full or name not in reduced:
                raise CheckError(f"the rf figures at {corner}, {flo / 1e9:g} GHz hold no {name}")
            change = difference(name, full[name], reduced[name])
            held = abs(change) <= limit
            rows.append((corner, flo, codes[corner, flo], name, full[name], reduced[name], change, limit, unit, held))
            if not held:
                misses.append(f"{corner} {flo / 1e9:g} GHz {name}: {change:+.4f} {unit} (limit {limit:g} {unit})")
    return rows, misses


def print_table(rows):
    print("| Corner | fLO (GHz) | Code | Figure | Full | Reduced | Difference | Limit | Held |")
    print("|---|---|---|---|---|---|---|---|---|")
    for corner, flo, code, name, full, reduced, change, limit, unit, held in rows:
        print(f"| {corner} | {flo / 1e9:g} | {code} | {name} | {full:.4f} | {reduced:.4f} | {change:+.4f} {unit} "
              f"| {limit:g} {unit} | {'yes' if held else 'NO'} |")


def print_seconds(results):
    print("| Netlist | Corner | fLO (GHz) | Seconds |")
    print("|---|---|---|---|")
    for (view, corner, flo), (_, seconds, _) in sorted(results.items(), key=lambda item: (item[0][0], -item[0][2])):
        print(f"| {view} | {corner} | {flo / 1e9:g} | {seconds:.1f} |")


def check_netlists(full, reduced):
    """Refuse a missing netlist, or a reduced one that was not made from this full one or is older than it."""
    for path in (full, reduced):
        if not path.exists():
            raise CheckError(f"{path}: no such netlist")
    first = reduced.read_text().partition("\n")[0]
    if reduction.GENERATOR not in first or f"from {full.name}" not in first:
        raise CheckError(f"{reduced}: its first line does not name {reduction.GENERATOR} and {full.name}: {first!r}")
    if reduced.stat().st_mtime < full.stat().st_mtime:
        raise CheckError(f"{reduced} is older than {full}; reduce the full netlist again")


def main(argv=None):
    parser = argparse.ArgumentParser(description="run the rf bench on the full and the reduced tile netlist and "
                                                 "hold the reduced one's figures to the full one's")
    parser.add_argument("--full", type=Path, default=FULL)
    parser.add_argument("--reduced", type=Path, default=REDUCED)
    parser.add_argument("--sizing", type=Path, default=benches.SIZING, help="sizing whose code table sets the codes")
    parser.add_argument("--jobs", type=int, default=JOBS,
                        help=f"runs at once, one ngspice thread each (at most {JOBS})")
    parser.add_argument("--timing", action="store_true",
                        help="time both netlists at tt and 0.5, 1 and 2 GHz instead of comparing")
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= JOBS:
        parser.error(f"--jobs must lie from 1 to {JOBS}")

    # Run from the root, where build/runs is
    os.chdir(ROOT)
    start = time.monotonic()
    try:
        check_netlists(args.full.resolve(), args.reduced.resolve())
        for view, path in (("full", args.full), ("reduced", args.reduced)):
            figures = reduction.counts_of(path)
            print(f"reduction_check: {view} {path}: {figures['devices']} devices ({figures['mos']} MOS cards, "
                  f"{figures['fingers']} fingers), "
                  f"{figures['resistors']} resistors, {figures['capacitors']} capacitors, {figures['nodes']} nodes")
        points = TIMING_POINTS if args.timing else CHECK_POINTS
        codes = codes_of(points, args.sizing)
        netlists = {"full": args.full.resolve(), "reduced": args.reduced.resolve()}
        print(f"reduction_check: {len(points) * len(netlists)} rf runs, {args.jobs} at once", flush=True)
        results = run_all(netlists, points, codes, args.jobs, "reduction_timing" if args.timing else "reduction_check")
        print()
        print_seconds(results)
        if args.timing:
            print()
            for view in netlists:
                runs = [seconds for (name, _, _), (_, seconds, _) in results.items() if name == view]
                print(f"reduction_check: {view} rf run averaged over {len(runs)} LO settings: "
                      f"{sum(runs) / len(runs):.1f} s")
            return 0
        rows, misses = compare(results, points, codes)
    except (CheckError, reduction.ReductionError, spice.SimulationError, sizing_file.SizingError,
            benches.BenchError, OSError) as error:
        print(f"reduction_check: error: {error}", file=sys.stderr)
        return 2
    print()
    print_table(rows)
    print(f"\nreduction_check: {len(rows) - len(misses)} of {len(rows)} figures held in "
          f"{time.monotonic() - start:.0f} s")
    for miss in misses:
        print(f"reduction_check: missed: {miss}", file=sys.stderr)
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
