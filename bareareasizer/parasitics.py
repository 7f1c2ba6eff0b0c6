"""Parasitic table of the drawn cells"""

import argparse
import copy
import json
import math
import re
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

import numpy as np

from . import extracted, spice
from . import sizing as sizing_file

TABLE = Path("sizing/parasitics.toml")
BUILD = Path("build/parasitics")

# Offset of the Metal5 plate beyond the MIM layer in the kit's cmim PCell (Mim.c, um)
MIM_C = 0.6

# Nets of each cell, as the extracted netlists name them; every other net counts as OTHER
NETS = {"z1_path": ("X", "Y", "S", "LO", "VSS", "T", "TRIM"), "gm1": ("IN", "OUT", "G", "FB", "VDD", "VSS")}
OTHER = "OTHER"

# Nets of the trim bank, one of each per bit, lumped as T and TRIM; a cell without a bank has neither
BANK_NETS = {"T": re.compile(r"^T\d+$"), "TRIM": re.compile(r"^TRIM\d+$")}

# Node pairs of the table, each named in the order of NETS
PAIRS = {
    "z1_path": ("S-VSS", "X-S", "Y-S", "Y-VSS", "X-VSS", "LO-VSS", "X-LO", "S-LO", "Y-LO", "X-Y",
                "S-T", "Y-T", "VSS-T", "LO-T", "S-TRIM", "X-TRIM", "Y-TRIM", "T-TRIM", "VSS-TRIM", "LO-TRIM"),
    "gm1": ("IN-VSS", "IN-VDD", "OUT-VSS", "OUT-VDD", "G-VSS", "G-VDD", "IN-G", "IN-FB", "FB-VSS",
            "FB-VDD", "OUT-G", "IN-OUT", "G-FB", "OUT-FB"),
}
# Wiring in series with the switch's R_on, on the X and S sides
SIDES = ("X", "S")

# Wiring of gm1 between the places where the model's elements attach: IN port to the IN plates of
# C_IN and C_FB, C_IN plates to the inverter gates, OUT port to the drains, OUT port to R_F, and R_F
# to the C_FB plate
WIRES = ("IN", "G", "OUT", "RF_OUT", "FB")

# Groups of the table, the keys each must hold and the name of its coefficient table
GROUPS = (("z1_path", PAIRS["z1_path"], "capacitance_f"), ("gm1", PAIRS["gm1"], "capacitance_f"),
          ("resistance", SIDES, "ohm"), ("gm1_resistance", WIRES, "ohm"))

# Features of the fit, as functions of a sizing
FEATURES = {
    "z1_path": ("one", "switch_w_um", "plate_area_um2", "plate_perimeter_um",
                "trim_switch_w_um", "trim_plate_area_um2", "trim_plate_perimeter_um"),
    "gm1": ("one", "inverter_w_um", "input_plate_area_um2", "feedback_plate_area_um2"),
    "resistance": ("one", "per_switch_w"),
    "gm1_resistance": ("one", "per_inverter_w", "input_plate_length_um"),
}

# Fitting set: switch widths at 12 um fingers and square path plates, and the gm1 range
SWITCH_FINGER_UM = 12
SWITCH_WIDTHS = (24, 48, 96)
PLATE_SIDES = (40, 56, 72)
NMOS_FINGER_UM = 15
PMOS_FINGER_UM = 14
PMOS_RATIO = 1.5
GM1_SET = (
    # nmos W, feedback plate side, input plate side (um)
    (100, 70, 65),
    (150, 70, 65),
    (200, 70, 65),
    (250, 70, 65),
    (150, 55, 55),
    (150, 74, 74),
    (200, 60, 72),
)

# Trim banks of the fitting set: switch W, fixed plate side, unit trim plate side and trim finger width (um)
BANK_SET = (
    (24, 48, 8.0, 1.0),
    (48, 56, 11.0, 2.0),
    (96, 64, 14.0, 1.5),
    (24, 72, 10.0, 2.0),
    (48, 48, 14.0, 1.0),
    (96, 72, 8.0, 1.5),
)

