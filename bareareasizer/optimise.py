"""Least-area optimiser"""

import copy
import math
from collections import namedtuple
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import NonlinearConstraint, differential_evolution

from . import devices, equations, extracted, netlist, parasitics, predict, scaling, spice
from . import sizing as sizing_file

PATHS = 8

# Search settings of a fresh run, written into the sizing file with the margins they reach. One round
# is run, because the rows that miss at 2 GHz stay out of reach whatever margin a second round adds,
# and each round costs about 17 minutes of extracted runs with the trim bank.
SETTINGS = {"seed": 12, "population": 6, "generations": 40, "polish_evaluations": 200, "rounds": 1}

# Margin of each row at the first round, and the step a missed row gains for the next (row units)
MARGINS = {"supply_current": 0.5, "s11": 0.5, "gain": 0.5, "rejection": 0.5, "channel_bandwidth": 1.0,
           "noise_figure": 0.2, "tile_area": 0.0}
MARGIN_STEP = {"supply_current": 0.5, "s11": 0.5, "gain": 0.5, "rejection": 0.5, "channel_bandwidth": 1.0}

# One unit of shortfall of each figure, so the shortfalls of different rows can be summed. A
# bandwidth 4 MHz short loses about 1 dB at the band edge tones, so it counts as 1 dB of gain.
SCALES = {"idd_ma": 1.0, "s11_db": 1.0, "gain_db": 1.0, "rejection_db": 1.0, "bw_mhz": 4.0, "nf_db": 0.5,
          "area_um2": 10000.0, "metal5_density": 0.01, "topmetal1_density": 0.01, "mim_um2": 10000.0}

# Kit rules on a finished tile: Metal5 and TopMetal1 of the plates against the tile box, and MIM.gR.
# The box model grows the floorplan until both densities hold, so these two rows guard that model.
KIT_ROWS = (("metal5_density", "metal5_density", equations.METAL5_MAX_DENSITY),
            ("topmetal1_density", "topmetal1_density", equations.TOPMETAL1_MAX_DENSITY),
            ("mim_area", "mim_um2", equations.MIM_MAX_AREA_UM2))
AREA_ROWS = ("tile_area", "metal5_density", "topmetal1_density", "mim_area")

# Rows that the rf bench on the extracted tile measures, and so can raise a margin
SIMULATED = ("idd_ma", "s11_db", "gain_db", "rejection_db", "bw_mhz")

# Where a figure of the box, the densities or the MIM area comes from
FLOORPLAN = "floorplan model"

# Largest path plate of the direct option, past the fitted sides (um)
DIRECT_PLATE_MAX_UM = 200

# Devices the optimiser does not size
BASE = {
    "gm1": {
        "nmos": {"l_um": scaling.MOS_L_UM},
        "pmos": {"l_um": scaling.MOS_L_UM},
        "feedback_resistor": {"w_um": 2},
        "feedback_capacitor": {"plates": 1},
        "input_capacitor": {"plates": 2},
        "gate_bias_resistor": {"w_um": 0.5, "l_um": 40},
        "input_bias_resistor": {"w_um": 0.5, "l_um": 40},
    },
    "z1_path": {
        "switch": {"l_um": scaling.MOS_L_UM},
        "capacitor": {"plates": 1},
    },
}


class OptimiseError(ValueError):
    """Settings or a specification that the optimiser cannot use."""


@dataclass(frozen=True)
class Variable:
    name: str
    low: float
    high: float
    step: float

    @property
    def steps(self):
        return round((self.high - self.low) / self.step)

    def value(self, index):
        return round(self.low + self.step * int(index), 6)


def _even(value, up):
    whole = math.ceil(value) if up else math.floor(value)
    return whole + (whole % 2 if up else -(whole % 2))


# Trim bank of the Miller option: the unit plate's side and the finger width of its switches. The
# layout script stacks the five trim switches beside the fixed plate, which needs a plate of 48 um
# or more, and its straps need fingers of 1 um or more.
TRIM_VARIABLES = (Variable("trim_side_um", 8.0, 14.0, 0.1), Variable("trim_finger_um", 1.0, 2.0, 0.5))
FIXED_PLATE_MIN_UM = 48.0

