"""Equations of the Gm1 and Z1 stage"""

import math
from dataclasses import dataclass, field, replace

import numpy as np

from . import benches, cancel, devices, measure, spice
from . import sizing as sizing_file

BOLTZMANN = 1.380649e-23
T0 = 290.0
R_SOURCE = 50.0
PATHS = 8
VDD = devices.SUPPLY_V

# Harmonics m = 1 + l N kept in the N-path sum, for l from -HARMONICS to HARMONICS
HARMONICS = 64

# Nodes of the stage's small-signal network: the IN and OUT ports, the inverter gate and the
# feedback node, then the IN plates of C_IN and C_FB, the G plates of C_IN and the inverter drains
IN, GATE, OUT, FB, IN_PLATES, GATE_PLATES, DRAIN = range(7)
NODES = 4

# Inner nodes, each apart from the node it hangs from only through the wiring of gm1 named here.
# Without that wiring an inner node is the same node as the one it hangs from.
INNER = {IN_PLATES: (IN, "IN"), GATE_PLATES: (GATE, "G"), DRAIN: (OUT, "OUT")}


class EquationError(ValueError):
    """A stage that the equations cannot describe, such as an inverter with no self-bias point."""


# N-path filter

def sinc(x):
    return 1.0 if x == 0 else math.sin(x) / x


def conversion_weight(m, paths=PATHS):
    """Power weight |a_m|^2 of harmonic m in the staircase of a 1/N duty-cycle N-path filter."""
    return sinc(m * math.pi / paths) ** 2


def npath_bandwidth(r_node, r_on, c_effective, paths=PATHS):
    """Two-sided -3 dB bandwidth (Hz) of an N-path filter driven from r_node."""
    return 1.0 / (math.pi * paths * (r_node + r_on) * c_effective)


def harmonic_sum(z_port, flo, offset, r_on, paths=PATHS, harmonics=HARMONICS):
    """Sum of |a_m|^2 / (Z(m fLO + offset) + R_on) over the harmonics that the paths fold onto fLO + offset.

    offset may be an array. z_port is called once, with the array of every folded frequency.
    """
    orders = 1 + paths * np.arange(-harmonics, harmonics + 1)
    frequencies = orders * flo + np.asarray(offset, dtype=float)[..., None]
    z = np.asarray(z_port(np.abs(frequencies)), dtype=complex)
    z = np.where(frequencies < 0, z.conjugate(), z)
    weights = np.sinc(orders / paths) ** 2
    return np.sum(weights / (z + r_on), axis=-1)


def coupling_admittance(coupling, offset, paths=PATHS):
    """Baseband admittance that cross-coupled transconductors add to each path at offset from fLO.

    Path k's node S takes the current gx (V(S[k + N/4]) - V(S[k - N/4])), the paths numbered by LO
    phase. A tone near fLO leaves path k at V e^(j 2 pi k / N), so the paths a quarter period apart
    hold V turned by +90 and -90 degrees and the current into S[k] is 2j gx V(S[k]), an admittance
    of -2j gx. coupling is gx (S), or an object whose admittance(offset) gives that of a realised cell.
    """
    offset = np.asarray(offset, dtype=float)
    if coupling is None:
        return np.zeros_like(offset, dtype=complex)
    if paths % 4:
        raise EquationError(f"{paths} paths have no pair a quarter period apart to couple")
    if hasattr(coupling, "admittance"):
        return np.asarray(coupling.admittance(offset), dtype=complex)
    return np.full_like(offset, -2j * float(coupling), dtype=complex)


def baseband_sum(z_port, flo, offset, r_on, paths=PATHS, harmonics=HARMONICS, coupling=None):
    """The harmonic sum with every path's coupling admittance added: all that loads the held voltages but C."""
    folded = harmonic_sum(z_port, flo, offset, r_on, paths, harmonics)
    return folded + paths * coupling_admittance(coupling, offset, paths)


