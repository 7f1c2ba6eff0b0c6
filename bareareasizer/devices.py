"""Kit device characterisation"""

import functools
import hashlib
import json
import math
import os
from collections import namedtuple
from pathlib import Path

import numpy as np

from . import sizing as sizing_file
from . import spice

FORMAT = 1
CACHE = Path("build/devices")
KINDS = ("nmos", "pmos")
SUPPLY_V = 1.2
BIAS_MV = tuple(range(350, 851, 10))
GATE_MV = tuple(range(0, 1321, 20))
RESISTOR_PROBE_V = 0.01

# Diffusion lengths of the kit's MOS PCell beyond the outer gates and between two gates (um)
OUTER_DIFFUSION = 0.34
INNER_DIFFUSION = 0.38

# Result keys, arrays against the bias for the transistors
MOS_KEYS = ("current", "gm", "gds", "cgg", "cgd", "cdg", "cdd", "noise")
SWITCH_KEYS = ("gon", "c_drain", "c_source", "c_gate")
RPPD_KEYS = ("resistance", "capacitance")
CMIM_KEYS = ("capacitance", "resistance")

Job = namedtuple("Job", "key deck figures read keys")


class DeviceError(ValueError):
    """A device request, cache file or run result that cannot be used."""


def _check_corner(corner):
    if corner not in spice.CORNERS:
        raise DeviceError(f"unknown corner {corner!r}; use one of {', '.join(spice.CORNERS)}")


def _check_size(**sizes):
    for name, value in sizes.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise DeviceError(f"{name} must be a positive number, got {value!r}")
    ng = sizes.get("ng")
    if ng is not None and int(ng) != ng:
        raise DeviceError(f"ng must be a whole number, got {ng!r}")


def _size(value):
    return format(float(value), ".6g")


def _deck(title, corner, body, control, klu=True):
    lines = [f"* {title}"] + spice.model_lines(corner) + body + ([spice.KLU] if klu else [])
    lines += [".control", "set num_threads=1", "set numdgt=12"] + control + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def _admittance(name, vector, index="[top]"):
    # Divide by the analysed frequency itself, so a shifted sweep point cannot skew the capacitance
    return f"let {name} = imag({vector}{index})/(2*pi*real(frequency{index}))"


def _sweep(figures, keys, labels):
    return {key: np.array([figures[f"{key}_{label}"] for label in labels]) for key in keys}


def _sweep_job(key, deck, axis, millivolts, keys):
    """A job whose deck prints every key at every sweep point as KEY_MV."""
    figures = [f"{name}_{mv}" for mv in millivolts for name in keys]

    def read(values):
        result = {axis: np.array(millivolts) / 1000}
        result.update(_sweep(values, keys, millivolts))
        return result

    return Job(key, deck, figures, read, (axis,) + keys)


def _drive(terminal, source, conductance):
    """Control lines that drive one terminal and read both admittances into it and the other."""
    column = terminal[0]
    return [
        f"  * Drive the {terminal}",
        f"  alter @{source}[acmag] = 1",
        "  ac dec 1 1e3 1e9",
        "  let top = length(frequency) - 1",
        f"  let yg{column} = -i(vgate)",
        f"  let yd{column} = -i(vdrain)",
        f"  let {conductance}_$mv = real(yd{column}[0])",
        "  " + _admittance(f"cg{column}_$mv", f"yg{column}"),
        "  " + _admittance(f"cd{column}_$mv", f"yd{column}"),
        f"  print {conductance}_$mv cg{column}_$mv cd{column}_$mv",
        f"  alter @{source}[acmag] = 0",
        "",
    ]


