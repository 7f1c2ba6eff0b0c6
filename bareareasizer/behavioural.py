"""Verilog-A view of the tile"""

import argparse
import math
import re
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from . import benches, devices, measure, spice
from . import sizing as sizing_file

ROOT = Path(__file__).resolve().parent.parent
VIEW = ROOT / "views/gm1_z1_tile.va"
RESPONSE = ROOT / "views/gm1_z1_tile_response.toml"
REDUCED = ROOT / "build/extracted_own/gm1_z1_tile.reduced.spice"
MODULE = "gm1_z1_tile"
PORTS = ("IN", "OUT", *(f"LO{index}" for index in range(1, 9)), *(f"TRIM{bit}" for bit in range(5)), "VDD", "VSS")
GENERATOR = "bareareasizer.behavioural"

# Source resistance of the rf and response benches (ohm)
SOURCE_OHMS = 50.0

# Tones of the response bench, from fLO (Hz). No offset appears with both signs, so no tone sits on
# another's image, and none is a tone of the rf bench, so the rf bench judges the model between them.
RESPONSE_OFFSETS_HZ = tuple(1e6 * offset for offset in (
    2.5, -7.5, 12.5, -15, -17.5, 20, -22.5, -25, 27.5, -30, 35, -40,
    45, -50, 60, -70, 80, -90, 95, -105, 110, -120, -125, 130))

# Window of the response bench (s). The LO's start-up rings through the bias of gm1, at fast_cold and
# 0.5 GHz for several hundred ns, so the bench settles for 500 ns before it reads the tones.
RESPONSE_WINDOW = (500e-9, 900e-9)
TONE_EMF = 1e-3

# Largest departure of a measured EMF tone from the deck's amplitude, relative. The waveform taken as
# piecewise linear between the simulator's points reads a tone low by about (pi f h)^2 / 3, 2.4 % at
# 2.15 GHz and the bench's 40 ps step; Y and H are ratios at one tone and do not see it.
EMF_TOLERANCE = 0.05

# Band of the model around fLO (Hz), which holds the rf bench's blockers at 100 MHz
SPAN_HZ = 130e6

# Corners of the first-order lags that carry the slow part of Y and H, in octaves of fLO. The fit keeps the
# first set that meets FIT_LIMIT with a passive input, fewest lags first. Five lags miss by 0.106 % at tt and
# 0.5 GHz, and the six up to 8 fLO leave Re Y negative near 10 GHz at tt and 2 GHz.
LAG_SETS = ((-2, -1, 0, 1, 2), (-2, -1, 0, 1, 2, 3), (-3, -2, -1, 0, 1, 2))

# Largest relative error of Y or H at the measured tones that a fit may leave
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
class Response:
    """Input admittance and gain V(OUT)/V(IN) of a tile netlist at tones around fLO, with its supply current."""
    corner: str
    flo: float
    code: int
    netlist: str
    offsets: tuple
    admittance: tuple
    gain: tuple
    supply_current: float
    load: float

    def frequencies(self):
        return self.flo + np.array(self.offsets)


@dataclass(frozen=True)
class Fit:
    """Fitted model of the tile at one corner, LO setting and trim code."""
    flo: float
    centre: float
    quality: float
    octaves: tuple
    admittance: tuple
    gain: tuple
    admittance_error: float
    gain_error: float
    supply_current: float
    load: float

    def lag_corners(self):
        return [self.flo * 2.0 ** octave for octave in self.octaves]


def resonator(frequency, centre, quality):
    """Voltage of a parallel RLC of unit conductance at centre, driven by a unit current."""
    frequency = np.asarray(frequency, dtype=float)
    return 1 / (1 + 1j * quality * (frequency / centre - centre / frequency))


def lag(frequency, corner):
    """Voltage of a first-order RC lag with its corner at corner (Hz), driven by a unit voltage."""
    return 1 / (1 + 1j * np.asarray(frequency, dtype=float) / corner)


def basis(frequency, flo, centre, quality, octaves):
    """Columns the model adds up: V(IN), the resonator's voltage and its ddt over 2 pi fLO, and each lag's voltage."""
    frequency = np.asarray(frequency, dtype=float)
    voltage = resonator(frequency, centre, quality)
    columns = [np.ones_like(frequency, dtype=complex), voltage, 1j * frequency / flo * voltage]
    columns += [lag(frequency, flo * 2.0 ** octave) for octave in octaves]
    return np.column_stack(columns)