def npath_impedance(z_port, flo, offset, r_on, c_path, paths=PATHS, harmonics=HARMONICS, coupling=None):
    """Impedance that a balanced N-path filter presents at fLO + offset across a port of impedance z_port.

    Each path is a switch of r_on and a capacitor c_path that holds its baseband voltage. The
    harmonics that the staircase of capacitor voltages drives into the port load the filter, so
    the result depends on z_port at every harmonic, not only at the tone. offset may be an array.
    coupling adds the baseband admittance of coupling_admittance to every path.
    """
    offset = np.asarray(offset, dtype=float)
    omega = 2 * math.pi * offset
    z_tone = z_port(flo + offset)
    y_tone = 1.0 / (z_tone + r_on)
    denominator = 1j * omega * paths * c_path + baseband_sum(z_port, flo, offset, r_on, paths, harmonics, coupling)
    current = y_tone * (1 - conversion_weight(1, paths) * y_tone / denominator)
    return 1.0 / current - z_tone


def centre_offset(z_port, flo, r_on, c_path, paths=PATHS, harmonics=HARMONICS, coupling=None):
    """Approximate shift (Hz) of the filter centre from fLO, set by the reactance across the port and the coupling."""
    folded = baseband_sum(z_port, flo, 0.0, r_on, paths, harmonics, coupling)
    return -float(folded.imag) / (2 * math.pi * paths * c_path)


def out_of_band_gain(gm, z1, z_load):
    """V(OUT)/V(IN) of an inverting transconductor gm with feedback z1 and load z_load."""
    return (1 - gm * z1) / (1 + z1 / z_load)


# Element values of one sizing at one corner

@dataclass
class Inverter:
    bias: float
    current: float
    gm: float
    gds: float
    cgg: float
    cgd: float
    cdg: float
    cdd: float
    noise: float


@dataclass
class TrimBit:
    """One bit of a path's trim bank: its plates, its switch on and off, and the wiring of its plate node T."""
    c_plate: float
    r_on: float
    c_s_on: float
    c_s_off: float
    c_t_off: float
    c_t_wiring: float = 0.0
    c_s_t: float = 0.0


@dataclass
class Stage:
    corner: str
    temperature: float
    option: str
    paths: int
    inverter: Inverter
    r_feedback: float
    r_gate_bias: float
    r_input_bias: float
    c_resistor_bulk: dict
    c_feedback: float
    c_input: float
    r_on: float
    c_switch_drain: float
    c_switch_source: float
    c_path: float
    c_load: float = 200e-15
    wiring: dict = field(default_factory=dict)
    c_switch_bridge: float = 0.0
    r_wiring: dict = field(default_factory=dict)
    inductors: dict = field(default_factory=dict)
    auxiliary: object = None
    trim: tuple = ()
    code: int = None
    coupling: object = None


def _at(table, key, volts, axis="vgs"):
    return float(np.interp(volts, np.asarray(table[axis], dtype=float), np.asarray(table[key], dtype=float)))


def self_bias(nmos, pmos):
    """Solve the inverter's self-bias point from diode-connected sweeps of both devices."""
    volts = np.asarray(nmos["v"], dtype=float)
    n_current = np.asarray(nmos["current"], dtype=float)
    p_volts = np.asarray(pmos["v"], dtype=float)
    p_current = np.asarray(pmos["current"], dtype=float)

    # Compare both currents on the nmos grid, the pmos at VDD - v
    inside = (VDD - volts >= p_volts.min()) & (VDD - volts <= p_volts.max())
    if inside.sum() < 2:
        raise EquationError("the nmos and pmos sweeps share no bias range")
    grid = volts[inside]
    balance = np.log(n_current[inside]) - np.log(np.interp(VDD - grid, p_volts, p_current))
    crossings = np.nonzero(np.diff(np.sign(balance)))[0]
    if len(crossings) != 1:
        raise EquationError(f"the inverter has {len(crossings)} self-bias points in {grid[0]:.2f} to {grid[-1]:.2f} V")
    k = crossings[0]
    bias = grid[k] - balance[k] * (grid[k + 1] - grid[k]) / (balance[k + 1] - balance[k])

    values = {key: _at(nmos, key, bias, "v") + _at(pmos, key, VDD - bias, "v")
              for key in ("gm", "gds", "cgg", "cgd", "cdg", "cdd", "noise")}
    return Inverter(bias=bias, current=_at(nmos, "current", bias, "v"), **values)


# Small-signal network of the stage

def stamp(matrix, a, b, admittance):
    """Add an admittance between rows a and b of a nodal matrix, b None for ground."""
    matrix[a, a] += admittance
    if b is not None:
        matrix[b, b] += admittance
        matrix[a, b] -= admittance
        matrix[b, a] -= admittance


