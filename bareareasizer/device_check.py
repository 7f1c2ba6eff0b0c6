"""Device terminal voltages"""

import argparse
import itertools
import re
import sys
from collections import namedtuple
from pathlib import Path

# Rating of every device of the tile: the 1.2 V supply plus 10 %
LIMIT_V = 1.32

# Kit devices by subcircuit name, with their terminals in netlist order
TERMINALS = {
    "sg13_lv_nmos": ("d", "g", "s", "b"),
    "sg13_lv_pmos": ("d", "g", "s", "b"),
    "cap_cmim": ("plus", "minus"),
    "rppd": ("1", "2", "bn"),
    "rsil": ("1", "2", "bn"),
    "rhigh": ("1", "2", "bn"),
}

# Elements that are wires or sources, not rated devices
PASSIVE = set("rclvie")
GROUND = {"0", "gnd"}
PRINTED = re.compile(r"^\s*(devv_\d+)\s*=\s*(\S+)\s*$", re.MULTILINE)

Device = namedtuple("Device", "name model nodes")
Pair = namedtuple("Pair", "device first second node_first node_second")


class DeviceCheckError(ValueError):
    """A netlist, a printed figure or a voltage that fails the device check."""


def cards(text):
    """Lines of a SPICE netlist with continuations joined and comments dropped, lower case."""
    joined = []
    for line in text.lower().splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise DeviceCheckError("the netlist starts with a continuation line")
            joined[-1] += " " + stripped[1:]
            continue
        joined.append(stripped.split(";")[0].split("$ ")[0].strip())
    return [card for card in joined if card]


def subcircuits(text):
    """Body cards of every subcircuit by name, with its port names."""
    found = {}
    name = None
    for card in cards(text):
        words = card.split()
        if words[0] == ".subckt":
            if name is not None:
                raise DeviceCheckError(f"subcircuit {words[1]} starts inside {name}")
            ports = [word for word in words[2:] if "=" not in word]
            name, body = words[1], []
            found[name] = (ports, body)
        elif words[0] == ".ends":
            if name is None:
                raise DeviceCheckError("an .ends line closes no subcircuit")
            name = None
        elif name is not None and not card.startswith("."):
            body.append(card)
    if name is not None:
        raise DeviceCheckError(f"subcircuit {name} has no .ends line")
    return found


def top_cards(deck):
    """Top-level X cards of a deck, outside any subcircuit and the control block."""
    found, depth = [], 0
    for card in cards(re.split(r"(?im)^\s*\.control", deck)[0]):
        if card.startswith(".subckt"):
            depth += 1
        elif card.startswith(".ends"):
            depth -= 1
        elif depth == 0 and card.startswith("x"):
            found.append(card)
    return found


def instance(card):
    """Nodes and subcircuit name of an X card."""
    words = [word for word in card.split() if "=" not in word]
    if len(words) < 3:
        raise DeviceCheckError(f"instance card {card!r} names no nodes and subcircuit")
    return words[0], words[1:-1], words[-1]


def devices(text, top):
    """Every kit device below the top-level X cards, with the ngspice names of its nodes."""
    library = subcircuits(text)
    found = []

    def walk(cards_in, path, mapping):
        for card in cards_in:
            letter = card[0]
            if letter != "x":
                if letter == "m":
                    words = card.split()
                    nodes = [name_of(node, path, mapping) for node in words[1:5]]
                    found.append(Device(path + words[0], "mos", dict(zip(("d", "g", "s", "b"), nodes))))
                    continue
                if letter in PASSIVE:
                    continue
                raise DeviceCheckError(f"card {card!r} is no device the check knows")
            name, nodes, model = instance(card)
            nodes = [name_of(node, path, mapping) for node in nodes]
            if model in library:
                ports, body = library[model]
                if len(ports) != len(nodes):
                    raise DeviceCheckError(f"{path + name}: {len(nodes)} nodes for the {len(ports)} ports of {model}")
                walk(body, f"{path}{name}.", dict(zip(ports, nodes)))
            elif model in TERMINALS:
                terminals = TERMINALS[model]
                if len(nodes) != len(terminals):
                    raise DeviceCheckError(f"{path + name}: {len(nodes)} nodes for the {len(terminals)} terminals "
                                           f"of {model}")
                found.append(Device(path + name, model, dict(zip(terminals, nodes))))
            else:
                raise DeviceCheckError(f"{path + name}: subcircuit {model} is neither in the netlist nor a kit device")

    walk(top, "", {})
    if not found:
        raise DeviceCheckError("the netlist holds no device")
    return found