# Sizings outside the fitting set, for the check of the fit: a switch with an odd and one with an
# even finger count, two trim banks, and one gm1
HELD_OUT = {"z1_path": ((36, 64), (72, 64)), "bank": ((36, 60, 9.5, 1.5), (72, 52, 12.5, 1.0)), "gm1": ((180, 65, 60),)}


class ParasiticError(ValueError):
    """An extracted netlist or a parasitic table that cannot be read or used."""


# Extracted netlists

NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


def net(node, nets):
    """The net a piece of an extracted node belongs to, every bit's T and TRIM lumped."""
    name = node.split("__")[0].upper()
    if name in nets:
        return name
    for lumped_name, pattern in BANK_NETS.items():
        if lumped_name in nets and pattern.match(name):
            return lumped_name
    return OTHER


def read_netlist(path):
    """Return the R, C and device lines of an extracted cell as (resistors, capacitors, devices)."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ParasiticError(f"{path}: cannot read the extracted netlist ({error.strerror})") from None

    # Join continuation lines, keeping the number of each element's first line
    lines = []
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("+") and lines:
            lines[-1][1] += " " + line[1:]
        else:
            lines.append([number, line])

    resistors, capacitors, devices = [], [], []
    opened = closed = False
    for number, line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            opened = True
        elif head in (".ends", ".end"):
            closed = True
        elif head[0] in "rc":
            if len(words) < 4 or not NUMBER.match(words[3]):
                raise ParasiticError(f"{path}, line {number}: cannot read the element {line.strip()!r}")
            value = float(words[3])
            if not math.isfinite(value) or value < 0 or (head[0] == "r" and value == 0):
                raise ParasiticError(f"{path}, line {number}: {words[0]} has the value {words[3]}")
            (resistors if head[0] == "r" else capacitors).append((words[1], words[2], value))
        elif head[0] == "x":
            nodes = [word for word in words[1:] if "=" not in word]
            if len(nodes) < 3:
                raise ParasiticError(f"{path}, line {number}: cannot read the device {line.strip()!r}")
            devices.append((nodes[-1].lower(), nodes[:-1]))
        elif not head.startswith("."):
            raise ParasiticError(f"{path}, line {number}: unknown line {line.strip()!r}")
    if not opened or not closed:
        raise ParasiticError(f"{path}: no complete .subckt, so this is not an extracted cell")
    if not devices:
        raise ParasiticError(f"{path}: holds no device")
    return resistors, capacitors, devices


def lumped(capacitors, nets):
    """Capacitance of every pair of nets (F), a net's pieces summed, keyed 'A-B' in the order of nets."""
    order = list(nets) + [OTHER]
    pairs = {}
    for a, b, value in capacitors:
        first, second = sorted((net(a, nets), net(b, nets)), key=order.index)
        if first != second:
            key = f"{first}-{second}"
            pairs[key] = pairs.get(key, 0.0) + value
    return pairs


def node_totals(pairs, nets):
    """Total capacitance of each net to every other net (F)."""
    totals = {name: 0.0 for name in nets}
    for key, value in pairs.items():
        for name in key.split("-"):
            if name in totals:
                totals[name] += value
    return totals


def effective_resistance(resistors, start, ends):
    """Resistance from node start to the nodes in ends tied together, through the given resistors (ohm)."""
    ends = set(ends)
    if not ends:
        raise ParasiticError("no end nodes to measure a resistance to")
    if start in ends:
        return 0.0

    # Keep the part of the network that start reaches without passing an end
    neighbours = {}
    for a, b, _ in resistors:
        neighbours.setdefault(a, set()).add(b)
        neighbours.setdefault(b, set()).add(a)
    reached, frontier, touches_end = {start}, [start], False
    while frontier:
        node = frontier.pop()
        for other in neighbours.get(node, ()):
            if other in ends:
                touches_end = True
            elif other not in reached:
                reached.add(other)
                frontier.append(other)
    if not touches_end:
        raise ParasiticError(f"node {start} is not connected to the ends by resistors")

    nodes = sorted(reached)
    index = {node: position for position, node in enumerate(nodes)}
    matrix = np.zeros((len(nodes), len(nodes)))
    for a, b, value in resistors:
        if (a not in index and a not in ends) or (b not in index and b not in ends):
            continue
        conductance = 1 / value
        for node in (a, b):
            if node in index:
                matrix[index[node], index[node]] += conductance
        if a in index and b in index:
            matrix[index[a], index[b]] -= conductance
            matrix[index[b], index[a]] -= conductance
    drive = np.zeros(len(nodes))
    drive[index[start]] = 1.0
    return float(np.linalg.solve(matrix, drive)[index[start]])