def node_index(stage):
    """Row of every node in the stage's network, and the number of rows."""
    index = {node: node for node in range(NODES)}
    size = NODES
    for inner, (outer, key) in INNER.items():
        if stage.r_wiring.get(key, 0.0) > 0:
            index[inner] = size
            size += 1
        else:
            index[inner] = index[outer]
    index[None] = None
    return index, size


def network(stage, frequency, r_source=R_SOURCE, lo_running=True):
    """Nodal admittance matrix of everything but the N-path filter, at a positive frequency.

    An array of frequencies gives a stack of matrices, one per frequency. Rows follow node_index.
    """
    index, size = node_index(stage)
    conductance = np.zeros((size, size))
    capacitance = np.zeros((size, size))

    def connect(matrix, a, b, admittance):
        stamp(matrix, index[a], index[b], admittance)

    if r_source is not None:
        connect(conductance, IN, None, 1 / r_source)

    # Resistors with their body capacitance split between the ends
    for a, b, r, name in ((OUT, FB, stage.r_feedback, "feedback"),
                          (OUT, GATE_PLATES, stage.r_gate_bias, "gate_bias"),
                          (IN_PLATES, None, stage.r_input_bias, "input_bias")):
        connect(conductance, a, b, 1 / r)
        half = 0.5 * stage.c_resistor_bulk[name]
        connect(capacitance, a, None, half)
        if b is not None:
            connect(capacitance, b, None, half)

    # Coupling capacitors and the load
    connect(capacitance, IN_PLATES, GATE_PLATES, stage.c_input)
    connect(capacitance, IN_PLATES, FB, stage.c_feedback)
    connect(capacitance, OUT, None, stage.c_load)

    # Inverter, both devices at their self-bias point
    inverter = stage.inverter
    gate, drain = index[GATE], index[DRAIN]
    capacitance[gate, gate] += inverter.cgg
    capacitance[gate, drain] += inverter.cgd
    conductance[drain, gate] += inverter.gm
    capacitance[drain, gate] += inverter.cdg
    conductance[drain, drain] += inverter.gds
    capacitance[drain, drain] += inverter.cdd

    # Wiring of the drawn cells, None being AC ground
    for (a, b), value in stage.wiring.items():
        connect(capacitance, a, b, value)
    for inner, (outer, key) in INNER.items():
        if index[inner] != index[outer]:
            connect(conductance, outer, inner, 1 / stage.r_wiring[key])

    # Switch drains on IN, gates held by the LO sources
    connect(capacitance, IN, None, stage.paths * stage.c_switch_drain)

    # Every switched node of the Miller option follows OUT through its path capacitor, and the
    # capacitance across each open switch ties IN to a node that moves with OUT
    off = stage.paths - 1 if lo_running else stage.paths
    if stage.option == "miller":
        connect(capacitance, OUT, None, stage.paths * stage.c_switch_source)
        connect(capacitance, IN, OUT, off * stage.c_switch_bridge)
    else:
        connect(capacitance, IN, None, off * stage.c_switch_bridge)

    omega = 2 * math.pi * np.asarray(frequency, dtype=float)
    matrix = conductance + 1j * omega[..., None, None] * capacitance

    # Inductors of the screens, (henry, series ohm) between two nodes
    for (a, b), (henry, ohm) in stage.inductors.items():
        admittance = 1 / (ohm + 1j * omega * henry)
        rows = [index[a]] + ([index[b]] if b is not None else [])
        for row in rows:
            matrix[..., row, row] += admittance
        if b is not None:
            matrix[..., rows[0], rows[1]] -= admittance
            matrix[..., rows[1], rows[0]] -= admittance

    # Auxiliary circuit of a cancel section, an admittance from OUT to ground that depends on frequency
    if stage.auxiliary is not None:
        matrix[..., index[OUT], index[OUT]] += stage.auxiliary.admittance(frequency)
    return matrix


def port_nodes(stage):
    """Nodes of the N-path port, None for ground."""
    return (IN, OUT) if stage.option == "miller" else (IN, None)