def drawn_fingers(model, w_um, l_um, ng, even, odd, gate, bulk):
    """Instance lines of a strapped MOS as laid out: one device per finger, as Magic extracts it.

    The diffusion columns are counted from the left, and the even ones (the two outer columns
    among them for an even finger count) connect to node even, the odd ones to node odd. Each
    finger takes half of every inner diffusion and the whole of an outer one. Like the extracted
    netlist, the devices set pre_layout=0, which drops the model's own estimate of the overlap and
    fringe capacitance that the extraction now carries.
    """
    finger = w_um / ng

    def diffusion(column):
        length = OUTER_DIFFUSION if column in (0, ng) else INNER_DIFFUSION / 2
        perimeter = 2 * (OUTER_DIFFUSION + finger) if column in (0, ng) else INNER_DIFFUSION + finger
        return length * finger, perimeter

    lines = []
    for index in range(int(ng)):
        left, right = index, index + 1
        nodes = {left: even if left % 2 == 0 else odd, right: even if right % 2 == 0 else odd}
        (drain_area, drain_perimeter), (source_area, source_perimeter) = diffusion(left), diffusion(right)
        lines.append(f"xf{index} {nodes[left]} {gate} {nodes[right]} {bulk} {model} w={_size(finger)}u l={_size(l_um)}u "
                     f"ad={_size(drain_area)}p pd={_size(drain_perimeter)}u as={_size(source_area)}p ps={_size(source_perimeter)}u "
                     "pre_layout=0")
    return lines


def _device_lines(kind, w_um, l_um, ng, drain, gate, source, bulk, drawn, drawn_drain_even):
    if drawn:
        even, odd = (drain, source) if drawn_drain_even else (source, drain)
        return drawn_fingers(f"sg13_lv_{kind}", w_um, l_um, ng, even, odd, gate, bulk)
    return [f"xdut {drain} {gate} {source} {bulk} sg13_lv_{kind} w={_size(w_um)}u l={_size(l_um)}u ng={int(ng)}"]


# Inverter devices

def _mos_job(kind, w_um, l_um, ng, corner, drawn=False):
    if kind not in KINDS:
        raise DeviceError(f"device kind must be nmos or pmos, got {kind!r}")
    _check_size(w_um=w_um, l_um=l_um, ng=ng)
    _check_corner(corner)
    key = f"mos_{kind}_w{_size(w_um)}_l{_size(l_um)}_ng{int(ng)}_{corner}" + ("_drawn" if drawn else "")

    # Place the source and bulk on their rail; as drawn, the rail takes the even diffusion columns
    if kind == "nmos":
        body = _device_lines(kind, w_um, l_um, ng, "drain", "gate", "0", "0", drawn, False)
        bias = "$mv/1000"
        current = "-i(vdrain)"
    else:
        body = _device_lines(kind, w_um, l_um, ng, "drain", "gate", "supply", "supply", drawn, False)
        body.append(f"vsupply supply 0 dc {SUPPLY_V}")
        bias = f"{SUPPLY_V} - $mv/1000"
        current = "i(vdrain)"

    # Sense the drain current for .noise through a 1 ohm transresistance, so the output
    # noise in V2/Hz is the drain noise in A2/Hz with the drain held by vdrain
    body += [
        "vgate gate 0 dc 0 ac 0",
        "vdrain drain 0 dc 0 ac 0",
        "hsense sense 0 vdrain 1",
    ]
    # Read gm and gds at 1 kHz, the first sweep point, and the capacitances at 1 GHz, the last
    labels = " ".join(str(mv) for mv in BIAS_MV)
    control = [
        f"foreach mv {labels}",
        f"  alter @vgate[dc] = {bias}",
        f"  alter @vdrain[dc] = {bias}",
        "  op",
        f"  let current_$mv = {current}",
        "  print current_$mv",
        "",
    ]
    control += _drive("gate", "vgate", "gm")
    control += _drive("drain", "vdrain", "gds")
    control += [
        "  * Drain noise at 1 GHz",
        "  noise v(sense) vgate lin 1 1e9 1e9",
        "  let noise_$mv = onoise_spectrum*onoise_spectrum",
        "  print noise_$mv",
        "  destroy all",
        "end",
    ]
    title = f"{kind} w={_size(w_um)} um l={_size(l_um)} um ng={int(ng)}{' as drawn' if drawn else ''} diode bias sweep at {corner}"

    # Keep Sparse 1.3 for this deck, because ngspice 45 refuses its noise analysis under KLU
    return _sweep_job(key, _deck(title, corner, body, control, klu=False), "v", BIAS_MV, MOS_KEYS)


# Path switch

