"""Kit device characterisation"""

import difflib
import json
import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from bareareasizer import cli, devices, sizing, spice
from conftest import CASES, ROOT, SIZING

BOLTZMANN = 1.380649e-23
TABLE = ROOT / "docs" / "devices.md"
GIB = 2**30

# Kit figures and model parameters
SWITCH_RON_OHM = 62.0
CMIM_F_PER_UM2 = 1.5e-15
CMIM_SERIES_OHM = 0.055
RPPD_SHEET_OHM = 260.0
RPPD_WIDTH_OFFSET_UM = 0.006
RPPD_HEAD_OHM_M = 35e-6
RPPD_HEAD_UM = 0.86
RPPD_AREA_F_PER_UM2 = 90e-18
RPPD_EDGE_F_PER_UM = 25e-18

# nmos current at VGS = VDS = 0.55 V against finger width, tt
FINGER_CURRENT_UA_PER_UM = {10: 17.8, 15: 19.9, 25: 22.7}


@pytest.fixture(scope="session", autouse=True)
def device_cache(tmp_path_factory):
    patch = pytest.MonkeyPatch()
    patch.setattr(devices, "CACHE", tmp_path_factory.mktemp("devices"))
    yield devices.CACHE
    patch.undo()


@pytest.fixture(scope="session")
def characterised():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so the devices cannot be characterised")
    return devices.characterise(sizing.load(SIZING), spice.CORNERS)


@pytest.fixture
def committed():
    return sizing.load(SIZING)


def index_of(axis, value):
    index = int(np.argmin(np.abs(axis - value)))
    assert math.isclose(axis[index], value, abs_tol=1e-9), f"no sweep point at {value} V"
    return index


def within(value, reference, tolerance):
    return abs(value - reference) <= tolerance * abs(reference)


def gate_and_drain(kind, magnitude):
    return magnitude if kind == "nmos" else devices.SUPPLY_V - magnitude


# Switch

def test_switch_on_resistance(needs_ngspice):
    print("switch W 10 um, L 0.13 um, ng 1 at tt: R_on at VGS 1.2 V against the kit figure of 62 ohm, off below 1 uS")
    sweep = devices.switch(10, 0.13, 1, "tt")
    on = sweep["gon"][index_of(sweep["vgs"], 1.2)]
    off = sweep["gon"][index_of(sweep["vgs"], 0.0)]
    print(f"R_on {1 / on:.2f} ohm, off conductance {off:.3e} S")
    assert within(1 / on, SWITCH_RON_OHM, 0.05)
    assert 0 < off < 1e-6


def test_switch_capacitances_are_positive(needs_ngspice):
    print("switch W 10 um at tt: drain, source and gate capacitances positive, gate capacitance larger on than off")
    sweep = devices.switch(10, 0.13, 1, "tt")
    for key in ("c_drain", "c_source", "c_gate"):
        assert np.all(sweep[key] > 0), key
    assert sweep["c_gate"][-1] > sweep["c_gate"][0]


# Inverter devices