def port_impedance(stage, frequency, r_source=R_SOURCE):
    """Impedance of the rest of the stage across the N-path port, source EMF shorted (frequency may be an array)."""
    matrix = network(stage, frequency, r_source)
    a, b = port_nodes(stage)
    drive = np.zeros(matrix.shape[:-1] + (1,), dtype=complex)
    drive[..., a, 0] += 1
    if b is not None:
        drive[..., b, 0] -= 1
    volts = np.linalg.solve(matrix, drive)[..., 0]
    return volts[..., a] - (volts[..., b] if b is not None else 0)


def path_capacitance(stage):
    """Capacitance that holds each path's baseband voltage."""
    if stage.option == "direct":
        return stage.c_path + stage.c_switch_source
    return stage.c_path


def filter_impedance(stage, frequency, flo, r_source=R_SOURCE):
    """Impedance of the stage's N-path filter across its port at frequency (may be an array)."""
    return npath_impedance(lambda f: port_impedance(stage, f, r_source), flo, np.asarray(frequency) - flo,
                           stage.r_on, path_capacitance(stage), stage.paths, coupling=stage.coupling)


def response(stage, frequency, flo=None, r_source=R_SOURCE):
    """Node voltages for a 1 V source EMF at frequency, with the LO at flo (None: every switch off).

    An array of frequencies gives one row of node voltages per frequency.
    """
    matrix = network(stage, frequency, r_source, lo_running=flo is not None)
    if flo is not None:
        a, b = port_nodes(stage)
        admittance = 1 / filter_impedance(stage, frequency, flo, r_source)
        matrix[..., a, a] += admittance
        if b is not None:
            matrix[..., b, b] += admittance
            matrix[..., a, b] -= admittance
            matrix[..., b, a] -= admittance
    drive = np.zeros(matrix.shape[:-1] + (1,), dtype=complex)
    drive[..., IN, 0] = 1 / r_source
    return np.linalg.solve(matrix, drive)[..., 0]


def feedback_impedance(stage, frequency, flo=None):
    """Z1 between IN and OUT: the R_F branch, with the N-path filter across it in the Miller option."""
    omega = 2 * math.pi * frequency
    branch = stage.r_feedback + 1 / (1j * omega * stage.c_feedback)
    if flo is None or stage.option != "miller":
        return branch
    return 1 / (1 / branch + 1 / filter_impedance(stage, frequency, flo))


def static_path_impedance(r_on, c_path, frequency, c_drain=0.0, c_source=0.0):
    """One path with its switch held on, from X to Y, Y at AC ground."""
    omega = 2 * math.pi * frequency
    z_node = 1 / (1j * omega * (c_path + c_source))
    z_on = r_on + z_node
    if c_drain:
        return 1 / (1 / z_on + 1j * omega * c_drain)
    return z_on


def static_bank_impedance(stage, code, frequency, c_drain=0.0):
    """One path of a stage with a trim bank, switch held on at code, X to Y with Y at AC ground.

    Each on bit's switch stays in series with its own plates here, where coded() folds it into R_on.
    """
    omega = 2 * math.pi * frequency
    admittance = 1j * omega * (stage.c_path + stage.c_switch_source)
    for index, bit in enumerate(stage.trim):
        if code >> index & 1:
            admittance += 1j * omega * bit.c_s_on + 1 / (bit.r_on + 1 / (1j * omega * bit.c_plate))
        else:
            admittance += 1j * omega * bit.c_s_off
    z_on = stage.r_on + 1 / admittance
    if c_drain:
        return 1 / (1 / z_on + 1j * omega * c_drain)
    return z_on


def build_stage(sizing, corner, devices, wiring=None):
    """Element values of a loaded sizing at one corner, from the device characterisation.

    With wiring, the parasitic terms of the drawn cells (parasitics.terms) are added, and devices
    should then come from the characterisation as drawn.
    """
    try:
        parts = devices[corner]
    except KeyError:
        raise EquationError(f"no device characterisation at corner {corner!r}") from None
    amplifier, path = parts["gm1"], parts["z1_path"]
    switch = path["switch"]
    stage = Stage(
        corner=corner,
        temperature=spice.CORNERS[corner][3],
        option=sizing["option"],
        paths=int(sizing["paths"]),
        inverter=self_bias(amplifier["nmos"], amplifier["pmos"]),
        r_feedback=amplifier["feedback_resistor"]["resistance"],
        r_gate_bias=amplifier["gate_bias_resistor"]["resistance"],
        r_input_bias=amplifier["input_bias_resistor"]["resistance"],
        c_resistor_bulk={
            "feedback": amplifier["feedback_resistor"]["capacitance"],
            "gate_bias": amplifier["gate_bias_resistor"]["capacitance"],
            "input_bias": amplifier["input_bias_resistor"]["capacitance"],
        },
        c_feedback=amplifier["feedback_capacitor"]["capacitance"],
        c_input=amplifier["input_capacitor"]["capacitance"],
        r_on=1 / _at(switch, "gon", VDD),
        c_switch_drain=_at(switch, "c_drain", 0.0),
        c_switch_source=_at(switch, "c_source", 0.0),
        c_path=path["capacitor"]["capacitance"],
    )
    if sizing_file.has_trim(sizing):
        stage.trim = trim_bank(path)
    if "cancel" in sizing:
        stage.auxiliary = cancel.characterise(sizing["cancel"], [(corner, stage.inverter.bias)])[0]
    if wiring is None:
        return stage
    return drawn_stage(stage, wiring)


