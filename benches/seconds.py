#!/usr/bin/env python3
"""Run seconds of a sign-off"""

import argparse
import json
import re
import statistics
import sys
from collections import defaultdict
from pathlib import Path

RUN = Path("build/signoff/gm1_z1_tile/spec")
SECONDS = Path(__file__).resolve().parent / "seconds.toml"
RAN = re.compile(r"ngspice ran ([0-9.]+) s")
FLO = re.compile(r"_flo_([0-9.]+g)_")


class SecondsError(ValueError):
    """A run folder whose log gives no time."""


def run_seconds(folder):
    """ngspice seconds of each run of a signoff spec folder, by bench and LO setting ('' for none)."""
    folder = Path(folder)
    found = defaultdict(list)
    runs = sorted(path for path in folder.glob("*/*") if path.is_dir())
    if not runs:
        raise SecondsError(f"{folder}: holds no bench runs")
    for run in runs:
        log = run / "command.log"
        try:
            match = RAN.search(log.read_text())
        except OSError as error:
            raise SecondsError(f"{log}: cannot read ({error.strerror})") from None
        if not match:
            raise SecondsError(f"{log}: names no ngspice time")
        setting = FLO.search(run.name + "_")
        found[run.parent.name, setting.group(1) if setting else ""].append(float(match.group(1)))
    return dict(found)


def saved_seconds(cases, view):
    """Seconds of each LO setting from compare --save files of one view, schematic or extracted."""
    found = {}
    for case in cases:
        data = json.loads(Path(case).read_text())
        if not isinstance(data, dict) or data.get("view") != view:
            raise SecondsError(f"{case}: not a compare --save file of the {view} view")
        if not isinstance(data.get("figures"), dict) or not data["figures"]:
            raise SecondsError(f"{case}: holds no figures")
        for setting, figures in data["figures"].items():
            seconds = figures.get("seconds") if isinstance(figures, dict) else None
            if isinstance(seconds, bool) or not isinstance(seconds, (int, float)) or not seconds > 0:
                raise SecondsError(f"{case}: no seconds at {setting} GHz")
            if f"{setting}g" in found:
                raise SecondsError(f"{case}: {setting} GHz is given twice")
            found[f"{setting}g"] = float(seconds)
    return found


def projection(found, cores):
    """Minutes of the spec runs on a number of cores, longest runs first onto the least loaded core."""
    loads = [0.0] * cores
    for seconds in sorted((value for values in found.values() for value in values), reverse=True):
        loads[loads.index(min(loads))] += seconds
    return max(loads) / 60


def main():
    parser = argparse.ArgumentParser(description="tabulate the ngspice seconds of a signoff run and write the ledger's table")
    parser.add_argument("--run", default=str(RUN), help="spec folder of a signoff run")
    parser.add_argument("--schematic", nargs="*", default=[],
                        help="compare --save files of schematic runs, read in place of the signoff run")
    parser.add_argument("--extracted", nargs="*", default=[], help="compare --save files of extracted runs")
    parser.add_argument("--extracted-run", help="spec folder of a signoff sim of the extracted tile")
    parser.add_argument("--write", action="store_true", help=f"write {SECONDS.name}")
    args = parser.parse_args()

    try:
        if args.schematic:
            found = {("rf", setting): [value] for setting, value in saved_seconds(args.schematic, "schematic").items()}
        else:
            found = run_seconds(args.run)
        extracted = saved_seconds(args.extracted, "extracted")
        if args.extracted_run:
            for (bench, setting), values in run_seconds(args.extracted_run).items():
                if bench == "rf":
                    extracted[setting] = statistics.median(values)
    except (SecondsError, OSError, json.JSONDecodeError) as error:
        sys.exit(f"seconds: {error}")

    print("| Bench | fLO | Runs | Median (s) | Longest (s) |")
    print("|---|---|---|---|---|")
    for (bench, setting), values in sorted(found.items()):
        print(f"| {bench} | {setting or '-'} | {len(values)} | {statistics.median(values):.1f} | {max(values):.1f} |")
    total = sum(len(values) for values in found.values())
    print(f"\nseconds: {total} runs; spec runs alone take {projection(found, 2):.1f} min on 2 cores "
          f"and {projection(found, 8):.1f} min on 8")

    # Scale each schematic run to the extracted tile by the measured ratio at its LO setting
    if extracted:
        scaled = defaultdict(list)
        for (bench, setting), values in found.items():
            ratio = extracted[setting] / statistics.median(found["rf", setting]) if bench == "rf" else 1.0
            scaled[bench, setting] = [value * ratio for value in values]
        print(f"seconds: extracted ({', '.join(f'{key} {value:.0f} s' for key, value in extracted.items())}) "
              f"the same runs would take {projection(scaled, 2):.1f} min on 2 cores and {projection(scaled, 8):.1f} min on 8")

    if args.write:
        source = ["--schematic", *args.schematic] if args.schematic else ["--run", args.run]
        command = " ".join(["benches/seconds.py", *source, *(["--extracted", *args.extracted] if args.extracted else []),
                            *(["--extracted-run", args.extracted_run] if args.extracted_run else []), "--write"])
        lines = [f"# Generated by {command}; seconds of one ngspice run on one core, median over the runs",
                 "[rf.schematic]"]
        lines += [f'"{setting}" = {statistics.median(values):.1f}' for (bench, setting), values in sorted(found.items())
                  if bench == "rf"]
        if extracted:
            lines += ["", "[rf.extracted]"] + [f'"{key}" = {value:.1f}' for key, value in sorted(extracted.items())]
        SECONDS.write_text("\n".join(lines) + "\n")
        print(f"seconds: wrote {SECONDS}")


if __name__ == "__main__":
    main()
