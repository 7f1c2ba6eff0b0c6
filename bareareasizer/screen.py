"""Screens of the centre-shift attempts"""

import math
from collections import namedtuple
from dataclasses import replace

import numpy as np
import scipy.linalg

from . import bound, cancel, equations, measure, optimise, parasitics, predict, scaling, spice
from .trim import Candidate, TrimError, best

# Path capacitor of the trim screen against the committed one, in steps of 2.5 %
TRIM_SCALES = tuple(round(0.5 + 0.025 * index, 3) for index in range(45))

Outcome = namedtuple("Outcome", "flo codes worst rho spread")


class ScreenError(ValueError):
    """A screen that has nothing to pick from or cannot describe its stage."""


def pick_code(candidates, channel_mhz):
    """The code a bandwidth calibration would pick (trim.best), with its faults as ScreenError."""
    try:
        return best(candidates, channel_mhz)
    except TrimError as error:
        raise ScreenError(str(error)) from None


def worst(figures):
    """Worst of every rf row over a list of figure dicts, each on its worse side."""
    result = {}
    for row, sense in measure.ROWS.items():
        result[row] = measure.worst([item[row] for item in figures], sense)
    result["bw_mhz"] = measure.worst([item["bw_mhz"] for item in figures], "min")
    result["idd_ma"] = measure.worst([item["idd_ma"] for item in figures], "max")
    return result


def scaled(stage, scale):
    """The stage with its path capacitor scaled, as an ideal trim would set it."""
    return replace(stage, c_path=scale * stage.c_path)


def _figures(stage, flo, scale):
    try:
        return equations.stage_figures(scaled(stage, scale), flo)
    except equations.EquationError:
        return None


def trim(stages, flo, channel_mhz, per_corner, scales=TRIM_SCALES):
    """Codes and worst figures of an ideal trimmed path capacitor at one LO setting.

    With per_corner, each corner gets its own code, as a calibration on that chip would pick;
    otherwise one code serves every corner.
    """
    table = {stage.corner: {scale: _figures(stage, flo, scale) for scale in scales} for stage in stages}

    def candidate(scale, figures):
        return Candidate(scale, figures["bw_mhz"], figures["rejection_db"])

    if per_corner:
        codes = {}
        for corner, rows in table.items():
            described = [candidate(scale, figures) for scale, figures in rows.items() if figures is not None]
            codes[corner] = pick_code(described, channel_mhz).code
    else:
        described = [candidate(scale, worst([table[corner][scale] for corner in table]))
                     for scale in scales if all(table[corner][scale] is not None for corner in table)]
        chosen = pick_code(described, channel_mhz).code
        codes = {corner: chosen for corner in table}

    picked = [table[corner][code] for corner, code in codes.items()]
    return Outcome(flo, codes, worst(picked), *rho_and_spread(stages, codes, flo))


def rho_and_spread(stages, codes, flo):
    """Largest rho and the spread of the half-width over stages that each hold their own code."""
    points = [bound.point(scaled(stage, codes[stage.corner]), flo) for stage in stages]
    widths = [item.half_width_hz for item in points]
    rho = measure.worst([item.rho for item in points], "max")
    return rho, measure.worst(widths, "max") / measure.worst(widths, "min")


def format_trim(outcomes):
    lines = ["| fLO (GHz) | Codes | Scale of the path capacitor by corner | Largest rho | Spread of the half-width "
             "| Gain (dB) | S11 (dB) | Rejection (dB) | Bandwidth (MHz) |", "|---|---|---|---|---|---|---|---|---|"]
    for scheme, outcome in outcomes:
        scales = ", ".join(f"{corner} {scale:g}" for corner, scale in outcome.codes.items())
        figures = outcome.worst
        lines.append(f"| {outcome.flo / 1e9:g} | {scheme} | {scales} | {outcome.rho:.2f} | {outcome.spread:.3f} "
                     f"| {figures['gain_db']:.2f} | {figures['s11_db']:.2f} | {figures['rejection_db']:.2f} "
                     f"| {figures['bw_mhz']:.2f} |")
    return "\n".join(lines)


def code_range(outcomes):
    """Smallest and largest scale that the picked codes use, over every outcome."""
    scales = [scale for _, outcome in outcomes for scale in outcome.codes.values()]
    return min(scales), max(scales)