def trim_bank(path):
    """Bits of the trim bank from the characterised z1_path devices, the gate at VDD when on and at 0 V when off.

    The layout puts S on the inner diffusion columns of each trim switch and its plate node on the outer
    ones, which the drawn characterisation calls the source and the drain.
    """
    bits = []
    for bit in range(sizing_file.TRIM_BITS):
        switch = path[f"trim_switch_{bit}"]
        bits.append(TrimBit(
            c_plate=2 ** bit * path["trim_capacitor"]["capacitance"],
            r_on=1 / _at(switch, "gon", VDD),
            c_s_on=_at(switch, "c_drain", VDD) + _at(switch, "c_source", VDD),
            c_s_off=_at(switch, "c_source", 0.0),
            c_t_off=_at(switch, "c_drain", 0.0),
        ))
    return tuple(bits)


def coded(stage, code):
    """The stage with its trim bank set to code: bit k of code turns bit k's switch on.

    An on bit adds its plates to the path capacitor, both sides of its switch and its plate node
    to S, and its switch resistance to R_on weighted by the square of its share of the capacitor.
    An off bit leaves its switch's drain on S, and its plates in series with the plate node's own
    capacitance from Y to ground, which loads OUT in the Miller option and nothing in the direct one.
    Its plate node then follows Y through the plates, so the wiring from S to it joins the path capacitor.
    """
    if not stage.trim:
        raise EquationError(f"{stage.corner}: the sizing has no trim bank to set")
    if stage.code is not None:
        raise EquationError(f"{stage.corner}: the trim bank is already set to code {stage.code}")
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < 2 ** len(stage.trim):
        raise EquationError(f"{stage.corner}: trim code must be a whole number from 0 to {2 ** len(stage.trim) - 1}, got {code!r}")
    on = [bit for index, bit in enumerate(stage.trim) if code >> index & 1]
    off = [bit for index, bit in enumerate(stage.trim) if not code >> index & 1]
    c_path = stage.c_path + sum(bit.c_plate for bit in on) + sum(bit.c_s_t for bit in off)
    r_on = stage.r_on + sum((bit.c_plate / c_path) ** 2 * bit.r_on for bit in on)
    c_source = stage.c_switch_source + sum(bit.c_s_on + bit.c_t_wiring for bit in on) + sum(bit.c_s_off for bit in off)
    floating = sum(bit.c_plate * (bit.c_t_off + bit.c_t_wiring) / (bit.c_plate + bit.c_t_off + bit.c_t_wiring) for bit in off)
    wiring = dict(stage.wiring)
    if stage.option == "miller":
        wiring[OUT, None] = wiring.get((OUT, None), 0.0) + stage.paths * floating
    return replace(stage, c_path=c_path, r_on=r_on, c_switch_source=c_source, wiring=wiring, code=code)