def columns():
    """Columns of the largest basis, so the least number of tones that gives each target two equations per coefficient."""
    return 3 + max(len(octaves) for octaves in LAG_SETS)


def _solve(frequency, flo, centre, quality, octaves, values):
    """Real coefficients of the basis that fit each target best in relative error, and the weighted residuals."""
    matrix_columns = basis(frequency, flo, centre, quality, octaves)
    coefficients, residuals = [], []
    for target in values:
        weight = 1 / np.abs(target)
        scaled = matrix_columns * weight[:, None]
        matrix = np.vstack([scaled.real, scaled.imag])
        wanted = np.concatenate([(target * weight).real, (target * weight).imag])
        solution = np.linalg.lstsq(matrix, wanted, rcond=None)[0]
        coefficients.append(solution)
        residuals.append(matrix @ solution - wanted)
    return coefficients, np.concatenate(residuals)


def fit_lags(response, octaves):
    """The model with the given lags fitted to a measured response's Y and H, one pole shared by both, unchecked."""
    flo = response.flo
    frequency = response.frequencies()
    values = (np.array(response.admittance), np.array(response.gain))

    def cost(parameters):
        offset, log_width = parameters
        width = math.exp(log_width)
        centre = flo + offset * 1e6
        return _solve(frequency, flo, centre, centre / (2 * width * 1e6), octaves, values)[1]

    # Start from the best point of a coarse grid, then refine
    starts = [(offset / 1e6, math.log(width / 1e6)) for offset in START_OFFSETS for width in START_HALF_WIDTHS]
    best = min(starts, key=lambda start: float(np.sum(cost(start) ** 2)))
    result = least_squares(cost, best, x_scale=(1.0, 0.1))
    if not result.success:
        raise BehaviouralError(f"the pole fit did not converge at {flo / 1e9:g} GHz ({result.message})")
    centre = flo + result.x[0] * 1e6
    quality = centre / (2 * math.exp(result.x[1]) * 1e6)
    (admittance, gain), _ = _solve(frequency, flo, centre, quality, octaves, values)

    # Measure the largest relative errors at the tones
    matrix_columns = basis(frequency, flo, centre, quality, octaves)
    errors = [float(np.max(np.abs(matrix_columns @ coefficients / target - 1)))
              for coefficients, target in zip((admittance, gain), values)]
    return Fit(flo=flo, centre=centre, quality=quality, octaves=tuple(octaves), admittance=tuple(admittance),
               gain=tuple(gain), admittance_error=errors[0], gain_error=errors[1],
               supply_current=response.supply_current, load=response.load)


def fit(response, lag_sets=LAG_SETS):
    """The first model of lag_sets that fits the response within FIT_LIMIT with a passive input."""
    if len(response.offsets) < columns():
        raise BehaviouralError(f"the fit needs {columns()} tones or more, the response holds {len(response.offsets)}")
    refusals = []
    for octaves in lag_sets:
        try:
            found = fit_lags(response, octaves)
            check_errors(found)
            check_passive(found)
        except BehaviouralError as error:
            refusals.append(f"{len(octaves)} lags from fLO * 2^{octaves[0]}: {error}")
            continue
        return found
    raise BehaviouralError("no set of lags fits the response: " + "; ".join(refusals))


def check_errors(found):
    """Refuse a fit that misses Y or H by more than FIT_LIMIT of its value at any measured tone."""
    for name, error in (("input admittance", found.admittance_error), ("gain", found.gain_error)):
        if not error <= FIT_LIMIT:
            raise BehaviouralError(f"the model misses the measured {name} by {error:.4g} of its value at a tone "
                                   f"within {SPAN_HZ / 1e6:g} MHz of {found.flo / 1e9:g} GHz (limit {FIT_LIMIT:g})")


def admittance(found, frequency):
    return basis(frequency, found.flo, found.centre, found.quality, found.octaves) @ np.array(found.admittance)


