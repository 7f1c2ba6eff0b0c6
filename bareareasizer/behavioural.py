"""Verilog-A view of the tile"""

import argparse
import math
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from . import benches, devices, equations, measure, spice
from . import sizing as sizing_file

ROOT = Path(__file__).resolve().parent.parent
VIEW = ROOT / "views/gm1_z1_tile.va"
MODULE = "gm1_z1_tile"
PORTS = ("IN", "OUT", *(f"LO{index}" for index in range(1, 9)), *(f"TRIM{bit}" for bit in range(5)), "VDD", "VSS")

# Band of the fit around fLO (Hz), and its points
SPAN_HZ = 150e6
POINTS = 301

# Corners of the first-order lags that carry the slow part of Y and H, in octaves of fLO
LAG_OCTAVES = tuple(range(-3, 4))

# Largest relative error of Y or H over the band that a fit may leave
FIT_LIMIT = 1e-3

# Frequencies (Hz) at which the input admittance must keep a positive real part
PASSIVE_SCAN = np.logspace(0, 13, 1301)

# Start grid of the pole's search, offset from fLO and half-width (Hz)
START_OFFSETS = np.linspace(-60e6, 60e6, 25)
START_HALF_WIDTHS = np.geomspace(5e6, 150e6, 16)

# Largest step of the model's transient, as a fraction of the LO period
STEPS_PER_PERIOD = 400

OPENVAF_TIMEOUT = 300
ANSI = re.compile(r"\x1b\[[0-9;]*m")


class BehaviouralError(ValueError):
    """A model that cannot be fitted, written, compiled or run."""


@dataclass(frozen=True)
class Fit:
    """Fitted model of the tile at one corner, LO setting and trim code."""
    flo: float
    centre: float
    quality: float
    admittance: tuple
    gain: tuple
    admittance_error: float
    gain_error: float
    supply_current: float
    load: float


def resonator(frequency, centre, quality):
    """Voltage of a parallel RLC of unit conductance at centre, driven by a unit current."""
    frequency = np.asarray(frequency, dtype=float)
    return 1 / (1 + 1j * quality * (frequency / centre - centre / frequency))


def lag(frequency, corner):
    """Voltage of a first-order RC lag with its corner at corner (Hz), driven by a unit voltage."""
    return 1 / (1 + 1j * np.asarray(frequency, dtype=float) / corner)


def lag_corners(flo):
    return [flo * 2.0 ** octave for octave in LAG_OCTAVES]


def basis(frequency, flo, centre, quality):
    """Columns the model adds up: V(IN), the resonator's voltage and its ddt over 2 pi fLO, and each lag's voltage."""
    frequency = np.asarray(frequency, dtype=float)
    voltage = resonator(frequency, centre, quality)
    columns = [np.ones_like(frequency, dtype=complex), voltage, 1j * frequency / flo * voltage]
    columns += [lag(frequency, corner) for corner in lag_corners(flo)]
    return np.column_stack(columns)


def targets(stage, frequency, flo):
    """Input admittance and V(OUT)/V(IN) of the stage from its node voltages."""
    volts = equations.response(stage, frequency, flo)
    port = volts[:, equations.IN]
    if not np.all(np.abs(port) > 0):
        raise BehaviouralError("the stage shorts IN, so it has no input admittance")
    return (1 - port) / equations.R_SOURCE / port, volts[:, equations.OUT] / port


def _solve(frequency, flo, centre, quality, values):
    """Real coefficients of the basis that fit each target best in relative error, and the weighted residuals."""
    columns = basis(frequency, flo, centre, quality)
    coefficients, residuals = [], []
    for target in values:
        weight = 1 / np.abs(target)
        scaled = columns * weight[:, None]
        matrix = np.vstack([scaled.real, scaled.imag])
        wanted = np.concatenate([(target * weight).real, (target * weight).imag])
        solution = np.linalg.lstsq(matrix, wanted, rcond=None)[0]
        coefficients.append(solution)
        residuals.append(matrix @ solution - wanted)
    return coefficients, np.concatenate(residuals)