# Ideal elements of the screens

def matrices(stage, lo_running):
    """Conductance and capacitance matrices of the stage, the source included.

    With the LO running, the filter is taken as it looks far from fLO, one switch's R_on across
    its port, because a pole far from the channel sees the path capacitors as shorts.
    """
    if stage.inductors:
        raise ScreenError("the pole check takes no inductor, whose branch current is a state of its own")
    conductance = np.array(equations.network(stage, 0.0, lo_running=lo_running).real)
    capacitance = np.array((equations.network(stage, 1 / (2 * math.pi), lo_running=lo_running) - conductance).imag)
    if stage.coupling is not None:
        return with_paths(stage, conductance, capacitance, lo_running)
    if lo_running:
        a, b = equations.port_nodes(stage)
        equations.stamp(conductance, a, b, 1 / stage.r_on)
    return conductance, capacitance


def with_paths(stage, conductance, capacitance, lo_running):
    """G and C with every path's S node as a row of its own, coupled by gx to the paths a quarter period away.

    A running LO joins S to the port's first node through N R_on on average, which is the one R_on
    across the port that a pole far from the channel sees, and lets the coupled baseband modes be
    checked too. With the LO held low, S keeps only its capacitors.
    """
    if hasattr(stage.coupling, "admittance"):
        raise ScreenError("the pole check takes an ideal gx only")
    paths, gx = stage.paths, float(stage.coupling)
    if paths % 4:
        raise ScreenError(f"{paths} paths have no pair a quarter period apart to couple")
    size = conductance.shape[0]
    grown_g, grown_c = np.zeros((size + paths,) * 2), np.zeros((size + paths,) * 2)
    grown_g[:size, :size], grown_c[:size, :size] = conductance, capacitance
    index, _ = equations.node_index(stage)
    a, b = equations.port_nodes(stage)
    miller = stage.option == "miller"

    # Move each switched node's capacitance from OUT onto its own row
    if miller:
        grown_c[index[b], index[b]] -= paths * stage.c_switch_source
    for path in range(paths):
        node = size + path
        equations.stamp(grown_c, node, index[b] if miller else None, stage.c_path)
        equations.stamp(grown_c, node, None, stage.c_switch_source)
        if lo_running:
            equations.stamp(grown_g, index[a], node, 1 / (paths * stage.r_on))

        # Current gx (V(S[k+N/4]) - V(S[k-N/4])) into S[k]
        grown_g[node, size + (path + paths // 4) % paths] -= gx
        grown_g[node, size + (path - paths // 4) % paths] += gx
    return grown_g, grown_c


def poles(conductance, capacitance):
    """Finite natural frequencies s (rad/s) of C dv/dt + G v = 0, the generalised eigenvalues of (-G, C)."""
    conductance, capacitance = np.asarray(conductance, dtype=float), np.asarray(capacitance, dtype=float)
    if conductance.ndim != 2 or conductance.shape != capacitance.shape or conductance.shape[0] != conductance.shape[1]:
        raise ScreenError(f"G {conductance.shape} and C {capacitance.shape} must be square and of one size")
    if not (np.isfinite(conductance).all() and np.isfinite(capacitance).all()):
        raise ScreenError("G and C must be finite")
    values = scipy.linalg.eigvals(-conductance, capacitance)
    return values[np.isfinite(values)]


# A pole within this fraction of the largest pole's magnitude from the imaginary axis counts as marginal.
# With the LO held low the S nodes float and give a pole at zero, and an ideal coupling a lossless pair.
MARGINAL = 1e-9


def right_half(values):
    """Poles in the right half plane, those within MARGINAL of the imaginary axis left out."""
    values = np.asarray(values, dtype=complex)
    if not values.size:
        return values
    return values[values.real > MARGINAL * np.abs(values).max()]


def unstable(stages):
    """(corner, LO state) of every stage with a pole in the right half plane, the LO running and held low."""
    found = []
    for stage in stages:
        for lo_running in (True, False):
            if right_half(poles(*matrices(stage, lo_running))).size:
                found.append((stage.corner, "running" if lo_running else "held low"))
    return found


def to_ground(stage, node):
    """Capacitance (F) from a node to AC ground, every coupling to another node left out."""
    return float(matrices(stage, False)[1][node].sum())


def cancelled(stage, out_f, in_f):
    """The stage with ideal negative capacitors of out_f at OUT and in_f at IN."""
    wiring = dict(stage.wiring)
    for node, value in ((equations.OUT, out_f), (equations.IN, in_f)):
        wiring[node, None] = wiring.get((node, None), 0.0) - value
    return replace(stage, wiring=wiring)


def inductor_at_out(stage, henry, ohm):
    """The stage with an ideal inductor and its series resistance from OUT to AC ground."""
    return replace(stage, inductors={**stage.inductors, (equations.OUT, None): (henry, ohm)})


def set_current(stage, factor):
    """The stage with its inverter at factor times the current and the same widths, gm following its square root."""
    inverter = stage.inverter
    root = math.sqrt(factor)
    return replace(stage, inverter=replace(inverter, current=factor * inverter.current, gm=root * inverter.gm,
                                           gds=factor * inverter.gds, noise=root * inverter.noise))


def calibrated(stage, flo, channel_mhz, step=0.025, tries=8):
    """Scale and figures of the largest capacitor on a grid of step that meets the channel row at one corner.

    The harmonic sum gives the first guess, b (1 - rho) at half the channel, and the grid is then
    walked until the fitted band meets the row with the next step up missing it. It assumes that
    the rejection rises with the capacitor, as it does across the trim screen's range.
    """
    item = bound.point(stage, flo)
    if item.rho >= 1:
        return None, None
    guess = item.half_width_hz * (1 - item.rho) / (channel_mhz * 1e6 / 2)
    scale = max(step, step * math.floor(guess / step))

    def figures_at(value):
        return _figures(stage, flo, round(value, 6))

    current = figures_at(scale)
    for _ in range(tries):
        if current is not None and current["bw_mhz"] >= channel_mhz:
            larger = figures_at(scale + step)
            if larger is None or larger["bw_mhz"] < channel_mhz:
                return round(scale, 6), current
            scale, current = scale + step, larger
        elif scale - step >= step:
            scale -= step
            current = figures_at(scale)
        else:
            break
    return None, None


# Searches of the screens

CANCEL = (optimise.Variable("cancel_out_ff", 0, 1000, 25), optimise.Variable("cancel_in_ff", 0, 400, 25))
RESIZED = ("nmos_fingers", "pmos_fingers", "feedback_length_um")
REALISED = (optimise.Variable("cn_side_um", 4, 16, 0.5), optimise.Variable("load_resistor_um", 0.5, 6, 0.5),
            optimise.Variable("aux_fingers", 4, 16, 2), optimise.Variable("aux_load_fingers", 2, 8, 1))
AUX_FINGER_UM = 4.0
AUX_PMOS_RATIO = 1.4
SEARCH = {"seed": 12, "population": 6, "generations": 20, "polish_evaluations": 120, "rounds": 1}
REALISED_SEARCH = {"seed": 12, "population": 4, "generations": 8, "polish_evaluations": 80, "rounds": 1}

Found = namedtuple("Found", "values sizing codes worst rho spread unstable shortfall evaluations")


def values_of(sizing):
    """Variable values of the optimiser that give a Miller sizing."""
    amplifier, path = sizing["gm1"], sizing["z1_path"]
    values = {"switch_fingers": path["switch"]["ng"], "path_side_um": path["capacitor"]["w_um"],
              "nmos_fingers": amplifier["nmos"]["ng"], "pmos_fingers": amplifier["pmos"]["ng"],
              "feedback_length_um": amplifier["feedback_resistor"]["l_um"],
              "input_side_um": amplifier["input_capacitor"]["w_um"],
              "feedback_side_um": amplifier["feedback_capacitor"]["w_um"]}
    if "trim_capacitor" in path:
        values["trim_side_um"] = path["trim_capacitor"]["w_um"]
        values["trim_finger_um"] = path["trim_switch"]["w_um"] / path["trim_switch"]["ng"]
    return values


def realised(base_devices, values):
    """The cancel section of base_devices with the sizes of the REALISED variables that values hold."""
    devices = {name: dict(entry) for name, entry in base_devices.items()}
    for stage in ("first", "second"):
        for role, count in (("", "aux_fingers"), ("load_", "aux_load_fingers")):
            if count in values:
                fingers = int(values[count])
                width = AUX_FINGER_UM * fingers
                devices[f"{stage}_{role}n"].update(w_um=width, ng=fingers)
                devices[f"{stage}_{role}p"].update(w_um=round(AUX_PMOS_RATIO * width, 3), ng=fingers)
        if "load_resistor_um" in values:
            devices[f"{stage}_load_resistor"]["l_um"] = values["load_resistor_um"]
    if "cn_side_um" in values:
        devices["capacitor"].update(w_um=values["cn_side_um"], l_um=values["cn_side_um"])
    return devices


def attempt_stages(library, table, sizing, values):
    """Layout-aware stages of a sizing with the ideal elements that values name."""
    characterised = library.characterise(sizing)
    wiring = parasitics.terms(table, sizing)
    bare = {key: value for key, value in sizing.items() if key != "cancel"}
    stages = []
    for corner in library.corners:
        stage = equations.build_stage(bare, corner, characterised, wiring)
        stage = set_current(stage, values.get("current_factor", 1.0))
        stages.append(cancelled(stage, 1e-15 * values.get("cancel_out_ff", 0.0), 1e-15 * values.get("cancel_in_ff", 0.0)))

    # Characterise the auxiliary circuit of every corner in one batch of runs
    if "cancel" in sizing:
        points = [(stage.corner, stage.inverter.bias) for stage in stages]
        stages = [replace(stage, auxiliary=auxiliary)
                  for stage, auxiliary in zip(stages, cancel.characterise(sizing["cancel"], points))]
    return stages


def judge_calibrated(stages, flo, limits, channel_mhz):
    """Codes, worst figures and summed shortfall of stages that each pick their own capacitor code."""
    codes, figures = {}, []
    for stage in stages:
        code, result = calibrated(stage, flo, channel_mhz)
        if code is None:
            return None
        codes[stage.corner], result = code, dict(result)
        figures.append(result)
    result = worst(figures)
    result["nf_db"] = max(equations.noise_figure(stage, predict.NOISE_FREQUENCY) for stage in stages)
    rows_ = [row for row in optimise.rows(limits, "miller") if row.figure in result]
    slacks = [optimise.slack(row, result[row.figure]) for row in rows_]
    return codes, result, optimise.shortfall(slacks)


def search(base, limits, flo, variables_, table=parasitics.TABLE, settings=None):
    """Least summed shortfall at one LO setting over variables_, every corner calibrating its own code.

    A stage with a pole in the right half plane, with the LO running or held low, ranks behind
    every stable one.
    """
    library = scaling.Library(list(spice.CORNERS))
    parasitic_table = parasitics.read_table(table)
    start = values_of(base)
    settings = settings or (REALISED_SEARCH if "cancel" in base else SEARCH)
    channel_mhz = limits["bw_mhz"][2]

    def build(values):
        return {**start, **values}

    def sizing_of(values):
        sizing = optimise.sizing_of("miller", values)
        if "cancel" in base:
            sizing["cancel"] = realised(base["cancel"], values)
        return sizing

    def evaluate(values):
        sizing = sizing_of(values)
        try:
            stages = attempt_stages(library, parasitic_table, sizing, values)
            if unstable(stages):
                return 0.0, math.inf
            judged = judge_calibrated(stages, flo, limits, channel_mhz)
        except (equations.EquationError, bound.BoundError, measure.MeasureError, cancel.CancelError):
            return 0.0, math.inf
        if judged is None:
            return 0.0, math.inf
        size = values.get("cancel_out_ff", 0.0) + values.get("cancel_in_ff", 0.0) + values.get("cn_side_um", 0.0) ** 2
        return size, judged[2]

    runner = optimise.Search("miller", evaluate, settings, tuple(variables_), build)
    result = runner.run()
    values = build(result.values)
    sizing = sizing_of(values)
    stages = attempt_stages(library, parasitic_table, sizing, values)
    codes, figures, short = judge_calibrated(stages, flo, limits, channel_mhz)
    return Found(values, sizing, codes, figures, *rho_and_spread(stages, codes, flo), unstable(stages), short,
                 result.evaluations)
