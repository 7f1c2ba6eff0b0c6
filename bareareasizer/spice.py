"""ngspice runner"""

import os
import re
import shutil
import subprocess
import time
from pathlib import Path

KIT = "ihp-sg13g2"
RUNS = Path("build/runs")
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.()]*)\s*=\s*([-+0-9.eE]+)(?:\s|$)")
FATAL = re.compile(r"(?i)^\s*(error|fatal)\b|could not find|not found|singular matrix|timestep too small")

# One corner line per model file, as the kit names its sections
CORNERS = {
    "tt": ("mos_tt", "res_typ", "cap_typ", 27),
    "slow_hot": ("mos_ss", "res_wcs", "cap_wcs", 85),
    "fast_cold": ("mos_ff", "res_bcs", "cap_bcs", -40),
    "slow_hot_bcs": ("mos_ss", "res_bcs", "cap_bcs", 85),
    "fast_cold_wcs": ("mos_ff", "res_wcs", "cap_wcs", -40),
}


class SimulationError(RuntimeError):
    """An ngspice run that failed, printed nothing, or printed something unreadable."""


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, KIT).is_dir():
        raise SimulationError(f"PDK_ROOT must point at a folder holding {KIT}")
    return Path(root)


def model_lines(corner):
    if corner not in CORNERS:
        raise SimulationError(f"unknown corner {corner!r}")
    mos, res, cap, temp = CORNERS[corner]
    return [
        f".lib cornerMOSlv.lib {mos}",
        f".lib cornerRES.lib {res}",
        f".lib cornerCAP.lib {cap}",
        f".temp {temp}",
    ]


def run(name, deck, figures, timeout=600):
    """Run one deck in build/runs/NAME and return its printed figures by name."""
    folder = RUNS / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(pdk_root() / KIT / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")

    start = time.monotonic()
    try:
        result = subprocess.run(
            ["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
            capture_output=True, text=True, timeout=timeout,
        )
    except FileNotFoundError:
        raise SimulationError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{folder}/deck.sp ran past {timeout} s") from None
    seconds = time.monotonic() - start
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)

    # Refuse a failed run before reading any figure
    bad = [line for line in log.splitlines() if FATAL.search(line)]
    if result.returncode != 0 or bad:
        detail = bad[0].strip() if bad else f"exit {result.returncode}"
        raise SimulationError(f"{folder}/deck.sp failed ({detail}); see {folder}/run.log")

    values = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    missing = [figure for figure in figures if figure not in values]
    if missing:
        raise SimulationError(f"{folder}/deck.sp printed no {', '.join(missing)}; see {folder}/run.log")
    values["seconds"] = seconds
    return values
