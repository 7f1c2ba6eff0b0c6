"""Tone measurement"""

import argparse
import io
import math
import sys
from pathlib import Path

import numpy as np

REFERENCE_OHMS = 50.0
PERIOD_TOLERANCE = 1e-6
FIT_LIMIT_DB = 0.1
SERIES_LIMIT = 0.25
SERIES_TERMS = 12

# Tones on both sides of fLO, every row held on its worse side
SIDES = {"lower": -1.0, "upper": 1.0}
ROWS = {"gain_db": "min", "s11_db": "max", "rejection_db": "min"}
BAND_TONES = (("lower", "edge"), ("lower", "inband"), ("upper", "inband"), ("upper", "edge"))

# An image under this fraction of the direct term moves a tone by at most 0.1 dB in any phase
IMAGE_LIMIT = 0.0115

# EMF allowed at the mirror of a one-sided run's tone; the simulator's own points read about 2e-5 there
IMAGE_SOURCE_LIMIT = 1e-4


class MeasureError(ValueError):
    """A wave file or a figure that cannot be measured."""


def read_wrdata(path):
    """Vectors of an ngspice wrdata file by lower-case name."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror or error})") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: not a text file") from None

    # Header of vector names
    lines = text.splitlines()
    filled = [number for number, line in enumerate(lines, 1) if line.strip()]
    if not filled:
        raise MeasureError(f"{path}: empty, no header line")
    header_line = filled[0]
    names = [name.lower() for name in lines[header_line - 1].split()]
    if names[0] != "time":
        raise MeasureError(f"{path}: no header line of vector names starting with time "
                           f"(line {header_line} starts with {names[0]!r})")
    if len(names) < 2:
        raise MeasureError(f"{path}: header names no vector after time")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise MeasureError(f"{path}: header repeats {', '.join(repeated)}")
    numbers = filled[1:]
    if len(numbers) < 3:
        raise MeasureError(f"{path}: {len(numbers)} rows of data, at least 3 are needed")

    # Read with numpy, and again line by line to name the fault
    try:
        data = np.loadtxt(io.StringIO(text), skiprows=header_line, ndmin=2, comments=None)
    except ValueError:
        data = None
    if data is None or data.shape != (len(numbers), len(names)):
        rows = []
        for number in numbers:
            fields = lines[number - 1].split()
            if len(fields) != len(names):
                raise MeasureError(f"{path}: line {number} has {len(fields)} values, the header names {len(names)}")
            rows.append([number_in(path, number, name, field) for name, field in zip(names, fields)])
        data = np.array(rows)
    bad = np.argwhere(~np.isfinite(data))
    if bad.size:
        index, column = bad[0]
        field = lines[numbers[index] - 1].split()[column]
        raise MeasureError(f"{path}: line {numbers[index]}, {names[column]}: {field!r} is not finite")

    # Keep repeated time points, refuse decreasing time
    time = data[:, 0]
    backwards = np.flatnonzero(np.diff(time) < 0)
    if backwards.size:
        index = backwards[0] + 1
        raise MeasureError(f"{path}: time decreases at line {numbers[index]} "
                           f"({time[index - 1]:.12g} s to {time[index]:.12g} s)")
    return {name: np.ascontiguousarray(data[:, column]) for column, name in enumerate(names)}


def number_in(path, line, name, field):
    try:
        return float(field)
    except ValueError:
        raise MeasureError(f"{path}: line {line}, {name}: {field!r} is not a number") from None


def check_periods(frequency, start, stop, what="the tone"):
    """Refuse a window that holds no whole number of periods."""
    span = stop - start
    if not frequency > 0:
        raise MeasureError(f"{what}: frequency {frequency:g} Hz must be positive")
    periods = frequency * span
    whole = round(periods)
    if whole < 1 or abs(periods - whole) > PERIOD_TOLERANCE * periods:
        raise MeasureError(f"{what}: window {start:.6g} s to {stop:.6g} s holds {periods:.9g} periods "
                           f"of {frequency:.9g} Hz, not a whole number")


def clip(time, values, start, stop, what="wave"):
    """Segments of the piecewise-linear wave inside [start, stop]."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise MeasureError(f"{what}: time and values must be two 1-D arrays of one length, at least 2")
    if not (np.isfinite(time).all() and np.isfinite(values).all()):
        raise MeasureError(f"{what}: holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{what}: time decreases")
    if not (math.isfinite(start) and math.isfinite(stop) and stop > start):
        raise MeasureError(f"{what}: window {start:g} s to {stop:g} s is empty")

    # Allow for the rounding of printed time points at the ends
    slack = 1e-9 * (stop - start)
    if time[0] > start + slack or time[-1] < stop - slack:
        raise MeasureError(f"{what}: data cover {time[0]:.6g} s to {time[-1]:.6g} s, "
                           f"not the window {start:.6g} s to {stop:.6g} s")

    # Drop zero-length segments and those outside the window
    before, after = time[:-1], time[1:]
    first, last = values[:-1], values[1:]
    keep = (after > before) & (after > start) & (before < stop)
    before, after, first, last = before[keep], after[keep], first[keep], last[keep]

    # Interpolate at the window edges
    left = np.maximum(before, start)
    right = np.minimum(after, stop)
    slope = (last - first) / (after - before)
    left_value = np.where(left > before, first + slope * (left - before), first)
    right_value = np.where(right < after, first + slope * (right - before), last)
    inside = right > left
    return left[inside], right[inside], left_value[inside], right_value[inside]