@pytest.mark.parametrize("kind", devices.KINDS)
def test_gm_and_gds_match_finite_difference(kind, committed, needs_ngspice):
    entry = committed["gm1"][kind]
    v, step = 0.55, 0.005
    print(f"committed {kind} at tt, v = {v} V: gm and gds of the sweep against central differences of the DC current")
    sweep = devices.mos(kind, entry["w_um"], entry["l_um"], entry["ng"], "tt")
    index = index_of(sweep["v"], v)

    # Second run, four operating points around the bias
    device = f"sg13_lv_{kind} w={entry['w_um']}u l={entry['l_um']}u ng={entry['ng']}"
    rail = "0 0" if kind == "nmos" else "supply supply"
    lines = [f"* {kind} finite differences"] + spice.model_lines("tt") + [
        f"xdut drain gate {rail} {device}",
        f"vsupply supply 0 dc {devices.SUPPLY_V}",
        "vgate gate 0 dc 0",
        "vdrain drain 0 dc 0",
        ".control",
        "set num_threads=1",
        "set numdgt=12",
    ]
    points = {
        "gate_up": (v + step, v), "gate_down": (v - step, v),
        "drain_up": (v, v + step), "drain_down": (v, v - step),
    }
    for name, (gate, drain) in points.items():
        lines += [
            f"alter @vgate[dc] = {gate_and_drain(kind, gate)}",
            f"alter @vdrain[dc] = {gate_and_drain(kind, drain)}",
            "op",
            f"let {name} = abs(i(vdrain))",
            f"print {name}",
        ]
    lines += [".endc", ".end"]
    figures = spice.run(f"test_devices_difference_{kind}", "\n".join(lines) + "\n", list(points))

    gm = (figures["gate_up"] - figures["gate_down"]) / (2 * step)
    gds = (figures["drain_up"] - figures["drain_down"]) / (2 * step)
    print(f"gm {sweep['gm'][index]:.5e} S against {gm:.5e} S, gds {sweep['gds'][index]:.5e} S against {gds:.5e} S")
    assert within(sweep["gm"][index], gm, 0.03)
    assert within(sweep["gds"][index], gds, 0.03)


def test_signs_of_the_admittances(characterised):
    print("committed nmos and pmos at every corner: current, gm, gds, cgg and cdd positive, cgd negative")
    for corner, cells in characterised.items():
        for kind in devices.KINDS:
            sweep = cells["gm1"][kind]
            where = f"{kind} at {corner}"
            for key in ("current", "gm", "gds", "cgg", "cdd", "noise"):
                assert np.all(sweep[key] > 0), f"{key} of {where}"
            assert np.all(sweep["cgd"] < 0), f"cgd of {where}"
            assert np.all(np.diff(sweep["current"]) > 0), f"current of {where} must rise with v"


def test_current_density_follows_finger_width(needs_ngspice):
    print("single-finger nmos at tt, v = 0.55 V: current per um against 17.8, 19.9 and 22.7 uA/um for 10, 15 and 25 um")
    for width, expected in FINGER_CURRENT_UA_PER_UM.items():
        sweep = devices.mos("nmos", width, 0.13, 1, "tt")
        density = sweep["current"][index_of(sweep["v"], 0.55)] / width * 1e6
        print(f"{width} um finger: {density:.2f} uA/um")
        assert within(density, expected, 0.01)


def test_drain_noise_matches_resistor_loaded_run(committed, needs_ngspice):
    entry = committed["gm1"]["nmos"]
    v, load = 0.55, 1000.0
    print("committed nmos at tt, v = 0.55 V: drain noise against a run with the drain fed through 1 kohm")
    sweep = devices.mos("nmos", entry["w_um"], entry["l_um"], entry["ng"], "tt")
    index = index_of(sweep["v"], v)
    supply = v + sweep["current"][index] * load

    # Second run, drain noise voltage across the load
    lines = ["* nmos noise through a resistor load"] + spice.model_lines("tt") + [
        f"xdut drain gate 0 0 sg13_lv_nmos w={entry['w_um']}u l={entry['l_um']}u ng={entry['ng']}",
        f"vgate gate 0 dc {v} ac 1",
        f"vsupply supply 0 dc {supply:.9f}",
        f"rload supply drain {load}",
        ".control",
        "set num_threads=1",
        "set numdgt=12",
        "op",
        "let drain_v = v(drain)",
        "print drain_v",
        "noise v(drain) vgate lin 1 1e9 1e9",
        "let drain_noise = onoise_spectrum*onoise_spectrum",
        "print drain_noise",
        ".endc",
        ".end",
    ]
    figures = spice.run("test_devices_noise_load", "\n".join(lines) + "\n", ["drain_v", "drain_noise"])
    assert abs(figures["drain_v"] - v) < 1e-3

    # Refer the voltage noise back to the drain and take off the load's own noise
    temperature = spice.CORNERS["tt"][3] + 273.15
    admittance = 1 / load + sweep["gds"][index] + 2j * math.pi * 1e9 * sweep["cdd"][index]
    referred = figures["drain_noise"] * abs(admittance) ** 2 - 4 * BOLTZMANN * temperature / load
    gamma = sweep["noise"][index] / (4 * BOLTZMANN * temperature * sweep["gm"][index])
    print(f"noise {sweep['noise'][index]:.4e} A2/Hz against {referred:.4e} A2/Hz, gamma {gamma:.2f}")
    assert within(sweep["noise"][index], referred, 0.05)