def variables(option):
    """Sizing variables of an option, inside the range of the parasitic fit.

    The Miller option keeps the path plate inside the fitted plate sides. The direct option needs
    about 1 + A times the capacitance, so its plate may grow past the fit, which is then
    extrapolated, and its box is held to the area row after the search.
    """
    nmos = [row[0] for row in parasitics.GM1_SET]
    feedback = [row[1] for row in parasitics.GM1_SET]
    inputs = [row[2] for row in parasitics.GM1_SET]
    switch = [width / parasitics.SWITCH_FINGER_UM for width in parasitics.SWITCH_WIDTHS]
    path_high = max(parasitics.PLATE_SIDES) if option == "miller" else DIRECT_PLATE_MAX_UM
    return (
        Variable("switch_fingers", _even(min(switch), True), _even(max(switch), False), 2),
        Variable("path_side_um", FIXED_PLATE_MIN_UM if option == "miller" else min(parasitics.PLATE_SIDES), path_high, 0.1),
        Variable("nmos_fingers", _even(min(nmos) / parasitics.NMOS_FINGER_UM, True),
                 _even(max(nmos) / parasitics.NMOS_FINGER_UM, False), 2),
        Variable("pmos_fingers", _even(parasitics.PMOS_RATIO * min(nmos) / parasitics.PMOS_FINGER_UM, True),
                 _even(parasitics.PMOS_RATIO * max(nmos) / parasitics.PMOS_FINGER_UM, False), 2),
        Variable("feedback_length_um", 1.0, 6.0, sizing_file.GRID_UM),
        Variable("input_side_um", min(inputs), max(inputs), 0.1),
        Variable("feedback_side_um", min(feedback), max(feedback), 0.1),
    ) + (TRIM_VARIABLES if option == "miller" else ())


def _number(value):
    value = round(float(value), 6)
    return int(value) if value == int(value) else value


def sizing_of(option, values):
    """A sizing from the variables' values by name, every other device from BASE."""
    sizing = {"option": option, "paths": PATHS, **copy.deepcopy(BASE)}
    amplifier, path = sizing["gm1"], sizing["z1_path"]
    for device, count in (("nmos", values["nmos_fingers"]), ("pmos", values["pmos_fingers"])):
        amplifier[device].update(w_um=_number(scaling.FINGER_UM[device] * count), ng=int(count))
    amplifier["feedback_resistor"]["l_um"] = _number(values["feedback_length_um"])
    for device, name in (("feedback_capacitor", "feedback_side_um"), ("input_capacitor", "input_side_um")):
        amplifier[device].update(w_um=_number(values[name]), l_um=_number(values[name]))
    path["switch"].update(w_um=_number(scaling.FINGER_UM["switch"] * values["switch_fingers"]),
                          ng=int(values["switch_fingers"]))
    path["capacitor"].update(w_um=_number(values["path_side_um"]), l_um=_number(values["path_side_um"]))

    # Add the trim bank, its LSB switch two fingers wide
    if "trim_side_um" in values:
        side = _number(values["trim_side_um"])
        path["trim_capacitor"] = {"w_um": side, "l_um": side, "plates": 1}
        path["trim_switch"] = {"w_um": _number(2 * values["trim_finger_um"]), "l_um": scaling.MOS_L_UM, "ng": 2}

    # Keep the keys in the order of the sizing file
    for cell, cell_devices in sizing_file.devices_of(sizing).items():
        sizing[cell] = {device: {key: sizing[cell][device][key] for key in keys} for device, keys in cell_devices.items()}
    return sizing


def switch_area(sizing):
    """Drawn diffusion area (um2) of every path switch, the trim switches included."""
    switches = [sizing["z1_path"]["switch"]]
    if sizing_file.has_trim(sizing):
        switches += [sizing_file.trim_switch(sizing, bit) for bit in range(sizing_file.TRIM_BITS)]
    total = 0.0
    for switch in switches:
        fingers = int(switch["ng"])
        length = 2 * devices.OUTER_DIFFUSION + fingers * switch["l_um"] + (fingers - 1) * devices.INNER_DIFFUSION
        total += switch["w_um"] / fingers * length
    return int(sizing["paths"]) * total


