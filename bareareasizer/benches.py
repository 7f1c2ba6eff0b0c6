"""Bench decks"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

from . import device_check, devices, measure, spice
from . import sizing as sizing_file

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
SIZING = ROOT / "sizing/gm1_z1_tile.json"
TRAN = re.compile(r"^(\s*tran\s+)(\S+)(\s+)(\S+)(\s+\S+\s+)(\S+)(\s*)$", re.MULTILINE)

# Tones of the rf bench, from fLO (Hz)
OFFSETS_HZ = {"inband": 5e6, "edge": 10e6, "blocker": 100e6}

# Parameters of the rf bench at the specification's conditions
RF_CONDITIONS = {"cload": "200f",
                 **{f"offset_{name}": f"{offset / 1e6:g}meg" for name, offset in OFFSETS_HZ.items()},
                 "lower": 1, "upper": 1}
RF_WINDOW = (100e-9, 300e-9)

# Longest an rf run may take before it counts as hung (s); an extracted tile with its bank takes up to about 20 min at 2 GHz
RF_TIMEOUT = 5400


class BenchError(ValueError):
    """A bench deck that is missing or cannot take the asked settings."""


def _set_tran(match, max_step, stop):
    step = max_step or match[2]
    return f"{match[1]}{step}{match[3]}{stop or match[4]}{match[5]}{max_step or match[6]}{match[7]}"


def deck_parts(bench):
    """Path, title line and body of the deck of BENCH."""
    path = BENCHES / f"{bench}.sp"
    try:
        text = path.read_text()
    except OSError as error:
        raise BenchError(f"{path}: cannot read bench deck ({error.strerror})") from None
    title, _, body = text.partition("\n")
    return path, title, body


def render(bench, corner, cells, parameters, max_step=None, stop=None):
    """Return the deck of BENCH with models, cells and parameters, as signoff would feed it."""
    path, title, body = deck_parts(bench)

    # Set the maximum step or the stop time of the transient, when asked
    if max_step is not None or stop is not None:
        body, count = TRAN.subn(lambda match: _set_tran(match, max_step, stop), body)
        if count != 1:
            raise BenchError(f"{path}: needs exactly one 'tran STEP STOP START MAX' line to set its step or stop, "
                             f"found {count}")

    lines = [title] + spice.model_lines(corner)
    lines += [f".include {Path(cell).resolve()}" for cell in cells]
    lines.append(f".param vdd={devices.SUPPLY_V}")
    lines += [f".param {name}={value}" for name, value in parameters.items()]
    return "\n".join(lines) + "\n" + body


def run(name, bench, corner, cells, parameters, max_step=None, figures=(), timeout=1800):
    """Run one bench in a folder under build/runs/NAME and return the run folder and its printed figures."""
    deck = render(bench, corner, cells, parameters, max_step)
    values = spice.run(name, deck, list(figures), timeout=timeout)
    return values["folder"], values


def run_rf(tag, cells, points, max_step=None, codes=None):
    """rf bench figures of the given cell netlists at each (corner, fLO) point, the runs named TAG_CORNER_FLOg.

    codes gives the trim code of each point; a point without one runs at code 0.
    """
    # Start the highest LO settings first, whose runs take longest
    points = sorted(points, key=lambda point: -point[1])
    jobs = []
    for corner, flo in points:
        parameters = dict(RF_CONDITIONS, flo=f"{flo:g}", code=(codes or {}).get((corner, flo), 0))
        jobs.append((f"{tag}_{corner}_{flo / 1e9:g}g", render("rf", corner, cells, parameters, max_step), []))
    results = spice.run_many(jobs, RF_TIMEOUT)
    figures = {}
    for point, (name, _, _), values in zip(points, jobs, results):
        waves = measure.read_wrdata(values["folder"] / "rf.txt")
        figures[point] = measure.rf_figures(waves, point[1], *OFFSETS_HZ.values(), *RF_WINDOW)
        figures[point]["seconds"] = values["seconds"]
    return figures


# Sign-off benches

SIGNOFF_TIMEOUT = 3600

# A switch counts as off below 1 uS, a 1 Mohm path beside the 50 ohm source
SWITCH_OFF_US = 1.0
# A gate on an LO or TRIM port, or on a piece of one inside an extracted tile (xdut.lo1__label0xt0)
SWITCH_GATES = re.compile(r"^(?:xdut\.)?(?:lo[1-8]|trim[0-4])(?:__\S+)?$", re.IGNORECASE)
ENDC = re.compile(r"^\s*\.endc\s*$", re.MULTILINE | re.IGNORECASE)
SAVE = re.compile(r"^\s*save\s.*$", re.MULTILINE | re.IGNORECASE)
CONDUCTANCE = re.compile(r"^\s*(swg_\d+)\s*=\s*(\S+)\s*$", re.MULTILINE)


def signoff_deck(bench, header, netlist, parameters):
    """Deck of BENCH on the header and cell netlist that signoff hands a command bench."""
    _, title, body = deck_parts(bench)
    lines = [title, f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}"]
    lines += [f".param {name}={value}" for name, value in parameters.items()]
    return "\n".join(lines) + "\n" + body


def insert_control(deck, measure_lines, save_lines=()):
    """Add save lines after the control block's save command and measure lines before its .endc."""
    if len(ENDC.findall(deck)) != 1:
        raise BenchError("the deck needs exactly one .endc line to take its checks")
    if save_lines:
        saves = SAVE.findall(deck)
        if len(saves) != 1:
            raise BenchError(f"the deck needs exactly one save command to add the device nodes, found {len(saves)}")
        deck = deck.replace(saves[0], "\n".join([saves[0], *save_lines]), 1)
    return ENDC.sub(lambda match: "\n".join([*measure_lines, match.group(0)]), deck, count=1)


