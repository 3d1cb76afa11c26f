import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

import kick
from kick import design, schematic
from kick.errors import KickError

ROOT = Path(__file__).resolve().parents[1]
MARKER = ("pyproject.toml", "signoff/vco.toml")
SCHEMATICS = [f"xschem/{cell}.sch" for cell in schematic.CELLS]
SIZES = "design/sizes.toml"
APPLY_FILES = [*SCHEMATICS, SIZES, "design/targets.toml", "pyproject.toml",
               *sorted(str(path.relative_to(ROOT)) for path in (ROOT / "signoff").glob("*.toml"))]
COMMANDS = [["lut"], ["plot"], ["size"], ["apply"], ["apply", "--check"], ["verify"]]
WIDE_PAIR_UM = 47.0


# HELPERS
def outside_any_project(folder):
    """Whether no folder above this one holds the marker."""
    above = folder.resolve().parents
    return not any(all((parent / name).is_file() for name in MARKER) for parent in above)


def copy_project(tmp_path, names=APPLY_FILES):
    # A marker above the copy would send a command with a broken marker there, perhaps into this checkout.
    assert outside_any_project(tmp_path), f"{tmp_path} lies inside a project"
    copy = tmp_path / "copy"
    for name in names:
        target = copy / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, target)
    return copy


def widen_pair(copy):
    path = copy / SIZES
    text = path.read_text()
    widened = re.sub(r"(\[vco_core\.pair\]\n(?:.*\n)*?w_um = )\S+", rf"\g<1>{WIDE_PAIR_UM}", text, count=1)
    assert widened != text, "no [vco_core.pair] w_um in the sizes"
    path.write_text(widened)


def snapshot(folder, names):
    """Bytes and modification time of each file, or None for a file that is not there."""
    taken = {}
    for name in names:
        path = folder / name
        taken[name] = (path.read_bytes(), path.stat().st_mtime_ns) if path.is_file() else None
    return taken


def files_under(folder):
    return sorted(str(path.relative_to(folder)) for path in folder.rglob("*") if path.is_file())


def run_kick(folder, arguments):
    """The kick on PATH, run in folder on the package of this checkout."""
    command = shutil.which("kick")
    assert command, "no kick on PATH; pip install -e . installs it"
    # The editable install is shared by every clone on the machine, so the package is taken from this
    # checkout's src to avoid running whichever clone was installed last.
    paths = [str(ROOT / "src"), *filter(None, [os.environ.get("PYTHONPATH")])]
    environment = dict(os.environ, PYTHONPATH=os.pathsep.join(paths))
    return subprocess.run([command, *arguments], cwd=folder, env=environment, capture_output=True, text=True,
                          timeout=300)


@pytest.fixture
def main_files():
    """The checkout's own schematics and sizes, to be compared after the test."""
    names = [*SCHEMATICS, SIZES]
    before = snapshot(ROOT, names)
    yield
    assert snapshot(ROOT, names) == before, f"{ROOT} changed"


# PACKAGE UNDER TEST
def test_kick_is_imported_from_this_checkout():
    assert Path(kick.__file__).resolve().is_relative_to(ROOT / "src"), \
        f"kick is imported from {kick.__file__}, not from {ROOT / 'src'}; run with PYTHONPATH=src"


# A SECOND CHECKOUT
def test_apply_writes_the_schematic_of_its_own_checkout(tmp_path, main_files):
    copy = copy_project(tmp_path)
    widen_pair(copy)

    # from a folder below the root, to show the search upwards
    check = run_kick(copy / "xschem", ["apply", "--check"])
    assert check.returncode == 1, check.stdout + check.stderr
    present = schematic.instances(copy / "xschem" / "vco_core.sch")["M1"][1]["w"]
    path = copy.resolve() / "xschem" / "vco_core.sch"
    assert check.stdout.splitlines() == [f"kick apply: {path}: {name}.w is {present}, the sizes give {WIDE_PAIR_UM:g}u"
                                         for name in ("M1", "M2")]

    result = run_kick(copy, ["apply"])
    assert result.returncode == 0, result.stdout + result.stderr
    found = schematic.instances(copy / "xschem" / "vco_core.sch")
    assert {found[name][1]["w"] for name in ("M1", "M2")} == {f"{WIDE_PAIR_UM:g}u"}

    again = run_kick(copy, ["apply", "--check"])
    assert again.returncode == 0 and again.stdout == "", again.stdout + again.stderr


def test_functions_follow_the_working_directory(tmp_path, monkeypatch, main_files):
    from kick.project import project_root

    copy = copy_project(tmp_path)
    widen_pair(copy)
    assert project_root(copy / "xschem") == copy.resolve()

    monkeypatch.chdir(copy / "design")
    assert design.SIZES == copy.resolve() / SIZES
    assert schematic.SCHEMATIC == copy.resolve() / "xschem" / "vco_core.sch"
    assert {name for name, attribute, _, _ in schematic.differences() if attribute == "w"} == {"M1", "M2"}

    monkeypatch.chdir(ROOT)
    assert design.SIZES == ROOT / SIZES
    pair = tomllib.loads(design.SIZES.read_text())["vco_core"]["pair"]
    assert pair["w_um"] != WIDE_PAIR_UM


# OUTSIDE A PROJECT
@pytest.mark.parametrize("arguments", COMMANDS, ids=[" ".join(arguments) for arguments in COMMANDS])
def test_a_command_outside_any_project_stops_and_writes_nothing(tmp_path, main_files, arguments):
    assert outside_any_project(tmp_path), f"{tmp_path} lies inside a project"
    outside = tmp_path / "outside"
    outside.mkdir()
    result = run_kick(outside, arguments)
    assert result.returncode == 2, result.stdout + result.stderr
    assert f"kick: error: {outside.resolve()}: (project): " in result.stderr
    assert all(name in result.stderr for name in MARKER)
    assert files_under(tmp_path) == []


def test_the_search_names_its_start_folder():
    from kick.project import project_root

    with pytest.raises(KickError) as error:
        project_root(Path("/"))
    assert error.value.source == "/" and error.value.field == "(project)"


# BROKEN MARKER
@pytest.mark.parametrize("name, text, message", [
    ("pyproject.toml", "[project\nname = \n", "pyproject.toml: (file): not TOML"),
    ("signoff/vco.toml", "[[spec]\nname = \n", "vco.toml: (file): not TOML"),
    ("pyproject.toml", None, "(project): neither this folder"),
    ("signoff/vco.toml", None, "(project): neither this folder"),
], ids=["garbled pyproject", "garbled vco", "missing pyproject", "missing vco"])
def test_a_broken_marker_stops_the_command_and_writes_nothing(tmp_path, main_files, name, text, message):
    copy = copy_project(tmp_path)
    widen_pair(copy)
    if text is None:
        (copy / name).unlink()
    else:
        (copy / name).write_text(text)
    before = snapshot(copy, APPLY_FILES)

    result = run_kick(copy, ["apply"])
    assert result.returncode == 2, result.stdout + result.stderr
    assert message in result.stderr
    assert str(copy.resolve() if text is None else copy.resolve() / name) in result.stderr
    assert snapshot(copy, APPLY_FILES) == before
    assert files_under(copy) == sorted(name for name, taken in before.items() if taken is not None)