def area(sizing):
    """The objective: cap_cmim area of every plate and the switch area (um2)."""
    return equations.mim_area(sizing) + switch_area(sizing)


# Rows

Row = namedtuple("Row", "name figure sense limit")


def rows(limits, option):
    """Constraint rows: every binding row of the specification and the kit's area rules.

    The direct option is held to the figures only, so its area can show whether it is out of reach.
    """
    result = [Row(name, figure, sense, limit) for figure, (name, sense, limit) in limits.items()]
    result += [Row(name, figure, "max", limit) for name, figure, limit in KIT_ROWS]
    for row in result:
        if row.figure not in SCALES:
            raise OptimiseError(f"row {row.name} holds {row.figure}, which the optimiser cannot judge")
    if option == "direct":
        result = [row for row in result if row.name not in AREA_ROWS]
    return result


def slack(row, value, margin=0.0):
    """How far a figure is inside its row's limit less the margin, in units of SCALES; negative is a miss."""
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise OptimiseError(f"row {row.name}: the figure {value!r} is not a finite number")
    inside = value - row.limit if row.sense == "min" else row.limit - value
    return (inside - margin) / SCALES[row.figure]


def shortfall(slacks):
    """Sum of the misses, zero for a feasible candidate."""
    return float(sum(max(0.0, -value) for value in slacks))


# Ranking

# Area and summed shortfall of a candidate, and whether every row holds at each LO setting, the lowest first
Score = namedtuple("Score", "area shortfall met")


