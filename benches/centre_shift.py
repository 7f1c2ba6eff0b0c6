#!/usr/bin/env python3
"""Screens of the centre-shift attempts"""

import argparse
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bareareasizer import bound, coupling, equations, optimise, parasitics, predict, screen, sizing  # noqa: E402

CURRENT_FACTORS = (1.0, 1.5, 2.25, 3.0)
CN_SIDES_UM = (6.0, 8.0, 10.0, 12.0, 14.0)
LOAD_RESISTOR_UM = (2.0, 3.0, 4.0)
INDUCTOR_FLO = 2e9
INDUCTOR_SERIES_OHM = 10.0


def figures_row(label, flo, found_codes, figures, rho, spread, extra=""):
    return (f"| {label} | {flo / 1e9:g} | {rho:.2f} | {spread:.3f} | {figures['gain_db']:.2f} | {figures['s11_db']:.2f} "
            f"| {figures['rejection_db']:.2f} | {figures['bw_mhz']:.2f} | {figures['idd_ma']:.2f} "
            f"| {figures.get('nf_db', float('nan')):.2f} | {min(found_codes.values()):g} to {max(found_codes.values()):g} |{extra}")


def judged_row(label, stages, flo, limits, extra):
    """The figures row of stages that each calibrate their own code at flo; extra(codes, shortfall) ends the row."""
    judged = screen.judge_calibrated(stages, flo, limits, limits["bw_mhz"][2])
    if judged is None:
        return f"| {label} | {flo / 1e9:g} | no code meets the channel row |"
    codes, figures, short = judged
    rho, spread = screen.rho_and_spread(stages, codes, flo)
    return figures_row(label, flo, codes, figures, rho, spread, extra(codes, short))


HEADER = ("| Attempt | fLO (GHz) | Largest rho | Spread of the half-width | Gain (dB) | S11 (dB) | Rejection (dB) "
          "| Bandwidth (MHz) | IDD (mA) | NF (dB) | Capacitor scale |")


def study_trim(base, limits, lo_settings):
    stages = bound.stages(base)
    outcomes = []
    for flo in lo_settings:
        for per_corner in (False, True):
            outcome = screen.trim(stages, flo, limits["bw_mhz"][2], per_corner)
            outcomes.append(("one per LO and corner" if per_corner else "one per LO", outcome))
    print(screen.format_trim(outcomes))
    low, high = screen.code_range(outcomes)
    print(f"\ncentre_shift: the picked codes span {low:g} to {high:g} times the committed path capacitor")


def study_current(base, limits, lo_settings):
    library = optimise.scaling.Library(list(predict.spice.CORNERS))
    table = parasitics.read_table(parasitics.TABLE)
    print(HEADER + " Unstable |")
    print("|---|---|---|---|---|---|---|---|---|---|---|---|")
    for factor in CURRENT_FACTORS:
        stages = screen.attempt_stages(library, table, base, {"current_factor": factor})
        unstable = len(screen.unstable(stages))
        for flo in lo_settings:
            print(judged_row(f"current x {factor:g}", stages, flo, limits, lambda codes, short: f" {unstable} |"))


