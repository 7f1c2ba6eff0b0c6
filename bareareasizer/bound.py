"""Bound of the channel and rejection rows"""

import math
from collections import namedtuple

from . import benches, devices, equations, parasitics, predict, spice

# Tones of the rejection row, from fLO (Hz)
INBAND_HZ = benches.OFFSETS_HZ["inband"]
BLOCKER_HZ = benches.OFFSETS_HZ["blocker"]

Point = namedtuple("Point", "corner flo z_port centre_hz half_width_hz rho")
Setting = namedtuple("Setting", "flo spread narrowest widest rejection_db holds")


class BoundError(ValueError):
    """A band that the bound cannot describe."""


def first_order_rejection(half_width, rho, inband=INBAND_HZ, blocker=BLOCKER_HZ):
    """Rejection (dB) of a first-order band centred rho half-widths below fLO, on its worse side."""
    if not half_width > 0:
        raise BoundError(f"half-width {half_width:g} Hz must be positive")
    centre = -rho * half_width

    def level(offset):
        return 1 + ((offset - centre) / half_width) ** 2

    return min(10 * math.log10(level(sign * blocker) / level(sign * inband)) for sign in (1, -1))


def channel_rejection(points, channel_hz):
    """Rejection (dB) left at the worst corner when every half-width is scaled until each band meets the channel row.

    points are (half-width, rho) of each corner. The path capacitor scales every half-width
    alike and leaves rho nearly as it is, so this is what one fixed capacitor can reach.
    The band edge nearest fLO lies b (1 - |rho|) from it, on either side of the centre, so the
    corner with the least b (1 - |rho|) sets the scale, which need not be the one with the narrowest b.
    Returns None when a band cannot hold fLO at all (|rho| of 1 or more at any corner).
    """
    points = list(points)
    if not points:
        raise BoundError("no corner to bound")

    # Refuse a garbled corner
    for width, rho in points:
        if not width > 0:
            raise BoundError(f"half-width {width:g} Hz must be positive")
        if not math.isfinite(rho):
            raise BoundError(f"rho {rho:g} is not a number")

    if any(abs(rho) >= 1 for _, rho in points):
        return None

    # Scale to the corner whose edge sits nearest fLO
    edge = min(width * (1 - abs(rho)) for width, rho in points)
    scale = channel_hz / 2 / edge
    return min(first_order_rejection(scale * width, rho) for width, rho in points)


def point(stage, flo):
    """Port impedance, centre, half-width and rho of the filter at one corner and LO setting, from the harmonic sum and the coupling."""
    z_port = complex(equations.port_impedance(stage, flo))
    total = complex(equations.baseband_sum(lambda f: equations.port_impedance(stage, f), flo, 0.0,
                                           stage.r_on, stage.paths, coupling=stage.coupling))
    if not total.real > 0:
        raise BoundError(f"{stage.corner}, fLO {flo / 1e9:g} GHz: the harmonic sum has no positive real part")
    scale = 2 * math.pi * stage.paths * equations.path_capacitance(stage)
    return Point(stage.corner, flo, z_port, -total.imag / scale, total.real / scale, total.imag / total.real)


def settings(points, channel_hz, rejection_db):
    """Spread of the half-width over the corners and the first-order rejection bound at each LO setting."""
    result = []
    for flo in sorted({item.flo for item in points}):
        here = [item for item in points if item.flo == flo]
        narrowest = min(here, key=lambda item: item.half_width_hz)
        widest = max(here, key=lambda item: item.half_width_hz)
        left = channel_rejection([(item.half_width_hz, item.rho) for item in here], channel_hz)
        holds = left is not None and left >= rejection_db
        result.append(Setting(flo, widest.half_width_hz / narrowest.half_width_hz, narrowest.corner, widest.corner,
                              left, holds))
    return result


def stages(sizing, table=parasitics.TABLE, corners=tuple(spice.CORNERS)):
    """Layout-aware stage of a loaded sizing at every corner."""
    characterised = devices.characterise(sizing, corners, drawn=True)
    wiring = parasitics.terms(parasitics.read_table(table), sizing)
    return [equations.build_stage(sizing, corner, characterised, wiring) for corner in corners]


def bound(sizing, limits, table=parasitics.TABLE, corners=tuple(spice.CORNERS), lo_settings=predict.LO_SETTINGS):
    """Every corner's point and every LO setting's bound, for a loaded sizing and the binding rows."""
    for figure in ("bw_mhz", "rejection_db"):
        if figure not in limits:
            raise predict.SpecError(f"the specification has no binding row on {figure}")
    points = [point(stage, flo) for stage in stages(sizing, table, corners) for flo in lo_settings]
    return points, settings(points, 1e6 * limits["bw_mhz"][2], limits["rejection_db"][2])


def format_bound(points, lo_settings, limits):
    channel, rejection = limits["bw_mhz"][2], limits["rejection_db"][2]
    lines = ["| Corner | fLO (GHz) | Z at fLO (ohm) | Centre from fLO (MHz) | Half-width (MHz) | rho |",
             "|---|---|---|---|---|---|"]
    for item in points:
        lines.append(f"| {item.corner} | {item.flo / 1e9:g} | {item.z_port.real:.0f} {item.z_port.imag:+.0f}j "
                     f"| {item.centre_hz / 1e6:.2f} | {item.half_width_hz / 1e6:.2f} | {item.rho:.2f} |")
    lines += ["", f"| fLO (GHz) | Spread of the half-width | Narrowest | Widest | Rejection left with {channel:g} MHz "
              f"of channel (dB) | Channel and rejection rows |", "|---|---|---|---|---|---|"]
    for setting in lo_settings:
        left = "none, fLO outside the band" if setting.rejection_db is None else f"{setting.rejection_db:.2f}"
        verdict = "can hold together" if setting.holds else f"cannot hold together (rejection under {rejection:g} dB)"
        lines.append(f"| {setting.flo / 1e9:g} | {setting.spread:.3f} | {setting.narrowest} | {setting.widest} "
                     f"| {left} | {verdict} |")
    return "\n".join(lines)


def largest_rho(spread, channel_hz, rejection_db, step=1e-4):
    """Largest rho, the same at every corner, for which a band of the given spread still meets both rows."""
    rho = 0.0
    while rho < 1:
        left = channel_rejection([(1.0, rho), (spread, rho)], channel_hz)
        if left is None or left < rejection_db:
            break
        rho += step
    return rho - step if rho > 0 else None
