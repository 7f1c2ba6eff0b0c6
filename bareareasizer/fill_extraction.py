"""Tile extraction with its fill as floating metal"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

# Keep OpenBLAS to one thread when this module loads numpy first, because the cores are shared with
# ngspice runs and the solve of the fill block took 8.0 s on eight threads against 2.0 s on one
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402
import scipy.sparse as sparse  # noqa: E402
import scipy.sparse.csgraph as csgraph  # noqa: E402
import scipy.sparse.linalg as sparse_linalg  # noqa: E402

from . import spice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff/gm1_z1_tile.limits.toml"
GROUND = "0"
GENERATOR = "bareareasizer.fill_extraction"

# Couplings under this fraction of both their nets' totals are moved to ground on both nets. The fill
# couples every net that touches it to every other, mostly by attofarads. At 1 % a net keeps at most a
# hundred partners, and a partner that swings as far as the net itself moves its charge by under 1 %,
# half the 2 % to which the layout checks match the LO nets.
DROP_FRACTION = 0.01

# A resistor to ground at least this large is the DC tie that signoff gives every floating node for
# ngspice, not wiring, so it does not make its node real
TIE_RESISTANCE = 1e12

# Every net's total after the dropping must equal the exact result to this fraction (rounding only)
TOTAL_TOLERANCE = 1e-9

# Driving-point check against ngspice: frequency, tie of each floating node and agreement
AC_FREQUENCY = 1e9
AC_TIE = 1e12
AC_LIMIT = 0.01

EXTRACT_TIMEOUT = 900
AC_TIMEOUT = 600

# Right-hand sides per solve of the fill block, which bounds the dense solution to about 30 MB a block
COLUMNS_PER_SOLVE = 256

VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?$", re.IGNORECASE)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
         "a": 1e-18}


class FillExtractionError(RuntimeError):
    """A netlist that cannot be read or reduced, an extraction that failed, or a check past its limit."""


@dataclass
class Netlist:
    """One extracted subcircuit: its header, device cards as written, resistors and capacitors."""
    path: Path
    name: str
    ports: list
    before: list = field(default_factory=list)
    devices: list = field(default_factory=list)
    resistors: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)
    after: list = field(default_factory=list)

    def device_nodes(self):
        return {node for _, nodes in self.devices for node in nodes}

    def wired_nodes(self):
        """Nodes on a resistor that is not a tie to ground."""
        return {node for _, first, second, ohms, _ in self.resistors if not is_tie(first, second, ohms)
                for node in (first, second)}


@dataclass
class Elimination:
    """Capacitance among the real nodes once the floating nodes are eliminated."""
    couplings: dict
    floating: set
    isolated: set
    touched: int
    seconds: float


def is_tie(first, second, ohms):
    return GROUND in (first, second) and first != second and ohms >= TIE_RESISTANCE


def value(text, where):
    match = VALUE.match(text)
    if not match:
        raise FillExtractionError(f"{where}: {text!r} is not a SPICE value")
    number = float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)
    if not math.isfinite(number):
        raise FillExtractionError(f"{where}: {text!r} is not finite")
    return number


def net_of(node):
    """Net of an extracted node; signoff names a net's other pieces NET__*."""
    return node.split("__", 1)[0]