def tied(resistors, nodes, name):
    """The resistors with the given nodes joined into one node called name."""
    nodes = set(nodes)
    joined = []
    for a, b, value in resistors:
        a, b = (name if node in nodes else node for node in (a, b))
        if a != b:
            joined.append((a, b, value))
    return joined


def resistance_between(resistors, first, second):
    """Resistance between the nodes of first tied together and the nodes of second tied together (ohm)."""
    first, second = set(first), set(second)
    if not first or not second:
        raise ParasiticError("no nodes to measure a resistance between")
    if first & second:
        return 0.0
    # Name the tied start with a space, which no extracted node name holds
    start = " first"
    return effective_resistance(tied(resistors, first, start), start, second)


def switch_wiring(resistors, devices, nets=NETS["z1_path"]):
    """Wiring resistance of each side of the path switch: X port to the X diffusions, S plate to the S diffusions."""
    # Take the switch from X and the fixed plate on S, leaving out the trim bank's switches and plates
    mos = [nodes for model, nodes in devices if model.startswith("sg13_lv_")
           and any(net(node, nets) == "X" for node in (nodes[0], nodes[2]))]
    plates = [nodes for model, nodes in devices if model == "cap_cmim" and any(net(node, nets) == "S" for node in nodes)]
    if not mos or len(plates) != 1:
        raise ParasiticError("a z1_path netlist needs the switch and exactly one path capacitor on S")
    ends = {side: {node for nodes in mos for node in (nodes[0], nodes[2]) if net(node, nets) == side} for side in SIDES}
    plate_s = [node for node in plates[0] if net(node, nets) == "S"]
    if not plate_s or not ends["X"] or not ends["S"]:
        raise ParasiticError("the switch does not connect X to the S plate")
    return {"X": effective_resistance(resistors, "X", ends["X"]),
            "S": effective_resistance(resistors, plate_s[0], ends["S"])}


def gm1_wiring(resistors, devices, nets=NETS["gm1"]):
    """Wiring resistance of gm1 (ohm) for each of WIRES, the device terminals of each end tied."""
    def nets_of(nodes):
        return {net(node, nets) for node in nodes}

    def on(name, elements):
        return {node for nodes in elements for node in nodes if net(node, nets) == name}

    mos = [nodes for model, nodes in devices if model.startswith("sg13_lv_")]
    plates = [nodes for model, nodes in devices if model == "cap_cmim"]
    rppd = [nodes for model, nodes in devices if model == "rppd"]
    inputs = [nodes for nodes in plates if nets_of(nodes) == {"IN", "G"}]
    feedback = [nodes for nodes in plates if nets_of(nodes) == {"IN", "FB"}]
    resistor = [nodes[:2] for nodes in rppd if nets_of(nodes[:2]) == {"OUT", "FB"}]
    if not mos or not inputs or len(feedback) != 1 or len(resistor) != 1:
        raise ParasiticError("a gm1 netlist needs the inverter, the C_IN plates, one C_FB plate and one R_F")
    drains = {node for nodes in mos for node in (nodes[0], nodes[2]) if net(node, nets) == "OUT"}
    gates = {nodes[1] for nodes in mos if net(nodes[1], nets) == "G"}
    ends = {
        "IN": ({"IN"}, on("IN", inputs + feedback)),
        "G": (on("G", inputs), gates),
        "OUT": ({"OUT"}, drains),
        "RF_OUT": ({"OUT"}, on("OUT", resistor)),
        "FB": (on("FB", resistor), on("FB", feedback)),
    }
    return {key: resistance_between(resistors, first, second) for key, (first, second) in ends.items()}