def study_search(base, limits, lo_settings, cancel, write=None):
    resized = [variable for variable in optimise.variables("miller") if variable.name in screen.RESIZED]
    if "cancel" in base:
        chosen, label = resized + list(screen.REALISED), "realised, resized"
    else:
        chosen = resized + (list(screen.CANCEL) if cancel else [])
        label = "cancelled, resized" if cancel else "resized"
    rows = [HEADER + " Cancelled at OUT / IN (fF) | R_F (um) | nmos / pmos fingers | Shortfall |",
            "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for flo in lo_settings:
        start = time.monotonic()
        found = screen.search(base, limits, flo, chosen)
        print(f"centre_shift: {label} at {flo / 1e9:g} GHz, {found.evaluations} evaluations in "
              f"{time.monotonic() - start:.0f} s", flush=True)
        values = found.values
        rows.append(figures_row(label, flo, found.codes, found.worst, found.rho, found.spread,
                                f" {values.get('cancel_out_ff', 0):g} / {values.get('cancel_in_ff', 0):g} "
                                f"| {values['feedback_length_um']:g} | {values['nmos_fingers']} / {values['pmos_fingers']} "
                                f"| {found.shortfall:.3f} |"))
        if "cancel" in found.sizing:
            aux = found.sizing["cancel"]
            print(f"centre_shift: C_N side {aux['capacitor']['w_um']:g} um, load resistor {aux['first_load_resistor']['l_um']:g} um, "
                  f"stage {aux['first_n']['ng']} and load {aux['first_load_n']['ng']} fingers", flush=True)
        if write:
            sizing.write(found.sizing, write)
            print(f"centre_shift: wrote {write}", flush=True)
    print()
    print("\n".join(rows))


def study_inductor(base, limits, lo_settings):
    stages = bound.stages(base)
    tt = next(stage for stage in stages if stage.corner == "tt")
    total = screen.to_ground(tt, equations.OUT)
    henry = 1 / ((2 * equations.math.pi * INDUCTOR_FLO) ** 2 * total)
    print(f"centre_shift: {total * 1e15:.0f} fF on OUT at tt, cancelled at {INDUCTOR_FLO / 1e9:g} GHz by "
          f"{henry * 1e9:.2f} nH with {INDUCTOR_SERIES_OHM:g} ohm in series")
    print()
    print("| fLO (GHz) | Corner | Gain (dB) | S11 (dB) | Rejection (dB) | Bandwidth (MHz) | rho |")
    print("|---|---|---|---|---|---|---|")
    for flo in lo_settings:
        for stage in stages:
            with_inductor = screen.inductor_at_out(stage, henry, INDUCTOR_SERIES_OHM)
            try:
                figures = equations.stage_figures(with_inductor, flo)
                rho = f"{bound.point(with_inductor, flo).rho:.2f}"
            except (equations.EquationError, bound.BoundError) as error:
                print(f"| {flo / 1e9:g} | {stage.corner} | {error} |")
                continue
            print(f"| {flo / 1e9:g} | {stage.corner} | {figures['gain_db']:.2f} | {figures['s11_db']:.2f} "
                  f"| {figures['rejection_db']:.2f} | {figures['bw_mhz']:.2f} | {rho} |")


def study_judged(base, limits, lo_settings):
    library = optimise.scaling.Library(list(predict.spice.CORNERS))
    stages = screen.attempt_stages(library, parasitics.read_table(parasitics.TABLE), base, {})
    print(HEADER + " Codes tt, slow_hot, fast_cold, slow_hot_bcs, fast_cold_wcs | Shortfall |")
    print("|---|---|---|---|---|---|---|---|---|---|---|---|---|")
    def extra(codes, short):
        return " " + ", ".join(f"{codes[corner]:g}" for corner in predict.spice.CORNERS) + f" | {short:.3f} |"

    for flo in lo_settings:
        print(judged_row("as sized", stages, flo, limits, extra), flush=True)


def study_realised(base, limits, lo_settings):
    if "cancel" not in base:
        raise SystemExit("centre_shift: the realised study needs a sizing with a cancel section")
    library = optimise.scaling.Library(list(predict.spice.CORNERS))
    table = parasitics.read_table(parasitics.TABLE)
    print(HEADER + " C_N side (um) | Load resistor (um) | Shortfall |")
    print("|---|---|---|---|---|---|---|---|---|---|---|---|---|---|")
    for side in CN_SIDES_UM:
        for length in LOAD_RESISTOR_UM:
            devices = {**base["cancel"], "capacitor": {"w_um": side, "l_um": side, "plates": 1}}
            for stage in ("first", "second"):
                devices[f"{stage}_load_resistor"] = {**devices[f"{stage}_load_resistor"], "l_um": length}
            stages = screen.attempt_stages(library, table, {**base, "cancel": devices}, {})
            for flo in lo_settings:
                print(judged_row("realised", stages, flo, limits,
                                 lambda codes, short: f" {side:g} | {length:g} | {short:.3f} |"), flush=True)


COUPLING_HEADER = ("| Attempt | fLO (GHz) | Centring | Largest rho | Spread of the half-width | Gain (dB) | S11 (dB) "
                   "| Rejection (dB) | Bandwidth (MHz) | NF (dB) | Codes | gx (mS) | R_F (um) | nmos / pmos fingers "
                   "| Path plate (um) | Rows met | Shortfall |")


def coupling_row(label, flo, values, judged):
    figures, gx = judged.worst, [1e3 * value for value in judged.gx.values()]
    codes = ", ".join(f"{judged.codes[corner]}" for corner in predict.spice.CORNERS)
    met = ", ".join(judged.met) or "none"
    unstable = f" (unstable: {judged.unstable})" if judged.unstable else ""
    return (f"| {label} | {flo / 1e9:g} | {values['centring']:g} | {judged.rho:.2f} | {judged.spread:.3f} "
            f"| {figures['gain_db']:.2f} | {figures['s11_db']:.2f} | {figures['rejection_db']:.2f} | {figures['bw_mhz']:.2f} "
            f"| {figures['nf_db']:.2f} | {codes} | {min(gx):.3f} to {max(gx):.3f} | {values['feedback_length_um']:g} "
            f"| {values['nmos_fingers']} / {values['pmos_fingers']} | {values['path_side_um']:g} | {met}{unstable} "
            f"| {judged.shortfall:.3f} |")


def study_coupling(base, limits, lo_settings):
    library = optimise.scaling.Library(list(predict.spice.CORNERS))
    stages = screen.attempt_stages(library, parasitics.read_table(parasitics.TABLE), base, {})
    start = screen.values_of(base)
    rows = [COUPLING_HEADER, "|" + "---|" * 17]
    for flo in lo_settings:
        for fraction in (0.0, 0.5, 1.0):
            values = {**start, "centring": fraction}
            rows.append(coupling_row("as sized", flo, values, coupling.judge(stages, flo, limits, fraction)))
            print(rows[-1], flush=True)
        for coupled, label in ((False, "resized, no coupling"), (True, "resized")):
            begin = time.monotonic()
            values, judged, evaluations = coupling.search(base, limits, flo, coupled=coupled)
            print(f"centre_shift: {label} search at {flo / 1e9:g} GHz, {evaluations} evaluations in "
                  f"{time.monotonic() - begin:.0f} s", flush=True)
            rows.append(coupling_row(label, flo, values, judged))
            print(rows[-1], flush=True)
            print("centre_shift: gx by corner (mS) " + ", ".join(f"{corner} {1e3 * value:.3f}" for corner, value in judged.gx.items()),
                  flush=True)
    print()
    print("\n".join(rows))


def study_passive(base, limits, lo_settings):
    library = optimise.scaling.Library(list(predict.spice.CORNERS))
    stages = [equations.coded(stage, 0) for stage in
              screen.attempt_stages(library, parasitics.read_table(parasitics.TABLE), base, {})]
    print(HEADER + " Switched capacitor (fF) |")
    print("|---|---|---|---|---|---|---|---|---|---|---|---|")
    for flo in lo_settings:
        for fraction in (0.0, 0.25, 0.5, 1.0):
            coupled = [equations.replace(stage, coupling=coupling.SwitchedCapacitor(2 * fraction * coupling.centring(stage, flo)))
                       for stage in stages]
            sizes = [1e15 * stage.coupling.conductance / flo for stage in coupled]
            print(judged_row(f"switched capacitor, {fraction:g} of the centring", coupled, flo, limits,
                             lambda codes, short: f" {min(sizes):.0f} to {max(sizes):.0f} |"), flush=True)


STUDIES = {
    "passive": study_passive,
    "coupling": study_coupling,
    "judged": study_judged,
    "realised": study_realised,
    "trim": study_trim,
    "current": study_current,
    "resized": lambda base, limits, lo: study_search(base, limits, lo, cancel=False),
    "cancel": lambda base, limits, lo, write=None: study_search(base, limits, lo, cancel=True, write=write),
    "inductor": study_inductor,
}


def main():
    parser = argparse.ArgumentParser(description="screen an attempt on the centre shift with ideal elements")
    parser.add_argument("study", choices=sorted(STUDIES))
    parser.add_argument("--sizing", default="sizing/gm1_z1_tile.json")
    parser.add_argument("--spec", default="signoff/gm1_z1_tile.limits.toml")
    parser.add_argument("--flo", nargs="*", type=float, help="LO settings in GHz (default 0.5 1 2)")
    parser.add_argument("--write", help="sizing file for the found sizing of the cancel search")
    args = parser.parse_args()

    lo_settings = [value * 1e9 for value in args.flo] if args.flo else list(predict.LO_SETTINGS)
    if args.study == "inductor" and not args.flo:
        lo_settings = [0.5e9, 2e9]
    print(f"centre_shift: {args.study} on {args.sizing}", flush=True)
    extra = {"write": args.write} if args.study == "cancel" else {}
    STUDIES[args.study](sizing.load(args.sizing), predict.read_limits(args.spec), lo_settings, **extra)


if __name__ == "__main__":
    main()
