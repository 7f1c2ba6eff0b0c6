#!/usr/bin/env python3
"""Negative capacitance at OUT"""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bareareasizer import benches, netlist, spice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "tests" / "cases" / "negative_capacitance_sizing.json"
CELLS = ROOT / "build" / "negcap" / "cells"
CORNERS = tuple(spice.CORNERS)
FREQUENCIES = ("500m", "1g", "2g")
PARALLEL_RUNS = 3

# Auxiliary inverter pair, every pmos 1.4 times its nmos as in gm1
AUXILIARY = {
    "first_n": (48, 12), "first_load_n": (16, 4),
    "second_n": (48, 12), "second_load_n": (16, 4),
}
PMOS_RATIO = 1.4
CN_SIDE_UM = 11.9

FIGURES = (["aux_supply_ma", "main_supply_ma", "total_supply_ma", "out_dc", "first_dc", "drive_dc",
            "still_pp_mv", "kick_pp_mv", "kick_first_pp_mv"]
           + [f"{name}_{frequency}" for frequency in FREQUENCIES
              for name in ("c_aux_ff", "g_aux_ms", "gain_db", "c_out_ff", "g_out_ms")])


def parameters(auxiliary=None, pmos_ratio=PMOS_RATIO, cn_side_um=CN_SIDE_UM):
    values = {"cload": "200f", "cn_side": f"{cn_side_um:g}u"}
    for name, (width_um, fingers) in (auxiliary or AUXILIARY).items():
        pmos = name[:-1] + "p"
        values[f"{name}_w"] = f"{width_um:g}u"
        values[f"{name}_ng"] = fingers
        values[f"{pmos}_w"] = f"{round(width_um * pmos_ratio, 3):g}u"
        values[f"{pmos}_ng"] = fingers
    return values


def write_cells(folder=CELLS):
    netlist.write(SIZING, folder, cells=("gm1",))
    return folder / "gm1.spice"


def simulate(name, corner, cell, values):
    deck = benches.render("checks/negative_capacitance", corner, [cell], values)
    return spice.run(name, deck, FIGURES, timeout=900)


def simulate_corners(tag, corners, cell, values):
    """Figures of every corner, at most PARALLEL_RUNS ngspice runs at once."""
    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        futures = {corner: pool.submit(simulate, f"{tag}_{corner}", corner, cell, values) for corner in corners}
        results = {}
        for corner, future in futures.items():
            results[corner] = future.result()
            print(f"negative_capacitance: {tag}_{corner} done in {results[corner]['seconds']:.1f} s", flush=True)
    return results


def table(results):
    rows = ["| Corner | C_aux 0.5 / 1 / 2 GHz (fF) | G_aux 0.5 / 1 / 2 GHz (mS) | C at OUT 0.5 / 1 / 2 GHz (fF) "
            "| Aux / total supply (mA) | OUT / drive DC (V) | Start-up p-p still / kick (mV) |",
            "|---|---|---|---|---|---|---|"]
    for corner, figures in results.items():
        def sweep(name, digits):
            return " / ".join(f"{figures[f'{name}_{frequency}']:.{digits}f}" for frequency in FREQUENCIES)

        rows.append(f"| {corner} | {sweep('c_aux_ff', 1)} | {sweep('g_aux_ms', 2)} | {sweep('c_out_ff', 1)} "
                    f"| {figures['aux_supply_ma']:.2f} / {figures['total_supply_ma']:.2f} "
                    f"| {figures['out_dc']:.3f} / {figures['drive_dc']:.3f} "
                    f"| {figures['still_pp_mv']:.3g} / {figures['kick_pp_mv']:.3g} |")
    return "\n".join(rows)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=CORNERS)
    parser.add_argument("--tag", default="negcap")
    parser.add_argument("--cn-side", type=float, default=CN_SIDE_UM, help="C_N plate side in um")
    args = parser.parse_args()

    # Write gm1 of the screen's sizing
    cell = write_cells()
    print(f"negative_capacitance: wrote {cell}")

    # Run the deck at each corner
    results = simulate_corners(args.tag, args.corners, cell, parameters(cn_side_um=args.cn_side))
    print()
    print(table(results))


if __name__ == "__main__":
    main()