def drawn_stage(stage, wiring):
    """The stage with the fitted wiring terms of gm1 and z1_path (F and ohm) added.

    The capacitance of gm1's IN, OUT and G nets sits on the IN plates, the drains and the gate,
    where most of it is drawn. The paths reach IN and OUT at the ports.
    """
    amplifier, path, series = wiring["gm1"], wiring["z1_path"], wiring["gm1_resistance"]
    paths = stage.paths
    miller = stage.option == "miller"
    terms = {
        (IN_PLATES, None): amplifier["IN-VSS"] + amplifier["IN-VDD"],
        (IN, None): 0.0 if miller else paths * path["X-Y"],
        (DRAIN, None): amplifier["OUT-VSS"] + amplifier["OUT-VDD"],
        (OUT, None): paths * (path["Y-VSS"] + path["Y-LO"]) if miller else 0.0,
        (GATE, None): amplifier["G-VSS"] + amplifier["G-VDD"],
        (FB, None): amplifier["FB-VSS"] + amplifier["FB-VDD"],
        (IN_PLATES, GATE): amplifier["IN-G"],
        (IN_PLATES, FB): amplifier["IN-FB"],
        (DRAIN, GATE): amplifier["OUT-G"],
        (IN_PLATES, DRAIN): amplifier["IN-OUT"],
        (IN, OUT): paths * path["X-Y"] if miller else 0.0,
        (GATE, FB): amplifier["G-FB"],
        (DRAIN, FB): amplifier["OUT-FB"],
    }
    # Share the bank's wiring between its bits by their weight, and hold the TRIM inputs at AC ground
    trim = stage.trim
    if trim:
        total = sum(2 ** bit for bit in range(len(trim)))
        trim = tuple(replace(bit, c_plate=bit.c_plate + 2 ** index / total * path["Y-T"],
                             c_s_t=2 ** index / total * path["S-T"],
                             c_t_wiring=2 ** index / total * (path["VSS-T"] + path["T-TRIM"] + path["LO-T"]))
                     for index, bit in enumerate(trim))
        if miller:
            terms[OUT, None] += paths * path["Y-TRIM"]
    bank = path["S-TRIM"] if trim else 0.0
    return replace(
        stage,
        trim=trim,
        r_on=stage.r_on + wiring["resistance"]["X"] + wiring["resistance"]["S"],
        r_feedback=stage.r_feedback + series["RF_OUT"] + series["FB"],
        c_switch_drain=stage.c_switch_drain + path["X-VSS"] + path["X-LO"] + (path["X-TRIM"] if trim else 0.0),
        c_switch_source=stage.c_switch_source + path["S-VSS"] + path["S-LO"] + bank,
        c_switch_bridge=path["X-S"],
        c_path=stage.c_path + path["Y-S"],
        wiring=terms,
        r_wiring={key: series[key] for key in ("IN", "G", "OUT")},
    )


# Figures at the specification's tones

def stage_figures(stage, flo, offsets=tuple(benches.OFFSETS_HZ.values())):
    """Every rf row at one corner and LO setting, each side and the worse side, as the rf bench measures them."""
    plan = measure.tone_plan(flo, *offsets)
    keys = list(plan)
    volts = response(stage, np.array([plan[key] for key in keys]), flo)
    source = {key: 1.0 for key in keys}
    port = {key: complex(row[IN]) for key, row in zip(keys, volts)}
    out = {key: complex(row[OUT]) for key, row in zip(keys, volts)}
    try:
        figures = measure.tone_figures(plan, flo, source, port, out, R_SOURCE)
    except measure.MeasureError as error:
        raise EquationError(f"{stage.corner}, fLO {flo / 1e9:g} GHz: {error}") from None
    figures["idd_ma"] = 1e3 * supply_current(stage)
    return figures


def supply_current(stage):
    """Current (A) from VDD, the auxiliary circuit's included."""
    return stage.inverter.current + (stage.auxiliary.current if stage.auxiliary is not None else 0.0)


def resistor_only(stage, frequency):
    """Gain V(OUT)/V(IN) and S11 with every switch off."""
    volts = response(stage, frequency, None)
    return {
        "gain_db": 20 * math.log10(abs(volts[OUT] / volts[IN])),
        "s11_db": 20 * math.log10(abs(2 * volts[IN] - 1)),
    }


