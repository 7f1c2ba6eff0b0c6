"""ngspice runner"""

import functools
import itertools
import os
import re
import shutil
import subprocess
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

KIT = "ihp-sg13g2"
MEMORY_PER_RUN = 2 * 2**30
MEMINFO = Path("/proc/meminfo")
RUNS = Path("build/runs")
RUN_FOLDER = re.compile(r"^p(\d+)-\d+$")
_runs_of_this_process = itertools.count(1)
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.()]*)\s*=\s*(\S+)")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
FATAL = re.compile(r"(?i)^\s*(error|fatal)\b|could not find|not found|singular matrix|timestep too small")

# Card that selects KLU, which ngspice 45 uses only when a deck asks for it
KLU = ".options klu"

# One corner line per model file, as the kit names its sections
CORNERS = {
    "tt": ("mos_tt", "res_typ", "cap_typ", 27),
    "slow_hot": ("mos_ss", "res_wcs", "cap_wcs", 85),
    "fast_cold": ("mos_ff", "res_bcs", "cap_bcs", -40),
    "slow_hot_bcs": ("mos_ss", "res_bcs", "cap_bcs", 85),
    "fast_cold_wcs": ("mos_ff", "res_wcs", "cap_wcs", -40),
}


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
SPICE_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$")


class SimulationError(RuntimeError):
    """An ngspice run that failed, printed nothing, or printed something unreadable."""


def number(text):
    """Value of a SPICE number such as 0.5g, 5meg or 200f."""
    match = SPICE_NUMBER.match(str(text).strip().lower())
    if not match:
        raise SimulationError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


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


def _alive(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        return True
    return True


def run_folder(name):
    """A new folder build/runs/NAME/pPID-COUNT for one run of this process.

    Folders of the same name left by processes that have ended are removed first, so a
    rerun replaces its old waveforms while a run of another live process keeps its own.
    """
    parent = RUNS / name
    if parent.is_dir():
        for old in parent.iterdir():
            match = RUN_FOLDER.match(old.name)
            if match and int(match.group(1)) != os.getpid() and not _alive(int(match.group(1))):
                shutil.rmtree(old, ignore_errors=True)
    folder = parent / f"p{os.getpid()}-{next(_runs_of_this_process)}"
    folder.mkdir(parents=True)
    return folder


def run(name, deck, figures, timeout=600):
    """Run one deck in a folder of its own under build/runs/NAME.

    Returns its printed figures by name, with the run's seconds and folder.
    """
    return run_in(run_folder(name), deck, figures, timeout)


def run_in(folder, deck, figures, timeout=600):
    """Run one deck in the given folder; returns its printed figures by name, with the run's seconds and folder."""
    folder = Path(folder)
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
    wanted = set(figures)
    for line in log.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, text = match.group(1).lower(), match.group(2)
        if NUMBER.match(text):
            values[name] = float(text)
        elif name in wanted:
            raise SimulationError(f"{folder}/deck.sp printed {name} = {text}, which is not a number; see {folder}/run.log")
    missing = [figure for figure in figures if figure not in values]
    if missing:
        named = ", ".join(missing[:4]) + (f" and {len(missing) - 4} more" if len(missing) > 4 else "")
        raise SimulationError(f"{folder}/deck.sp printed no {named}; see {folder}/run.log")
    values["seconds"] = seconds
    values["folder"] = folder
    return values


@functools.cache
def version():
    """The line of `ngspice --version` that names the simulator and its release."""
    # Skip the banner of asterisks that ngspice prints first
    try:
        result = subprocess.run(["ngspice", "--version"], capture_output=True, text=True, timeout=60)
    except FileNotFoundError:
        raise SimulationError("ngspice is not on PATH") from None
    named = [line.strip(" *") for line in result.stdout.splitlines() if "ngspice" in line.lower()]
    if result.returncode != 0 or not named:
        raise SimulationError(f"ngspice --version printed no version (exit {result.returncode})")
    return named[0]


def available_cores():
    return len(os.sched_getaffinity(0))


def available_memory():
    """Return MemAvailable in bytes."""
    try:
        text = MEMINFO.read_text()
    except OSError as error:
        raise SimulationError(f"{MEMINFO}: cannot read ({error.strerror})") from None
    match = re.search(r"^MemAvailable:\s+(\d+)\s+kB", text, re.MULTILINE)
    if not match:
        raise SimulationError(f"{MEMINFO} has no MemAvailable line")
    return int(match.group(1)) * 1024


def pool_size():
    """Return how many ngspice runs may go at once on this machine."""
    # Count the cores this process may use, because os.cpu_count() ignores a taskset pin
    return max(1, min(available_cores(), available_memory() // MEMORY_PER_RUN))


def run_many(jobs, timeout=600):
    """Run (name, deck, figures) jobs in a process pool; return their figures in job order.

    timeout (s) guards each run against a hang.
    """
    jobs = list(jobs)
    names = [name for name, _, _ in jobs]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise SimulationError(f"run names must be unique, {', '.join(repeated)} repeats")
    if not jobs:
        return []

    workers = min(pool_size(), len(jobs))
    results = [None] * len(jobs)

    # Run in this process when there is nothing to share out
    if workers == 1:
        for index, (name, deck, figures) in enumerate(jobs):
            results[index] = run(name, deck, figures, timeout)
            _report(index + 1, len(jobs), name, results[index])
        return results

    pool = ProcessPoolExecutor(max_workers=workers)
    try:
        futures = {pool.submit(run, *job, timeout): index for index, job in enumerate(jobs)}
        for done, future in enumerate(as_completed(futures), start=1):
            index = futures[future]
            try:
                results[index] = future.result()
            except SimulationError:
                raise
            except Exception as error:
                folder = RUNS / names[index]
                raise SimulationError(f"{folder}/*/deck.sp failed in its worker ({error}); see {folder}/*/run.log") from None
            _report(done, len(jobs), names[index], results[index])
    finally:
        pool.shutdown(wait=True, cancel_futures=True)
    return results


def _report(done, total, name, values):
    print(f"spice: {done}/{total} {name} in {values['seconds']:.1f} s", flush=True)
