"""Auxiliary circuit that cancels capacitance at OUT"""

import hashlib
import json
import math
from dataclasses import dataclass

import numpy as np

from . import devices, netlist, spice

# Sweep of the admittance and the noise, 10 points a decade from 10 MHz to 100 GHz
FREQUENCIES = tuple(float(f"{10 ** (7 + step / 10):.6g}") for step in range(41))
KEYS = ("current", "frequency", "conductance", "capacitance", "noise")


class CancelError(ValueError):
    """An auxiliary circuit that cannot be characterised or used."""


@dataclass
class Auxiliary:
    """The auxiliary circuit as seen from OUT: an admittance against frequency, its supply current and its noise."""
    frequency: np.ndarray
    conductance: np.ndarray
    capacitance: np.ndarray
    current: float
    noise: np.ndarray

    def admittance(self, frequency):
        """Admittance (S) into the circuit at OUT; beyond the sweep, its last conductance and capacitance hold."""
        frequency = np.asarray(frequency, dtype=float)
        where = np.log(np.clip(frequency, self.frequency[0], self.frequency[-1]))
        axis = np.log(self.frequency)
        conductance = np.interp(where, axis, self.conductance)
        capacitance = np.interp(where, axis, self.capacitance)
        return conductance + 2j * math.pi * frequency * capacitance

    def noise_at(self, frequency):
        """Short-circuit noise current (A2/Hz) at OUT."""
        return float(np.interp(np.log(frequency), np.log(self.frequency), self.noise))


def _deck(cell_text, corner, bias):
    # Leave out spice.KLU, because ngspice 45 refuses the noise analysis under KLU
    lines = ["* cancel: admittance, supply current and noise current of the auxiliary circuit at OUT's bias"]
    lines += spice.model_lines(corner)
    lines += [line for line in cell_text.splitlines() if not line.startswith("* Generated")]
    lines += [
        "xaux out vdd 0 cancel",
        f"vdd vdd 0 {devices.SUPPLY_V}",
        f"vforce force 0 dc {bias:.4f} ac 1",
        "vsense force out dc 0",
        "* Read the current into OUT as a voltage, so .noise can report it",
        "hsense meter 0 vsense 1",
        ".control",
        "set num_threads=1",
        "set numdgt=12",
        "op",
        "let current = -i(vdd)",
        "print current",
    ]
    for index, frequency in enumerate(FREQUENCIES):
        lines += [
            f"ac lin 1 {frequency:g} {frequency:g}",
            f"let conductance_{index} = real(i(vsense))",
            f"let capacitance_{index} = imag(i(vsense)) / (2 * pi * {frequency:g})",
            f"print conductance_{index} capacitance_{index}",
            f"noise v(meter) vforce lin 1 {frequency:g} {frequency:g}",
            f"let noise_{index} = onoise_spectrum * onoise_spectrum",
            f"print noise_{index}",
            "destroy all",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def job(devices_, corner, bias):
    """Device job of the auxiliary circuit of a sizing's cancel section, OUT held at bias (V)."""
    if corner not in spice.CORNERS:
        raise CancelError(f"unknown corner {corner!r}")
    if not math.isfinite(bias) or not 0 < bias < devices.SUPPLY_V:
        raise CancelError(f"OUT's bias must lie between 0 and {devices.SUPPLY_V} V, got {bias!r}")
    cell_text = netlist.render(netlist.cancel_module(devices_), "the cancel section")
    deck = _deck(cell_text, corner, bias)
    digest = hashlib.sha256(json.dumps(devices_, sort_keys=True).encode()).hexdigest()[:12]
    key = f"cancel_{digest}_{corner}_{round(1000 * bias)}mv"
    figures = ["current"] + [f"{name}_{index}" for index in range(len(FREQUENCIES))
                             for name in ("conductance", "capacitance", "noise")]

    def read(values):
        count = len(FREQUENCIES)
        return {
            "current": values["current"],
            "frequency": np.array(FREQUENCIES),
            "conductance": np.array([values[f"conductance_{index}"] for index in range(count)]),
            "capacitance": np.array([values[f"capacitance_{index}"] for index in range(count)]),
            "noise": np.array([values[f"noise_{index}"] for index in range(count)]),
        }

    return devices.Job(key, deck, figures, read, KEYS)


def characterise(devices_, points):
    """Auxiliary of the cancel section at each (corner, bias) point, from the cache or one batch of runs."""
    results = devices.measure_jobs([job(devices_, corner, bias) for corner, bias in points])
    auxiliaries = []
    for (corner, bias), result in zip(points, results):
        if result["current"] <= 0:
            raise CancelError(f"{corner}: the auxiliary circuit draws no current at {bias:.3f} V")
        auxiliaries.append(Auxiliary(**{key: np.asarray(result[key], dtype=float) for key in KEYS if key != "current"},
                                     current=float(result["current"])))
    return auxiliaries
