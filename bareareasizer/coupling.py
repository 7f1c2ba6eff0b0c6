"""Offset tuning of the band centre"""

import math
import re
from collections import namedtuple
from dataclasses import replace

import numpy as np

from . import bound, equations, measure, optimise, parasitics, predict, scaling, screen, spice, trim

PATH_PORTS = "X Y LO TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VSS"
PATH_HEADER = re.compile(r"^(\.SUBCKT z1_path\s*\n\+ " + PATH_PORTS + r") *$", re.MULTILINE | re.IGNORECASE)
PATH_INSTANCE = re.compile(r"^(xpath([1-8])\s*\n\+ IN OUT LO\2 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VSS) *$",
                           re.MULTILINE | re.IGNORECASE)
TILE = re.compile(r"^\.SUBCKT gm1_z1_tile\b.*?^\.ENDS\b", re.MULTILINE | re.IGNORECASE | re.DOTALL)


class CouplingError(ValueError):
    """A tile netlist that cannot take the coupling, or a coupling the tile cannot hold."""


def quarter(path, step, paths=equations.PATHS):
    """Path number (1 to paths) step quarter periods of the LO from path."""
    return (path - 1 + step * paths // 4) % paths + 1


def ideal_tile(text, gx, paths=equations.PATHS):
    """Cell netlist of the tile with an ideal transconductor on every path's S node.

    Path k's S node takes gx (V(S[k+2]) - V(S[k-2])), the paths numbered by LO phase. S is brought
    out of z1_path as a port of its own, so the G elements sit in the tile beside the paths.
    """
    if not isinstance(gx, (int, float)) or isinstance(gx, bool) or gx != gx or abs(gx) == float("inf"):
        raise CouplingError(f"gx must be a finite number of siemens, got {gx!r}")
    if paths % 4:
        raise CouplingError(f"{paths} paths have no pair a quarter period apart to couple")

    # Bring S out of every path
    text, headers = PATH_HEADER.subn(r"\1 S", text)
    if headers != 1:
        raise CouplingError(f"the netlist needs one z1_path subcircuit with ports {PATH_PORTS}, found {headers}")
    tiles = TILE.findall(text)
    if len(tiles) != 1:
        raise CouplingError(f"the netlist needs one gm1_z1_tile subcircuit, found {len(tiles)}")
    tile, instances = PATH_INSTANCE.subn(lambda match: f"{match[1]} S{match[2]}", tiles[0])
    if instances != paths:
        raise CouplingError(f"the tile needs {paths} paths on their own LO inputs, found {instances}")

    # Couple each S node to the paths a quarter period either side
    lines = [f"gcouple{path} VSS S{path} S{quarter(path, 1, paths)} S{quarter(path, -1, paths)} {gx:.6g}"
             for path in range(1, paths + 1)]
    body, _, end = tile.rpartition("\n.ENDS")
    return text.replace(tiles[0], body + "\n* Offset tuning, current into each S node\n" + "\n".join(lines) + "\n.ENDS" + end)


# Screen with ideal transconductors

# Fraction of the centre's offset that the coupling puts back, the variable of the screen
FRACTION = optimise.Variable("centring", 0.0, 1.2, 0.1)
RESIZED = ("nmos_fingers", "pmos_fingers", "feedback_length_um", "path_side_um")
SEARCH = {"seed": 12, "population": 6, "generations": 20, "polish_evaluations": 120, "rounds": 1}

Tuned = namedtuple("Tuned", "codes gx worst rho spread shortfall met unstable")


def centring(stage, flo):
    """gx (S) that puts the centre of the harmonic sum on fLO, the stage's own coupling left out."""
    point = bound.point(replace(stage, coupling=None), flo)
    return -point.centre_hz * math.pi * equations.path_capacitance(stage)


def calibrate(stage, flo, channel_mhz, fraction):
    """Code, gx and figures of one corner, as a calibration on that chip would set them.

    gx puts back fraction of the centre's offset at each code, and the code is then picked as the
    bandwidth calibration picks it (trim.pick).
    """
    def tune(coded):
        return replace(coded, coupling=fraction * centring(coded, flo))

    code, figures = trim.pick(stage, flo, channel_mhz, tune)
    return code, tune(equations.coded(stage, code)), figures


def judge(stages, flo, limits, fraction):
    """Codes, gx, worst figures, largest rho, spread of b, shortfall and rows met of stages that each calibrate."""
    codes, gx, figures, tuned = {}, {}, [], []
    for stage in stages:
        code, coupled, result = calibrate(stage, flo, limits["bw_mhz"][2], fraction)
        codes[stage.corner], gx[stage.corner] = code, coupled.coupling
        figures.append(dict(result, nf_db=equations.noise_figure(equations.coded(stage, code), predict.NOISE_FREQUENCY)))
        tuned.append(coupled)
    worst = screen.worst(figures)
    worst["nf_db"] = max(item["nf_db"] for item in figures)

    # Judge every row the figures hold
    rows_ = [row for row in optimise.rows(limits, "miller") if row.figure in worst]
    slacks = {row.name: optimise.slack(row, worst[row.figure]) for row in rows_}
    points = [bound.point(stage, flo) for stage in tuned]
    widths = [item.half_width_hz for item in points]
    rho = measure.worst([abs(item.rho) for item in points], "max")
    spread = measure.worst(widths, "max") / measure.worst(widths, "min")
    return Tuned(codes, gx, worst, rho, spread, optimise.shortfall(slacks.values()),
                 sorted(name for name, value in slacks.items() if value >= 0), screen.unstable(tuned))


def search(base, limits, flo, settings=SEARCH, table=parasitics.TABLE, coupled=True):
    """Least shortfall at one LO setting over R_F, the inverter, the fixed plate and the centring fraction.

    Every corner calibrates its own code and gx. A stage with a pole in the right half plane ranks
    behind every stable one. Without coupled, the fraction stays at 0, for the same search without the coupling.
    """
    library = scaling.Library(list(spice.CORNERS))
    parasitic_table = parasitics.read_table(table)
    start = {**screen.values_of(base), "centring": 0.0}
    chosen = [variable for variable in optimise.variables("miller") if variable.name in RESIZED]
    chosen += [FRACTION] if coupled else []

    def build(values):
        return {**start, **values}

    def stages_of(sizing):
        return screen.attempt_stages(library, parasitic_table, sizing, {})

    def evaluate(values):
        sizing = optimise.sizing_of("miller", values)
        try:
            judged = judge(stages_of(sizing), flo, limits, values["centring"])
        except (equations.EquationError, bound.BoundError, measure.MeasureError, trim.TrimError):
            return 0.0, math.inf
        if judged.unstable:
            return 0.0, math.inf
        return optimise.area(sizing), judged.shortfall

    runner = optimise.Search("miller", evaluate, settings, tuple(chosen), build)
    result = runner.run()
    values = build(result.values)
    return values, judge(stages_of(optimise.sizing_of("miller", values)), flo, limits, values["centring"]), result.evaluations


# Passive form

class SwitchedCapacitor:
    """Capacitors that the LO phases switch from each path's S node to the node of the path a quarter period earlier.

    Each capacitor is charged on S[k] while path k is on, shares its charge with S[k - N/4] while that
    path is on, and is emptied to ground before it returns, so the charge moves one way round. Averaged
    over the LO period each path sees conductance (capacitance times fLO) G to ground twice and G from S[k + N/4],
    an admittance of G (2 - j) at every offset: the coupling of gx = G / 2 with a damping of 2 G.
    """

    def __init__(self, conductance):
        self.conductance = float(conductance)

    def admittance(self, offset):
        return np.full_like(np.asarray(offset, dtype=float), self.conductance * (2 - 1j), dtype=complex)