def _switch_job(w_um, l_um, ng, corner, drawn=False):
    _check_size(w_um=w_um, l_um=l_um, ng=ng)
    _check_corner(corner)
    key = f"switch_w{_size(w_um)}_l{_size(l_um)}_ng{int(ng)}_{corner}" + ("_drawn" if drawn else "")

    # As drawn, the drain (X) takes the even diffusion columns and the source (S) the odd ones
    body = _device_lines("nmos", w_um, l_um, ng, "drain", "gate", "source", "0", drawn, True)
    body += [
        "vgate gate 0 dc 0 ac 0",
        "vdrain drain 0 dc 0 ac 0",
        "vsource source 0 dc 0 ac 0",
    ]
    labels = " ".join(str(mv) for mv in GATE_MV)
    control = [f"foreach mv {labels}", "  alter @vgate[dc] = $mv/1000"]
    for terminal, source in (("drain", "vdrain"), ("source", "vsource"), ("gate", "vgate")):
        control += [
            "",
            f"  * Drive the {terminal}",
            f"  alter @{source}[acmag] = 1",
            "  ac dec 1 1e3 1e9",
            "  let top = length(frequency) - 1",
            f"  let y = -i({source})",
            "  " + _admittance(f"c_{terminal}_$mv", "y"),
        ]
        if terminal == "drain":
            control += ["  let gon_$mv = real(y[0])", "  print gon_$mv"]
        control += [f"  print c_{terminal}_$mv", f"  alter @{source}[acmag] = 0"]
    control += ["  destroy all", "end"]
    title = f"switch nmos w={_size(w_um)} um l={_size(l_um)} um ng={int(ng)}{' as drawn' if drawn else ''} gate sweep at {corner}"
    return _sweep_job(key, _deck(title, corner, body, control), "vgs", GATE_MV, SWITCH_KEYS)


# Passive devices

def _rppd_job(w_um, l_um, corner):
    _check_size(w_um=w_um, l_um=l_um)
    _check_corner(corner)
    key = f"rppd_w{_size(w_um)}_l{_size(l_um)}_{corner}"
    body = [
        f"xdut one two 0 rppd w={_size(w_um)}u l={_size(l_um)}u",
        f"vone one 0 dc {RESISTOR_PROBE_V} ac 1",
        "vtwo two 0 dc 0 ac 1",
    ]
    control = [
        "op",
        f"let resistance = {RESISTOR_PROBE_V}/i(vtwo)",
        "print resistance",
        "",
        "* Drive both ends together, so only the capacitance to bn carries current",
        "alter @vone[dc] = 0",
        "ac lin 1 1e9 1e9",
        "let y = -i(vone) - i(vtwo)",
        _admittance("capacitance", "y", ""),
        "print capacitance",
    ]
    title = f"rppd w={_size(w_um)} um l={_size(l_um)} um at {corner}"

    def read(values):
        return {name: values[name] for name in RPPD_KEYS}

    return Job(key, _deck(title, corner, body, control), list(RPPD_KEYS), read, RPPD_KEYS)


def _cmim_job(w_um, l_um, corner):
    _check_size(w_um=w_um, l_um=l_um)
    _check_corner(corner)
    key = f"cmim_w{_size(w_um)}_l{_size(l_um)}_{corner}"
    body = [
        f"xdut plus 0 cap_cmim w={_size(w_um)}u l={_size(l_um)}u",
        "vplus plus 0 dc 0 ac 1",
    ]
    control = [
        "ac lin 1 1e9 1e9",
        "let z = -1/i(vplus)",
        "let capacitance = -1/(2*pi*real(frequency)*imag(z))",
        "let resistance = real(z)",
        "print capacitance resistance",
    ]
    title = f"cap_cmim w={_size(w_um)} um l={_size(l_um)} um at {corner}"

    def read(values):
        return {name: values[name] for name in CMIM_KEYS}

    return Job(key, _deck(title, corner, body, control), list(CMIM_KEYS), read, CMIM_KEYS)


# Cache

def cache_path(key):
    return CACHE / f"{key}.f{FORMAT}.json"


@functools.cache
def _kit_digest():
    digest = hashlib.sha256()
    root = spice.pdk_root() / spice.KIT / "libs.tech/ngspice"
    for path in sorted([root / ".spiceinit", *(root / "models").iterdir(), *(root / "osdi").iterdir()]):
        if path.is_file():
            digest.update(path.name.encode() + b"\0" + path.read_bytes())
    return digest.hexdigest()


def _stamp(job):
    # Stamp each result with its deck, the kit's model files and the simulator, so any of them changed is simulated again
    return hashlib.sha256((spice.version() + "\0" + _kit_digest() + job.deck).encode()).hexdigest()