# Passive devices

def test_cmim_against_area(needs_ngspice):
    print("cmim 20 x 20 um: 1.5 fF/um2 and 55 mohm at tt, 0.9 and 1.1 of typical at the cap_bcs and cap_wcs corners")
    typical = devices.cmim(20, 20, "tt")
    print(f"tt: {typical['capacitance'] * 1e15:.2f} fF, {typical['resistance'] * 1e3:.2f} mohm")
    assert within(typical["capacitance"], CMIM_F_PER_UM2 * 400, 0.05)
    assert within(typical["resistance"], CMIM_SERIES_OHM, 0.05)
    for corner in spice.CORNERS:
        section = spice.CORNERS[corner][2]
        ratio = devices.cmim(20, 20, corner)["capacitance"] / typical["capacitance"]
        expected = {"cap_typ": 1.0, "cap_bcs": 0.9, "cap_wcs": 1.1}[section]
        print(f"{corner} ({section}): {ratio:.4f} of typical")
        assert within(ratio, expected, 0.01)


def test_rppd_against_model_parameters(needs_ngspice):
    width, length = 2.0, 2.5
    print("rppd w 2 um, l 2.5 um at tt: resistance and capacitance against the kit's model parameters")

    # Body on the effective width, plus one contact head at each end
    body = RPPD_SHEET_OHM * length / (width + RPPD_WIDTH_OFFSET_UM)
    heads = 2 * RPPD_HEAD_OHM_M / (width * 1e-6)
    area = 0.5 * (length + RPPD_HEAD_UM) * width
    edge = length + RPPD_HEAD_UM + width
    capacitance = 2 * (area * RPPD_AREA_F_PER_UM2 + edge * RPPD_EDGE_F_PER_UM)

    typical = devices.rppd(width, length, "tt")
    print(f"{typical['resistance']:.2f} ohm against {body + heads:.2f} ohm, "
          f"{typical['capacitance'] * 1e15:.4f} fF against {capacitance * 1e15:.4f} fF")
    assert within(typical["resistance"], body + heads, 0.05)
    assert within(typical["capacitance"], capacitance, 0.05)

    # Use corners whose temperature works against the section, so the section must win
    low = devices.rppd(width, length, "slow_hot_bcs")["resistance"]
    high = devices.rppd(width, length, "fast_cold_wcs")["resistance"]
    print(f"res_bcs at 85 C {low:.1f} ohm, res_typ {typical['resistance']:.1f} ohm, res_wcs at -40 C {high:.1f} ohm")
    assert low < typical["resistance"] < high


# Cache

def test_second_call_reads_the_cache(monkeypatch, needs_ngspice):
    print("a second rppd call must come from the cache, with ngspice disabled")
    first = devices.rppd(0.5, 40, "tt")
    assert devices.cache_path("rppd_w0.5_l40_tt").exists()

    def refuse(*args, **kwargs):
        raise AssertionError("ngspice ran although the result was cached")
    monkeypatch.setattr(spice, "run", refuse)
    monkeypatch.setattr(spice, "run_many", lambda jobs: [refuse() for _ in jobs])
    assert devices.rppd(0.5, 40, "tt") == first