def name_of(node, path, mapping):
    """ngspice name of a node inside the instance at path."""
    if node in mapping:
        return mapping[node]
    if node in GROUND:
        return "0"
    return path + node


def pairs(found):
    """Every terminal pair of every device on two different nodes."""
    result = []
    for device in found:
        for first, second in itertools.combinations(device.nodes, 2):
            node_first, node_second = device.nodes[first], device.nodes[second]
            if node_first != node_second:
                result.append(Pair(device.name, first, second, node_first, node_second))
    return result


def voltage(node):
    return "0" if node == "0" else f"v({node})"


def difference(pair):
    if pair.node_second == "0":
        return voltage(pair.node_first)
    if pair.node_first == "0":
        return voltage(pair.node_second)
    return f"{voltage(pair.node_first)}-{voltage(pair.node_second)}"


def save_lines(found_pairs):
    """ngspice save commands of every node the pairs read."""
    nodes = sorted({node for pair in found_pairs for node in (pair.node_first, pair.node_second) if node != "0"})
    return [f"save {' '.join(voltage(node) for node in nodes[start:start + 20])}" for start in range(0, len(nodes), 20)]


def measure_lines(found_pairs):
    """ngspice lines that print the largest magnitude across each pair over the whole transient."""
    lines = []
    for index, pair in enumerate(found_pairs):
        lines.append(f"let devv_{index} = vecmax(abs({difference(pair)}))")
        lines.append(f'echo "devv_{index} = $&devv_{index}"')
    return lines


def read(log, found_pairs):
    """Largest voltage of each pair from a run's log; every pair must be printed once as a number."""
    values = {}
    for name, text in PRINTED.findall(log):
        if name in values:
            raise DeviceCheckError(f"{name} is printed twice")
        try:
            values[name] = float(text)
        except ValueError:
            raise DeviceCheckError(f"{name} = {text!r} is not a number") from None
    missing = [index for index in range(len(found_pairs)) if f"devv_{index}" not in values]
    if missing:
        raise DeviceCheckError(f"the run printed no voltage for {len(missing)} of {len(found_pairs)} device pairs, "
                               f"first {describe(found_pairs[missing[0]])}")
    extra = set(values) - {f"devv_{index}" for index in range(len(found_pairs))}
    if extra:
        raise DeviceCheckError(f"the run printed {sorted(extra)[0]}, which names no device pair")
    return [(pair, values[f"devv_{index}"]) for index, pair in enumerate(found_pairs)]


def describe(pair):
    return f"{pair.device} {pair.first}-{pair.second} ({pair.node_first}, {pair.node_second})"


def largest(read_pairs):
    """The pair with the largest voltage and its value."""
    if not read_pairs:
        raise DeviceCheckError("no device pair to judge")
    for pair, value in read_pairs:
        if not (value >= 0 and value < float("inf")):
            raise DeviceCheckError(f"{describe(pair)}: {value} V is not a finite magnitude")
    return max(read_pairs, key=lambda item: item[1])


def judge(read_pairs, limit=LIMIT_V):
    """The largest pair and its voltage; fails when it passes the limit."""
    pair, value = largest(read_pairs)
    if value > limit:
        raise DeviceCheckError(f"{describe(pair)} reaches {value:.4f} V, over the {limit:g} V rating")
    return pair, value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bareareasizer.device_check",
                                     description="hold every device terminal pair of a transient run to its rating")
    parser.add_argument("--netlist", required=True, help="cell netlist the deck includes")
    parser.add_argument("--deck", required=True, help="bench deck whose top-level X cards place the cells")
    parser.add_argument("--log", required=True, help="ngspice log of the run, which printed the devv_N lines")
    parser.add_argument("--limit", type=float, default=LIMIT_V)
    args = parser.parse_args(argv)
    try:
        texts = [Path(path).read_text() for path in (args.netlist, args.deck, args.log)]
        found_pairs = pairs(devices(texts[0], top_cards(texts[1])))
        pair, value = judge(read(texts[2], found_pairs), args.limit)
    except (OSError, DeviceCheckError) as error:
        print(f"device_check: error: {error}", file=sys.stderr)
        return 1
    print(f"device_check: {len(found_pairs)} pairs, largest {describe(pair)} at {value:.4f} V")
    return 0


if __name__ == "__main__":
    sys.exit(main())