def switches(netlist_text, deck):
    """Every MOS whose gate is driven from an LO or TRIM port of the deck."""
    found = device_check.devices(netlist_text, device_check.top_cards(deck))
    return [device for device in found if "g" in device.nodes and SWITCH_GATES.match(device.nodes["g"])]


def conductance_lines(found):
    """ngspice lines that print the output conductance of each switch at the operating point."""
    lines = []
    for index, device in enumerate(found):
        model = "sg13_lv_pmos" if device.model == "sg13_lv_pmos" else "sg13_lv_nmos"
        lines.append(f"let swg_{index} = @n.{device.name}.n{model}[gds]")
        lines.append(f'echo "swg_{index} = $&swg_{index}"')
    return lines


def read_conductances(log, found):
    """Conductance of each switch from a run's log, in S; every switch must be printed once as a finite number."""
    printed = {}
    for name, text in CONDUCTANCE.findall(log):
        if name in printed:
            raise BenchError(f"{name} is printed twice")
        printed[name] = text
    names = [f"swg_{index}" for index in range(len(found))]
    extra = set(printed) - set(names)
    if extra:
        raise BenchError(f"the run printed {sorted(extra)[0]}, which names no switch of the {len(found)} found")

    # Read each switch's figure, refusing a NaN, which no comparison with the limit would catch
    values = []
    for name, device in zip(names, found):
        text = printed.get(name)
        if text is None:
            raise BenchError(f"the run printed no conductance for switch {device.name}")
        try:
            value = float(text)
        except ValueError:
            raise BenchError(f"switch {device.name}: conductance {text!r} is not a number") from None
        if not math.isfinite(value):
            raise BenchError(f"switch {device.name}: conductance {text!r} is not a finite number")
        values.append((device, value))
    return values


def largest_conductance(conductances):
    """The switch with the largest magnitude of conductance, and that magnitude in S."""
    if not conductances:
        raise BenchError("no switch conductance to judge")
    for device, value in conductances:
        if not math.isfinite(value):
            raise BenchError(f"switch {device.name}: conductance {value} S is not a finite number")
    device, value = max(conductances, key=lambda item: abs(item[1]))
    return device, abs(value)


def code_for(corner, flo, sizing_path=SIZING):
    """Trim code of the committed sizing at one corner and LO setting; 0 without a bank."""
    sizing = sizing_file.load(sizing_path)
    if not sizing_file.has_trim(sizing):
        return 0
    return sizing_file.table(sizing, corner, flo)


def environment(names, source=os.environ):
    missing = [f"SIGNOFF_{name}" for name in names if not source.get(f"SIGNOFF_{name}")]
    if missing:
        raise BenchError(f"signoff sets {', '.join(missing)} for a command bench, and it is not set here")
    return {name: source[f"SIGNOFF_{name}"] for name in names}


