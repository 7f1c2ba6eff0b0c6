"""Reduction of an extracted netlist"""

import argparse
import heapq
import math
import re
import sys
import time
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

from . import fill_extraction, spice
from .devices import SUPPLY_V
from .layout_check import CMIM_AREA, CMIM_FRINGE

GENERATOR = "bareareasizer.reduction"
GROUND = fill_extraction.GROUND

# Resistors inside one device's straps are shorted below this fraction of the device's on-resistance (for
# MIM units, of their reactance at the highest LO setting). Where the strap joins the device's own fingers it
# carries the difference between their currents, but a strap piece that is also the net's way on to the
# bank's plates carries a finger's whole current. At 70 % the trim straps of 30 to 66 % were shorted, and on
# the redrawn tile that moved the band at fast_cold, 0.5 GHz and code 13 by -0.65 MHz of half-width and
# +0.78 dB of rejection against the full netlist (make reduction-check), while 30 % held it to 0.05.
STRAP_FRACTION = 0.3

# Plates of different MIM groups on one net (the common plate of a trim bank) carry each group's own
# current, not a difference, so the resistors between them are shorted only under this fraction
SHARED_FRACTION = 0.01

# MIM plates keep their wiring. Shorting the straps of the trim bank's plates moved the band of the tile
# at fast_cold, 0.5 GHz and code 13 by -0.75 MHz of half-width and +0.80 dB of rejection against the full
# netlist (make reduction-check), while the MOS straps and the quick nodes moved it by under 0.05.
MIM_STRAPS = False

# Wiring nodes are eliminated when their time constant is under this fraction of the LO period at the
# highest setting (5 ps at 2 GHz). The LO edges are 20 ps, so such a node follows every edge.
QUICK_FRACTION = 0.01
HIGHEST_LO_HZ = 2e9

# A quick node goes only where its elimination adds no more elements than it removes. A node of many links
# leaves a dense block of resistors and capacitors, and on the tile the unrestricted elimination made every
# time point twice as costly as the netlist without it.
FILL_LIMIT = 0

# On-resistance of 1 um of nmos at full drive (ohm um): the switch's 22.1 ohm at 24 um at fast_cold, the
# lowest of the five corners in the device characterisation. The pmos gets the same figure, which is
# below its own, so its straps are shorted less, never more.
ON_RESISTANCE_OHM_UM = 530.0

# Devices the reduction knows, with their terminal counts
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
CAPACITOR = "cap_cmim"
TERMINALS = {"sg13_lv_nmos": 4, "sg13_lv_pmos": 4, "cap_cmim": 2, "rppd": 3}

# Parameters that a merged MOS card carries as the mean over its fingers; m multiplies them back
AVERAGED = ("as", "ad", "ps", "pd")
SWAPPED = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}

# Every net's total after the reduction must equal the input's to this fraction (rounding only)
TOTAL_TOLERANCE = 1e-9

# Driving-point comparison of two netlists at a fixed operating point: tt, path 1's switch on and trim
# code 13, so that merged trim fingers conduct
AC_FREQUENCY = 1e9
AC_CORNER = "tt"
AC_LO_ON = 1
AC_CODE = 13
AC_TIE = 1e12
AC_LIMIT = 0.01
AC_TIMEOUT = 300

SUFFIX = re.compile(r"(meg|[tgkmunpfa])$", re.IGNORECASE)


class ReductionError(RuntimeError):
    """A netlist that cannot be read or reduced, or a reduction that fails its own checks."""


@dataclass
class Device:
    name: str
    model: str
    nodes: list
    parameters: list

    def parameter(self, key, default=None):
        for name, text in self.parameters:
            if name == key:
                try:
                    return fill_extraction.value(text, f"{self.name} {key}")
                except fill_extraction.FillExtractionError as error:
                    raise ReductionError(str(error)) from None
        if default is None:
            raise ReductionError(f"{self.name}: {self.model} card has no {key}")
        return default

    def card(self):
        words = [self.name, *self.nodes, self.model, *(f"{key}={text}" for key, text in self.parameters)]
        return " ".join(words)