def fit(stage, flo):
    """Fit the model to the stage's Y and H within SPAN_HZ of fLO, one pole shared by both."""
    frequency = np.linspace(flo - SPAN_HZ, flo + SPAN_HZ, POINTS)
    values = targets(stage, frequency, flo)

    def cost(parameters):
        offset, log_width = parameters
        width = math.exp(log_width)
        centre = flo + offset * 1e6
        return _solve(frequency, flo, centre, centre / (2 * width * 1e6), values)[1]

    # Start from the best point of a coarse grid, then refine
    starts = [(offset / 1e6, math.log(width / 1e6)) for offset in START_OFFSETS for width in START_HALF_WIDTHS]
    best = min(starts, key=lambda start: float(np.sum(cost(start) ** 2)))
    result = least_squares(cost, best, x_scale=(1.0, 0.1))
    if not result.success:
        raise BehaviouralError(f"the pole fit did not converge at {flo / 1e9:g} GHz ({result.message})")
    centre = flo + result.x[0] * 1e6
    quality = centre / (2 * math.exp(result.x[1]) * 1e6)
    (admittance, gain), _ = _solve(frequency, flo, centre, quality, values)

    # Measure the largest relative errors over the band
    columns = basis(frequency, flo, centre, quality)
    errors = [float(np.max(np.abs(columns @ coefficients / target - 1)))
              for coefficients, target in zip((admittance, gain), values)]
    found = Fit(flo=flo, centre=centre, quality=quality, admittance=tuple(admittance), gain=tuple(gain),
                admittance_error=errors[0], gain_error=errors[1],
                supply_current=equations.supply_current(stage), load=stage.c_load)
    check_errors(found)
    check_passive(found)
    return found


def check_errors(found):
    """Refuse a fit that misses Y or H by more than FIT_LIMIT of its value anywhere in the band."""
    for name, error in (("input admittance", found.admittance_error), ("gain", found.gain_error)):
        if not error <= FIT_LIMIT:
            raise BehaviouralError(f"the model misses the stage's {name} by {error:.4g} of its value within "
                                   f"{SPAN_HZ / 1e6:g} MHz of {found.flo / 1e9:g} GHz (limit {FIT_LIMIT:g})")


def admittance(found, frequency):
    return basis(frequency, found.flo, found.centre, found.quality) @ np.array(found.admittance)


def gain(found, frequency):
    return basis(frequency, found.flo, found.centre, found.quality) @ np.array(found.gain)


def check_passive(found):
    """Refuse a model whose input admittance has a real part of zero or less at any frequency.

    The resonator and the lags are stable and the admittance stays bounded at high frequency, so a
    positive real part keeps the model stable behind any passive source.
    """
    passive(PASSIVE_SCAN, admittance(found, PASSIVE_SCAN).real)


def passive(frequency, conductance):
    """Refuse conductances (S) at the given frequencies that are not all positive, naming the least."""
    conductance = np.asarray(conductance, dtype=float)
    if conductance.size == 0 or conductance.shape != np.shape(frequency):
        raise BehaviouralError("the passivity check needs one conductance for each frequency")
    worst = int(np.argmin(np.where(np.isnan(conductance), -np.inf, conductance)))
    if not conductance[worst] > 0:
        raise BehaviouralError(f"the fitted input admittance is not passive: its real part is "
                               f"{conductance[worst] * 1e3:.4g} mS at {frequency[worst]:.4g} Hz")


def figures(found, offsets=tuple(benches.OFFSETS_HZ.values())):
    """rf figures of the model with the bench's 50 ohm source, as the rf bench measures them."""
    plan = measure.tone_plan(found.flo, *offsets)
    keys = list(plan)
    frequency = np.array([plan[key] for key in keys])
    port = 1 / (1 + equations.R_SOURCE * admittance(found, frequency))
    out = gain(found, frequency) * port
    result = measure.tone_figures(plan, found.flo, {key: 1.0 for key in keys}, dict(zip(keys, port)),
                                  dict(zip(keys, out)), equations.R_SOURCE)
    result["idd_ma"] = 1e3 * found.supply_current
    return result


# Model of one sizing

def stage_at(sizing_path, corner, flo):
    """The sizing's stage at corner and fLO, set to the code of its table, with that code."""
    if corner not in spice.CORNERS:
        raise BehaviouralError(f"unknown corner {corner!r} (the kit's corners are {', '.join(spice.CORNERS)})")
    sizing = sizing_file.load(sizing_path)
    try:
        code = sizing_file.table(sizing, corner, flo)
    except sizing_file.CodeTableError as error:
        raise BehaviouralError(f"{sizing_path}: {error}") from None
    characterised = devices.characterise(sizing, [corner])
    stage = equations.coded(equations.build_stage(sizing, corner, characterised), code)
    return stage, code


