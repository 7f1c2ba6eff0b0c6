"""Device figures scaled from unit devices"""

import math

import numpy as np

from . import devices, parasitics
from . import sizing as sizing_file

# Finger widths and length of the transistors that the optimiser may size
FINGER_UM = {"nmos": parasitics.NMOS_FINGER_UM, "pmos": parasitics.PMOS_FINGER_UM, "switch": parasitics.SWITCH_FINGER_UM}
MOS_L_UM = 0.13

# Unit sizes of each family, chosen so that their features are independent
MOS_UNIT_FINGERS = (2, 4)
RPPD_UNIT_L_UM = (1.0, 8.0)
CMIM_UNIT_SIDES_UM = (30.0, 50.0, 75.0)

# Sweep axes, which are copied and never weighted
AXES = ("v", "vgs")


def mos_features(entry):
    return (1.0, entry["ng"])


def rppd_features(entry):
    return (1.0, entry["l_um"])


def cmim_features(entry):
    return (1.0, entry["w_um"] * entry["l_um"], 2 * (entry["w_um"] + entry["l_um"]))


def units(device, entry):
    """Unit entries of a device's family, and the features of each, for one sizing entry.

    A drawn transistor with an even finger count is a sum of two edge fingers and identical
    inner ones, so it is linear in the count. The rppd is linear in its length at a fixed
    width, and the cap_cmim in its area and perimeter. Any size the family cannot give raises
    DeviceError.
    """
    if device in FINGER_UM or device.startswith("trim_switch"):
        finger = entry["w_um"] / entry["ng"]
        unit_finger = FINGER_UM.get(device, round(finger, 6))
        if not math.isclose(finger, unit_finger, rel_tol=1e-9):
            raise devices.DeviceError(f"{device}: finger width {finger:g} um is not the unit's {unit_finger} um")
        if not math.isclose(entry["l_um"], MOS_L_UM, rel_tol=1e-9):
            raise devices.DeviceError(f"{device}: length {entry['l_um']:g} um is not the unit's {MOS_L_UM} um")
        if entry["ng"] < 2 or entry["ng"] % 2:
            raise devices.DeviceError(f"{device}: {entry['ng']} fingers; only an even count of 2 or more scales")
        unit_entries = [{"w_um": round(unit_finger * ng, 6), "l_um": MOS_L_UM, "ng": ng} for ng in MOS_UNIT_FINGERS]
        return unit_entries, mos_features
    if "plates" in entry:
        return [{"w_um": side, "l_um": side, "plates": 1} for side in CMIM_UNIT_SIDES_UM], cmim_features
    return [{"w_um": entry["w_um"], "l_um": length} for length in RPPD_UNIT_L_UM], rppd_features


def weights(unit_entries, features, entry):
    """Weights of the units whose sum gives the entry, exactly for any figure linear in the features."""
    basis = np.array([features(unit) for unit in unit_entries], dtype=float)
    return np.linalg.solve(basis.T, np.array(features(entry), dtype=float))


def combine(results, unit_weights):
    """Weighted sum of unit results, array by array; the sweep axes are copied."""
    combined = {}
    for key, first in results[0].items():
        if key in AXES:
            combined[key] = first
        else:
            combined[key] = sum(weight * result[key] for weight, result in zip(unit_weights, results))
    return combined


class Library:
    """Unit device figures at a set of corners, simulated once and scaled to any size in memory."""

    def __init__(self, corners):
        self.corners = list(corners)
        self.measured = {}

    def unit_results(self, requests):
        """Results of (device, unit entry, corner) requests, simulating only the units not yet held."""
        keys = [(device, tuple(sorted(unit.items())), corner) for device, unit, corner in requests]
        missing = {}
        for key, (device, unit, corner) in zip(keys, requests):
            if key not in self.measured:
                missing.setdefault(key, devices.device_job(device, unit, corner, drawn=True))
        if missing:
            self.measured.update(zip(missing, devices.measure_jobs(list(missing.values()))))
        return [self.measured[key] for key in keys]

    def characterise(self, sizing):
        """Drawn device figures of a loaded sizing, as devices.characterise(drawn=True) gives them."""
        places, requests = [], []
        for corner in self.corners:
            for cell, device, entry in sizing_file.device_entries(sizing):
                unit_entries, features = units(device, entry)
                places.append((corner, cell, device, entry, len(unit_entries), weights(unit_entries, features, entry)))
                requests += [(device, unit, corner) for unit in unit_entries]

        measured = iter(self.unit_results(requests))
        results = {corner: {cell: {} for cell in sizing_file.LAYOUT} for corner in self.corners}
        for corner, cell, device, entry, count, unit_weights in places:
            combined = combine([next(measured) for _ in range(count)], unit_weights)
            results[corner][cell][device] = devices.with_plates(combined, entry)
        return results


def characterise(sizing, corners):
    """Drawn device figures of a loaded sizing at every corner, from the unit devices only."""
    return Library(corners).characterise(sizing)