@dataclass
class Network:
    """Resistors as conductances and capacitors, each kept both ways on every node."""
    conductance: dict = field(default_factory=lambda: defaultdict(dict))
    capacitance: dict = field(default_factory=lambda: defaultdict(dict))
    ties: list = field(default_factory=list)

    def add_conductance(self, first, second, siemens):
        if first == second:
            return
        self.conductance[first][second] = self.conductance[first].get(second, 0.0) + siemens
        self.conductance[second][first] = self.conductance[second].get(first, 0.0) + siemens

    def add_capacitance(self, first, second, farads):
        if first == second or farads == 0:
            return
        self.capacitance[first][second] = self.capacitance[first].get(second, 0.0) + farads
        self.capacitance[second][first] = self.capacitance[second].get(first, 0.0) + farads

    def resistors(self):
        return sorted((first, second, 1 / siemens) for first, links in self.conductance.items()
                      for second, siemens in links.items() if first < second)

    def capacitors(self):
        return sorted((first, second, farads) for first, links in self.capacitance.items()
                      for second, farads in links.items() if first < second)

    def couplings(self):
        return {(first, second): farads for first, second, farads in self.capacitors()}

    def nodes(self):
        found = set(self.conductance) | set(self.capacitance)
        found |= {node for first, second, _ in self.ties for node in (first, second)}
        return found - {GROUND}


@dataclass
class Group:
    """Fingers of one device: same model, w and l, gate net and channel nets, or MIM units between two nets."""
    label: str
    reference_ohms: float
    members: list = field(default_factory=list)


@dataclass
class Reduction:
    name: str
    source: Path
    ports: list
    before: list
    after: list
    devices: list
    network: Network
    groups: dict
    merged: dict
    eliminated: dict
    slow: dict
    dense: dict
    shorted: list
    renamed: dict
    counts: dict
    fractions: dict
    seconds: float = 0.0


# Reading

def device_of(written):
    """A device card as name, model, nodes and parameters; any model but the known ones is refused."""
    text = " ".join([written[0], *(line[1:] for line in written[1:])])
    words = text.split()
    name = words[0]
    if name[0].lower() == "m":
        positional, rest = words[1:6], words[6:]
    else:
        positional = [word for word in words[1:] if "=" not in word]
        rest = [word for word in words[1:] if "=" in word]
    if not positional:
        raise ReductionError(f"{name}: cannot read the device card {text!r}")
    model, nodes = positional[-1], positional[:-1]
    if model not in TERMINALS:
        raise ReductionError(f"{name}: unknown device {model}; the reduction knows {', '.join(TERMINALS)}")
    if len(nodes) != TERMINALS[model]:
        raise ReductionError(f"{name}: {model} needs {TERMINALS[model]} nodes, the card gives {len(nodes)}")
    parameters = []
    for word in rest:
        key, _, value = word.partition("=")
        if not key or not value:
            raise ReductionError(f"{name}: cannot read the parameter {word!r}")
        parameters.append((key.lower(), value))
    device = Device(name, model, nodes, parameters)
    for key in ("w", "l"):
        device.parameter(key)
    return device


def read(path):
    """Parse a flat extracted subcircuit of MOS, cap_cmim and rppd devices, R and C cards."""
    try:
        netlist = fill_extraction.read(path)
        devices = [device_of(written) for written, _ in netlist.devices]
    except fill_extraction.FillExtractionError as error:
        raise ReductionError(str(error)) from None
    return netlist, devices