def segment_weights(phi):
    """A and B, the integrals of (1 - u) and u times exp(-j phi u) over [0, 1]."""
    phi = np.asarray(phi, dtype=float)
    z = -1j * phi
    a = np.empty(phi.shape, dtype=complex)
    b = np.empty(phi.shape, dtype=complex)

    # Series for small phi, where the closed form cancels
    small = np.abs(phi) < SERIES_LIMIT
    zs = z[small]
    series_a = np.zeros(zs.shape, dtype=complex)
    series_b = np.zeros(zs.shape, dtype=complex)
    for n in range(SERIES_TERMS - 1, -1, -1):
        series_a = series_a * zs + 1.0 / math.factorial(n + 2)
        series_b = series_b * zs + 1.0 / (math.factorial(n) * (n + 2))
    a[small] = series_a
    b[small] = series_b

    # Closed form elsewhere
    zl = z[~small]
    exponential = np.exp(zl)
    a[~small] = (exponential - 1 - zl) / zl**2
    b[~small] = (exponential * (zl - 1) + 1) / zl**2
    return a, b


def phasor(time, values, frequency, start, stop, what="wave"):
    """Complex peak amplitude X of the tone, the wave holding Re{X exp(j 2 pi f t)}."""
    check_periods(frequency, start, stop, what)
    left, right, left_value, right_value = clip(time, values, start, stop, what)
    omega = 2 * math.pi * frequency
    width = right - left
    a, b = segment_weights(omega * width)
    integral = np.sum(width * np.exp(-1j * omega * left) * (left_value * a + right_value * b))
    return complex(2 * integral / (stop - start))


def mean(time, values, start, stop, what="wave"):
    """Average of the piecewise-linear wave over [start, stop]."""
    left, right, left_value, right_value = clip(time, values, start, stop, what)
    return float(np.sum((right - left) * (left_value + right_value)) / (2 * (stop - start)))


def worst(values, sense):
    """Worst of several figures: the lowest for a min limit, the highest for a max limit."""
    if isinstance(values, dict):
        values = values.values()
    values = [float(value) for value in values]
    if not values:
        raise MeasureError("no figures to pick the worst from")
    if not all(math.isfinite(value) for value in values):
        raise MeasureError(f"figures {values} are not all finite")
    if sense == "min":
        return min(values)
    if sense == "max":
        return max(values)
    raise MeasureError(f"limit sense {sense!r} is neither min nor max")


