import os
import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PRINTED = re.compile(rf"^\s*([A-Za-z_][\w.@\[\]()]*)\s*=\s*({NUMBER})\s*$")


class Printed(dict):
    """Values that ngspice printed, failing loudly on a name it did not print."""

    def __missing__(self, name):
        raise KeyError(f"ngspice printed no value named {name!r}, only {sorted(self)}")


def run_ngspice(deck_text, folder, timeout=300):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    spiceinit = Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    if not spiceinit.is_file():
        raise FileNotFoundError(f"kit .spiceinit not found at {spiceinit}")
    if shutil.which("ngspice") is None:
        raise FileNotFoundError("ngspice is not on PATH")

    deck = folder / "deck.sp"
    deck.write_text(deck_text)

    # The kit's file leaves ngspice at two threads, and OMP_NUM_THREADS does not change that.
    (folder / ".spiceinit").write_text(spiceinit.read_text() + "\nset num_threads=1\n")
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=pdk_root, OMP_NUM_THREADS="1")
    result = subprocess.run(
        ["ngspice", "-b", deck.name], cwd=folder, env=env,
        capture_output=True, text=True, timeout=timeout,
    )
    output = result.stdout + result.stderr
    (folder / "deck.out").write_text(output)

    # CHECKS
    if result.returncode != 0:
        raise RuntimeError(f"ngspice exited with {result.returncode} in {folder}:\n{output}")
    # a printed figure may carry "error" in its name (gneg_error_pct)
    errors = [line for line in output.splitlines() if "error" in line.lower() and not PRINTED.match(line)]
    if errors:
        raise RuntimeError(f"ngspice reported errors in {folder}:\n" + "\n".join(errors))

    values = Printed()
    for line in output.splitlines():
        match = PRINTED.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    if not values:
        raise RuntimeError(f"ngspice printed no name = number line in {folder}:\n{output}")
    return values


@pytest.fixture(scope="session")
def ngspice():
    return run_ngspice


# BARE KIT SPIRAL
BARE_SPIRAL = Path(__file__).resolve().parent / "cases" / "spiral" / "bare_inductor3.py"


def draw_bare_spiral(folder, turns, width_um, spacing_um, diameter_um):
    """A GDS whose top cell "bare" holds one kit inductor3 PCell at the origin, drawn by KLayout."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    out = folder / f"bare_{turns}.gds"
    return run_klayout(BARE_SPIRAL, folder, out, turns=turns, width=width_um, spacing=spacing_um, diameter=diameter_um)


def run_klayout(script, folder, out, **defines):
    """A KLayout Python script run in batch with the kit's PCells, which must write the GDS out."""
    if shutil.which("klayout") is None:
        raise FileNotFoundError("klayout is not on PATH")
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    # The kit's PCell library writes a fixed file name in the temporary folder, so each run has its own.
    env = dict(os.environ, KLAYOUT_PATH=f"{pdk_root}/ihp-sg13g2/libs.tech/klayout", TMPDIR=str(folder))
    command = ["klayout", "-zz", "-r", str(script)]
    for name, value in dict(defines, out=out).items():
        command += ["-rd", f"{name}={value}"]
    result = subprocess.run(command, env=env, capture_output=True, text=True, timeout=300)
    if result.returncode != 0 or not out.is_file() or out.stat().st_size == 0:
        raise RuntimeError(f"klayout wrote no {out.name} from {script} in {folder}:\n{result.stdout}{result.stderr}")
    return out


@pytest.fixture(scope="session")
def bare_spiral():
    return draw_bare_spiral


# INDUCTOR DECK
INDUCTOR_DECK = Path(__file__).resolve().parent / "cases" / "inductor3_ac.sp"


def inductor_deck(model, geometry):
    """tests/cases/inductor3_ac.sp on a model file at a geometry of design/sizes.toml's [tank] form."""
    return (INDUCTOR_DECK.read_text().replace("@MODEL@", str(model)).replace("@TURNS@", str(geometry["turns"]))
            .replace("@WIDTH@", f"{geometry['width_um']:g}u").replace("@SPACING@", f"{geometry['spacing_um']:g}u")
            .replace("@DIAMETER@", f"{geometry['inner_diameter_um']:g}u"))


# SMALL LAYOUTS
def layout_of(path, shapes, child=None, trans=db.Trans()):
    """A GDS with shapes and texts in its top cell, and optionally a child cell of them placed under trans."""
    layout = db.Layout()
    top = layout.create_cell("top")
    for layer, shape in shapes:
        top.shapes(layout.layer(*layer)).insert(shape)
    if child is not None:
        cell = layout.create_cell("child")
        for layer, shape in child:
            cell.shapes(layout.layer(*layer)).insert(shape)
        top.insert(db.CellInstArray(cell.cell_index(), trans))
    layout.write(str(path))
    return path