def _named(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def _real(value):
    """A Verilog-A real literal; OpenVAF reads a number without a point or exponent as an integer and
    crashes on one past 32 bits (8000000000, for example)."""
    text = f"{value:.12g}"
    return text if any(mark in text for mark in ".e") else f"{text}.0"


def verilog_a(found, sizing_path, corner, code):
    """Text of the Verilog-A module for a fit."""
    title = (f"// Generated by bareareasizer.behavioural from {_named(sizing_path)} at {corner}, "
             f"fLO {found.flo / 1e9:g} GHz and trim code {code}. It holds this one LO setting and code within "
             f"{SPAN_HZ / 1e6:g} MHz of fLO, and models no harmonic folding, noise, compression or LO")
    lags = [f"lag{index}" for index in range(1, len(LAG_OCTAVES) + 1)]
    ports = ", ".join(PORTS)

    # Write the header, ports and internal nodes
    lines = [
        title,
        "",
        '`include "constants.vams"',
        '`include "disciplines.vams"',
        "",
        "// The LO and TRIM inputs are not connected, and the supply draws the stage's current as a resistor.",
        "// OUT is an ideal source of V(IN) times the fitted gain, which already holds the load of "
        f"{found.load * 1e15:g} fF.",
        f"// Keep the transient step at or under 1/({STEPS_PER_PERIOD} fLO), because the trapezoidal rule moves the",
        "// resonator by (2 pi f h)^2 / 12 of its frequency, 5 MHz at 1 GHz for a 40 ps step.",
        f"module {MODULE}({ports});",
        f"    inout {ports};",
        f"    electrical {ports};",
        "    electrical pole_a, pole_b, " + ", ".join(lags) + ";",
        "",
    ]

    # Write the fitted parameters
    lines.append(f"    parameter real flo = {_real(found.flo)};")
    lines.append(f"    parameter real pole_f = {_real(found.centre)};")
    lines.append(f"    parameter real pole_q = {_real(found.quality)};")
    for name, corner in zip(lags, lag_corners(found.flo)):
        lines.append(f"    parameter real {name}_f = {_real(corner)};")
    labels = ["0", "_pole_i", "_pole_q", *(f"_{name}" for name in lags)]
    for prefix, coefficients in (("y", found.admittance), ("h", found.gain)):
        for label, value in zip(labels, coefficients):
            lines.append(f"    parameter real {prefix}{label} = {_real(value)};")
    lines.append(f"    parameter real g_supply = {_real(found.supply_current / equations.VDD)};")

    # Sum the taps of Y or H
    def taps(prefix):
        parts = [f"{prefix}0 * V(IN, VSS)", f"{prefix}_pole_i * V(pole_a)",
                 f"{prefix}_pole_q * ddt(V(pole_a)) / (2 * `M_PI * flo)"]
        parts += [f"{prefix}_{name} * V({name})" for name in lags]
        return "\n            + ".join(parts)

    # Write the analog block
    lines += [
        "",
        "    analog begin",
        "        // Resonator of the filter's pole, a capacitor and a gyrator-C inductor driven by V(IN)",
        "        I(pole_a) <+ V(pole_a) + ddt(pole_q / (2 * `M_PI * pole_f) * V(pole_a)) + V(pole_b) - V(IN, VSS);",
        "        I(pole_b) <+ ddt(V(pole_b) / (2 * `M_PI * pole_f * pole_q)) - V(pole_a);",
        "",
        "        // RC lags an octave apart around fLO",
    ]
    for name in lags:
        lines.append(f"        I({name}) <+ V({name}) + ddt(V({name}) / (2 * `M_PI * {name}_f)) - V(IN, VSS);")
    lines += [
        "",
        "        // Input admittance",
        f"        I(IN, VSS) <+ {taps('y')};",
        "",
        "        // Gain to OUT",
        f"        V(OUT, VSS) <+ {taps('h')};",
        "",
        "        // Supply current at the nominal supply",
        "        I(VDD, VSS) <+ g_supply * V(VDD, VSS);",
        "    end",
        "endmodule",
    ]
    return "\n".join(lines) + "\n"


def build(sizing_path, corner, flo):
    """Fit of the sizing at corner and fLO, with its code, module text and stage."""
    stage, code = stage_at(sizing_path, corner, flo)
    found = fit(stage, flo)
    return found, code, verilog_a(found, sizing_path, corner, code), stage


# Compiled model and its runs

def write(text, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def compile_model(source, osdi):
    """Compile a Verilog-A file with OpenVAF into an OSDI file; a compile error raises with OpenVAF's own message."""
    source, osdi = Path(source), Path(osdi)
    if shutil.which("openvaf") is None:
        raise BehaviouralError("openvaf is not on PATH, so the Verilog-A model cannot be compiled")
    osdi.parent.mkdir(parents=True, exist_ok=True)
    osdi.unlink(missing_ok=True)
    try:
        result = subprocess.run(["openvaf", str(source), "-o", str(osdi)], capture_output=True, text=True,
                                timeout=OPENVAF_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise BehaviouralError(f"openvaf ran past {OPENVAF_TIMEOUT} s on {source}") from None
    log = ANSI.sub("", result.stdout + result.stderr)
    if result.returncode != 0 or not osdi.is_file():
        said = [line.strip() for line in log.splitlines() if line.strip()]
        errors = [line for line in said if line.startswith("error")]
        detail = (errors or said or [f"exit {result.returncode}"])[0]
        raise BehaviouralError(f"openvaf could not compile {source}: {detail}")
    return osdi


def cell(osdi, path):
    """Subcircuit file gm1_z1_tile on the compiled model, which loads the OSDI file itself."""
    osdi = Path(osdi).resolve()
    if not osdi.is_file():
        raise BehaviouralError(f"{osdi}: no compiled model to load")
    ports = " ".join(PORTS)
    text = "\n".join([
        f"* Behavioural {MODULE} on {osdi.name}, written by bareareasizer.behavioural",
        ".control",
        f"pre_osdi {osdi}",
        ".endc",
        f".model {MODULE}_va {MODULE}",
        f".subckt {MODULE} {ports}",
        f"nmodel {ports} {MODULE}_va",
        ".ends",
        "",
    ])
    return write(text, path)


def max_step(flo):
    """Largest transient step for the model at fLO (s).

    The trapezoidal rule moves a resonance by (2 pi f h)^2 / 12 of its frequency, 5 MHz at 1 GHz for
    the bench's 40 ps, which is a seventh of the pole's half-width. At 1/(400 fLO) it moves 21 ppm, and
    the figures at tt and 1 GHz lie within 0.01 dB of a run at half that step.
    """
    return 1 / (STEPS_PER_PERIOD * flo)


def run_rf(name, cell_path, corner, flo, code):
    """rf bench figures of the model cell at one point, in a run folder under build/runs/NAME."""
    parameters = dict(benches.RF_CONDITIONS, flo=f"{flo:g}", code=code)
    deck = benches.render("rf", corner, [cell_path], parameters, max_step=f"{max_step(flo):.6g}")
    values = spice.run(name, deck, [], timeout=600)
    waves = measure.read_wrdata(values["folder"] / "rf.txt")
    result = measure.rf_figures(waves, flo, *benches.OFFSETS_HZ.values(), *benches.RF_WINDOW)
    result["seconds"] = values["seconds"]
    return result


def describe(found):
    return (f"pole at {found.centre / 1e6:.3f} MHz, half-width {found.centre / (2 * found.quality) / 1e6:.3f} MHz; "
            f"largest relative error over the band {found.admittance_error:.2e} in Y, {found.gain_error:.2e} in H")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bareareasizer.behavioural")
    parser.add_argument("--sizing", default=str(benches.SIZING))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--flo", type=float, default=1e9, help="LO frequency in Hz, one of the code table's")
    parser.add_argument("--out", default=str(VIEW), help="Verilog-A file to write")
    parser.add_argument("--osdi", help="OSDI file to compile the model into")
    args = parser.parse_args(argv)

    try:
        print(f"behavioural: fitting {args.sizing} at {args.corner}, {args.flo / 1e9:g} GHz", flush=True)
        found, code, text, stage = build(args.sizing, args.corner, args.flo)
        print(f"behavioural: code {code}, {describe(found)}", flush=True)
        model, reference = figures(found), equations.stage_figures(stage, args.flo)
        for row in ("gain_db", "s11_db", "rejection_db"):
            for side in measure.SIDES:
                key = f"{row}_{side}"
                print(f"behavioural: {key} {model[key]:.3f} dB, equations {reference[key]:.3f} dB")
        print(f"behavioural: writing {write(text, args.out)}", flush=True)
        if args.osdi:
            print(f"behavioural: compiled {compile_model(args.out, args.osdi)}", flush=True)
    except (BehaviouralError, sizing_file.SizingError, equations.EquationError, devices.DeviceError,
            measure.MeasureError, spice.SimulationError) as error:
        print(f"behavioural: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