def network_of(netlist):
    network = Network()
    for name, first, second, ohms, _ in netlist.resistors:
        if fill_extraction.is_tie(first, second, ohms):
            network.ties.append((first, second, ohms))
            continue

        # Refuse wiring between two nets, because the capacitance checks judge each net by its name
        if fill_extraction.net_of(first) != fill_extraction.net_of(second):
            raise ReductionError(f"{netlist.path}: {name} joins the nets {fill_extraction.net_of(first)} and "
                                 f"{fill_extraction.net_of(second)}; wiring must join pieces of one net")
        network.add_conductance(first, second, 1 / ohms)
    for first, second, farads in netlist.capacitors:
        network.add_capacitance(first, second, farads)
    return network


# Groups and their reference resistance

def group_key(device):
    net = fill_extraction.net_of
    if device.model in MOS:
        drain, gate, source, _ = device.nodes
        return (device.model, device.parameter("w"), device.parameter("l"), net(gate),
                tuple(sorted((net(drain), net(source)))))
    if device.model == CAPACITOR:
        return (device.model, device.parameter("w"), device.parameter("l"), *map(net, device.nodes))
    return None


def groups_of(devices):
    groups = {}
    for index, device in enumerate(devices):
        key = group_key(device)
        if key is None:
            continue
        if key not in groups:
            groups[key] = Group(label(key), 0.0)
        groups[key].members.append(index)
    for key, group in groups.items():
        count = sum(devices[index].parameter("m", 1.0) for index in group.members)
        width_um, length_um = key[1] * 1e6, key[2] * 1e6
        if key[0] in MOS:
            group.reference_ohms = ON_RESISTANCE_OHM_UM / (width_um * count)
        else:
            farads = count * (CMIM_AREA * width_um * length_um + CMIM_FRINGE * 2 * (width_um + length_um))
            group.reference_ohms = 1 / (2 * math.pi * HIGHEST_LO_HZ * farads)
    return groups


def label(key):
    size = f"w={key[1] * 1e6:g}u l={key[2] * 1e6:g}u"
    if key[0] in MOS:
        return f"{key[0]} {size}, gate {key[3]}, {key[4][0]}-{key[4][1]}"
    return f"{key[0]} {size}, {key[3]}-{key[4]}"


# Quick nodes

def time_constant(network, node):
    siemens = sum(network.conductance[node].values())
    farads = sum(network.capacitance.get(node, {}).values())
    return farads / siemens if siemens > 0 else math.inf


def eliminate_node(network, node):
    """Star-mesh transform of the node's conductances; its capacitors go to its neighbours by conductance."""
    neighbours = network.conductance.pop(node)
    for other in neighbours:
        del network.conductance[other][node]
    total = sum(neighbours.values())
    ordered = sorted(neighbours.items())
    for position, (first, first_siemens) in enumerate(ordered):
        for second, second_siemens in ordered[position + 1:]:
            network.add_conductance(first, second, first_siemens * second_siemens / total)

    # a share that lands on the capacitor's other end is within one net and is dropped
    capacitors = network.capacitance.pop(node, {})
    for other in capacitors:
        del network.capacitance[other][node]
    for other, farads in capacitors.items():
        for neighbour, siemens in neighbours.items():
            network.add_capacitance(neighbour, other, farads * siemens / total)


def growth(network, node):
    """Resistors and capacitors that eliminating node would add, less those it would remove."""
    neighbours = sorted(network.conductance[node])
    capacitors = network.capacitance.get(node, {})
    added = sum(1 for position, first in enumerate(neighbours) for second in neighbours[position + 1:]
                if second not in network.conductance[first])
    added += sum(1 for other in capacitors for neighbour in neighbours
                 if neighbour != other and other not in network.capacitance.get(neighbour, {}))
    return added - len(neighbours) - len(capacitors)


