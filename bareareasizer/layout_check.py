"""Layout checks of the tile"""

import argparse
import math
import re
import sys
from collections import defaultdict
from pathlib import Path

from . import device_check

# Agreement limits over the eight paths, as (largest - smallest) / largest
LENGTH_LIMIT = 0.01
LO_CAPACITANCE_LIMIT = 0.02
PATH_CAPACITOR_LIMIT = 0.01

# Wiring levels of the LO lines (GDS layer, datatype 0) and the vias between them, bottom up
WIRING = (("Metal1", 8), ("Via1", 19), ("Metal2", 10), ("Via2", 29), ("Metal3", 30), ("Via3", 49), ("Metal4", 50))
METALS = ("Metal1", "Metal2", "Metal3", "Metal4")
TEXT = 25
LO_LABEL = re.compile(r"^LO([1-8])$")
PATHS = 8

# cap_cmim of the kit: area and fringe capacitance (F per um2 and per um)
CMIM_AREA = 1.5e-15
CMIM_FRINGE = 40e-18
CARD_PATH = re.compile(r"^xpath(\d+)_", re.IGNORECASE)


class LayoutCheckError(ValueError):
    """A layout or netlist that the checks cannot read, or a figure past its limit."""


def spread(values):
    """(largest - smallest) / largest of positive values."""
    values = [float(value) for value in values]
    if not values or not all(math.isfinite(value) and value > 0 for value in values):
        raise LayoutCheckError(f"values {values} must be positive and finite")
    return (max(values) - min(values)) / max(values)


def hold(name, values, limit):
    """Fail when the values of the eight paths spread past the limit; returns the spread."""
    if sorted(values) != list(range(1, PATHS + 1)):
        raise LayoutCheckError(f"{name}: {len(values)} paths found, {PATHS} expected")
    found = spread(values.values())
    if found > limit:
        low = min(values, key=values.get)
        high = max(values, key=values.get)
        raise LayoutCheckError(f"{name} spreads {100 * found:.3f} % over the paths (limit {100 * limit:g} %): "
                               f"path {low} {values[low]:.6g}, path {high} {values[high]:.6g}")
    return found


def polygon_length(polygon):
    """Centreline length of a wire polygon: the long side of the rectangle of equal area and perimeter."""
    area, perimeter = polygon.area(), polygon.perimeter()
    quarter = perimeter / 4
    return quarter + math.sqrt(max(quarter * quarter - area, 0.0))


def lo_wires(gds, cell="gm1_z1_tile"):
    """Length (um) of each LO net's metal on each level, traced from the LOk label of the top cell."""
    import klayout.db as db

    layout = db.Layout()
    try:
        layout.read(str(gds))
    except (RuntimeError, OSError) as error:
        raise LayoutCheckError(f"{gds}: cannot read the layout ({error})") from None
    top = layout.cell(cell)
    if top is None:
        raise LayoutCheckError(f"{gds}: no cell {cell}")

    # Extract the nets of the wiring levels
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    levels = {name: extractor.make_layer(layout.layer(number, 0), name) for name, number in WIRING}
    for name, _ in WIRING:
        extractor.connect(levels[name])
    for lower, via, upper in zip(WIRING[0::2], WIRING[1::2], WIRING[2::2]):
        extractor.connect(levels[lower[0]], levels[via[0]])
        extractor.connect(levels[via[0]], levels[upper[0]])
    extractor.extract_netlist()

    # Find each LO label and the net under it
    found = {}
    for name, number in WIRING:
        if name not in METALS:
            continue
        index = layout.find_layer(number, TEXT)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            match = LO_LABEL.match(shape.text_string) if shape.is_text() else None
            if not match:
                continue
            path = int(match.group(1))
            if path in found:
                raise LayoutCheckError(f"{gds}: LO{path} is labelled twice")
            net = extractor.probe_net(levels[name], db.DPoint(shape.dtext.x, shape.dtext.y))
            if net is None:
                raise LayoutCheckError(f"{gds}: the LO{path} label sits on no {name}")
            lengths = {}
            for metal in METALS:
                region = extractor.shapes_of_net(net, levels[metal], True).merged()
                lengths[metal] = sum(polygon_length(polygon.to_dtype(layout.dbu)) for polygon in region.each())
            found[path] = lengths
    missing = [f"LO{path}" for path in range(1, PATHS + 1) if path not in found]
    if missing:
        raise LayoutCheckError(f"{gds}: no label {', '.join(missing)} on the wiring levels of {cell}")
    return found


def check_lo_wires(found, limit=LENGTH_LIMIT):
    """Hold the total length and each level's length of the eight LO lines to the limit; returns the spreads."""
    spreads = {"total": hold("LO wire length", {path: sum(lengths.values()) for path, lengths in found.items()}, limit)}
    for metal in METALS:
        values = {path: lengths[metal] for path, lengths in found.items()}
        if all(value == 0 for value in values.values()):
            continue
        if any(value == 0 for value in values.values()):
            empty = [f"LO{path}" for path, value in values.items() if value == 0]
            raise LayoutCheckError(f"{metal}: {', '.join(empty)} use no {metal} while other LO lines do")
        spreads[metal] = hold(f"LO wire length on {metal}", values, limit)
    return spreads