def _load(job):
    path = cache_path(job.key)
    if not path.exists():
        return None
    try:
        data = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise DeviceError(f"{path}: cache file is unreadable ({error}); delete it to simulate again") from None

    problem = None
    if not isinstance(data, dict) or data.get("format") != FORMAT or data.get("key") != job.key:
        problem = "its format or key does not match the file name"
    elif not isinstance(data.get("result"), dict) or sorted(data["result"]) != sorted(job.keys):
        problem = f"it must hold exactly {', '.join(job.keys)}"
    else:
        result = {name: _number_or_list(value) for name, value in data["result"].items()}
        sizes = {value.size for value in result.values() if isinstance(value, np.ndarray)}
        if any(value is None for value in result.values()):
            problem = "a value is not a number or a list of numbers"
        elif len(sizes) > 1:
            problem = "its sweeps differ in length"
    if problem is not None:
        raise DeviceError(f"{path}: garbled cache file ({problem}); delete it to simulate again")
    if data.get("stamp") != _stamp(job):
        print(f"devices: {path} was made by another deck, kit or simulator, simulating again", flush=True)
        return None
    return result


def _number_or_list(value):
    if _finite(value):
        return float(value)
    if isinstance(value, list) and value and all(_finite(item) for item in value):
        return np.array(value, dtype=float)
    return None


def _finite(item):
    return isinstance(item, (int, float)) and not isinstance(item, bool) and math.isfinite(item)


def _store(job, result):
    CACHE.mkdir(parents=True, exist_ok=True)
    data = {
        "format": FORMAT,
        "key": job.key,
        "stamp": _stamp(job),
        "result": {name: value.tolist() if isinstance(value, np.ndarray) else value for name, value in result.items()},
    }
    path = cache_path(job.key)

    # Write beside the file and rename, so a reader never sees half a file
    partial = path.with_name(f"{path.name}.{os.getpid()}.tmp")
    partial.write_text(json.dumps(data, indent=1) + "\n")
    partial.replace(path)


def measure_jobs(jobs):
    """Return the result of every job, from the cache or from one parallel batch of runs."""
    unique = {}
    for job in jobs:
        unique.setdefault(job.key, job)
    results = {key: _load(job) for key, job in unique.items()}
    pending = [job for key, job in unique.items() if results[key] is None]
    print(f"devices: simulating {len(pending)}, reading {len(unique) - len(pending)} from {CACHE}", flush=True)
    figures = spice.run_many([(f"devices_{job.key}", job.deck, job.figures) for job in pending])
    for job, values in zip(pending, figures):
        results[job.key] = job.read(values)
        _store(job, results[job.key])
    return [results[job.key] for job in jobs]


# Public measurements

def mos(kind, w_um, l_um, ng, corner, drawn=False):
    """Sweep a diode-connected inverter device over |VGS| = |VDS| = v from 0.35 to 0.85 V.

    Returns arrays against v (V): current (A, positive), gm and gds (S), the 1 GHz admittance
    capacitances cgg, cgd, cdg and cdd (F, Im(Y)/omega, current into the first terminal per
    volt at the second), and noise, the drain current noise at 1 GHz (A2/Hz).
    """
    return measure_jobs([_mos_job(kind, w_um, l_um, ng, corner, drawn)])[0]


def switch(w_um, l_um, ng, corner, drawn=False):
    """Sweep the gate of a path switch from 0 to 1.32 V with its drain and source at 0 V.

    Returns arrays against vgs (V): gon (S, at VDS = 0) and the 1 GHz capacitances
    c_drain, c_source and c_gate (F) of each node to everything else held.
    """
    return measure_jobs([_switch_job(w_um, l_um, ng, corner, drawn)])[0]


def rppd(w_um, l_um, corner):
    """Return the DC resistance (ohm) and the capacitance of both ends to bn (F)."""
    return measure_jobs([_rppd_job(w_um, l_um, corner)])[0]


def cmim(w_um, l_um, corner):
    """Return the capacitance (F) and the series resistance (ohm) of one plate at 1 GHz."""
    return measure_jobs([_cmim_job(w_um, l_um, corner)])[0]