def reduce(path, cell):
    """Lumped pair capacitances (F) of an extracted cell, and its wiring in series with the model's elements (ohm)."""
    if cell not in NETS:
        raise ParasiticError(f"no nets known for cell {cell!r}")
    resistors, capacitors, devices = read_netlist(path)
    pairs = lumped(capacitors, NETS[cell])
    present = {net(node, NETS[cell]) for a, b, _ in capacitors for node in (a, b)}
    missing = [name for name in NETS[cell] if name not in present and name not in BANK_NETS]
    if missing:
        raise ParasiticError(f"{path}: no capacitance on {', '.join(missing)}, so this is not an extracted {cell}")
    result = {"capacitance": {key: pairs.get(key, 0.0) for key in PAIRS[cell]},
              "totals": node_totals(pairs, NETS[cell])}
    result["resistance"] = (switch_wiring if cell == "z1_path" else gm1_wiring)(resistors, devices)
    return result


# Features of a sizing

def plate(entry):
    width, length = entry["w_um"] + 2 * MIM_C, entry["l_um"] + 2 * MIM_C
    return entry["plates"] * width * length, entry["plates"] * 2 * (width + length)


def features(sizing, group):
    """Feature values of a loaded sizing for one group of the table."""
    if group == "z1_path":
        path = sizing["z1_path"]
        area, perimeter = plate(path["capacitor"])
        values = {"one": 1.0, "switch_w_um": path["switch"]["w_um"], "plate_area_um2": area, "plate_perimeter_um": perimeter,
                  "trim_switch_w_um": 0.0, "trim_plate_area_um2": 0.0, "trim_plate_perimeter_um": 0.0}
        if sizing_file.has_trim(sizing):
            unit_area, unit_perimeter = plate(path["trim_capacitor"])
            plates = 2 ** sizing_file.TRIM_BITS - 1
            values.update(trim_switch_w_um=plates * path["trim_switch"]["w_um"], trim_plate_area_um2=plates * unit_area,
                          trim_plate_perimeter_um=plates * unit_perimeter)
        return values
    if group == "gm1":
        amplifier = sizing["gm1"]
        return {"one": 1.0, "inverter_w_um": amplifier["nmos"]["w_um"] + amplifier["pmos"]["w_um"],
                "input_plate_area_um2": plate(amplifier["input_capacitor"])[0],
                "feedback_plate_area_um2": plate(amplifier["feedback_capacitor"])[0]}
    if group == "resistance":
        return {"one": 1.0, "per_switch_w": 1 / sizing["z1_path"]["switch"]["w_um"]}
    if group == "gm1_resistance":
        # The IN wiring runs down the gap beside the input plates, so it scales with their length
        amplifier = sizing["gm1"]
        return {"one": 1.0, "per_inverter_w": 1 / (amplifier["nmos"]["w_um"] + amplifier["pmos"]["w_um"]),
                "input_plate_length_um": amplifier["input_capacitor"]["l_um"]}
    raise ParasiticError(f"no features for {group!r}")


def _vector(sizing, group):
    values = features(sizing, group)
    return np.array([values[name] for name in FEATURES[group]])


# Fitting set

def path_sizing(base, switch_w, side):
    sizing = copy.deepcopy(base)
    sizing["z1_path"]["switch"].update(w_um=switch_w, ng=max(1, round(switch_w / SWITCH_FINGER_UM)))
    sizing["z1_path"]["capacitor"].update(w_um=side, l_um=side, plates=1)
    return sizing


def gm1_sizing(base, nmos_w, feedback_side, input_side):
    sizing = copy.deepcopy(base)
    pmos_w = PMOS_RATIO * nmos_w
    sizing["gm1"]["nmos"].update(w_um=nmos_w, ng=max(1, round(nmos_w / NMOS_FINGER_UM)))
    sizing["gm1"]["pmos"].update(w_um=pmos_w, ng=max(1, round(pmos_w / PMOS_FINGER_UM)))
    sizing["gm1"]["feedback_capacitor"].update(w_um=feedback_side, l_um=feedback_side)
    sizing["gm1"]["input_capacitor"].update(w_um=input_side, l_um=input_side)
    return sizing