def gain(found, frequency):
    return basis(frequency, found.flo, found.centre, found.quality, found.octaves) @ np.array(found.gain)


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
    port = 1 / (1 + SOURCE_OHMS * admittance(found, frequency))
    out = gain(found, frequency) * port
    result = measure.tone_figures(plan, found.flo, {key: 1.0 for key in keys}, dict(zip(keys, port)),
                                  dict(zip(keys, out)), SOURCE_OHMS)
    result["idd_ma"] = 1e3 * found.supply_current
    return result


# Response of a tile netlist

def code_at(sizing_path, corner, flo):
    """Trim code of the sizing's table at corner and fLO."""
    if corner not in spice.CORNERS:
        raise BehaviouralError(f"unknown corner {corner!r} (the kit's corners are {', '.join(spice.CORNERS)})")
    sizing = sizing_file.load(sizing_path)
    try:
        return sizing_file.table(sizing, corner, flo)
    except sizing_file.CodeTableError as error:
        raise BehaviouralError(f"{sizing_path}: {error}") from None


def response_of(waves, corner, flo, code, netlist, load, offsets=RESPONSE_OFFSETS_HZ, window=RESPONSE_WINDOW):
    """Y and H at each tone of a response run's waves, and the mean supply current over the window."""
    start, stop = window
    missing = [name for name in ("time", "v(source)", "v(in)", "v(out)", "i(vdd)") if name not in waves]
    if missing:
        raise BehaviouralError(f"the response run wrote no {', '.join(missing)}")
    measure.check_periods(flo, start, stop, "fLO")
    time = waves["time"]
    admittances, gains = [], []
    for offset in offsets:
        frequency = flo + offset
        emf, port, out = (measure.phasor(time, waves[name], frequency, start, stop, f"{name} at {frequency:.9g} Hz")
                          for name in ("v(source)", "v(in)", "v(out)"))

        # Refuse a tone that the source does not drive at the deck's amplitude
        if not abs(abs(emf) / TONE_EMF - 1) <= EMF_TOLERANCE:
            raise BehaviouralError(f"the EMF holds {abs(emf):.4g} V at {frequency / 1e6:.6g} MHz, "
                                   f"not the {TONE_EMF:g} V of a tone")
        if not abs(port) > 0:
            raise BehaviouralError(f"V(IN) holds no tone at {frequency / 1e6:.6g} MHz")
        admittances.append((emf - port) / SOURCE_OHMS / port)
        gains.append(out / port)
    supply = -measure.mean(time, waves["i(vdd)"], start, stop, "i(vdd)")
    return Response(corner=corner, flo=float(flo), code=int(code), netlist=str(netlist), offsets=tuple(offsets),
                    admittance=tuple(admittances), gain=tuple(gains), supply_current=supply, load=load)


def measure_response(netlist, corner, flo, sizing_path=benches.SIZING):
    """Run the response bench on a tile netlist at corner, fLO and the code of the sizing's table."""
    code = code_at(sizing_path, corner, flo)
    netlist = Path(netlist)
    if not netlist.is_file():
        raise BehaviouralError(f"{netlist}: no tile netlist to measure (make reduction writes the reduced own extraction)")
    load = spice.number(benches.RF_CONDITIONS["cload"])
    parameters = {"cload": benches.RF_CONDITIONS["cload"], "flo": f"{flo:g}", "code": code}
    parameters |= {f"offset_{index}": f"{offset:.12g}" for index, offset in enumerate(RESPONSE_OFFSETS_HZ, start=1)}
    deck = benches.render("response", corner, [netlist], parameters)
    values = spice.run(f"behavioural_response_{corner}_{flo / 1e9:g}g", deck, [], timeout=benches.RF_TIMEOUT)
    print(f"behavioural: response run took {values['seconds']:.1f} s", flush=True)
    waves = measure.read_wrdata(values["folder"] / "response.txt")
    try:
        return response_of(waves, corner, flo, code, _named(netlist), load)
    except measure.MeasureError as error:
        raise BehaviouralError(f"{values['folder']}: {error}") from None


