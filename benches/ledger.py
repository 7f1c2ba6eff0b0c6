#!/usr/bin/env python3
"""Run ledger timing"""

import argparse
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bareareasizer import benches, extracted, spice  # noqa: E402

CONFIG = "signoff/gm1_z1_tile.toml"
FLO = 2e9
STOP_NS = 40
FULL_NS = 300
PATHS = 8
# Runs of one signoff run in 2 GHz equivalents (design review R8)
RUN_EQUIVALENTS = 60


def main():
    parser = argparse.ArgumentParser(description="time the schematic and extracted tile")
    parser.add_argument("--stop-ns", type=float, default=STOP_NS, help="transient length (ns)")
    stop_ns = parser.parse_args().stop_ns

    print("ledger: extracting gm1 and z1_path with signoff extract")
    result = subprocess.run(["signoff", "extract", CONFIG, "gm1", "z1_path"], capture_output=True, text=True)
    print(result.stdout[-2000:], result.stderr[-2000:])
    if result.returncode != 0:
        sys.exit("ledger: signoff extract failed")

    root = Path.cwd()
    views = {
        "schematic": (root / "cells/gm1.spice", root / "cells/z1_path.spice"),
        "extracted": (root / "build/extracted/gm1.spice", root / "build/extracted/z1_path.spice"),
    }
    rows = []
    for view, (gm1, path) in views.items():
        for netlist in (gm1, path):
            if not netlist.exists():
                sys.exit(f"ledger: {netlist} is missing")
        gm1_devices, path_devices = extracted.device_count(gm1), extracted.device_count(path)
        devices = {key: gm1_devices[key] + PATHS * path_devices[key] for key in gm1_devices}
        print(f"ledger: {stop_ns:g} ns rf bench of the {view} tile at 2 GHz, one thread")
        tile = extracted.tile_netlist(gm1, path, root / f"build/ledger/{view}.spice")
        deck = benches.render("rf", "tt", [tile], dict(benches.RF_CONDITIONS, flo=f"{FLO:g}", code=0), stop=f"{stop_ns:g}n")
        figures = spice.run(f"ledger_{view}", deck, [], timeout=3600)
        seconds = figures["seconds"]
        full = seconds * FULL_NS / stop_ns
        rows.append((view, devices, seconds, full))
        print(f"ledger: {view}: {seconds:.1f} s, devices {devices}")

    print()
    print(f"| Netlist | MOS | R | C | {stop_ns:g} ns at 2 GHz (s) | 300 ns rf run (s) | 60 runs on 2 cores (min) | on 8 cores (min) |")
    print("|---|---|---|---|---|---|---|---|")
    for view, devices, seconds, full in rows:
        two = RUN_EQUIVALENTS * full / 2 / 60
        eight = RUN_EQUIVALENTS * full / 8 / 60
        print(f"| {view} | {devices['mos']} | {devices['resistor']} | {devices['capacitor']} "
              f"| {seconds:.1f} | {full:.0f} | {two:.0f} | {eight:.0f} |")


if __name__ == "__main__":
    main()
