#!/usr/bin/env python3
"""More mismatch samples"""

import argparse
import math
import subprocess
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bareareasizer import benches, spice  # noqa: E402

CONFIG = "signoff/gm1_z1_tile.toml"
SECONDS = Path(__file__).resolve().parent / "seconds.toml"
CONDITIONS = tuple(f"{name}={value}" for name, value in benches.RF_CONDITIONS.items()
                   if name == "cload" or name.startswith("offset_"))


class LedgerError(ValueError):
    """A ledger that cannot give the time of a run."""


def seconds_per_run(path, view, flo):
    """Measured seconds of one rf run on one core at an LO setting, from the ledger's table."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise LedgerError(f"{path}: cannot read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise LedgerError(f"{path}: not TOML ({error})") from None
    try:
        value = table["rf"][view][flo]
    except (KeyError, TypeError):
        raise LedgerError(f"{path}: no rf seconds for the {view} tile at {flo}") from None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
        raise LedgerError(f"{path}: rf seconds for the {view} tile at {flo} must be a positive number, got {value!r}")
    return float(value)


def expected_minutes(samples, lo_settings, seconds, cores):
    """Wall time of samples at each LO setting, runs spread over the cores, each run on one."""
    if samples < 1 or cores < 1:
        raise LedgerError(f"samples ({samples}) and cores ({cores}) must be at least 1")
    total = 0.0
    for flo in lo_settings:
        total += math.ceil(samples / cores) * seconds[flo]
    return total / 60


def main():
    parser = argparse.ArgumentParser(description="run more mismatch samples of the rf bench with signoff sim")
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--lo", default="1g", help="LO settings, comma-separated, for example 0.5g,1g,2g")
    parser.add_argument("--view", default="schematic", choices=("schematic", "extracted"),
                        help="netlist whose ledger time sets the estimate")
    args = parser.parse_args()

    lo_settings = [setting.strip() for setting in args.lo.split(",") if setting.strip()]
    try:
        for setting in lo_settings:
            spice.number(setting)
        seconds = {flo: seconds_per_run(SECONDS, args.view, flo) for flo in lo_settings}
        cores = spice.pool_size()
        minutes = expected_minutes(args.samples, lo_settings, seconds, cores)
    except (LedgerError, spice.SimulationError) as error:
        sys.exit(f"mc: {error}")
    for flo in lo_settings:
        print(f"mc: {args.samples} samples at {flo}, {seconds[flo]:.0f} s a run on one core ({SECONDS.name})")
    print(f"mc: expected {minutes:.1f} min on {cores} cores")

    command = ["signoff", "sim", CONFIG, "rf", "--corner", "tt", "--samples", str(args.samples), "-j", str(cores),
               "--at", "flo=" + ",".join(lo_settings)]
    for condition in CONDITIONS:
        command += ["--at", condition]
    print("mc: " + " ".join(command), flush=True)
    sys.exit(subprocess.run(command).returncode)


if __name__ == "__main__":
    main()