def read(path):
    """Parse an extracted netlist holding one subcircuit of X or M devices, R and C cards."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise FillExtractionError(f"{path}: cannot read the netlist ({error.strerror})") from None

    # join continuation lines, keeping each card's first line number and its lines as written
    cards = []
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("+"):
            if not cards:
                raise FillExtractionError(f"{path}, line {number}: continuation line with no card before it")
            cards[-1][1] += " " + line[1:]
            cards[-1][2].append(line)
        else:
            cards.append([number, line, [line]])

    netlist = None
    closed = False
    outside = []
    for number, line, written in cards:
        words = line.split()
        where = f"{path}, line {number}"
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if netlist is not None:
                raise FillExtractionError(f"{where}: a second subcircuit; the reduction takes one flat subcircuit")
            if len(words) < 2:
                raise FillExtractionError(f"{where}: .subckt without a name")
            netlist = Netlist(path, words[1], words[2:])
            continue
        if netlist is None or closed:
            if not head.startswith("."):
                raise FillExtractionError(f"{where}: card {words[0]} outside the subcircuit")
            (netlist.after if closed else outside).append(line)
            continue
        if head == ".ends":
            closed = True
        elif head.startswith("."):
            raise FillExtractionError(f"{where}: cannot reduce a netlist with {words[0]} inside its subcircuit")
        elif head[0] in "rc":
            if len(words) != 4:
                raise FillExtractionError(f"{where}: {words[0]} must have two nodes and a value, found {line.strip()!r}")
            amount = value(words[3], where)
            if head[0] == "r":
                if amount <= 0:
                    raise FillExtractionError(f"{where}: resistor {words[0]} has the value {words[3]}")
                netlist.resistors.append((words[0], words[1], words[2], amount, written))
            else:
                if amount < 0:
                    raise FillExtractionError(f"{where}: capacitor {words[0]} has the value {words[3]}")
                netlist.capacitors.append((words[1], words[2], amount))
        elif head[0] == "x":
            nodes = [word for word in words[1:] if "=" not in word][:-1]
            if not nodes:
                raise FillExtractionError(f"{where}: cannot read the device {line.strip()!r}")
            netlist.devices.append((written, nodes))
        elif head[0] == "m":
            if len(words) < 6:
                raise FillExtractionError(f"{where}: cannot read the transistor {line.strip()!r}")
            netlist.devices.append((written, words[1:5]))
        else:
            raise FillExtractionError(f"{where}: unknown card {line.strip()!r}")
    if netlist is None or not closed:
        raise FillExtractionError(f"{path}: no complete .subckt, so this is not an extracted cell")
    netlist.before = outside
    return netlist


def floating_nodes(netlist):
    """Nodes on capacitors alone: no device terminal, no port and no resistor other than a tie to ground."""
    on_capacitors = {node for first, second, _ in netlist.capacitors for node in (first, second)}
    tied = {node for _, first, second, ohms, _ in netlist.resistors if is_tie(first, second, ohms)
            for node in (first, second)}
    real = netlist.device_nodes() | netlist.wired_nodes() | set(netlist.ports) | {GROUND}
    return (on_capacitors | tied) - real


def pair(first, second):
    return (first, second) if first <= second else (second, first)


def eliminate(netlist):
    """Eliminate every floating node exactly, by the Schur complement of the nodal capacitance matrix.

    Returns the couplings between real nodes and to ground, keyed by the sorted node pair.
    """
    start = time.monotonic()
    floating = floating_nodes(netlist)
    nodes = sorted({node for first, second, _ in netlist.capacitors for node in (first, second)} - {GROUND})
    real = [node for node in nodes if node not in floating]
    fill = [node for node in nodes if node in floating]
    index = {node: number for number, node in enumerate(real + fill)}

    # assemble the nodal matrix with ground as the reference
    rows, columns, entries = [], [], []
    for first, second, farads in netlist.capacitors:
        if first == second or farads == 0:
            continue
        for node in (first, second):
            if node != GROUND:
                rows.append(index[node])
                columns.append(index[node])
                entries.append(farads)
        if GROUND not in (first, second):
            rows += [index[first], index[second]]
            columns += [index[second], index[first]]
            entries += [-farads, -farads]
    size = len(index)
    matrix = sparse.csr_matrix((entries, (rows, columns)), shape=(size, size))
    count = len(real)
    fill_block = matrix[count:, count:].tocsc()
    coupling_block = matrix[count:, :count].tocsc()

    # set aside fill that couples to nothing but other fill, whose block would be singular
    isolated = set()
    if fill:
        components, labels = csgraph.connected_components(fill_block, directed=False)
        leak = np.asarray(fill_block.sum(axis=1)).ravel()
        reach = np.bincount(labels, weights=leak, minlength=components)
        scale = np.bincount(labels, weights=fill_block.diagonal(), minlength=components)
        alone = reach[labels] <= 1e-12 * np.maximum(scale[labels], 1e-300)
        isolated = {fill[number] for number in np.flatnonzero(alone)}
        kept = np.flatnonzero(~alone)
        fill_block = fill_block[kept][:, kept].tocsc()
        coupling_block = coupling_block[kept].tocsc()

    # solve the fill block once and form C_rf C_ff^-1 C_fr on the real nodes that touch fill
    touched = np.flatnonzero(np.diff(coupling_block.indptr)) if fill else np.array([], dtype=int)
    through = np.zeros((len(touched), len(touched)))
    if len(touched):
        factor = sparse_linalg.splu(fill_block)
        side = coupling_block[:, touched]
        transposed = side.T.tocsr()
        for begin in range(0, len(touched), COLUMNS_PER_SOLVE):
            block = side[:, begin:begin + COLUMNS_PER_SOLVE].toarray()
            through[:, begin:begin + block.shape[1]] = transposed @ factor.solve(block)
        through = (through + through.T) / 2
    to_fill = -np.asarray(coupling_block.sum(axis=0)).ravel()

    # couplings: the direct ones, the ones through fill, and each node's remainder to ground
    couplings = defaultdict(float)
    for first, second, farads in netlist.capacitors:
        if first != second and farads > 0 and first not in floating and second not in floating:
            couplings[pair(first, second)] += farads
    for position, column in enumerate(touched):
        fill_to_ground = to_fill[column] - through[position].sum()
        if fill_to_ground < -1e-9 * to_fill[column]:
            raise FillExtractionError(f"the elimination left {fill_to_ground:.3g} F from {real[column]} to ground")
        if fill_to_ground > 0:
            couplings[pair(real[column], GROUND)] += fill_to_ground
    first_positions, second_positions = np.triu_indices(len(touched), 1)
    through_fill = through[first_positions, second_positions]
    scale = np.maximum(through.diagonal()[first_positions], through.diagonal()[second_positions])
    if np.any(through_fill < -1e-9 * scale):
        worst = int(np.argmin(through_fill + 1e-9 * scale))
        raise FillExtractionError(f"the elimination left {through_fill[worst]:.3g} F between "
                                  f"{real[touched[first_positions[worst]]]} and {real[touched[second_positions[worst]]]}")
    for position in np.flatnonzero(through_fill > 0):
        first, second = real[touched[first_positions[position]]], real[touched[second_positions[position]]]
        couplings[pair(first, second)] += through_fill[position]
    return Elimination(dict(couplings), floating - isolated, isolated, len(touched), time.monotonic() - start)


def net_totals(couplings):
    """Total capacitance of every net to everything else (F): other nets and ground."""
    totals = defaultdict(float)
    for (first, second), farads in couplings.items():
        first_net, second_net = net_of(first), net_of(second)
        if first_net == second_net:
            continue
        for net in (first_net, second_net):
            if net != GROUND:
                totals[net] += farads
    return dict(totals)


def net_pairs(couplings):
    """Coupling between every two nets (F), their pieces summed, ground left out."""
    found = defaultdict(float)
    for (first, second), farads in couplings.items():
        first_net, second_net = net_of(first), net_of(second)
        if GROUND not in (first_net, second_net) and first_net != second_net:
            found[pair(first_net, second_net)] += farads
    return dict(found)


@dataclass
class Dropping:
    couplings: dict
    dropped: list
    totals: dict


def drop_small(couplings, fraction=DROP_FRACTION):
    """Move every coupling under fraction of both its nets' totals to ground on both nets.

    A net pair is judged on its coupling summed over the pieces of both nets, so a coupling spread over
    many pieces is never moved piece by piece. Returns the couplings, the moved net pairs (largest
    first, each with its coupling) and the totals, which must equal those before.
    """
    totals = net_totals(couplings)
    moved = {net_pair: farads for net_pair, farads in net_pairs(couplings).items()
             if farads < fraction * totals[net_pair[0]] and farads < fraction * totals[net_pair[1]]}
    kept = defaultdict(float)
    for (first, second), farads in couplings.items():
        if pair(net_of(first), net_of(second)) in moved:
            kept[pair(first, GROUND)] += farads
            kept[pair(second, GROUND)] += farads
        else:
            kept[(first, second)] += farads
    after = net_totals(kept)
    for net, total in totals.items():
        if abs(after.get(net, 0.0) - total) > TOTAL_TOLERANCE * total:
            raise FillExtractionError(f"{net}: dropping moved its total from {total:.6g} to {after.get(net, 0.0):.6g} F")
    dropped = sorted(moved.items(), key=lambda item: (-item[1], item[0]))
    return Dropping(dict(kept), dropped, after)


def largest_dropped(dropping, totals):
    """The largest moved net pair as (nets, farads, fraction of the smaller net's total), or None."""
    if not dropping.dropped:
        return None
    nets, farads = dropping.dropped[0]
    return nets, farads, farads / min(totals[nets[0]], totals[nets[1]])


def write(netlist, couplings, out, fraction):
    """Write the reduced netlist: the same header, ports and device cards, the kept resistors and new capacitors."""
    removed = floating_nodes(netlist)
    lines = [f"* {netlist.name}, generated by {GENERATOR} from {netlist.path.name}: floating nodes eliminated, "
             f"couplings under {100 * fraction:g} % of both nets' totals moved to ground", *netlist.before,
             f".subckt {netlist.name} {' '.join(netlist.ports)}"]
    for written, _ in netlist.devices:
        lines += written
    for _, first, second, _, written in netlist.resistors:
        if first not in removed and second not in removed:
            lines += written
    for number, ((first, second), farads) in enumerate(sorted(couplings.items())):
        lines.append(f"Cf{number} {first} {second} {farads:.9g}")
    lines += [f".ends {netlist.name}", *netlist.after]
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return out


def counts(netlist):
    nodes = {node for _, nodes in netlist.devices for node in nodes}
    nodes |= {node for _, first, second, _, _ in netlist.resistors for node in (first, second)}
    nodes |= {node for first, second, _ in netlist.capacitors for node in (first, second)}
    ties = sum(1 for _, first, second, ohms, _ in netlist.resistors if is_tie(first, second, ohms))
    return {"devices": len(netlist.devices), "resistors": len(netlist.resistors) - ties, "ties": ties,
            "capacitors": sum(1 for first, second, farads in netlist.capacitors if first != second and farads > 0),
            "nodes": len(nodes - {GROUND})}


def reduced_counts(netlist, couplings):
    removed = floating_nodes(netlist)
    kept = [(first, second) for _, first, second, _, _ in netlist.resistors if first not in removed and second not in removed]
    nodes = {node for _, nodes in netlist.devices for node in nodes} | {node for link in kept for node in link}
    nodes |= {node for link in couplings for node in link}
    ties = sum(1 for _, first, second, ohms, _ in netlist.resistors
               if first not in removed and second not in removed and is_tie(first, second, ohms))
    return {"devices": len(netlist.devices), "resistors": len(kept) - ties, "ties": ties,
            "capacitors": len(couplings), "nodes": len(nodes - {GROUND})}


def magic_totals(netlist):
    """Each net's capacitance as extracted, floating nodes counted as other nets (F)."""
    couplings = defaultdict(float)
    for first, second, farads in netlist.capacitors:
        if first != second:
            couplings[pair(first, second)] += farads
    return net_totals(couplings)


# Extraction

def subcircuit_ports(schematic, cell):
    try:
        text = Path(schematic).read_text()
    except OSError as error:
        raise FillExtractionError(f"{schematic}: cannot read the schematic ({error.strerror})") from None
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise FillExtractionError(f"{schematic} holds no subcircuit {cell}")


def extract(layout, schematic, folder, cell="gm1_z1_tile"):
    """Extract (R and C) a layout whose fill is drawn metal with signoff extract, into folder; returns the netlist.

    signoff's own LVS match passes with the fill as drawn metal, because the fill nets carry no device, so
    its extraction serves here and the fill comes out as nets of their own with a 1e15 ohm tie each.
    """
    layout, schematic, folder = Path(layout).resolve(), Path(schematic).resolve(), Path(folder).resolve()
    if not layout.exists():
        raise FillExtractionError(f"{layout}: no such layout")
    if shutil.which("signoff") is None:
        raise FillExtractionError("signoff is not on PATH")
    ports = subcircuit_ports(schematic, cell)
    folder.mkdir(parents=True, exist_ok=True)
    config = folder / "extract.toml"
    config.write_text("\n".join([
        f"# Extraction of {layout.name} with its fill as drawn metal, written by {GENERATOR}",
        f'include = "{LIMITS}"', "", "[library]", f'cells = ["{cell}"]', f'layout = "{layout}"',
        f'schematic = "{schematic}"', 'parasitics = "rc"', "", "[[cell]]", f'name = "{cell}"',
        f'ports = "{" ".join(ports)}"', ""]))
    target = folder / f"{cell}.spice"
    try:
        result = subprocess.run(["signoff", "extract", str(config), cell, "-j", "1", "--to", str(folder),
                                 "--out", str(folder / "log")],
                                capture_output=True, text=True, cwd=ROOT, timeout=EXTRACT_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise FillExtractionError(f"signoff extract of {layout} ran past {EXTRACT_TIMEOUT} s") from None
    if result.returncode != 0 or not target.exists():
        detail = (result.stdout.strip() or result.stderr.strip() or "no output").splitlines()[-1]
        raise FillExtractionError(f"signoff extract of {layout} failed ({detail}); see {folder}/log")
    return target


# Check against ngspice

def driving_point(netlist, net, name):
    """Driving-point capacitance (F) of one net in the capacitor network of an unreduced netlist, by ngspice.

    Every piece of the net is driven, every other real node is held at AC ground, and each floating node
    is tied to ground through AC_TIE; devices and resistors are left out.
    """
    floating = floating_nodes(netlist)
    alias = {node: f"f{number}" for number, node in enumerate(sorted(floating))}

    def node_of(node):
        if node in alias:
            return alias[node]
        return "drive" if net_of(node) == net else "0"

    lines = [f"* driving-point capacitance of {net} in {netlist.path.name}, written by {GENERATOR}", spice.KLU]
    number = 0
    for first, second, farads in netlist.capacitors:
        first, second = node_of(first), node_of(second)
        if first != second and farads > 0:
            lines.append(f"C{number} {first} {second} {farads:.9g}")
            number += 1
    if not any("drive" in line.split()[1:3] for line in lines[2:]):
        raise FillExtractionError(f"{netlist.path}: no capacitor touches the net {net}")
    lines += [f"Rtie{number} {node} 0 {AC_TIE:g}" for number, node in enumerate(alias.values())]
    lines += ["Vdrive drive 0 dc 0 ac 1", ".control", "set num_threads=1",
              f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}",
              f"let c_drive = -imag(i(vdrive)) / (2 * pi * {AC_FREQUENCY:g})", "print c_drive", ".endc", ".end"]
    result = spice.run(name, "\n".join(lines) + "\n", ["c_drive"], timeout=AC_TIMEOUT)
    return result["c_drive"], result["seconds"]


def check_against_ngspice(netlist, totals, nets, tag="fill_extraction_ac", limit=AC_LIMIT):
    """Hold each net's reduced total to ngspice's driving-point capacitance of the unreduced netlist."""
    found = {}
    for net in nets:
        if net not in totals:
            raise FillExtractionError(f"the reduced netlist has no net {net}")
        simulated, seconds = driving_point(netlist, net, f"{tag}_{net.lower()}")
        error = abs(totals[net] - simulated) / simulated
        print(f"fill_extraction: {net}: reduced {totals[net] * 1e15:.3f} fF, ngspice {simulated * 1e15:.3f} fF, "
              f"{100 * error:.4f} % (limit {100 * limit:g} %), {seconds:.1f} s", flush=True)
        if error > limit:
            raise FillExtractionError(f"{net}: reduced {totals[net] * 1e15:.3f} fF against {simulated * 1e15:.3f} fF "
                                      f"from ngspice, {100 * error:.3f} % apart (limit {100 * limit:g} %)")
        found[net] = (totals[net], simulated)
    return found


# Command

def reduce(source, out, fraction=DROP_FRACTION):
    """Eliminate, drop and write; prints the counts, the largest moved coupling and every net's total."""
    start = time.monotonic()
    netlist = read(source)
    print(f"fill_extraction: read {source} in {time.monotonic() - start:.1f} s", flush=True)
    elimination = eliminate(netlist)
    exact = net_totals(elimination.couplings)
    print(f"fill_extraction: eliminated {len(elimination.floating)} floating nodes "
          f"({len(elimination.isolated)} coupled to fill alone, left out) onto {elimination.touched} real nodes "
          f"in {elimination.seconds:.1f} s", flush=True)
    dropping = drop_small(elimination.couplings, fraction)
    write(netlist, dropping.couplings, out, fraction)

    before, middle, after = counts(netlist), reduced_counts(netlist, elimination.couplings), \
        reduced_counts(netlist, dropping.couplings)
    for label, figures in (("extracted", before), ("eliminated", middle), ("dropped", after)):
        print(f"fill_extraction: {label}: {figures['devices']} devices, {figures['resistors']} resistors "
              f"(and {figures['ties']} ties to ground), {figures['capacitors']} capacitors, {figures['nodes']} nodes")
    largest = largest_dropped(dropping, exact)
    if largest:
        (first, second), farads, _ = largest
        print(f"fill_extraction: {len(dropping.dropped)} net pairs moved to ground, the largest {first}-{second} "
              f"{farads * 1e15:.4f} fF, {100 * farads / exact[first]:.3f} % of {first} and "
              f"{100 * farads / exact[second]:.3f} % of {second}")
    else:
        print("fill_extraction: no coupling moved to ground")
    magic = magic_totals(netlist)
    moved = defaultdict(float)
    for nets, farads in dropping.dropped:
        for net in nets:
            moved[net] += farads
    print(f"fill_extraction: {'net':<14} {'extracted':>12} {'exact':>12} {'reduced':>12} {'change':>10} {'moved':>12}")
    for net in sorted(exact):
        change = (dropping.totals.get(net, 0.0) - exact[net]) / exact[net]
        print(f"fill_extraction: {net:<14} {magic.get(net, 0.0) * 1e15:>9.3f} fF {exact[net] * 1e15:>9.3f} fF "
              f"{dropping.totals.get(net, 0.0) * 1e15:>9.3f} fF {change:>10.2e} {moved[net] * 1e15:>9.3f} fF")
    print(f"fill_extraction: wrote {out} in {time.monotonic() - start:.1f} s", flush=True)
    return netlist, elimination, dropping


def main(argv=None):
    parser = argparse.ArgumentParser(prog=f"python -m {GENERATOR}",
                                     description="extract a layout whose fill is drawn metal, eliminate the floating "
                                                 "fill and move small couplings to ground")
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--layout", help="layout with its fill as drawn metal (layout/gm1_z1_tile.py -rd metal_fill=...)")
    source.add_argument("--netlist", help="an extracted netlist to reduce, instead of extracting a layout")
    parser.add_argument("--schematic", help="schematic of the cell, for the extraction's LVS")
    parser.add_argument("--cell", default="gm1_z1_tile")
    parser.add_argument("--out", required=True, help="reduced netlist")
    parser.add_argument("--fraction", type=float, default=DROP_FRACTION,
                        help=f"couplings under this fraction of both nets' totals go to ground (default {DROP_FRACTION})")
    parser.add_argument("--ngspice", nargs="*", default=[], metavar="NET",
                        help="hold these nets' totals to ngspice AC runs of the unreduced capacitor network")
    args = parser.parse_args(argv)
    if args.layout and not args.schematic:
        parser.error("--layout needs --schematic")
    if not 0 <= args.fraction < 1:
        parser.error("--fraction must lie in [0, 1)")
    try:
        source = args.netlist
        if args.layout:
            start = time.monotonic()
            folder = Path(args.out).parent / f"{args.cell}.magic"
            print(f"fill_extraction: extracting {args.layout} with signoff extract in {folder}", flush=True)
            source = extract(args.layout, args.schematic, folder, args.cell)
            print(f"fill_extraction: extracted in {time.monotonic() - start:.1f} s", flush=True)
        netlist, _, _ = reduce(source, args.out, args.fraction)

        # check the netlist as written, not the figures in memory
        if args.ngspice:
            check_against_ngspice(netlist, magic_totals(read(args.out)), args.ngspice)
    except (FillExtractionError, spice.SimulationError) as error:
        print(f"fill_extraction: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