def _real(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def score_of(value):
    """A Score from an evaluation, (area, shortfall, met) or (area, shortfall).

    The two-figure form is one LO setting, met only at no shortfall.
    """
    if not isinstance(value, tuple) or len(value) not in (2, 3):
        raise OptimiseError(f"an evaluation gave {value!r}, not (area, shortfall) or (area, shortfall, met)")
    candidate_area, short = value[:2]
    met = tuple(value[2]) if len(value) == 3 else (short == 0,)
    if not _real(candidate_area) or not math.isfinite(candidate_area):
        raise OptimiseError(f"an evaluation gave the area {candidate_area!r}, not a finite number")
    if not _real(short) or math.isnan(short) or short < 0:
        raise OptimiseError(f"an evaluation gave the shortfall {short!r}, not a number of zero or more")
    if not all(isinstance(flag, bool) for flag in met):
        raise OptimiseError(f"an evaluation gave the met settings {met!r}, not flags")

    # Check that the flags and the shortfall tell the same story
    if (short == 0 and not all(met)) or (met and all(met) and short != 0) or (math.isinf(short) and any(met)):
        raise OptimiseError(f"an evaluation gave the shortfall {short!r} with the met settings {met!r}")
    return Score(float(candidate_area), float(short), met)


def rank(score):
    """Sort key of a Score, the best first.

    A candidate the equations cannot describe comes last. Otherwise more LO settings met rank
    first, then the one whose met settings are the lower ones, then the smaller summed shortfall
    and the smaller area.
    """
    return (math.isinf(score.shortfall), -sum(score.met), tuple(not flag for flag in score.met),
            score.shortfall, score.area)


def better(first, second):
    """Whether Score first ranks before second."""
    if len(first.met) != len(second.met):
        raise OptimiseError(f"scores of {len(first.met)} and {len(second.met)} LO settings cannot be ranked")
    return rank(first) < rank(second)


def violation(score):
    """Constraint violation of a Score for SciPy, zero only when every LO setting is met at no shortfall.

    SciPy compares infeasible candidates by this number alone, so it must carry the order of rank
    bar the area. Each pattern of missed settings takes a step of 2, ordered by the count of misses
    and then by the lowest setting that differs, and the shortfall is squeezed into [0, 1] by
    s / (1 + s), so no finite shortfall can reach the next pattern.
    """
    if math.isinf(score.shortfall):
        return math.inf
    count = len(score.met)
    pattern = (count - sum(score.met)) * 2 ** count
    pattern += sum(2 ** (count - 1 - position) for position, flag in enumerate(score.met) if not flag)
    return 2.0 * pattern + score.shortfall / (1.0 + score.shortfall)


def met_text(met, lo_settings=None):
    """The LO settings met, named by fLO where they are known."""
    if lo_settings is None:
        return f"{sum(met)} of {len(met)} settings met"
    met_at = [f"{flo / 1e9:g}" for flo, flag in zip(lo_settings, met) if flag]
    return f"met at {', '.join(met_at)} GHz" if met_at else "no LO setting met"


# Model of a candidate

def kit_figures(sizing, box):
    """(figure, limit) of each kit row: both densities over the tile box, and the MIM area."""
    return {"metal5_density": (box["metal5_um2"] / box["area_um2"], equations.METAL5_MAX_DENSITY),
            "topmetal1_density": (box["topmetal1_um2"] / box["area_um2"], equations.TOPMETAL1_MAX_DENSITY),
            "mim_area": (equations.mim_area(sizing), equations.MIM_MAX_AREA_UM2)}


Prediction = namedtuple("Prediction", "rf noise box worst")


class Model:
    """Layout-aware figures of candidate sizings at every corner and LO setting."""

    def __init__(self, limits, table=parasitics.TABLE, corners=tuple(spice.CORNERS), lo_settings=predict.LO_SETTINGS):
        self.limits = limits
        self.table = parasitics.read_table(table)
        self.corners = list(corners)
        self.lo_settings = list(lo_settings)
        self.library = scaling.Library(self.corners)

    def predict(self, sizing):
        characterised = self.library.characterise(sizing)
        wiring = parasitics.terms(self.table, sizing)
        rf, noise, _ = predict.corner_figures(sizing, characterised, wiring, self.corners, self.lo_settings,
                                              self.limits["bw_mhz"][2])
        box = equations.tile_box(sizing)
        worst = predict.worst_rows(rf, noise, box, self.limits)
        worst.update({name: (value, FLOORPLAN, "max", limit) for name, (value, limit) in kit_figures(sizing, box).items()})
        return Prediction(rf, noise, box, worst)


def judge(rows_, worst, margins):
    """Slack of every row from the worst figures by row name."""
    return [slack(row, worst[row.name][0], margins.get(row.name, 0.0)) for row in rows_]


def judge_settings(rows_, prediction, margins):
    """Slacks of the rows without an LO setting, and (fLO, slacks of the rf rows) of each LO setting, the lowest first."""
    rf_rows = [row for row in rows_ if row.figure in SIMULATED]
    once = judge([row for row in rows_ if row not in rf_rows], prediction.worst, margins)
    limits = {row.figure: (row.name, row.sense, row.limit) for row in rf_rows}
    return once, [(flo, judge(rf_rows, predict.worst_rows(setting, None, None, limits), margins))
                  for flo, setting in each_setting(prediction.rf)]


def judge_each_setting(rows_, prediction, margins):
    """Slack of every rf row at each LO setting on its own, and of every other row once.

    Summing the misses of each LO setting keeps a setting that can meet its rows from being traded
    for one that cannot, which the worst over every setting would hide.
    """
    return _every_slack(*judge_settings(rows_, prediction, margins))


def _every_slack(once, by_setting):
    return once + [value for _, slacks in by_setting for value in slacks]


def settings_met(once, by_setting):
    """Whether every row holds at each LO setting, the lowest first. A miss of a row without a setting fails them all."""
    held = all(value >= 0 for value in once)
    return tuple(held and all(value >= 0 for value in slacks) for _, slacks in by_setting)


def score_settings(rows_, prediction, margins, candidate_area):
    """Score of a described candidate: its area, the summed shortfall of judge_each_setting and the settings met."""
    once, by_setting = judge_settings(rows_, prediction, margins)
    return Score(candidate_area, shortfall(_every_slack(once, by_setting)), settings_met(once, by_setting))


def each_setting(figures):
    """(fLO, figures of its points) of figures by (corner, fLO), the lowest LO setting first."""
    return [(flo, {point: values for point, values in figures.items() if point[1] == flo})
            for flo in sorted({flo for _, flo in figures})]


# Search

Result = namedtuple("Result", "values sizing area shortfall met evaluations")


class Search:
    """Differential evolution over the variables' grid indices, then a neighbour search on the grid.

    evaluate gives (area, shortfall, met) of a sizing, or (area, shortfall) for a single setting
    (score_of). lo_settings names the settings of met in the progress lines.
    """

    def __init__(self, option, evaluate, settings, variables_=None, build=None, lo_settings=None):
        self.option = option
        self.evaluate = evaluate
        self.settings = settings
        self.variables = variables_ or variables(option)
        self.build = build or (lambda values: sizing_of(option, values))
        self.lo_settings = list(lo_settings) if lo_settings is not None else None
        self.setting_count = len(self.lo_settings) if lo_settings is not None else None
        self.memo = {}
        self.evaluations = 0

    def limit(self):
        """Most evaluations the search may make: the full evolution and the polish."""
        count = len(self.variables)
        return (self.settings["population"] * count * (self.settings["generations"] + 1)
                + self.settings["polish_evaluations"])

    def values(self, indices):
        return {variable.name: variable.value(index) for variable, index in zip(self.variables, indices)}

    def score(self, indices):
        """Score of grid indices, each evaluated once."""
        indices = tuple(int(round(index)) for index in indices)
        if indices not in self.memo:
            if self.evaluations >= self.limit():
                raise OptimiseError(f"the search passed its count of {self.limit()} evaluations")
            self.evaluations += 1
            found = score_of(self.evaluate(self.build(self.values(indices))))

            # Hold every candidate to one count of LO settings, so the ranks compare
            if self.setting_count is None:
                self.setting_count = len(found.met)
            if len(found.met) != self.setting_count:
                raise OptimiseError(f"a candidate was judged at {len(found.met)} LO settings, "
                                    f"the search at {self.setting_count}")
            self.memo[indices] = found
        return self.memo[indices]

    def neighbours(self, indices):
        for position, variable in enumerate(self.variables):
            for move in (-1, 1):
                trial = list(indices)
                trial[position] += move
                if 0 <= trial[position] <= variable.steps:
                    yield tuple(trial)

    def polish(self, start):
        """Step to the best-ranked neighbour on the grid until none ranks better or the count is spent."""
        best = start
        end = self.evaluations + self.settings["polish_evaluations"]
        improved = True
        while improved:
            improved = False
            for trial in self.neighbours(best):
                if trial not in self.memo and self.evaluations >= end:
                    return best
                if better(self.score(trial), self.score(best)):
                    best, improved = trial, True
        return best

    def run(self):
        bounds = [(0, variable.steps) for variable in self.variables]
        generation = [0]

        def report(x, convergence):
            generation[0] += 1
            best = self.score(x)
            print(f"size: {self.option} generation {generation[0]}: {self.evaluations} evaluations, "
                  f"area {best.area:.0f} um2, shortfall {best.shortfall:.3f}, "
                  f"{met_text(best.met, self.lo_settings)}", flush=True)

        # Rank infeasible candidates by the violation, feasible ones by their area
        evolution = differential_evolution(
            lambda x: self.score(x).area, bounds, rng=self.settings["seed"], popsize=self.settings["population"],
            maxiter=self.settings["generations"], polish=False, workers=1, updating="immediate",
            integrality=[True] * len(bounds), init="latinhypercube", callback=report,
            constraints=NonlinearConstraint(lambda x: violation(self.score(x)), -np.inf, 0.0))

        # Polish on the grid, because SciPy's polish leaves integral variables where they are
        used = self.evaluations
        best = self.polish(tuple(int(round(index)) for index in evolution.x))
        print(f"size: {self.option} polish: {self.evaluations - used} evaluations", flush=True)

        found = self.score(best)
        values = self.values(best)
        return Result(values, self.build(values), found.area, found.shortfall, found.met, self.evaluations)


# Optimum of one option

Optimum = namedtuple("Optimum", "option result prediction margins unjudged")


def optimum(option, model, margins, settings, chosen_rows=None, chosen_variables=None):
    """Least-area sizing of an option on the layout-aware equations, with its prediction.

    chosen_rows and chosen_variables narrow the rows or widen the grid, for studies of reach.
    """
    rows_ = chosen_rows if chosen_rows is not None else rows(model.limits, option)
    lo_settings = sorted(set(model.lo_settings))
    unjudged = []

    def evaluate(sizing):
        # Rank a candidate the equations cannot describe behind every other, and count it
        try:
            prediction = model.predict(sizing)
        except equations.EquationError as error:
            unjudged.append(str(error))
            return Score(area(sizing), math.inf, (False,) * len(lo_settings))
        return score_settings(rows_, prediction, margins, area(sizing))

    search = Search(option, evaluate, settings, chosen_variables, lo_settings=lo_settings)
    print(f"size: {option} option, {len(search.variables)} variables, seed {settings['seed']}, "
          f"margins " + ", ".join(f"{name} {value:g}" for name, value in margins.items()), flush=True)
    result = search.run()
    if unjudged:
        print(f"size: {option}: {len(unjudged)} candidates the equations could not describe, "
              f"the first: {unjudged[0]}", flush=True)
    return Optimum(option, result, model.predict(result.sizing), dict(margins), len(unjudged))


def with_settings(sizing, settings, margins, steps, rf=None):
    """The sizing with the search settings and margins that reproduce it, and the code table of its predicted figures."""
    result = dict(sizing)
    codes = predict.codes_of(rf or {})
    if codes:
        result["codes"] = sizing_file.code_table(codes)
    result["optimiser"] = {**{key: settings[key] for key in sizing_file.OPTIMISER_COUNTS},
                           "margins": dict(margins), "margin_step": dict(steps)}
    return result


# Verification on extracted cells

def verify(sizing, folder, tag, points, max_step=None, codes=None):
    """rf figures of the tile around the sizing's own gm1 and z1_path, drawn and extracted, each point at its trim code."""
    folder = Path(folder)
    sizing_path = sizing_file.write(sizing, folder / "gm1_z1_tile.json")
    print(f"size: drawing and extracting {sizing_path}", flush=True)
    netlists = extracted.extract(sizing_path, folder)
    tile = folder / "tile"
    netlist.write(sizing_path, tile, cells=("gm1_z1_tile",))
    return extracted.simulate(tag, netlists["gm1"], netlists["z1_path"], points, max_step,
                              tile=tile / "gm1_z1_tile.spice", codes=codes)


def simulated_rows(limits):
    """The binding rows that the rf bench measures."""
    return {figure: row for figure, row in limits.items() if figure in SIMULATED}


def misses(worst):
    """Names of the rows whose worst figure is outside the limit, margins aside."""
    return [name for name, (value, _, sense, limit) in worst.items() if not predict.meets(value, sense, limit)]


def simulated_shortfall(worst, limits):
    rows_ = {row.name: row for row in rows(simulated_rows(limits), "miller")}
    return shortfall([slack(rows_[name], value) for name, (value, *_) in worst.items()])


Round = namedtuple("Round", "number optimum simulated worst missed")


def size_miller(model, settings, margins, steps, folder, max_step=None):
    """Optimise and verify on extracted cells, raising the margin of each missed row, at most settings['rounds'] times."""
    points = [(corner, flo) for corner in model.corners for flo in model.lo_settings]
    limits = simulated_rows(model.limits)
    margins = dict(margins)
    history, runs_by_sizing = [], {}
    for number in range(1, settings["rounds"] + 1):
        print(f"size: round {number} of at most {settings['rounds']}", flush=True)
        found = optimum("miller", model, margins, settings)
        key = sizing_file.dumps(found.result.sizing)
        if key not in runs_by_sizing:
            runs_by_sizing[key] = verify(found.result.sizing, Path(folder) / f"round{number}",
                                         f"size_round{number}", points, max_step, predict.codes_of(found.prediction.rf))
        else:
            print("size: the same sizing as an earlier round, its runs are reused", flush=True)
        simulated = runs_by_sizing[key]
        worst = predict.worst_rows(simulated, None, None, limits)
        missed = misses(worst)
        history.append(Round(number, found, simulated, worst, missed))
        print(f"size: round {number}: " + ("every simulated row is met" if not missed else f"missed {', '.join(missed)}"),
              flush=True)
        if not missed:
            break
        for name in missed:
            margins[name] = round(margins.get(name, 0.0) + steps.get(name, 0.0), 6)

    # Keep the round whose extracted tile misses least, the first of equals
    kept = min(history, key=lambda entry: (simulated_shortfall(entry.worst, model.limits), entry.number))
    return kept, history


def size_direct(model, settings, margins, folder, max_step=None):
    """Equation optimum of the direct option, and its extracted tile at tt for each LO setting unless its box is out of reach."""
    found = optimum("direct", model, margins, settings)
    box = found.prediction.box["area_um2"]
    name, _, limit = next(((name, sense, limit) for figure, (name, sense, limit) in model.limits.items()
                           if figure == "area_um2"), (None, None, None))
    if limit is not None and box > limit:
        print(f"size: direct option out of reach, its predicted box is {box:.0f} um2 against {name} {limit:g}", flush=True)
        return found, None
    points = [("tt", flo) for flo in model.lo_settings]
    return found, verify(found.result.sizing, Path(folder) / "direct", "size_direct", points, max_step)


# Report

def _figure(name, value):
    if name.endswith("_density"):
        return f"{value:.3f}"
    if name.endswith("_area"):
        return f"{value:.0f}"
    return f"{value:.2f}"


def format_option(found, simulated, limits):
    """Markdown tables of one option: its areas, and each row's predicted and simulated worst."""
    sizing = found.result.sizing
    box = found.prediction.box
    lines = ["| Part | Area (um2) |", "|---|---|",
             f"| cap_cmim, every plate | {equations.mim_area(sizing):.0f} |",
             f"| path switches | {switch_area(sizing):.0f} |",
             f"| objective | {found.result.area:.0f} |",
             f"| tile bounding box, floorplan model | {box['area_um2']:.0f} |", ""]
    simulated_worst = predict.worst_rows(simulated, None, None, simulated_rows(limits)) if simulated else {}
    lines += ["The Meets column judges the simulated worst figure where a row has one, and otherwise the predicted "
              "worst figure of the equations or the floorplan model. The Judged on column names which.", "",
              "| Row | Limit | Margin | Predicted worst | At | Simulated worst | At | Meets | Judged on |",
              "|---|---|---|---|---|---|---|---|---|"]
    for name, (value, where, sense, limit) in found.prediction.worst.items():
        margin = found.margins.get(name, 0.0)
        judged, source = judgement(name, value, where, sense, limit, simulated_worst)
        cells = f"{simulated_worst[name][0]:.2f} | {simulated_worst[name][1]}" if name in simulated_worst else "not simulated | "
        lines.append(f"| {name} | {predict.bound(sense, limit)} | {margin:g} | {_figure(name, value)} | {where} | {cells} | "
                     f"{'yes' if judged else 'no'} | {source} |")
    return "\n".join(lines)


def judgement(name, value, where, sense, limit, simulated_worst):
    """Whether a row meets its limit, and the figure that decides: simulated, predicted or floorplan model."""
    if name in simulated_worst:
        return predict.meets(simulated_worst[name][0], sense, limit), "simulated"
    source = FLOORPLAN if where == FLOORPLAN else "predicted"
    return predict.meets(value, sense, limit), source


def format_sizing(sizing):
    amplifier, path = sizing["gm1"], sizing["z1_path"]
    rows_ = [("path switch", f"W {path['switch']['w_um']:g} um, {path['switch']['ng']} fingers"),
             ("path capacitor", f"{path['capacitor']['w_um']:g} x {path['capacitor']['l_um']:g} um"),
             ("nmos", f"W {amplifier['nmos']['w_um']:g} um, {amplifier['nmos']['ng']} fingers"),
             ("pmos", f"W {amplifier['pmos']['w_um']:g} um, {amplifier['pmos']['ng']} fingers"),
             ("R_F", f"{amplifier['feedback_resistor']['w_um']:g} x {amplifier['feedback_resistor']['l_um']:g} um"),
             ("C_IN", f"{amplifier['input_capacitor']['plates']} x {amplifier['input_capacitor']['w_um']:g} x "
                      f"{amplifier['input_capacitor']['l_um']:g} um"),
             ("C_FB", f"{amplifier['feedback_capacitor']['w_um']:g} x {amplifier['feedback_capacitor']['l_um']:g} um")]
    if sizing_file.has_trim(sizing):
        unit, switch = path["trim_capacitor"], path["trim_switch"]
        rows_[2:2] = [("trim plate", f"{unit['w_um']:g} x {unit['l_um']:g} um, bit k has 2^k plates"),
                      ("trim switch", f"W {switch['w_um']:g} um, {switch['ng']} fingers, bit k has 2^k times the width "
                                      f"and at most {sizing_file.TRIM_FINGERS} fingers")]
        rows_[1] = ("fixed path capacitor", rows_[1][1])
    return "\n".join(["| Device | Size |", "|---|---|"] + [f"| {device} | {size} |" for device, size in rows_])


def format_by_setting(simulated, limits, codes=None):
    """The worst simulated figure of every rf row at each LO setting, with its corner, side and trim code."""
    rows_ = simulated_rows(limits)
    names = [name for _, (name, _, _) in rows_.items()]
    lines = ["| fLO (GHz) | " + " | ".join(names) + " |", "|---" * (len(names) + 1) + "|"]
    for flo, setting in each_setting(simulated):
        cells = []
        for name, (value, where, _, _) in predict.worst_rows(setting, None, None, rows_).items():
            corner = where.split(",")[0]
            code = f", code {codes[corner, flo]}" if codes else ""
            cells.append(f"{value:.2f} ({where.replace(f', {flo / 1e9:g} GHz', '')}{code})")
        lines.append(f"| {flo / 1e9:g} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def report(command, kept, history, direct, direct_simulated, limits):
    """The sizing report: both options, and the rounds of the Miller option."""
    lines = [f"<!-- Generated by `{command}`. Do not edit this file; run the command again instead. -->",
             "# Sizing report", "",
             "Areas and worst figures of both options. The predicted figures come from the layout-aware "
             "equations over the five corners, the three LO settings and both sides of fLO. The simulated "
             "figures come from the rf bench on the tile around the option's own `gm1` and `z1_path`, "
             "drawn and extracted with `signoff extract`. The noise figure and the tile area are predicted only.", "",
             "## Miller option", "", format_sizing(kept.optimum.result.sizing), "",
             format_option(kept.optimum, kept.simulated, limits), ""]
    codes = predict.codes_of(kept.optimum.prediction.rf)
    if codes:
        lines += ["Each corner and LO setting runs at the trim code that the equations pick, the code a bandwidth "
                  "calibration would pick on that chip. The code table of the sizing file:", "",
                  sizing_file.format_table(sizing_file.code_table(codes)), ""]
    lines += ["The worst simulated figure of each rf row at each LO setting, with its corner, side and code:", "",
              format_by_setting(kept.simulated, limits, codes), "",
             "| Round | Margins (row units) | Objective (um2) | Predicted shortfall | Missed on the extracted tile |",
             "|---|---|---|---|---|"]
    for entry in history:
        margins = ", ".join(f"{name} {value:g}" for name, value in entry.optimum.margins.items() if value)
        lines.append(f"| {entry.number}{' (kept)' if entry is kept else ''} | {margins} | "
                     f"{entry.optimum.result.area:.0f} | {entry.optimum.result.shortfall:.3f} | "
                     f"{', '.join(entry.missed) or 'none'} |")
    lines += ["", "## Direct option", "", format_sizing(direct.result.sizing), "",
              format_option(direct, direct_simulated, limits)]
    if direct_simulated is None:
        lines += ["", f"The direct option is out of reach: its predicted box is {direct.prediction.box['area_um2']:.0f} um2, "
                  "so it got no runs."]
    else:
        lines += ["", "The direct option's extracted tile was simulated at tt only, once for each LO setting."]
    return "\n".join(lines) + "\n"