def decibels(numerator, denominator, what):
    """20 log10 of the ratio of two magnitudes."""
    numerator, denominator = float(numerator), float(denominator)
    if not (numerator > 0 and denominator > 0 and math.isfinite(numerator / denominator)):
        raise MeasureError(f"{what}: ratio of {numerator:.3g} to {denominator:.3g} has no finite dB value")
    return 20 * math.log10(numerator / denominator)


def fit_bandpass(frequencies, magnitudes, flo):
    """First-order band-pass fitted to |H| at four or more tones, in MHz and dB."""
    frequencies = np.asarray(frequencies, dtype=float)
    magnitudes = np.asarray(magnitudes, dtype=float)
    if frequencies.ndim != 1 or frequencies.shape != magnitudes.shape or frequencies.size < 4:
        raise MeasureError("bw_mhz: the fit needs |H| at four tones or more")
    if not (np.isfinite(magnitudes).all() and (magnitudes > 0).all()):
        raise MeasureError(f"bw_mhz: |H| = {magnitudes.tolist()} must be positive and finite")
    offsets = (frequencies - flo) / 1e6
    scale = np.max(np.abs(offsets))
    if not scale > 0 or np.unique(offsets).size < 3:
        raise MeasureError("bw_mhz: the fit needs three distinct tones or more")
    level = 20 * np.log10(magnitudes)

    # Start from 1/|H|^2 as a quadratic, each row weighed by its relative error
    u = offsets / scale
    basis = np.column_stack([np.ones_like(u), u, u**2])
    inverse = 1 / magnitudes**2
    coefficients = np.linalg.lstsq(basis / inverse[:, None], np.ones_like(u), rcond=None)[0]

    # Gauss-Newton steps on the dB error
    for _ in range(30):
        quadratic = basis @ coefficients
        if np.any(quadratic <= 0):
            raise MeasureError("bw_mhz: the tones are not a band-pass (fitted |H|^2 not positive)")
        residual = -10 * np.log10(quadratic) - level
        jacobian = -10 / math.log(10) * basis / quadratic[:, None]
        step = np.linalg.lstsq(jacobian, -residual, rcond=None)[0]
        coefficients = coefficients + step
        if np.max(np.abs(jacobian @ step)) < 1e-10:
            break
    else:
        raise MeasureError("bw_mhz: the band-pass fit did not converge")
    quadratic = basis @ coefficients
    if np.any(quadratic <= 0):
        raise MeasureError("bw_mhz: the tones are not a band-pass (fitted |H|^2 not positive)")
    residual = float(np.max(np.abs(-10 * np.log10(quadratic) - level)))

    # Centre, half-width and gain of the fitted band
    constant, linear, curvature = coefficients
    if not curvature > 0:
        raise MeasureError(f"bw_mhz: the tones are not a band-pass (curvature {curvature:.3g} is not positive)")
    floor = constant - linear**2 / (4 * curvature)
    if not floor > 0:
        raise MeasureError("bw_mhz: the tones are not a band-pass (gain K is not positive)")
    centre = -linear / (2 * curvature) * scale
    half_width = math.sqrt(floor / curvature) * scale
    if residual > FIT_LIMIT_DB:
        raise MeasureError(f"bw_mhz: the first-order fit misses a tone by {residual:.3f} dB "
                           f"(limit {FIT_LIMIT_DB} dB)")
    return {
        "bw_mhz": float(2 * (half_width - abs(centre))),
        "fc_mhz": float(flo / 1e6 + centre),
        "fc_offset_mhz": float(centre),
        "half_width_mhz": float(half_width),
        "peak_db": float(-10 * math.log10(floor)),
        "fit_residual_db": residual,
    }


def tone_plan(flo, offset_inband, offset_edge, offset_blocker):
    """Tone frequencies by side and name."""
    if not 0 < offset_inband < offset_edge < offset_blocker < flo:
        raise MeasureError(f"offsets must rise from in-band to edge to blocker and stay below fLO "
                           f"(got {offset_inband:g}, {offset_edge:g}, {offset_blocker:g} Hz at {flo:g} Hz)")
    offsets = {"inband": offset_inband, "edge": offset_edge, "blocker": offset_blocker}
    return {(side, name): flo + sign * offset for side, sign in SIDES.items() for name, offset in offsets.items()}