def eliminate_quick(network, held, limit, fill=FILL_LIMIT):
    """Eliminate the wiring nodes outside held whose time constant is under limit (s), fewest links first.

    A node whose elimination would add more than fill elements is kept. Returns the eliminated nodes, the
    wiring nodes kept as slow and those kept as dense, each with its time constant.
    """
    eliminated = {}
    candidates = {node for node in network.conductance if node not in held and network.conductance[node]}
    while True:
        slow, dense = {}, {}
        heap = [(len(network.conductance[node]), node) for node in sorted(candidates)]
        heapq.heapify(heap)
        done = len(eliminated)
        while heap:
            degree, node = heapq.heappop(heap)
            if node in eliminated or node in slow or node in dense:
                continue
            if degree != len(network.conductance[node]):
                heapq.heappush(heap, (len(network.conductance[node]), node))
                continue
            tau = time_constant(network, node)
            if tau >= limit:
                slow[node] = tau
            elif growth(network, node) > fill:
                dense[node] = tau
            else:
                eliminate_node(network, node)
                eliminated[node] = tau

        # look again at the kept nodes, whose links and capacitance the later eliminations changed
        if len(eliminated) == done:
            return eliminated, slow, dense
        candidates = set(slow) | set(dense)


# Straps and merging

class Union:
    def __init__(self, preferred):
        self.parent = {}
        self.preferred = preferred

    def find(self, node):
        root = node
        while self.parent.get(root, root) != root:
            root = self.parent[root]
        while self.parent.get(node, node) != root:
            self.parent[node], node = root, self.parent[node]
        return root

    def join(self, first, second):
        first, second = self.find(first), self.find(second)
        if first != second:
            keep, drop = sorted((first, second), key=self.preferred)
            self.parent[drop] = keep


def owner(device, position, key):
    """What a terminal belongs to for the strap rule.

    That is one MOS group's gate, its bulk or its channel terminals on one net, or the plates of every MIM
    unit of one size on one net.
    """
    net = fill_extraction.net_of(device.nodes[position])
    if device.model == CAPACITOR:
        return (CAPACITOR, key[1], key[2], net)
    if position == 1:
        return (key, "gate")
    if position == 3:
        return (key, "bulk")
    return (key, "channel", net)


def short_straps(network, devices, groups, ports, fraction, shared=SHARED_FRACTION, mim=MIM_STRAPS):
    """Resistors whose both ends carry one owner's terminals alone, under fraction of its least reference.

    A resistor between plates of more than one MIM group is held to shared instead. Returns the shorted
    resistors as (first, second, ohms, group key) and the node map.
    """
    owners, present = defaultdict(set), defaultdict(set)
    for key, group in groups.items():
        for index in group.members:
            for position, node in enumerate(devices[index].nodes):
                owners[node].add(owner(devices[index], position, key))
                present[node].add(key)
    for index, device in enumerate(devices):
        if group_key(device) is None:
            for position, node in enumerate(device.nodes):
                owners[node].add((None, index, position))

    shorted = []
    for first, second, ohms in network.resistors():
        if first in ports or second in ports or GROUND in (first, second):
            continue
        found = owners.get(first)
        if not found or len(found) != 1 or owners.get(second) != found:
            continue
        keys = present[first] | present[second]
        if sum(len(groups[key].members) for key in keys) < 2:
            continue
        if not mim and any(key[0] == CAPACITOR for key in keys):
            continue
        key = min(keys, key=lambda key: groups[key].reference_ohms)
        if ohms < (fraction if len(keys) == 1 else shared) * groups[key].reference_ohms:
            shorted.append((first, second, ohms, key))

    # name a merged node after a port, then a net's own name, then the shortest piece
    union = Union(lambda node: (node not in ports, "__" in node, len(node), node))
    for first, second, _, _ in shorted:
        union.join(first, second)
    return shorted, union


def renamed_network(network, union):
    renamed = Network(ties=[(union.find(first), union.find(second), ohms) for first, second, ohms in network.ties])
    for first, second, ohms in network.resistors():
        renamed.add_conductance(union.find(first), union.find(second), 1 / ohms)
    for first, second, farads in network.capacitors():
        renamed.add_capacitance(union.find(first), union.find(second), farads)
    return renamed