def test_stale_cache_is_simulated_again(monkeypatch, tmp_path, needs_ngspice):
    print("a cache file stamped by another deck or kit must be simulated again, not read")
    monkeypatch.setattr(devices, "CACHE", tmp_path)
    path = devices.cache_path("rppd_w2_l2.5_tt")
    path.write_text((CASES / "devices_cache_stale.json").read_text())
    resistance = devices.rppd(2, 2.5, "tt")["resistance"]
    print(f"{resistance:.2f} ohm against 1 ohm in the stale file")
    assert within(resistance, 358.06, 0.01)
    assert json.loads(path.read_text())["result"]["resistance"] == resistance


def test_entry_of_another_simulator_is_simulated_again(monkeypatch, tmp_path, needs_ngspice):
    print("a cache entry stamped under another ngspice version must be simulated again")
    monkeypatch.setattr(devices, "CACHE", tmp_path)
    first = devices.rppd(2, 2.5, "tt")

    # Stamp the entry as another simulator would, then mark its value so a read would show
    path = devices.cache_path("rppd_w2_l2.5_tt")
    monkeypatch.setattr(spice, "version", lambda: "ngspice-44 : Circuit level simulation program")
    job = devices.device_job("feedback_resistor", {"w_um": 2, "l_um": 2.5}, "tt")
    data = json.loads(path.read_text())
    data["stamp"] = devices._stamp(job)
    data["result"]["resistance"] = 1.0
    path.write_text(json.dumps(data))
    monkeypatch.undo()
    monkeypatch.setattr(devices, "CACHE", tmp_path)

    again = devices.rppd(2, 2.5, "tt")
    print(f"{again['resistance']:.2f} ohm against 1 ohm in the entry of the other version")
    assert again["resistance"] == first["resistance"]
    assert json.loads(path.read_text())["stamp"] == devices._stamp(job)


def test_version_names_the_simulator(needs_ngspice):
    print(f"ngspice --version gives {spice.version()!r}")
    assert spice.version().startswith("ngspice-")


def test_version_without_ngspice_raises(monkeypatch, tmp_path):
    print("a PATH without ngspice must raise when the cache stamp asks for the version")
    monkeypatch.setenv("PATH", str(tmp_path))
    spice.version.cache_clear()
    try:
        with pytest.raises(spice.SimulationError, match="ngspice is not on PATH"):
            spice.version()
    finally:
        spice.version.cache_clear()


def test_two_processes_characterise_one_device_at_once(tmp_path, needs_ngspice):
    print("two processes with one empty cache characterise the same nmos at the same moment")
    code = (
        "import json, sys\n"
        "from pathlib import Path\n"
        "from bareareasizer import devices\n"
        "devices.CACHE = Path(sys.argv[1])\n"
        "result = devices.mos('nmos', 30, 0.13, 2, 'slow_hot_bcs', drawn=True)\n"
        "print(json.dumps({key: list(value) for key, value in result.items()}))\n"
    )
    cache = tmp_path / "cache"
    children = [subprocess.Popen([sys.executable, "-c", code, str(cache)], cwd=ROOT, stdout=subprocess.PIPE,
                                 stderr=subprocess.PIPE, text=True) for _ in range(2)]
    outputs = [child.communicate(timeout=600) for child in children]
    for child, (stdout, stderr) in zip(children, outputs):
        assert child.returncode == 0, stderr[-2000:]
    first, second = (json.loads(stdout.strip().splitlines()[-1]) for stdout, _ in outputs)
    print(f"both finished; current at 0.55 V {first['current'][20]:.4e} and {second['current'][20]:.4e} A")
    assert first == second
    assert len(list(cache.glob("*.json"))) == 1
    assert not list(cache.glob("*.tmp"))