def noise_figure(stage, frequency, r_source=R_SOURCE):
    """Noise figure (dB) of the resistor-only configuration, the source referred to 290 K."""
    matrix = network(stage, frequency, r_source, lo_running=False)
    inverse = np.linalg.inv(matrix)
    index, _ = node_index(stage)
    kt = BOLTZMANN * (stage.temperature + 273.15)

    def to_out(a, b):
        return inverse[OUT, index[a]] - (inverse[OUT, index[b]] if b is not None else 0)

    # Sum the output noise of every element of the stage, the wiring of gm1 included
    sources = [
        (OUT, FB, 4 * kt / stage.r_feedback),
        (OUT, GATE_PLATES, 4 * kt / stage.r_gate_bias),
        (IN_PLATES, None, 4 * kt / stage.r_input_bias),
        (DRAIN, None, stage.inverter.noise),
    ]
    sources += [(outer, inner, 4 * kt / stage.r_wiring[key])
                for inner, (outer, key) in INNER.items() if index[inner] != index[outer]]
    if stage.auxiliary is not None:
        sources.append((OUT, None, stage.auxiliary.noise_at(frequency)))
    stage_noise = sum(abs(to_out(a, b)) ** 2 * density for a, b, density in sources)
    source_noise = abs(to_out(IN, None)) ** 2 * 4 * BOLTZMANN * T0 / r_source
    return 10 * math.log10(1 + stage_noise / source_noise)


# Floorplan of the tile

MIM_ENCLOSURE_UM = 0.6          # Metal5 around MIM (MIM.c)
ISLAND_GAP_UM = 3.6             # Metal5 gap between the gm1 plates
METAL5_MAX_DENSITY = 0.60       # Mn.k
TOPMETAL1_MAX_DENSITY = 0.70    # TM1.d
MIM_MAX_AREA_UM2 = 174800.0     # MIM.gR

# Switch column of z1_path beside its plate: left margin, diffusion pitch without the gate, gap to the plate
SWITCH_MARGIN_UM = 2.0
SWITCH_DIFFUSION_UM = 0.38
SWITCH_END_UM = 0.3
SWITCH_TO_PLATE_UM = 1.0

# Trim bank of z1_path: unit plates in rows as tall as the fixed plate, beside the switch gap
BANK_PLATE_SPACE_UM = 0.6
BANK_GAP_UM = 5.62              # fixed plate to bank, with half the widest trim switch finger more
TOP_PLATE_INSET_UM = 0.42


def plate_box(w_um, l_um):
    return (w_um + 2 * MIM_ENCLOSURE_UM, l_um + 2 * MIM_ENCLOSURE_UM)


def cell_boxes(sizing):
    """Bounding boxes (um) of gm1 and z1_path as their layout scripts draw them."""
    amplifier = sizing["gm1"]
    feedback = plate_box(amplifier["feedback_capacitor"]["w_um"], amplifier["feedback_capacitor"]["l_um"])
    inputs = plate_box(amplifier["input_capacitor"]["w_um"], amplifier["input_capacitor"]["l_um"])
    plates = int(amplifier["input_capacitor"]["plates"])
    gm1 = (feedback[0] + ISLAND_GAP_UM + plates * inputs[0], max(feedback[1], inputs[1]))
    capacitor = sizing["z1_path"]["capacitor"]
    switch = sizing["z1_path"]["switch"]
    plate_w, plate_h = plate_box(capacitor["w_um"], capacitor["l_um"])
    column = SWITCH_MARGIN_UM + SWITCH_END_UM + int(switch["ng"]) * (SWITCH_DIFFUSION_UM + switch["l_um"]) + SWITCH_TO_PLATE_UM
    bank = bank_box(sizing)[0] if sizing_file.has_trim(sizing) else 0.0
    return {"gm1": gm1, "z1_path": (column + plate_w + bank, plate_h)}


def bank_grid(sizing):
    """Rows, columns and pitch (um) of the trim bank's unit plates."""
    unit = plate_box(sizing["z1_path"]["trim_capacitor"]["w_um"], sizing["z1_path"]["trim_capacitor"]["l_um"])
    plate_h = plate_box(sizing["z1_path"]["capacitor"]["w_um"], sizing["z1_path"]["capacitor"]["l_um"])[1]
    pitch = unit[0] + BANK_PLATE_SPACE_UM
    rows = max(1, int((plate_h + BANK_PLATE_SPACE_UM) / pitch + 1e-6))
    return rows, math.ceil(trim_plates(sizing) / rows), pitch


def bank_box(sizing):
    """Width added to z1_path by the trim bank and its switch gap, and the bank's own height (um)."""
    rows, columns, pitch = bank_grid(sizing)
    finger = max(entry["w_um"] / entry["ng"] for entry in (sizing_file.trim_switch(sizing, bit) for bit in range(sizing_file.TRIM_BITS)))
    return (BANK_GAP_UM + finger / 2 + columns * pitch - BANK_PLATE_SPACE_UM, rows * pitch - BANK_PLATE_SPACE_UM)