def spice_number(value, like):
    """Value written with the unit suffix of the text it replaces."""
    match = SUFFIX.search(like)
    if not match:
        return f"{value:.9g}"
    suffix = match.group(1)
    return f"{value / fill_extraction.SCALE[suffix.lower()]:.9g}{suffix}"


def oriented(device, union):
    """The device on its renamed nodes; a MOS is turned so its drain is the smaller name, as/ad and ps/pd with it."""
    nodes = [union.find(node) for node in device.nodes]
    parameters = list(device.parameters)
    if device.model in MOS and nodes[2] < nodes[0]:
        nodes[0], nodes[2] = nodes[2], nodes[0]
        values = dict(parameters)
        parameters = [(key, values[SWAPPED[key]] if key in SWAPPED and SWAPPED[key] in values else text)
                      for key, text in parameters]
    return Device(device.name, device.model, nodes, parameters)


def merge(devices, union):
    """Merge devices that share all their nodes, model and parameters into one card with m.

    Returns the cards and, for each card, the indices of the devices it holds.
    """
    found = {}
    for index, device in enumerate(devices):
        turned = oriented(device, union)
        if device.model in MOS or device.model == CAPACITOR:
            fixed = tuple((key, text) for key, text in turned.parameters if key not in AVERAGED and key != "m")
            key = (turned.model, tuple(turned.nodes), fixed)
        else:
            key = ("single", index)
        found.setdefault(key, []).append((index, turned))

    cards = []
    for members in found.values():
        first = members[0][1]
        if len(members) == 1:
            index = members[0][0]
            alone = devices[index]
            cards.append((Device(alone.name, alone.model, [union.find(node) for node in alone.nodes],
                                 list(alone.parameters)), [index]))
            continue
        multiplier = sum(turned.parameter("m", 1.0) for _, turned in members)
        parameters = []
        for key, text in first.parameters:
            if key == "m":
                continue
            if key in AVERAGED:
                weighted = sum(turned.parameter(key) * turned.parameter("m", 1.0) for _, turned in members)
                text = spice_number(weighted / multiplier, text)
            parameters.append((key, text))
        parameters.append(("m", f"{multiplier:g}"))
        cards.append((Device(first.name, first.model, first.nodes, parameters), [index for index, _ in members]))
    return cards


# Whole reduction

def totals_of(couplings):
    return fill_extraction.net_totals(couplings)


def count(devices, network):
    nodes = network.nodes() | {node for device in devices for node in device.nodes}
    return {"devices": len(devices), "resistors": len(network.resistors()), "capacitors": len(network.capacitors()),
            "nodes": len(nodes - {GROUND})}


def counts_of(path):
    """Device cards (MOS cards and fingers among them), resistors, capacitors and nodes of a netlist file."""
    netlist, devices = read(path)
    figures = count(devices, network_of(netlist))
    figures["mos"] = sum(1 for device in devices if device.model in MOS)
    figures["fingers"] = round(sum(device.parameter("m", 1.0) for device in devices if device.model in MOS))
    return figures