def tone_figures(plan, flo, source, port, out, r_source=50.0):
    """Figures from the phasors of the EMF, the port and the output at every tone."""
    if not r_source > 0:
        raise MeasureError(f"source resistance {r_source:g} ohm must be positive")

    # Refuse a tone that the source does not drive
    largest = max(abs(value) for value in source.values())
    for key, value in source.items():
        if not abs(value) > 1e-6 * largest:
            raise MeasureError(f"the EMF holds no tone at {plan[key] / 1e6:.6g} MHz ({key[0]} {key[1]})")

    figures = {}
    for side in SIDES:
        emf, voltage, output = source[side, "inband"], port[side, "inband"], out[side, "inband"]
        current = (emf - voltage) / r_source
        figures[f"gain_db_{side}"] = decibels(abs(output), abs(voltage), f"gain_db_{side}")
        figures[f"s11_db_{side}"] = decibels(abs(voltage - REFERENCE_OHMS * current),
                                             abs(voltage + REFERENCE_OHMS * current), f"s11_db_{side}")
        figures[f"rejection_db_{side}"] = decibels(abs(output) * abs(source[side, "blocker"]),
                                                   abs(emf) * abs(out[side, "blocker"]), f"rejection_db_{side}")

    # Report every row on its worse side
    reported = {row: worst([figures[f"{row}_{side}"] for side in SIDES], sense) for row, sense in ROWS.items()}

    band = fit_bandpass([plan[key] for key in BAND_TONES],
                        [abs(out[key]) / abs(source[key]) for key in BAND_TONES], flo)
    reported["bw_mhz"] = band.pop("bw_mhz")
    return reported | figures | band


def rf_figures(waves, flo, offset_inband, offset_edge, offset_blocker, start, stop, r_source=50.0,
               source="v(source)", port="v(in)", out="v(out)", supply="i(vdd)"):
    """Gain, S11, rejection, bandwidth and supply current of the rf bench."""
    missing = [name for name in ("time", source, port, out, supply) if name not in waves]
    if missing:
        raise MeasureError(f"no {', '.join(missing)} among the waves ({', '.join(sorted(waves))})")
    plan = tone_plan(flo, offset_inband, offset_edge, offset_blocker)

    # Keep the LO and its mixing products off the tones
    check_periods(flo, start, stop, "fLO")

    time = waves["time"]
    phasors = {}
    for name in (source, port, out):
        phasors[name] = {key: phasor(time, waves[name], frequency, start, stop, f"{name} at {frequency:.9g} Hz")
                         for key, frequency in plan.items()}
    figures = tone_figures(plan, flo, phasors[source], phasors[port], phasors[out], r_source)
    reported = {name: figures[name] for name in ("gain_db", "s11_db", "rejection_db", "bw_mhz")}
    reported["idd_ma"] = -1e3 * mean(time, waves[supply], start, stop, supply)
    return reported | figures