def test_run_folder_of_an_ended_process_is_replaced(needs_ngspice):
    print("a run folder left by an ended process is removed, one of a live process is kept")
    parent = spice.RUNS / "test_devices_folders"
    shutil.rmtree(parent, ignore_errors=True)
    ended = subprocess.run([sys.executable, "-c", "import os; print(os.getpid())"], capture_output=True, text=True)
    gone = parent / f"p{int(ended.stdout)}-1"
    live = parent / f"p{os.getppid()}-1"
    for folder in (gone, live):
        folder.mkdir(parents=True)
    values = spice.run("test_devices_folders", numbered_deck(3), ["index"])
    print(f"run in {values['folder']}")
    assert values["folder"].parent == parent and values["folder"] not in (gone, live)
    assert not gone.exists() and live.exists()
    shutil.rmtree(parent)


@pytest.mark.parametrize("case", [
    "devices_cache_truncated.json",
    "devices_cache_text_value.json",
    "devices_cache_missing_value.json",
])
def test_garbled_cache_raises(case, monkeypatch, tmp_path):
    print(f"cache file {case} must raise, naming the file")
    monkeypatch.setattr(devices, "CACHE", tmp_path)
    path = devices.cache_path("rppd_w2_l2.5_tt")
    path.write_text((CASES / case).read_text())
    with pytest.raises(devices.DeviceError, match=f"{path.name}.*delete it"):
        devices.rppd(2, 2.5, "tt")


# Run pool

def test_pool_size_follows_core_pin():
    print("a child pinned to one core must get a pool of 1")
    code = (
        "import os\n"
        "from bareareasizer import spice\n"
        "os.sched_setaffinity(0, {min(os.sched_getaffinity(0))})\n"
        "print(spice.pool_size(), os.cpu_count())\n"
    )
    child = subprocess.run([sys.executable, "-c", code], cwd=ROOT, capture_output=True, text=True)
    assert child.returncode == 0, child.stderr
    pool, cpus = child.stdout.split()
    print(f"pinned pool {pool}, os.cpu_count() {cpus}")
    assert int(pool) == 1


@pytest.mark.parametrize("cores, memory_gib, expected", [
    (8, 6, 3),
    (8, 5.99, 2),
    (2, 64, 2),
    (8, 64, 8),
    (8, 0.5, 1),
])
def test_pool_size_limits(cores, memory_gib, expected, monkeypatch, tmp_path):
    print(f"{cores} cores and {memory_gib} GiB free must give a pool of {expected}")
    meminfo = tmp_path / "meminfo"
    meminfo.write_text(f"MemTotal:       99999999 kB\nMemAvailable:   {int(memory_gib * GIB / 1024)} kB\n")
    monkeypatch.setattr(spice, "MEMINFO", meminfo)
    monkeypatch.setattr(spice.os, "sched_getaffinity", lambda pid: set(range(cores)))
    assert spice.pool_size() == expected


def test_meminfo_without_available_line_raises(monkeypatch, tmp_path):
    print("a meminfo file without MemAvailable must raise, naming it")
    meminfo = tmp_path / "meminfo"
    meminfo.write_text("MemTotal:       99999999 kB\n")
    monkeypatch.setattr(spice, "MEMINFO", meminfo)
    with pytest.raises(spice.SimulationError, match="meminfo has no MemAvailable"):
        spice.pool_size()


def numbered_deck(index):
    return f"* numbered run\nr1 a 0 1k\nv1 a 0 {index}\n.control\nop\nlet index = v(a)\nprint index\n.endc\n.end\n"


def test_run_many_keeps_job_order(needs_ngspice):
    print("run_many must return six small runs in job order")
    jobs = [(f"test_devices_order_{index}", numbered_deck(index), ["index"]) for index in range(6)]
    results = spice.run_many(jobs)
    assert [round(result["index"]) for result in results] == list(range(6))