def reduce(path, strap_fraction=STRAP_FRACTION, quick_fraction=QUICK_FRACTION, fill=FILL_LIMIT, mim_straps=MIM_STRAPS):
    """Eliminate the quick wiring nodes, short the straps under their fraction and merge the fingers."""
    start = time.monotonic()
    netlist, devices = read(path)
    network = network_of(netlist)
    before = count(devices, network)
    exact = totals_of(network.couplings())

    # hold every device terminal, port, tie and ground
    held = {node for device in devices for node in device.nodes} | set(netlist.ports) | {GROUND}
    held |= {node for first, second, _ in network.ties for node in (first, second)}
    limit = quick_fraction / HIGHEST_LO_HZ
    eliminated, slow, dense = eliminate_quick(network, held, limit, fill)

    # short the straps, then merge what shares its nodes
    groups = groups_of(devices)
    shorted, union = short_straps(network, devices, groups, set(netlist.ports), strap_fraction, mim=mim_straps)
    network = renamed_network(network, union)
    cards = merge(devices, union)

    # count the cards of each group before and after
    merged = defaultdict(lambda: [0, 0])
    where = {index: key for key, group in groups.items() for index in group.members}
    for _, members in cards:
        key = where.get(members[0])
        if key is not None:
            merged[key][0] += len(members)
            merged[key][1] += 1

    # hold every net's total to the input's
    after = totals_of(network.couplings())
    for net, total in exact.items():
        if abs(after.get(net, 0.0) - total) > TOTAL_TOLERANCE * total:
            raise ReductionError(f"{net}: the reduction moved its total from {total:.6g} to "
                                 f"{after.get(net, 0.0):.6g} F")
    renamed = {node: union.find(node) for node in union.parent}
    reduction = Reduction(netlist.name, Path(path), netlist.ports, netlist.before, netlist.after,
                          [card for card, _ in cards], network, groups, dict(merged), eliminated, slow, dense, shorted,
                          renamed, {"before": before, "after": count([card for card, _ in cards], network)},
                          {"strap": strap_fraction, "quick": quick_fraction})
    reduction.seconds = time.monotonic() - start
    return reduction


def write(reduction, out):
    fractions = reduction.fractions
    lines = [f"* {reduction.name}, generated by {GENERATOR} from {reduction.source.name}: straps under "
             f"{100 * fractions['strap']:g} % of R_on shorted and fingers merged, wiring nodes under "
             f"{100 * fractions['quick']:g} % of the {HIGHEST_LO_HZ / 1e9:g} GHz period eliminated",
             *reduction.before, f".subckt {reduction.name} {' '.join(reduction.ports)}"]
    lines += [device.card() for device in reduction.devices]
    lines += [f"Rr{number} {first} {second} {ohms:.9g}" for number, (first, second, ohms)
              in enumerate(reduction.network.resistors())]
    lines += [f"Rt{number} {first} {second} {ohms:.9g}" for number, (first, second, ohms)
              in enumerate(reduction.network.ties)]
    lines += [f"Cr{number} {first} {second} {farads:.9g}" for number, (first, second, farads)
              in enumerate(reduction.network.capacitors())]
    lines += [f".ends {reduction.name}", *reduction.after]
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return out


def largest_strap(shorted, groups):
    """The shorted strap largest against its reference: ohms, share of the reference and the group's label."""
    _, _, ohms, key = max(shorted, key=lambda item: item[2] / groups[item[3]].reference_ohms)
    return ohms, ohms / groups[key].reference_ohms, groups[key].label


def report(reduction):
    """Lines that tell what the reduction did."""
    strap_fraction, quick_fraction = reduction.fractions["strap"], reduction.fractions["quick"]
    lines = []
    for name, figures in (("full", reduction.counts["before"]), ("reduced", reduction.counts["after"])):
        lines.append(f"{name}: {figures['devices']} devices, {figures['resistors']} resistors, "
                     f"{figures['capacitors']} capacitors, {figures['nodes']} nodes")
    limit = quick_fraction / HIGHEST_LO_HZ
    slowest = max(reduction.eliminated.values(), default=0.0)
    lines.append(f"eliminated {len(reduction.eliminated)} wiring nodes (limit {limit * 1e12:g} ps, slowest "
                 f"{slowest * 1e12:.3g} ps); kept {len(reduction.slow)} wiring nodes above the limit and "
                 f"{len(reduction.dense)} under it whose elimination would grow the netlist")
    if reduction.shorted:
        ohms, share, name = largest_strap(reduction.shorted, reduction.groups)
        lines.append(f"shorted {len(reduction.shorted)} strap resistors under {100 * strap_fraction:g} % of R_on; "
                     f"the largest {ohms:.4g} ohm, {100 * share:.3g} % of {name}")
    else:
        lines.append(f"shorted no strap resistor (none under {100 * strap_fraction:g} % of R_on)")
    by_label = defaultdict(lambda: [0, 0, 0])
    for key, (cards_before, cards_after) in reduction.merged.items():
        name = re.sub(r"xpath\d+_", "xpathN_", reduction.groups[key].label)
        by_label[name][0] += 1
        by_label[name][1] += cards_before
        by_label[name][2] += cards_after
    for name, (groups, cards_before, cards_after) in sorted(by_label.items()):
        lines.append(f"{name}: {cards_before} card{'s' * (cards_before != 1)} into {cards_after} in {groups} "
                     f"group{'s' * (groups != 1)}")
    return lines