def _named(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def _pair(value):
    return f"[{float(value.real)!r}, {float(value.imag)!r}]"


def response_text(response):
    """TOML text of a measured response, every number written to round trip."""
    lines = [
        f"# Generated by {GENERATOR} measure: the response bench on {response.netlist} at {response.corner}, "
        f"fLO {response.flo / 1e9:g} GHz and trim code {response.code}",
        f'corner = "{response.corner}"',
        f"flo_hz = {response.flo!r}",
        f"code = {response.code}",
        f'netlist = "{response.netlist}"',
        f"load_f = {response.load!r}",
        f"supply_a = {response.supply_current!r}",
    ]
    for offset, admittance_s, gain_value in zip(response.offsets, response.admittance, response.gain):
        lines += ["", "[[tone]]", f"offset_hz = {float(offset)!r}", f"admittance_s = {_pair(admittance_s)}",
                  f"gain = {_pair(gain_value)}"]
    return "\n".join(lines) + "\n"


def _number(data, key, where):
    value = data.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BehaviouralError(f"{where}: {key} must be a finite number, got {value!r}")
    return float(value)


def _complex(data, key, where):
    value = data.get(key)
    if not isinstance(value, list) or len(value) != 2:
        raise BehaviouralError(f"{where}: {key} must be [real, imaginary], got {value!r}")
    parts = [_number({"part": part}, "part", f"{where}, {key}") for part in value]
    return complex(*parts)


def read_response(path):
    """A measured response from its TOML file, refusing a missing, garbled or incomplete one."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise BehaviouralError(f"{path}: cannot read the response ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise BehaviouralError(f"{path}: not valid TOML ({error})") from None
    corner = data.get("corner")
    if corner not in spice.CORNERS:
        raise BehaviouralError(f"{path}: corner {corner!r} is not one of {', '.join(spice.CORNERS)}")
    code = data.get("code")
    if isinstance(code, bool) or not isinstance(code, int) or code < 0:
        raise BehaviouralError(f"{path}: code must be a whole number, got {code!r}")
    netlist = data.get("netlist")
    if not isinstance(netlist, str) or not netlist:
        raise BehaviouralError(f"{path}: names no netlist")
    flo, load, supply = (_number(data, key, str(path)) for key in ("flo_hz", "load_f", "supply_a"))
    if not (flo > 0 and load >= 0 and supply > 0):
        raise BehaviouralError(f"{path}: flo_hz and supply_a must be positive and load_f not negative")

    # Read the tones, each once and within the model's band
    tones = data.get("tone")
    if not isinstance(tones, list) or len(tones) < columns():
        count = len(tones) if isinstance(tones, list) else 0
        raise BehaviouralError(f"{path}: holds {count} tones, the fit needs {columns()} or more")
    offsets, admittances, gains = [], [], []
    for number, tone in enumerate(tones, start=1):
        where = f"{path}, tone {number}"
        if not isinstance(tone, dict):
            raise BehaviouralError(f"{where}: not a table")
        offset = _number(tone, "offset_hz", where)
        if not 0 < abs(offset) <= SPAN_HZ or offset in offsets:
            raise BehaviouralError(f"{where}: offset {offset:g} Hz repeats, is 0 or lies past {SPAN_HZ:g} Hz")
        offsets.append(offset)
        admittances.append(_complex(tone, "admittance_s", where))
        gains.append(_complex(tone, "gain", where))
        if not (abs(admittances[-1]) > 0 and abs(gains[-1]) > 0):
            raise BehaviouralError(f"{where}: Y and H must not be zero")
    return Response(corner=corner, flo=flo, code=code, netlist=netlist, offsets=tuple(offsets),
                    admittance=tuple(admittances), gain=tuple(gains), supply_current=supply, load=load)


# Model text

def _real(value):
    """A Verilog-A real literal; OpenVAF reads a number without a point or exponent as an integer and
    crashes on one past 32 bits (8000000000, for example)."""
    text = f"{value:.12g}"
    return text if any(mark in text for mark in ".e") else f"{text}.0"


def verilog_a(found, response, response_path):
    """Text of the Verilog-A module for a fit of a measured response."""
    largest = max(found.admittance_error, found.gain_error)
    title = (f"// Generated by {GENERATOR} from {_named(response_path)}, the response of {response.netlist} at "
             f"{response.corner}, fLO {found.flo / 1e9:g} GHz and trim code {response.code}. It misses that "
             f"netlist's Y and H by at most {100 * largest:.2g} % at its {len(response.offsets)} measured tones, "
             f"holds this one LO setting and code within {SPAN_HZ / 1e6:g} MHz of fLO, and models no harmonic "
             f"folding, noise, compression or LO")
    lags = [f"lag{index}" for index in range(1, len(found.octaves) + 1)]
    ports = ", ".join(PORTS)

    # Write the header, ports and internal nodes
    lines = [
        title,
        "",
        '`include "constants.vams"',
        '`include "disciplines.vams"',
        "",
        "// The LO and TRIM inputs are not connected, and the supply draws the measured current as a resistor.",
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
    for name, corner in zip(lags, found.lag_corners()):
        lines.append(f"    parameter real {name}_f = {_real(corner)};")
    labels = ["0", "_pole_i", "_pole_q", *(f"_{name}" for name in lags)]
    for prefix, coefficients in (("y", found.admittance), ("h", found.gain)):
        for label, value in zip(labels, coefficients):
            lines.append(f"    parameter real {prefix}{label} = {_real(value)};")
    lines.append(f"    parameter real g_supply = {_real(found.supply_current / devices.SUPPLY_V)};")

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


def build(response_path):
    """Fit of a stored response, with the response and the module text."""
    response = read_response(response_path)
    found = fit(response)
    return found, response, verilog_a(found, response, response_path)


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
    return (f"pole at {found.centre / 1e6:.3f} MHz, half-width {found.centre / (2 * found.quality) / 1e6:.3f} MHz, "
            f"{len(found.octaves)} lags; "
            f"largest relative error at the tones {found.admittance_error:.2e} in Y, {found.gain_error:.2e} in H")


def command_measure(args):
    print(f"behavioural: measuring {args.netlist} at {args.corner}, {args.flo / 1e9:g} GHz", flush=True)
    response = measure_response(args.netlist, args.corner, args.flo, args.sizing)
    print(f"behavioural: code {response.code}, supply {1e3 * response.supply_current:.4f} mA, "
          f"{len(response.offsets)} tones", flush=True)
    print(f"behavioural: writing {write(response_text(response), args.out)}", flush=True)


def command_fit(args):
    print(f"behavioural: fitting {args.response}", flush=True)
    found, response, text = build(args.response)
    print(f"behavioural: {response.corner}, {response.flo / 1e9:g} GHz, code {response.code}, {describe(found)}",
          flush=True)
    model = figures(found)
    for row in ("gain_db", "s11_db", "rejection_db"):
        for side in measure.SIDES:
            key = f"{row}_{side}"
            print(f"behavioural: {key} {model[key]:.3f} dB", flush=True)
    print(f"behavioural: writing {write(text, args.out)}", flush=True)
    if args.osdi:
        print(f"behavioural: compiled {compile_model(args.out, args.osdi)}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bareareasizer.behavioural")
    commands = parser.add_subparsers(dest="command", required=True)
    measuring = commands.add_parser("measure", help="run the response bench on a tile netlist and write its Y and H")
    measuring.add_argument("--netlist", default=str(REDUCED), help="tile netlist, the reduced own extraction by default")
    measuring.add_argument("--sizing", default=str(benches.SIZING), help="sizing file that holds the trim codes")
    measuring.add_argument("--corner", default="tt")
    measuring.add_argument("--flo", type=float, default=1e9, help="LO frequency in Hz, one of the code table's")
    measuring.add_argument("--out", default=str(RESPONSE), help="response file to write")
    fitting = commands.add_parser("fit", help="fit the Verilog-A model to a measured response and write it")
    fitting.add_argument("--response", default=str(RESPONSE), help="response file written by measure")
    fitting.add_argument("--out", default=str(VIEW), help="Verilog-A file to write")
    fitting.add_argument("--osdi", help="OSDI file to compile the model into")
    args = parser.parse_args(argv)

    try:
        (command_measure if args.command == "measure" else command_fit)(args)
    except (BehaviouralError, sizing_file.SizingError, measure.MeasureError, spice.SimulationError,
            benches.BenchError) as error:
        print(f"behavioural: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
