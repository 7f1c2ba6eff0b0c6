"""Sizing file"""

import json
import math
from pathlib import Path

GRID_UM = 0.005
MOS_KEYS = ("w_um", "l_um", "ng")
RESISTOR_KEYS = ("w_um", "l_um")
CAPACITOR_KEYS = ("w_um", "l_um", "plates")

# Device groups and their parameter sets
LAYOUT = {
    "gm1": {
        "nmos": MOS_KEYS,
        "pmos": MOS_KEYS,
        "feedback_resistor": RESISTOR_KEYS,
        "feedback_capacitor": CAPACITOR_KEYS,
        "input_capacitor": CAPACITOR_KEYS,
        "gate_bias_resistor": RESISTOR_KEYS,
        "input_bias_resistor": RESISTOR_KEYS,
    },
    "z1_path": {
        "switch": MOS_KEYS,
        "capacitor": CAPACITOR_KEYS,
    },
}
OPTIONS = ("miller", "direct")

# Tile floorplan (um): two mirrored columns of four paths around a channel, gm1 above a band
TILE_ROWS = 4
TILE_CHANNEL_UM = 36.0
TILE_GAP_UM = 8.0
TILE_BAND_UM = 12.0

# Trim bank of each path: bit k has 2^k plates of trim_capacitor and a switch 2^k times trim_switch
TRIM = {"trim_capacitor": CAPACITOR_KEYS, "trim_switch": MOS_KEYS}
TRIM_BITS = 5
TRIM_FINGERS = 4
CODE_CORNERS = ("tt", "slow_hot", "fast_cold", "slow_hot_bcs", "fast_cold_wcs")
CODE_SETTINGS = ("0.5", "1", "2")

# Auxiliary inverter pair that cancels part of OUT's capacitance, a cell only some sizings carry
CANCEL = {
    **{f"{stage}_{role}{kind}": MOS_KEYS for stage in ("first", "second") for role in ("", "load_") for kind in ("n", "p")},
    "first_load_resistor": RESISTOR_KEYS,
    "second_load_resistor": RESISTOR_KEYS,
    "capacitor": CAPACITOR_KEYS,
}
OPTIONAL = {"cancel": CANCEL}

# Search settings and margins that the optimiser writes, so a rerun can reproduce its optimum
OPTIMISER_COUNTS = ("seed", "population", "generations", "polish_evaluations", "rounds")
OPTIMISER_TABLES = ("margins", "margin_step")

# Smallest sizes the kit's PCells draw
MINIMUM_UM = {"mos_l": 0.13, "mos_finger_w": 0.15, "rppd": 0.5, "cmim": 1.14}

# Narrower fingers must sit on the 10 nm grid, or the PCell draws them without contacts
CONTACTED_FINGER_UM = 0.3
COUNT_KEYS = ("ng", "plates")


class SizingError(ValueError):
    """A sizing file that is missing, unreadable or out of range."""


class CodeTableError(SizingError):
    """A code table that holds no single code for a corner and LO setting."""