# Driving-point check

def port_source(port):
    """DC level of a port at the fixed operating point (V), or None for a port that is left to the network."""
    if port == "VDD":
        return SUPPLY_V
    if port == "VSS":
        return 0.0
    match = re.fullmatch(r"LO(\d)", port)
    if match:
        return SUPPLY_V if int(match.group(1)) == AC_LO_ON else 0.0
    match = re.fullmatch(r"TRIM(\d)", port)
    if match:
        return SUPPLY_V * (AC_CODE >> int(match.group(1)) & 1)
    return None


def flat_deck(path, node, title):
    """An AC deck of a netlist at its fixed operating point, its cards flattened and 1 A driven into node."""
    netlist, devices = read(path)
    nodes = {terminal for device in devices for terminal in device.nodes}
    lines = [f"* {title}, written by {GENERATOR}", *spice.model_lines(AC_CORNER), spice.KLU]
    lines += [device.card() for device in devices]
    for number, (_, first, second, ohms, _) in enumerate(netlist.resistors):
        lines.append(f"R{number} {first} {second} {ohms:.9g}")
        nodes.update((first, second))
    for number, (first, second, farads) in enumerate(netlist.capacitors):
        if first != second and farads > 0:
            lines.append(f"C{number} {first} {second} {farads:.9g}")
            nodes.update((first, second))
    if node not in nodes:
        raise ReductionError(f"{path}: no node {node} to drive")

    # hold the supplies, LO and trim inputs, and tie every node for nodes on capacitors alone
    for port in netlist.ports:
        level = port_source(port)
        if level is not None:
            lines.append(f"V{port} {port} 0 dc {level:g}")
    lines += [f"Rtie{number} {name} 0 {AC_TIE:g}" for number, name in enumerate(sorted(nodes - {GROUND}))]
    lines += [f"Idrive 0 {node} dc 0 ac 1", ".control", "set num_threads=1",
              f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}", f"let z_real = real(v({node}))",
              f"let z_imag = imag(v({node}))", "print z_real z_imag", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def driving_point(path, node, name):
    """Impedance (ohm) at node of a netlist at its fixed operating point and AC_FREQUENCY, by ngspice."""
    values = spice.run(name, flat_deck(path, node, f"driving point at {node} of {Path(path).name}"),
                       ["z_real", "z_imag"], timeout=AC_TIMEOUT)
    return complex(values["z_real"], values["z_imag"]), values["seconds"]


def hold_impedances(full, reduced, limit=AC_LIMIT):
    """Hold each reduced impedance to the full one: |Z_reduced - Z_full| / |Z_full| within limit."""
    found = {}
    for node, impedance in full.items():
        if node not in reduced:
            raise ReductionError(f"the reduced netlist gives no impedance at {node}")
        error = abs(reduced[node] - impedance) / abs(impedance)
        found[node] = error
        if not error <= limit:
            raise ReductionError(f"{node}: reduced {reduced[node]:.4g} ohm against {impedance:.4g} ohm, "
                                 f"{100 * error:.3f} % apart (limit {100 * limit:g} %)")
    return found


