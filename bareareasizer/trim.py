"""Trim codes of the path capacitor bank"""

import math
from collections import namedtuple

from . import equations

Candidate = namedtuple("Candidate", "code bw_mhz rejection_db")

# Codes below the largest one that meets the channel row, also tried
NEIGHBOURS = 2


class TrimError(ValueError):
    """A set of candidates that cannot give a code."""


def best(candidates, channel_mhz):
    """The code a bandwidth calibration would pick: the one that meets the channel row with the most rejection.

    With no code meeting the row, the widest band is picked. Equal candidates keep the first.
    """
    candidates = list(candidates)
    if not candidates:
        raise TrimError("no code to pick from")
    for candidate in candidates:
        for value in (candidate.bw_mhz, candidate.rejection_db):
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise TrimError(f"code {candidate.code!r} has the figure {value!r}, not a finite number")
    meeting = [candidate for candidate in candidates if candidate.bw_mhz >= channel_mhz]
    if meeting:
        return max(meeting, key=lambda candidate: candidate.rejection_db)
    return max(candidates, key=lambda candidate: candidate.bw_mhz)


def pick(stage, flo, channel_mhz, tune=None):
    """Code and figures of the stage's bank at one LO setting, as a calibration on that chip would pick it.

    The half-width falls about as the inverse of the path capacitor, so the middle code gives a
    first guess of the largest code that still meets the channel row. The codes are then walked
    one at a time to that boundary, and it and the NEIGHBOURS codes below it are judged by best().
    tune, when given, sets each coded stage's other calibrated parts (its coupling) before it is judged.
    """
    count = 2 ** len(stage.trim)
    figures = {}

    def at(code):
        if code not in figures:
            coded = equations.coded(stage, code)
            figures[code] = equations.stage_figures(tune(coded) if tune else coded, flo)
        return figures[code]

    def meets(code):
        return at(code)["bw_mhz"] >= channel_mhz

    # Guess the boundary from the middle code's band
    capacitance = [equations.coded(stage, code).c_path for code in range(count)]
    middle = count // 2
    wanted = capacitance[middle] * max(at(middle)["bw_mhz"], 0.0) / channel_mhz
    top = max([code for code in range(count) if capacitance[code] <= wanted], default=0)

    # Walk to the largest code that meets the row
    if meets(top):
        while top + 1 < count and meets(top + 1):
            top += 1
    else:
        while top > 0 and not meets(top):
            top -= 1

    tried = [Candidate(code, at(code)["bw_mhz"], at(code)["rejection_db"])
             for code in range(top, max(-1, top - NEIGHBOURS - 1), -1)]
    chosen = best(tried, channel_mhz)
    return chosen.code, figures[chosen.code]
