"""Agreement of the equations with ngspice"""

import cmath
import math

# Tolerance of each derivation against its ngspice case
TOLERANCES = {
    "bandwidth": ("relative", 0.10),
    "centre": ("scaled", 0.10),
    "coupling_shift": ("relative", 0.10),
    "z1": ("relative", 0.05),
    "switch_on_resistance": ("relative", 0.05),
    "rejection": ("decibels", 1.0),
    "rejection_null": ("relative", 0.20),
    "s11": ("decibels", 1.0),
    "gain": ("decibels", 0.5),
    "noise_figure": ("decibels", 0.5),
    "cell_box": ("relative", 0.05),
    "node_capacitance": ("relative", 0.10),
    "series_resistance": ("relative", 0.10),
}


class AgreementError(ValueError):
    """A comparison that cannot be made: an unknown derivation or a value that is not a finite number."""


def _finite(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float, complex)) or not cmath.isfinite(value):
        raise AgreementError(f"{what} must be a finite number, got {value!r}")


def error(name, predicted, simulated, scale=None):
    """Error of a prediction in the unit of its tolerance (a fraction, a fraction of scale, or dB)."""
    if name not in TOLERANCES:
        raise AgreementError(f"no tolerance for {name!r}; known: {', '.join(TOLERANCES)}")
    _finite(predicted, f"{name}: prediction")
    _finite(simulated, f"{name}: simulation")
    kind, _ = TOLERANCES[name]
    if kind == "scaled":
        _finite(scale, f"{name}: scale")
        if not scale > 0:
            raise AgreementError(f"{name}: the scale must be positive, got {scale}")
        return abs(predicted - simulated) / scale
    if kind == "relative":
        if simulated == 0:
            raise AgreementError(f"{name}: a relative error needs a simulated value other than 0")
        return abs(predicted - simulated) / abs(simulated)
    if isinstance(predicted, complex) or isinstance(simulated, complex):
        raise AgreementError(f"{name}: a figure in dB must be real")
    return abs(predicted - simulated)


def agrees(name, predicted, simulated, scale=None):
    return error(name, predicted, simulated, scale) <= TOLERANCES[name][1]


def describe(name, predicted, simulated, scale=None):
    """One line for a test's progress report."""
    kind, limit = TOLERANCES[name]
    value = error(name, predicted, simulated, scale)
    if kind == "decibels":
        shown = f"{value:.3f} dB (limit {limit:g} dB)"
    else:
        shown = f"{100 * value:.2f} % (limit {100 * limit:g} %)"
    verdict = "agrees" if value <= limit else "MISSES"
    return f"{name}: predicted {_show(predicted)}, simulated {_show(simulated)}, error {shown}, {verdict}"


def _show(value):
    if isinstance(value, complex):
        return f"{value.real:.4g}{value.imag:+.4g}j"
    return f"{value:.4g}" if math.isfinite(value) else str(value)