def bank_sizing(base, switch_w, side, unit_side, finger):
    sizing = path_sizing(base, switch_w, side)
    sizing["z1_path"]["trim_capacitor"] = {"w_um": unit_side, "l_um": unit_side, "plates": 1}
    sizing["z1_path"]["trim_switch"] = {"w_um": 2 * finger, "l_um": sizing["z1_path"]["switch"]["l_um"], "ng": 2}
    return sizing


def _members(base, paths, amplifiers, banks=()):
    """(name, cell, sizing) of each (switch W, plate side) of z1_path, each trim bank and (nmos W, plate sides) of gm1."""
    members = [(f"z1_path_w{switch_w}_c{side}", "z1_path", path_sizing(base, switch_w, side)) for switch_w, side in paths]
    members += [(f"z1_path_w{switch_w}_c{side}_t{unit:g}_f{finger:g}", "z1_path", bank_sizing(base, switch_w, side, unit, finger))
                for switch_w, side, unit, finger in banks]
    members += [(f"gm1_n{nmos_w}_fb{feedback}_in{inputs}", "gm1", gm1_sizing(base, nmos_w, feedback, inputs))
                for nmos_w, feedback, inputs in amplifiers]
    return members


def fitting_set(base):
    """(name, cell, sizing) of every member of the fitting set."""
    return _members(base, [(switch_w, side) for switch_w in SWITCH_WIDTHS for side in PLATE_SIDES], GM1_SET, BANK_SET)


def held_out(base):
    """(name, cell, sizing) of the sizings that check the fit."""
    return _members(base, HELD_OUT["z1_path"], HELD_OUT["gm1"], HELD_OUT["bank"])


def extract_member(name, cell, sizing, folder=BUILD):
    """Write, draw and extract one member; returns its reduction."""
    member = Path(folder) / name
    member.mkdir(parents=True, exist_ok=True)
    sizing_path = member / "sizing.json"
    sizing_path.write_text(json.dumps(sizing, indent=1) + "\n")
    sizing_file.load(sizing_path)
    netlists = extracted.extract(sizing_path, member, cells=(cell,))
    return reduce(netlists[cell], cell)


def extract_all(members, folder=BUILD):
    """Extract every (name, cell, sizing) member over the run pool; returns their reductions in order."""
    workers = min(spice.pool_size(), len(members))
    print(f"parasitics: drawing and extracting {len(members)} sizings into {folder}, {workers} at a time", flush=True)
    results = [None] * len(members)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(extract_member, *member, folder): index for index, member in enumerate(members)}
        for done, future in enumerate(as_completed(futures), start=1):
            index = futures[future]
            results[index] = future.result()
            print(f"parasitics: {done}/{len(members)} {members[index][0]}", flush=True)
    return results


# Fit

def fit(rows, group, keys):
    """Least-squares coefficients of each key over the group's features; rows are (sizing, values)."""
    if len(rows) < len(FEATURES[group]):
        raise ParasiticError(f"{group}: {len(rows)} sizings cannot fit {len(FEATURES[group])} coefficients")
    design = np.array([_vector(sizing, group) for sizing, _ in rows])
    coefficients, residuals = {}, {}
    for key in keys:
        target = np.array([values[key] for _, values in rows])
        solution, *_ = np.linalg.lstsq(design, target, rcond=None)
        coefficients[key] = [float(value) for value in solution]
        residuals[key] = float(np.max(np.abs(design @ solution - target)))
    return coefficients, residuals


def build_table(members):
    """Fit the table from (name, cell, sizing, reduction) members."""
    table = {}
    for cell in NETS:
        rows = [(sizing, reduction["capacitance"]) for _, member_cell, sizing, reduction in members if member_cell == cell]
        coefficients, residuals = fit(rows, cell, PAIRS[cell])
        table[cell] = {"features": list(FEATURES[cell]),
                       "capacitance_f": coefficients, "largest_residual_f": residuals,
                       "members": [name for name, member_cell, _, _ in members if member_cell == cell]}
    for cell, group, keys in (("z1_path", "resistance", SIDES), ("gm1", "gm1_resistance", WIRES)):
        rows = [(sizing, reduction["resistance"]) for _, member_cell, sizing, reduction in members if member_cell == cell]
        coefficients, residuals = fit(rows, group, keys)
        table[group] = {"features": list(FEATURES[group]), "ohm": coefficients, "largest_residual_ohm": residuals}
    return table


