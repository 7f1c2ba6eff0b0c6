"""Bench decks"""

import re
from pathlib import Path

from . import measure, spice

BENCHES = Path(__file__).resolve().parent.parent / "benches"
VDD = 1.2
TRAN = re.compile(r"^(\s*tran\s+)(\S+)(\s+)(\S+)(\s+\S+\s+)(\S+)(\s*)$", re.MULTILINE)

# Parameters of the rf bench at the specification's conditions
RF_CONDITIONS = {"cload": "200f", "offset_inband": "5meg", "offset_edge": "10meg", "offset_blocker": "100meg"}
RF_WINDOW = (100e-9, 300e-9)

# Longest an rf run may take before it counts as hung (s); an extracted tile with its bank takes up to about 20 min at 2 GHz
RF_TIMEOUT = 5400


class BenchError(ValueError):
    """A bench deck that is missing or cannot take the asked settings."""


def _set_tran(match, max_step, stop):
    step = max_step or match[2]
    return f"{match[1]}{step}{match[3]}{stop or match[4]}{match[5]}{max_step or match[6]}{match[7]}"


def render(bench, corner, cells, parameters, max_step=None, stop=None):
    """Return the deck of BENCH with models, cells and parameters, as signoff would feed it."""
    path = BENCHES / f"{bench}.sp"
    try:
        text = path.read_text()
    except OSError as error:
        raise BenchError(f"{path}: cannot read bench deck ({error.strerror})") from None
    title, _, body = text.partition("\n")

    # Set the maximum step or the stop time of the transient, when asked
    if max_step is not None or stop is not None:
        body, count = TRAN.subn(lambda match: _set_tran(match, max_step, stop), body)
        if count != 1:
            raise BenchError(f"{path}: needs exactly one 'tran STEP STOP START MAX' line to set its step or stop, "
                             f"found {count}")

    lines = [title] + spice.model_lines(corner)
    lines += [f".include {Path(cell).resolve()}" for cell in cells]
    lines.append(f".param vdd={VDD}")
    lines += [f".param {name}={value}" for name, value in parameters.items()]
    return "\n".join(lines) + "\n" + body


def run(name, bench, corner, cells, parameters, max_step=None, figures=(), timeout=1800):
    """Run one bench in a folder under build/runs/NAME and return the run folder and its printed figures."""
    deck = render(bench, corner, cells, parameters, max_step)
    values = spice.run(name, deck, list(figures), timeout=timeout)
    return values["folder"], values


def run_rf(tag, cells, points, max_step=None, codes=None):
    """rf bench figures of the given cell netlists at each (corner, fLO) point, the runs named TAG_CORNER_FLOg.

    codes gives the trim code of each point; a point without one runs at code 0.
    """
    # Start the highest LO settings first, whose runs take longest
    points = sorted(points, key=lambda point: -point[1])
    jobs = []
    for corner, flo in points:
        parameters = dict(RF_CONDITIONS, flo=f"{flo:g}", code=(codes or {}).get((corner, flo), 0))
        jobs.append((f"{tag}_{corner}_{flo / 1e9:g}g", render("rf", corner, cells, parameters, max_step), []))
    results = spice.run_many(jobs, RF_TIMEOUT)
    figures = {}
    for point, (name, _, _), values in zip(points, jobs, results):
        waves = measure.read_wrdata(values["folder"] / "rf.txt")
        figures[point] = measure.rf_figures(waves, point[1], 5e6, 10e6, 100e6, *RF_WINDOW)
        figures[point]["seconds"] = values["seconds"]
    return figures