def drive_node(path, name):
    """The node to drive for a name: a port as it is, a net on the plate of its widest MIM, else the node itself.

    A net's own piece can sit inside a strap that the reduction shorts, so it is not driven.
    """
    netlist, devices = read(path)
    plates = [(device.parameter("w"), node) for device in devices if device.model == CAPACITOR
              for node in device.nodes if fill_extraction.net_of(node) == name]
    if name not in netlist.ports and plates:
        return max(plates)[1]
    nodes = {node for device in devices for node in device.nodes}
    nodes |= {node for _, first, second, _, _ in netlist.resistors for node in (first, second)}
    nodes |= {node for first, second, _ in netlist.capacitors for node in (first, second)}
    if name not in nodes:
        raise ReductionError(f"{path}: no node {name} and no MIM plate on a net {name}")
    return name


def compare(full_path, reduced_path, names, renamed=None, tag="reduction_ac", limit=AC_LIMIT):
    """Driving-point impedances of both netlists at each node or net, held to limit.

    A net is driven on the plate of its widest MIM, and renamed maps a node to its name in the reduced netlist.
    """
    renamed = renamed or {}
    full, reduced = {}, {}
    for node in (drive_node(full_path, name) for name in names):
        full[node], full_seconds = driving_point(full_path, node, f"{tag}_full_{node.lower()}")
        other = renamed.get(node, node)
        reduced[node], reduced_seconds = driving_point(reduced_path, other, f"{tag}_reduced_{node.lower()}")
        apart = abs(reduced[node] - full[node]) / abs(full[node])
        print(f"reduction: Z at {node}: full {full[node]:.5g} ohm ({full_seconds:.1f} s), reduced {reduced[node]:.5g} "
              f"ohm at {other} ({reduced_seconds:.1f} s), {100 * apart:.4f} %", flush=True)
    return hold_impedances(full, reduced, limit)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=f"python -m {GENERATOR}",
                                     description="eliminate the quick wiring nodes of an extracted netlist, short "
                                                 "the straps inside its devices and merge their fingers")
    parser.add_argument("--netlist", required=True, help="extracted netlist, one flat subcircuit")
    parser.add_argument("--out", required=True, help="reduced netlist")
    parser.add_argument("--strap-fraction", type=float, default=STRAP_FRACTION,
                        help=f"straps under this fraction of R_on are shorted (default {STRAP_FRACTION})")
    parser.add_argument("--quick-fraction", type=float, default=QUICK_FRACTION,
                        help=f"wiring nodes under this fraction of the LO period are eliminated "
                             f"(default {QUICK_FRACTION})")
    parser.add_argument("--fill-limit", type=int, default=FILL_LIMIT,
                        help=f"a quick node goes only where it adds at most this many elements (default {FILL_LIMIT})")
    parser.add_argument("--ac", nargs="*", default=[], metavar="NODE",
                        help="hold the driving-point impedance at these nodes or nets to the full netlist's")
    args = parser.parse_args(argv)
    for name in ("strap_fraction", "quick_fraction"):
        if not 0 <= getattr(args, name) < 1:
            parser.error(f"--{name.replace('_', '-')} must lie in [0, 1)")
    try:
        reduction = reduce(args.netlist, args.strap_fraction, args.quick_fraction, args.fill_limit)
        for line in report(reduction):
            print(f"reduction: {line}")

        # write beside the target and rename once the check holds, so a failed check leaves no netlist
        out = Path(args.out)
        partial = out.with_name(f"{out.stem}.partial{out.suffix}")
        try:
            write(reduction, partial)
            if args.ac:
                compare(args.netlist, partial, args.ac, reduction.renamed)
            partial.replace(out)
        finally:
            partial.unlink(missing_ok=True)
        print(f"reduction: wrote {out} in {reduction.seconds:.1f} s", flush=True)
    except (ReductionError, spice.SimulationError) as error:
        print(f"reduction: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