def cards(text):
    """Element lines of a SPICE netlist with continuations joined, lower case."""
    try:
        return device_check.cards(text)
    except device_check.DeviceCheckError as error:
        raise LayoutCheckError(str(error)) from None


def net_of(node):
    """Net of an extracted node: a net's other pieces are NAME__*."""
    return node.split("__", 1)[0]


def value_of(text):
    match = re.match(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[afpnumk])?$", text.lower())
    if not match:
        raise LayoutCheckError(f"{text!r} is not a capacitance")
    scale = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def lo_capacitances(text):
    """Wiring capacitance (F) on each LO net: every capacitor with one end on the net, the other off it."""
    totals = defaultdict(float)
    for card in cards(text):
        words = card.split()
        if words[0][0] != "c":
            continue
        if len(words) < 4:
            raise LayoutCheckError(f"capacitor card {card!r} must have two nodes and a value")
        first, second = net_of(words[1]).upper(), net_of(words[2]).upper()
        if first == second:
            continue
        for net in (first, second):
            match = LO_LABEL.match(net)
            if match:
                totals[int(match.group(1))] += value_of(words[3])
    missing = [f"LO{path}" for path in range(1, PATHS + 1) if path not in totals]
    if missing:
        raise LayoutCheckError(f"the extracted netlist has no capacitor on {', '.join(missing)}")
    return dict(totals)


def parameters(words):
    found = {}
    for word in words:
        if "=" in word:
            key, value = word.split("=", 1)
            found[key.lower()] = value
    return found


def path_capacitors(text):
    """Capacitance (F) of each path's fixed plate and of all its plates, from the cap_cmim devices of the netlist.

    A plate belongs to the path whose flattened node (xpathN_...) its bottom plate is on.
    """
    fixed, total = defaultdict(float), defaultdict(float)
    for card in cards(text):
        words = card.split()
        positional = [word for word in words if "=" not in word]
        if words[0][0] != "x" or positional[-1] != "cap_cmim":
            continue
        if len(positional) != 4:
            raise LayoutCheckError(f"cap_cmim card {card!r} must have two nodes")
        match = CARD_PATH.match(positional[2])
        if not match:
            continue
        values = parameters(words)
        try:
            width = value_of(values["w"]) * 1e6
            length = value_of(values["l"]) * 1e6
            count = float(values.get("m", "1"))
        except KeyError as missing:
            raise LayoutCheckError(f"cap_cmim card {card!r} has no {missing.args[0]}") from None
        capacitance = count * (CMIM_AREA * width * length + CMIM_FRINGE * 2 * (width + length))
        path = int(match.group(1))
        total[path] += capacitance
        if net_of(positional[2]).endswith("_s"):
            fixed[path] += capacitance
    if len(total) != PATHS or len(fixed) != PATHS:
        raise LayoutCheckError(f"the extracted netlist has plates on {len(total)} paths and fixed plates on "
                               f"{len(fixed)}, {PATHS} expected")
    return dict(fixed), dict(total)


def check_netlist(text):
    """Hold the LO net capacitances and the path capacitors of an extracted tile netlist; returns the figures."""
    capacitances = lo_capacitances(text)
    fixed, total = path_capacitors(text)
    return {
        "lo_capacitance": (capacitances, hold("LO net capacitance", capacitances, LO_CAPACITANCE_LIMIT)),
        "fixed_plate": (fixed, hold("fixed path capacitor", fixed, PATH_CAPACITOR_LIMIT)),
        "path_capacitor": (total, hold("path capacitor with its bank", total, PATH_CAPACITOR_LIMIT)),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bareareasizer.layout_check",
                                     description="hold the tile's LO lines and path capacitors to their matching limits")
    parser.add_argument("--gds", required=True, help="layout of the tile")
    parser.add_argument("--extracted", required=True, help="netlist of the tile from signoff extract")
    args = parser.parse_args(argv)
    try:
        wires = lo_wires(args.gds)
        spreads = check_lo_wires(wires)
        text = Path(args.extracted).read_text()
        figures = check_netlist(text)
    except (LayoutCheckError, OSError) as error:
        print(f"layout_check: error: {error}", file=sys.stderr)
        return 1
    for path, lengths in sorted(wires.items()):
        shown = ", ".join(f"{metal} {value:.2f}" for metal, value in lengths.items() if value)
        print(f"layout_check: LO{path}: {sum(lengths.values()):.2f} um ({shown})")
    print(f"layout_check: LO wire lengths spread {100 * spreads['total']:.3f} % (limit {100 * LENGTH_LIMIT:g} %)")
    for name, (values, found) in figures.items():
        print(f"layout_check: {name} from {min(values.values()) * 1e15:.2f} to {max(values.values()) * 1e15:.2f} fF, "
              f"spread {100 * found:.3f} %")
    return 0


if __name__ == "__main__":
    sys.exit(main())