def _toml_value(value):
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(_toml_value(item) for item in value) + "]"
    return f"{float(value):.6g}"


def write_table(table, path=TABLE, source="sizing/gm1_z1_tile.json"):
    lines = [f"# Generated by python -m bareareasizer.parasitics fit from {source}; edit the generator, not this file",
             "# Capacitance of each pair of nets (F), the switch's series wiring and the wiring of gm1 (ohm), "
             "linear in the features"]
    for group, entry in table.items():
        lines += ["", f"[{group}]"]
        for key, value in entry.items():
            if not isinstance(value, dict):
                lines.append(f"{key} = {_toml_value(value)}")
        for key, value in entry.items():
            if isinstance(value, dict):
                lines += ["", f"[{group}.{key}]"] + [f'"{name}" = {_toml_value(item)}' for name, item in value.items()]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def read_table(path=TABLE):
    """Read and check a parasitic table."""
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except OSError as error:
        raise ParasiticError(f"{path}: cannot read the parasitic table ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise ParasiticError(f"{path}: not valid TOML ({error})") from None
    for group, keys, values in GROUPS:
        entry = table.get(group)
        if not isinstance(entry, dict) or entry.get("features") != list(FEATURES[group]):
            raise ParasiticError(f"{path}: [{group}] is missing or has other features than {', '.join(FEATURES[group])}")
        coefficients = entry.get(values)
        for key in keys:
            row = coefficients.get(key) if isinstance(coefficients, dict) else None
            if (not isinstance(row, list) or len(row) != len(FEATURES[group])
                    or not all(isinstance(item, (int, float)) and math.isfinite(item) for item in row)):
                raise ParasiticError(f"{path}: [{group}.{values}] needs {len(FEATURES[group])} numbers for {key}")
    return table


def terms(table, sizing):
    """The table's pair capacitances (F) of both cells and the wiring of the switch and of gm1 (ohm) at a loaded sizing."""
    result = {}
    for group, _, values in GROUPS:
        vector = _vector(sizing, group)
        result[group] = {key: max(0.0, float(np.dot(row, vector))) for key, row in table[group][values].items()}
    return result


def predicted_totals(table, sizing, cell):
    pairs = terms(table, sizing)[cell]
    return node_totals(pairs, NETS[cell])


# Command line

def command_fit(args):
    base = sizing_file.load(args.sizing)
    members = fitting_set(base)
    start = time.monotonic()
    reductions = extract_all(members)
    reduced = [(name, cell, sizing, reduction) for (name, cell, sizing), reduction in zip(members, reductions)]
    table = build_table(reduced)
    path = write_table(table, args.table, args.sizing)
    print(f"parasitics: wrote {path} in {time.monotonic() - start:.0f} s")
    for cell in NETS:
        worst = max(table[cell]["largest_residual_f"].items(), key=lambda item: item[1])
        print(f"parasitics: {cell} largest residual {worst[1] * 1e15:.2f} fF ({worst[0]})")
    for group in ("resistance", "gm1_resistance"):
        worst = max(table[group]["largest_residual_ohm"].items(), key=lambda item: item[1])
        print(f"parasitics: {group} largest residual {worst[1]:.4f} ohm ({worst[0]})")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bareareasizer.parasitics")
    commands = parser.add_subparsers(dest="command", required=True)
    sub = commands.add_parser("fit", help="draw, extract and fit the fitting set, and write the table")
    sub.add_argument("--sizing", default="sizing/hand.json", help="base sizing of the fitting set")
    sub.add_argument("--table", default=str(TABLE))
    sub.set_defaults(function=command_fit)
    args = parser.parse_args(argv)
    try:
        args.function(args)
    except (ParasiticError, extracted.ExtractionError, sizing_file.SizingError) as error:
        print(f"parasitics: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