def image_figures(waves, flo, offset_inband, offset_edge, offset_blocker, start, stop, side,
                  source="v(source)", port="v(in)", out="v(out)"):
    """Image at OUT of tones driven on one side only: |OUT at 2 fLO - f| over |OUT at f| for each tone f.

    Also gives the in-band gain of the driven side, V(OUT)/V(IN), and its rejection from the source EMF to
    OUT, which no image of the other side disturbs.
    """
    if side not in SIDES:
        raise MeasureError(f"side {side!r} is neither {' nor '.join(SIDES)}")
    missing = [name for name in ("time", source, port, out) if name not in waves]
    if missing:
        raise MeasureError(f"no {', '.join(missing)} among the waves ({', '.join(sorted(waves))})")
    plan = tone_plan(flo, offset_inband, offset_edge, offset_blocker)
    check_periods(flo, start, stop, "fLO")
    other = next(name for name in SIDES if name != side)
    time = waves["time"]

    figures, emf, direct = {}, {}, {}
    for name in ("inband", "edge", "blocker"):
        driven, mirrored = plan[side, name], plan[other, name]
        emf_driven = abs(phasor(time, waves[source], driven, start, stop, f"{source} at {driven:.9g} Hz"))
        emf_mirrored = abs(phasor(time, waves[source], mirrored, start, stop, f"{source} at {mirrored:.9g} Hz"))

        # Refuse a run whose source drives both sides
        if not emf_driven > 0 or emf_mirrored > IMAGE_SOURCE_LIMIT * emf_driven:
            raise MeasureError(f"the EMF must hold the {side} {name} tone alone: {emf_driven:.3g} V at "
                               f"{driven / 1e6:.6g} MHz, {emf_mirrored:.3g} V at {mirrored / 1e6:.6g} MHz")
        direct[name] = abs(phasor(time, waves[out], driven, start, stop, f"{out} at {driven:.9g} Hz"))
        image = abs(phasor(time, waves[out], mirrored, start, stop, f"{out} at {mirrored:.9g} Hz"))
        if not direct[name] > 0:
            raise MeasureError(f"{out} holds no {side} {name} tone at {driven / 1e6:.6g} MHz")
        emf[name] = emf_driven
        figures[f"image_{name}"] = image / direct[name]
    figures["image_max"] = max(figures.values())

    # Gain of the driven in-band tone
    tone = plan[side, "inband"]
    voltage = abs(phasor(time, waves[port], tone, start, stop, f"{port} at {tone:.9g} Hz"))
    figures["gain_db"] = decibels(direct["inband"], voltage, f"gain_db of the {side} side")

    # Rejection of the driven side, source EMF to OUT at the in-band tone over the same at the blocker
    figures["rejection_db"] = decibels(direct["inband"] * emf["blocker"], emf["inband"] * direct["blocker"],
                                       f"rejection_db of the {side} side")
    return figures


def shared_run_holds(images, limit=IMAGE_LIMIT):
    """True when every image ratio of the one-sided runs stays within the limit for sharing one run."""
    values = [float(value) for value in images]
    if not values:
        raise MeasureError("no image ratio to judge")
    if not all(math.isfinite(value) and value >= 0 for value in values):
        raise MeasureError(f"image ratios {values} are not all finite and positive")
    return max(values) <= limit


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bareareasizer.measure")
    commands = parser.add_subparsers(dest="command", required=True)
    rf = commands.add_parser("rf", help="gain, S11, rejection, bandwidth and supply current of the rf bench")
    rf.add_argument("--data", required=True, help="wrdata file of the rf bench")
    for option, text in (
        ("--flo", "LO frequency in Hz"),
        ("--offset-inband", "in-band tone offset in Hz"),
        ("--offset-edge", "band-edge tone offset in Hz"),
        ("--offset-blocker", "blocker tone offset in Hz"),
        ("--start", "window start in s"),
        ("--stop", "window stop in s"),
    ):
        rf.add_argument(option, type=float, required=True, help=text)
    rf.add_argument("--r-source", type=float, default=50.0, help="source resistance in ohm")
    rf.add_argument("--source", default="v(source)")
    rf.add_argument("--port", default="v(in)")
    rf.add_argument("--out", default="v(out)")
    rf.add_argument("--supply", default="i(vdd)")
    args = parser.parse_args(argv)

    try:
        print(f"measure: reading {args.data}", file=sys.stderr)
        waves = read_wrdata(args.data)
        print(f"measure: {waves['time'].size} points, window {args.start:g} s to {args.stop:g} s, "
              f"fLO {args.flo:g} Hz", file=sys.stderr)
        figures = rf_figures(waves, args.flo, args.offset_inband, args.offset_edge, args.offset_blocker,
                             args.start, args.stop, args.r_source, args.source, args.port, args.out, args.supply)
    except MeasureError as error:
        print(f"measure: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