def signoff_rf(folder, header, netlist, corner, conditions, sizing_path=SIZING, side=None):
    """Figures of the rf bench at one corner and sample; conditions are the row's parameters as SPICE text.

    With a side, only that side's tones are driven and the figures are the images on the other side.
    Returns the figures, the device pair with the largest voltage, and every pair's voltage.
    """
    flo = spice.number(conditions["flo"])
    offsets = [spice.number(conditions[name]) for name in ("offset_inband", "offset_edge", "offset_blocker")]
    code = code_for(corner, flo, sizing_path)
    driven = {name: int(side in (None, name)) for name in measure.SIDES}
    if side is not None and side not in measure.SIDES:
        raise BenchError(f"side {side!r} is neither {' nor '.join(measure.SIDES)}")
    deck = signoff_deck("rf", header, netlist, {"code": code, **driven})

    # Read every device terminal pair over the whole transient
    netlist_text = Path(netlist).read_text()
    pairs = device_check.pairs(device_check.devices(netlist_text, device_check.top_cards(deck)))
    deck = insert_control(deck, device_check.measure_lines(pairs), device_check.save_lines(pairs))

    values = spice.run_in(folder, deck, [], SIGNOFF_TIMEOUT)
    log = (Path(folder) / "run.log").read_text()
    waves = measure.read_wrdata(Path(folder) / "rf.txt")
    if side is None:
        figures = measure.rf_figures(waves, flo, *offsets, *RF_WINDOW)
    else:
        figures = measure.image_figures(waves, flo, *offsets, *RF_WINDOW, side)
        figures["idd_ma"] = -1e3 * measure.mean(waves["time"], waves["i(vdd)"], *RF_WINDOW, "i(vdd)")
    voltages = device_check.read(log, pairs)
    pair, volts = device_check.largest(voltages)
    figures["device_v_max"] = volts
    figures["code"] = code
    figures["seconds"] = values["seconds"]
    return figures, device_check.describe(pair), voltages


def signoff_noise(folder, header, netlist):
    """Noise figure of the resistor-only tile and the largest switch conductance."""
    deck = signoff_deck("noise", header, netlist, {})
    found = switches(Path(netlist).read_text(), deck)
    if not found:
        raise BenchError("no MOS of the netlist has its gate on an LO or TRIM port")
    deck = insert_control(deck, conductance_lines(found))
    values = spice.run_in(folder, deck, ["nf_db"], SIGNOFF_TIMEOUT)
    conductances = read_conductances((Path(folder) / "run.log").read_text(), found)
    device, largest = largest_conductance(conductances)
    figures = {"nf_db": values["nf_db"], "switch_g_max_us": 1e6 * largest, "switches": len(found),
               "seconds": values["seconds"]}
    return figures, device.name


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bareareasizer.benches",
                                     description="run a sign-off bench where signoff's command bench calls it")
    parser.add_argument("bench", choices=("rf", "noise"))
    parser.add_argument("--sizing", default=str(SIZING), help="sizing file that holds the trim codes")
    parser.add_argument("--side", choices=tuple(measure.SIDES),
                        help="rf only: drive this side's tones alone and print the images on the other side")
    args = parser.parse_args(argv)
    try:
        if args.bench == "rf":
            given = environment(("HEADER", "NETLIST", "DIR", "CORNER", "FLO", "OFFSET_INBAND", "OFFSET_EDGE",
                                 "OFFSET_BLOCKER"))
            conditions = {name.lower(): value for name, value in given.items()}
            figures, where, voltages = signoff_rf(given["DIR"], given["HEADER"], given["NETLIST"], given["CORNER"],
                                                  conditions, args.sizing, args.side)
            if args.side:
                shown = ("image_max", "gain_db", "rejection_db", "idd_ma", "device_v_max", "code")
            else:
                shown = ("gain_db", "s11_db", "rejection_db", "bw_mhz", "idd_ma", "device_v_max", "code")
        else:
            given = environment(("HEADER", "NETLIST", "DIR"))
            figures, where = signoff_noise(given["DIR"], given["HEADER"], given["NETLIST"])
            shown = ("nf_db", "switch_g_max_us", "switches")
    except (BenchError, measure.MeasureError, spice.SimulationError, device_check.DeviceCheckError,
            sizing_file.SizingError, OSError) as error:
        print(f"{args.bench}: error: {error}", file=sys.stderr)
        return 1
    seconds = figures.pop("seconds")
    print(f"{args.bench}: ngspice ran {seconds:.1f} s; largest at {where}")
    for name in shown:
        print(f"{name} = {figures[name]:.9g}")
    for name, value in figures.items():
        if name not in shown and isinstance(value, float):
            print(f"{name} = {value:.9g}")

    # Void the run when a device leaves its rating or a switch conducts in the resistor-only mode
    if args.bench == "rf":
        try:
            device_check.judge(voltages)
        except device_check.DeviceCheckError as error:
            print(f"rf: error: {error}", file=sys.stderr)
            return 1
    if args.bench == "noise" and figures["switch_g_max_us"] > SWITCH_OFF_US:
        print(f"noise: error: switch {where} conducts {figures['switch_g_max_us']:.4g} uS, so it is not off "
              f"(limit {SWITCH_OFF_US:g} uS)", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
