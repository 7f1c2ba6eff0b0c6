"""Make targets on a fresh checkout"""

import os
import shutil
import subprocess

import pytest

from conftest import ROOT

MAKE = shutil.which("make")
TOOLS = ("ngspice", "klayout", "magic", "netgen", "signoff", "xschem", "openvaf", "python3.11")


def copy_for_layout(folder):
    """The files that one layout build reads, in a folder of their own."""
    for name in ("Makefile", "pyproject.toml"):
        shutil.copy(ROOT / name, folder / name)
    for name in ("layout", "bareareasizer", "sizing"):
        shutil.copytree(ROOT / name, folder / name, ignore=shutil.ignore_patterns("__pycache__"))
    return folder


def run_make(folder, *goals, environment=None, timeout=60):
    if MAKE is None:
        pytest.fail("make is not on PATH, so the Makefile test cannot run")
    return subprocess.run([MAKE, "--no-print-directory", "-C", str(folder), *goals], capture_output=True, text=True,
                          env=environment if environment is not None else os.environ, timeout=timeout)


def test_two_layout_builds_at_once(tmp_path):
    print("two copies build the gm1 layout at once, both from one TMPDIR, and both must finish")
    if shutil.which("klayout") is None:
        pytest.fail("klayout is not on PATH, so the layout test cannot run")
    shared = tmp_path / "shared_tmp"
    shared.mkdir()
    environment = dict(os.environ, TMPDIR=str(shared))
    copies = []
    for index in range(2):
        folder = tmp_path / f"copy{index}"
        folder.mkdir()
        copies.append(copy_for_layout(folder))

    # Start both builds before either ends
    builds = [subprocess.Popen([MAKE, "--no-print-directory", "-C", str(copy), "build/gds/gm1.gds"], stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, text=True, env=environment) for copy in copies]
    outputs = [build.communicate(timeout=300)[0] for build in builds]
    for copy, build, output in zip(copies, builds, outputs):
        print(output.strip().splitlines()[-1] if output.strip() else "(no output)")
        assert build.returncode == 0, output
        assert (copy / "build/gds/gm1.gds").stat().st_size > 0
        assert not list((copy / "build/tmp").iterdir()), "a KLayout run left its temporary folder behind"


def test_missing_pdk_root_is_refused_at_once():
    print("make test without PDK_ROOT must stop before it builds anything, naming PDK_ROOT")
    environment = {name: value for name, value in os.environ.items() if name != "PDK_ROOT"}
    result = run_make(ROOT, "-n", "test", environment=environment, timeout=30)
    assert result.returncode != 0
    assert "PDK_ROOT is not set" in result.stderr
    assert result.stdout == ""


def test_pdk_root_without_the_kit_is_refused(tmp_path):
    print("a PDK_ROOT that holds no ihp-sg13g2 must be refused")
    result = run_make(ROOT, "-n", "layout", environment=dict(os.environ, PDK_ROOT=str(tmp_path)), timeout=30)
    assert result.returncode != 0
    assert f"{tmp_path}/ihp-sg13g2 is missing" in result.stderr


@pytest.mark.parametrize("missing", TOOLS)
def test_missing_tool_is_refused(tmp_path, missing):
    print(f"make without {missing} on PATH must stop and name it")
    folder = tmp_path / "bin"
    folder.mkdir()
    for tool in TOOLS:
        found = shutil.which(tool)
        if found is None:
            pytest.fail(f"{tool} is not on PATH, so the test cannot hide only {missing}")
        if tool != missing:
            (folder / tool).symlink_to(found)
    result = run_make(ROOT, "-n", "layout", environment=dict(os.environ, PATH=str(folder)), timeout=30)
    assert result.returncode != 0
    assert f"{missing} is not on PATH" in result.stderr


def test_clean_needs_no_tools(tmp_path):
    print("make -n clean runs without PDK_ROOT")
    environment = {name: value for name, value in os.environ.items() if name != "PDK_ROOT"}
    result = run_make(ROOT, "-n", "clean", environment=environment, timeout=30)
    assert result.returncode == 0, result.stderr


def test_signoff_target_sets_up_the_venv_first():
    print("make -n signoff with pyproject.toml taken as new must rebuild the venv before signoff run")
    result = run_make(ROOT, "-n", "-W", "pyproject.toml", "signoff", timeout=30)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    venv = next(index for index, line in enumerate(lines) if "-m venv" in line)
    signoff = next(index for index, line in enumerate(lines) if line.startswith("signoff run"))
    assert venv < signoff


def readme_commands():
    """Every command of the README's command table, as written."""
    commands, in_table = [], False
    for line in (ROOT / "README.md").read_text().splitlines():
        if line.startswith("| Command |"):
            in_table = True
        elif in_table and not line.startswith("|"):
            break
        elif in_table and line.startswith("| `"):
            commands.append(line.split("`")[1])
    return commands


def test_readme_has_a_command_table():
    print(f"the README's command table lists {len(readme_commands())} commands")
    assert len(readme_commands()) >= 10


@pytest.mark.parametrize("command", readme_commands())
def test_readme_command_runs_as_written(command):
    words = command.split()
    print(f"{command}: {words[0]} must exist in a fresh checkout and answer --help")
    if words[0] == "make":
        result = run_make(ROOT, "-n", words[1], timeout=30)
        assert result.returncode == 0, result.stderr
        return

    # Keep the program, its module or script and its subcommands, up to the first option or placeholder
    kept = []
    for word in words:
        if word.startswith(("-", "[")) or word.isupper() or word == "...":
            break
        kept.append(word)
    assert kept[0] in (".venv/bin/bareareasizer", ".venv/bin/python"), f"{command} does not run from the venv"
    assert (ROOT / kept[0]).exists(), f"{kept[0]} is missing; run make setup"
    result = subprocess.run([*kept, "--help"], cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    assert "usage:" in result.stdout