def tile_box(sizing):
    """Tile bounding box (um2) for the optimiser's tile_area and density rows.

    The floorplan is the drawn tile of drawn_tile_box. The box is then grown until Metal5 and
    TopMetal1 stay under their global maximum densities, because every MIM plate carries both metals.
    """
    floorplan = drawn_tile_box(sizing)["area_um2"]
    gm1_w, gm1_h = cell_boxes(sizing)["gm1"]

    # Grow the box for the density limits
    paths = int(sizing["paths"])
    capacitor = sizing["z1_path"]["capacitor"]
    metal5 = paths * math.prod(plate_box(capacitor["w_um"], capacitor["l_um"])) + gm1_w * gm1_h
    amplifier = sizing["gm1"]
    topmetal1 = paths * sizing["z1_path"]["capacitor"]["w_um"] * sizing["z1_path"]["capacitor"]["l_um"]

    # Count the bank's Metal5 plates and the TopMetal1 sheet over them
    if sizing_file.has_trim(sizing):
        unit = sizing["z1_path"]["trim_capacitor"]
        metal5 += paths * trim_plates(sizing) * math.prod(plate_box(unit["w_um"], unit["l_um"]))
        rows, columns, pitch = bank_grid(sizing)
        inset = 2 * (MIM_ENCLOSURE_UM + TOP_PLATE_INSET_UM)
        topmetal1 += paths * (rows * pitch - BANK_PLATE_SPACE_UM - inset) * (columns * pitch - BANK_PLATE_SPACE_UM - inset)
    for name in ("feedback_capacitor", "input_capacitor"):
        part = amplifier[name]
        topmetal1 += int(part["plates"]) * part["w_um"] * part["l_um"]
    area = max(floorplan, metal5 / METAL5_MAX_DENSITY, topmetal1 / TOPMETAL1_MAX_DENSITY)
    return {"floorplan_um2": floorplan, "metal5_um2": metal5, "topmetal1_um2": topmetal1, "area_um2": area}


def drawn_tile_box(sizing):
    """Bounding box (um2) of the tile that layout/gm1_z1_tile.py draws, with its width and height (um).

    The paths stand in two mirrored columns of four around a channel that carries IN, each row with
    its track gap below it, and gm1 sits above them over a band, its IN gap over the channel's middle.
    This is the floorplan term of tile_box, before the box is grown for the density limits.
    """
    boxes = cell_boxes(sizing)
    path_w, path_h = boxes["z1_path"]
    gm1_w, gm1_h = boxes["gm1"]
    amplifier = sizing["gm1"]
    in_x = plate_box(amplifier["feedback_capacitor"]["w_um"], amplifier["feedback_capacitor"]["l_um"])[0] + ISLAND_GAP_UM / 2
    half = sizing_file.TILE_CHANNEL_UM / 2
    width = max(path_w + half, in_x) + max(path_w + half, gm1_w - in_x)
    height = sizing_file.TILE_ROWS * (path_h + sizing_file.TILE_GAP_UM) + sizing_file.TILE_BAND_UM + gm1_h
    return {"width_um": width, "height_um": height, "area_um2": width * height}


def mim_area(sizing):
    """Total MIM area (um2), the objective's capacitor part and the MIM.gR budget."""
    total = 0.0
    for cell, name in (("gm1", "feedback_capacitor"), ("gm1", "input_capacitor")):
        part = sizing[cell][name]
        total += int(part["plates"]) * part["w_um"] * part["l_um"]
    part = sizing["z1_path"]["capacitor"]
    total += int(sizing["paths"]) * int(part["plates"]) * part["w_um"] * part["l_um"]
    if sizing_file.has_trim(sizing):
        total += int(sizing["paths"]) * trim_plates(sizing) * trim_plate_area(sizing)
    return total


def trim_plates(sizing):
    """Unit plates of one path's trim bank."""
    return (2 ** sizing_file.TRIM_BITS - 1) * int(sizing["z1_path"]["trim_capacitor"]["plates"])


def trim_plate_area(sizing):
    unit = sizing["z1_path"]["trim_capacitor"]
    return unit["w_um"] * unit["l_um"]