def device_job(device, entry, corner, drawn=False):
    if device in KINDS:
        return _mos_job(device, entry["w_um"], entry["l_um"], entry["ng"], corner, drawn)
    if device == "switch" or device.startswith("trim_switch"):
        return _switch_job(entry["w_um"], entry["l_um"], entry["ng"], corner, drawn)
    if "plates" in entry:
        return _cmim_job(entry["w_um"], entry["l_um"], corner)
    return _rppd_job(entry["w_um"], entry["l_um"], corner)


def characterise(sizing, corners, drawn=False):
    """Measure every device of a loaded sizing at every corner, as results[corner][cell][device].

    With drawn, the transistors carry the diffusions of their layout, one device per finger.
    """
    corners = list(corners)
    for corner in corners:
        _check_corner(corner)
    places = []
    jobs = []
    for corner in corners:
        for cell, device, entry in sizing_file.device_entries(sizing):
            places.append((corner, cell, device, entry))
            jobs.append(device_job(device, entry, corner, drawn))
    print(f"devices: {len(jobs) // max(1, len(corners))} devices at {', '.join(corners)}", flush=True)

    results = {corner: {cell: {} for cell in sizing_file.LAYOUT} for corner in corners}
    for (corner, cell, device, entry), result in zip(places, measure_jobs(jobs)):
        results[corner][cell][device] = with_plates(result, entry)
    return results


def with_plates(result, entry):
    """A device result as drawn: a capacitor's plates in parallel, anything else as it is."""
    result = dict(result)
    if "plates" in entry:
        result["capacitance"] *= entry["plates"]
        result["resistance"] /= entry["plates"]
    return result


# Committed table

TABLE_V = 0.55
TABLE_GATE_ON_V = 1.2
TABLE_COLUMNS = (
    "Corner", "nmos current (uA/um)", "nmos gm/ID (1/V)", "pmos current (uA/um)", "pmos gm/ID (1/V)",
    "Switch R_on (ohm)", "Switch drain C off (fF)", "R_F (ohm)", "Path capacitor (pF)",
)


def _at(sweep, axis, value):
    index = int(np.argmin(np.abs(sweep[axis] - value)))
    if not math.isclose(sweep[axis][index], value, abs_tol=1e-9):
        raise DeviceError(f"the sweep has no point at {axis} = {value} V")
    return index


def table(sizing, results, source):
    """Return the markdown device table of a characterised sizing, a row per corner."""
    amplifier = sizing["gm1"]
    lines = [
        f"<!-- Generated by `bareareasizer characterise --sizing {source}`. "
        "Do not edit this file; run the command again instead. -->",
        "# Device figures",
        "",
        f"The table gives the kit-model figures of the devices in `{source}` at the five locked corners, "
        "as ngspice computes them. You can regenerate it with the command on the first line, and the pytest "
        "case `test_committed_table_matches_fresh_characterisation` fails when it no longer matches.",
        "",
        f"The inverter devices are diode-connected at |VGS| = |VDS| = {TABLE_V} V with the source and bulk "
        "on their rail, and the current is given per um of drawn width. The switch has its drain and source "
        f"at 0 V. R_on is taken at VGS = {TABLE_GATE_ON_V} V, and the drain capacitance at 1 GHz with the "
        "gate at 0 V. The path capacitor is given with all its plates.",
        "",
        "| " + " | ".join(TABLE_COLUMNS) + " |",
        "|" + "---|" * len(TABLE_COLUMNS),
    ]
    for corner, cells in results.items():
        row = [corner]
        for kind in KINDS:
            sweep = cells["gm1"][kind]
            index = _at(sweep, "v", TABLE_V)
            current = sweep["current"][index]
            row += [f"{current / amplifier[kind]['w_um'] * 1e6:.1f}", f"{sweep['gm'][index] / current:.1f}"]
        switch_sweep = cells["z1_path"]["switch"]
        on = switch_sweep["gon"][_at(switch_sweep, "vgs", TABLE_GATE_ON_V)]
        off = switch_sweep["c_drain"][_at(switch_sweep, "vgs", 0.0)]
        row += [
            f"{1 / on:.1f}",
            f"{off * 1e15:.1f}",
            f"{cells['gm1']['feedback_resistor']['resistance']:.0f}",
            f"{cells['z1_path']['capacitor']['capacitance'] * 1e12:.2f}",
        ]
        lines.append("| " + " | ".join(row) + " |")
    return "\n".join(lines) + "\n"