def test_run_many_names_the_failed_deck(needs_ngspice):
    print("a failed job among good ones must raise, naming its deck and log")
    jobs = [(f"test_devices_good_{index}", numbered_deck(index), ["index"]) for index in range(3)]
    jobs.append(("test_devices_bad", "* broken\nxdut a b nosuchcell\n.control\nop\n.endc\n.end\n", ["index"]))
    with pytest.raises(spice.SimulationError, match=r"test_devices_bad/p\d+-\d+/deck.sp failed.*test_devices_bad/p\d+-\d+/run.log"):
        spice.run_many(jobs)


def test_run_many_refuses_repeated_names():
    print("two jobs with one run name must raise before anything runs")
    jobs = [("test_devices_twice", numbered_deck(1), ["index"])] * 2
    with pytest.raises(spice.SimulationError, match="test_devices_twice repeats"):
        spice.run_many(jobs)


# Bad input

def test_missing_ngspice_raises(monkeypatch, tmp_path):
    print("a PATH without ngspice must raise, naming ngspice, for one device and for a pool")
    monkeypatch.setattr(devices, "CACHE", tmp_path / "cache")
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(spice.SimulationError, match="ngspice is not on PATH"):
        devices.rppd(2, 2.5, "tt")
    monkeypatch.setattr(spice, "pool_size", lambda: 2)
    with pytest.raises(spice.SimulationError, match="ngspice is not on PATH"):
        spice.run_many([(f"test_devices_no_ngspice_{index}", numbered_deck(index), ["index"]) for index in range(2)])


@pytest.mark.parametrize("control", [
    "op\necho gain = 1.2.3",
    "op\necho gain = nan",
    "ac lin 1 1e9 1e9\nlet gain = v(a)\nprint gain",
])
def test_unreadable_figure_raises(control, needs_ngspice):
    print(f"a run that ends with {control.splitlines()[-1]!r} must raise, naming its deck")
    deck = f"* unreadable figure\nr1 a 0 1k\nv1 a 0 dc 1 ac 1\n.control\n{control}\n.endc\n.end\n"
    with pytest.raises(spice.SimulationError, match=r"test_devices_unreadable/p\d+-\d+/deck.sp printed gain = .*not a number"):
        spice.run("test_devices_unreadable", deck, ["gain"])


def test_unknown_corner_raises(committed):
    print("the corner nokit must raise for a device and for a sizing")
    with pytest.raises(devices.DeviceError, match="unknown corner 'nokit'"):
        devices.mos("nmos", 10, 0.13, 1, "nokit")
    with pytest.raises(devices.DeviceError, match="unknown corner 'nokit'"):
        devices.characterise(committed, ["tt", "nokit"])


@pytest.mark.parametrize("call, message", [
    (lambda: devices.mos("nfet", 10, 0.13, 1, "tt"), "nmos or pmos"),
    (lambda: devices.mos("nmos", -10, 0.13, 1, "tt"), "w_um must be a positive number"),
    (lambda: devices.switch(10, 0.13, 1.5, "tt"), "ng must be a whole number"),
    (lambda: devices.cmim(20, "20", "tt"), "l_um must be a positive number"),
])
def test_bad_device_raises(call, message):
    print(f"a bad device request must raise: {message}")
    with pytest.raises(devices.DeviceError, match=message):
        call()


# Committed table

def test_committed_table_matches_fresh_characterisation(characterised, monkeypatch, tmp_path, capsys):
    print("docs/devices.md must match a table written from this session's characterisation")
    monkeypatch.chdir(ROOT)
    fresh = tmp_path / "devices.md"
    assert cli.main(["characterise", "--sizing", "sizing/gm1_z1_tile.json", "--table", str(fresh)]) == 0
    expected, written = TABLE.read_text(), fresh.read_text()
    difference = "".join(difflib.unified_diff(expected.splitlines(True), written.splitlines(True), str(TABLE), "fresh"))
    assert written == expected, f"run the command on the first line of {TABLE}\n{difference}"