def _number(path, where, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizingError(f"{path}: {where} must be a number, got {value!r}")
    if value <= 0:
        raise SizingError(f"{path}: {where} must be positive, got {value}")
    return value


def _on_grid(value, step=GRID_UM):
    steps = value / step
    return abs(steps - round(steps)) < 1e-6


def _check_device(path, cell, device, keys, entry):
    where = f"{cell}.{device}"
    if not isinstance(entry, dict):
        raise SizingError(f"{path}: {where} must be an object")
    unknown = set(entry) - set(keys)
    missing = set(keys) - set(entry)
    if missing:
        raise SizingError(f"{path}: {where} lacks {', '.join(sorted(missing))}")
    if unknown:
        raise SizingError(f"{path}: {where} has unknown keys {', '.join(sorted(unknown))}")
    for key in keys:
        value = _number(path, f"{where}.{key}", entry[key])
        if key in COUNT_KEYS:
            if int(value) != value:
                raise SizingError(f"{path}: {where}.{key} must be a whole number, got {value}")
        elif not _on_grid(value):
            raise SizingError(f"{path}: {where}.{key} = {value} is off the {GRID_UM} um grid")

    # Check kit minimums
    if keys is MOS_KEYS:
        if entry["l_um"] < MINIMUM_UM["mos_l"]:
            raise SizingError(f"{path}: {where}.l_um is under {MINIMUM_UM['mos_l']} um")
        finger = entry["w_um"] / entry["ng"]
        if finger < MINIMUM_UM["mos_finger_w"]:
            raise SizingError(f"{path}: {where} finger width {finger:.4f} um is under {MINIMUM_UM['mos_finger_w']} um")
        if finger < CONTACTED_FINGER_UM and not _on_grid(finger, 0.01):
            raise SizingError(f"{path}: {where} finger width {finger:.4f} um is under 0.3 um and off the 10 nm grid")
    else:
        floor = MINIMUM_UM["rppd"] if keys is RESISTOR_KEYS else MINIMUM_UM["cmim"]
        for key in ("w_um", "l_um"):
            if entry[key] < floor:
                raise SizingError(f"{path}: {where}.{key} is under {floor} um")


def load(path):
    """Read and check a sizing file; raise SizingError on any fault."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SizingError(f"{path}: cannot read sizing file ({error.strerror})") from None
    try:
        sizing = json.loads(text)
    except json.JSONDecodeError as error:
        raise SizingError(f"{path}: not valid JSON ({error.msg}, line {error.lineno})") from None
    if not isinstance(sizing, dict):
        raise SizingError(f"{path}: top level must be an object")
    unknown = set(sizing) - {"option", "paths", "optimiser", "codes", *LAYOUT, *OPTIONAL}
    if unknown:
        raise SizingError(f"{path}: unknown sections {', '.join(sorted(unknown))}")

    if sizing.get("option") not in OPTIONS:
        raise SizingError(f"{path}: option must be one of {', '.join(OPTIONS)}")
    if sizing.get("paths") != 8:
        raise SizingError(f"{path}: paths must be 8")
    path_section = sizing.get("z1_path")
    if isinstance(path_section, dict) and any(device in path_section for device in TRIM):
        if not all(device in path_section for device in TRIM):
            raise SizingError(f"{path}: z1_path needs both {' and '.join(TRIM)} for a trim bank, or neither")
    cells = devices_of(sizing)
    cells.update({cell: devices for cell, devices in OPTIONAL.items() if cell in sizing})
    for cell, devices in cells.items():
        if not isinstance(sizing.get(cell), dict):
            raise SizingError(f"{path}: {cell} section is missing")
        extra = set(sizing[cell]) - set(devices)
        if extra:
            raise SizingError(f"{path}: {cell} has unknown devices {', '.join(sorted(extra))}")
        for device, keys in devices.items():
            if device not in sizing[cell]:
                raise SizingError(f"{path}: {cell}.{device} is missing")
            _check_device(path, cell, device, keys, sizing[cell][device])
    if "codes" in sizing:
        _check_codes(path, sizing)
    if "optimiser" in sizing:
        _check_optimiser(path, sizing["optimiser"])
    return sizing


def has_trim(sizing):
    path = sizing.get("z1_path")
    return isinstance(path, dict) and all(device in path for device in TRIM)


def devices_of(sizing):
    """Device groups of a sizing's gm1 and z1_path, the trim bank's included when it has one."""
    cells = {cell: dict(devices) for cell, devices in LAYOUT.items()}
    if has_trim(sizing):
        cells["z1_path"].update(TRIM)
    return cells


def trim_switch(sizing, bit):
    """Switch of trim bit: 2^bit times the width of the sizing's trim_switch, its fingers doubled up to TRIM_FINGERS.

    Past TRIM_FINGERS the fingers widen instead, which keeps the extracted netlist small.
    """
    unit = sizing["z1_path"]["trim_switch"]
    return {"w_um": round(unit["w_um"] * 2 ** bit, 6), "l_um": unit["l_um"],
            "ng": min(int(unit["ng"]) * 2 ** bit, max(TRIM_FINGERS, int(unit["ng"])))}


def device_entries(sizing):
    """(cell, device, entry) of every device to characterise, each trim switch as its own bit."""
    entries = [(cell, device, sizing[cell][device]) for cell, devices in LAYOUT.items() for device in devices]
    if has_trim(sizing):
        entries.append(("z1_path", "trim_capacitor", sizing["z1_path"]["trim_capacitor"]))
        entries += [("z1_path", f"trim_switch_{bit}", trim_switch(sizing, bit)) for bit in range(TRIM_BITS)]
    return entries


def _check_codes(path, sizing):
    table = sizing["codes"]
    if not has_trim(sizing):
        raise SizingError(f"{path}: a code table needs a trim bank in z1_path")
    if not isinstance(table, dict) or set(table) != set(CODE_SETTINGS):
        raise SizingError(f"{path}: codes must hold exactly the LO settings {', '.join(CODE_SETTINGS)} (GHz)")
    for setting, codes in table.items():
        if not isinstance(codes, dict) or set(codes) != set(CODE_CORNERS):
            raise SizingError(f"{path}: codes.{setting} must hold exactly the corners {', '.join(CODE_CORNERS)}")
        for corner, code in codes.items():
            if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < 2 ** TRIM_BITS:
                raise SizingError(f"{path}: codes.{setting}.{corner} must be a whole number from 0 to "
                                  f"{2 ** TRIM_BITS - 1}, got {code!r}")


def label(flo):
    """Key of an LO setting in the code table."""
    return f"{flo / 1e9:g}"


def table(sizing, corner, flo):
    """The code of one corner and LO setting from a loaded sizing's code table."""
    try:
        return sizing["codes"][label(flo)][corner]
    except (KeyError, TypeError):
        raise CodeTableError(f"the sizing's code table has no code for {corner} at {label(flo)} GHz") from None


def code_table(codes):
    """A code table from codes by (corner, fLO), in the file's order."""
    result = {}
    for setting in CODE_SETTINGS:
        row = {}
        for corner in CODE_CORNERS:
            found = [code for (where, flo), code in codes.items() if where == corner and label(flo) == setting]
            if len(found) != 1:
                raise CodeTableError(f"no single code for {corner} at {setting} GHz")
            row[corner] = int(found[0])
        result[setting] = row
    return result


def format_table(codes):
    """The code table as a markdown table of LO settings by corner."""
    lines = ["| fLO (GHz) | " + " | ".join(CODE_CORNERS) + " |", "|---" * (len(CODE_CORNERS) + 1) + "|"]
    for setting, row in codes.items():
        lines.append(f"| {setting} | " + " | ".join(str(row[corner]) for corner in CODE_CORNERS) + " |")
    return "\n".join(lines)


def _check_optimiser(path, section):
    if not isinstance(section, dict):
        raise SizingError(f"{path}: optimiser must be an object")
    expected = set(OPTIMISER_COUNTS) | set(OPTIMISER_TABLES)
    if set(section) != expected:
        raise SizingError(f"{path}: optimiser must hold exactly {', '.join(sorted(expected))}")
    for key in OPTIMISER_COUNTS:
        value = section[key]
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise SizingError(f"{path}: optimiser.{key} must be a whole number of 0 or more, got {value!r}")
    for key in OPTIMISER_TABLES:
        table = section[key]
        if not isinstance(table, dict):
            raise SizingError(f"{path}: optimiser.{key} must be an object of row names")
        for row, value in table.items():
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
                raise SizingError(f"{path}: optimiser.{key}.{row} must be a number of 0 or more, got {value!r}")


def dumps(sizing):
    """Text of a sizing file: a device to a line, in the order of LAYOUT."""
    lines = ["{", f'  "option": {json.dumps(sizing["option"])},', f'  "paths": {sizing["paths"]},']
    sections = list(LAYOUT) + [cell for cell in OPTIONAL if cell in sizing]
    sections += [section for section in ("codes", "optimiser") if section in sizing]
    for number, section in enumerate(sections):
        entries = list(sizing[section].items())
        lines.append(f'  "{section}": {{')
        for index, (name, value) in enumerate(entries):
            comma = "," if index < len(entries) - 1 else ""
            lines.append(f'    "{name}": {json.dumps(value)}{comma}')
        lines.append("  }" + ("," if number < len(sections) - 1 else ""))
    lines.append("}")
    return "\n".join(lines) + "\n"


def write(sizing, path):
    """Write a sizing file beside its place and rename it, so no reader sees half a file."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(f"{path.name}.partial")
    partial.write_text(dumps(sizing))
    partial.replace(path)
    return path
