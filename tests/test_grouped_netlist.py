import os
import re
import sys
import tomllib
from collections import Counter
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from vco_core_loop import held_params  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "vco.toml"
CORE = ROOT / "benches" / "vco_core_loop.sp"
SIZES = ROOT / "design" / "sizes.toml"
FLAT = ROOT / "build" / "extracted-flat"
GROUPED = ROOT / "build" / "extracted-grouped"
CELLS = tomllib.loads(CONFIG.read_text())["library"]["cells"]

SIGNIFICANT = 1e-6                              # six significant digits
KIT_MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_(?:lv|hv)_[np]mos)\s+(.*)$")
# scripts/spiral_netlist.py adds the spiral's line to these and rscale to their .subckt line
SPIRAL_CELLS = {"vco"}


def netlist(folder, cell):
    path = folder / f"{cell}.spice"
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing; run make extracted")
    return path


def fingers(path):
    """Kit MOS fingers by model, w and l, with m counted."""
    counts = Counter()
    for line in path.read_text().splitlines():
        match = KIT_MOS.match(line)
        if not match:
            continue
        params = dict(token.split("=", 1) for token in match.group(7).split())
        counts[(match.group(6), params["w"], params["l"])] += int(params.get("m", 1))
    return counts


# SAME DEVICES
@pytest.mark.parametrize("cell", CELLS)
def test_grouped_netlist_holds_every_finger(cell):
    flat, grouped = fingers(netlist(FLAT, cell)), fingers(netlist(GROUPED, cell))
    assert flat and flat == grouped


@pytest.mark.parametrize("cell", CELLS)
def test_grouped_netlist_keeps_every_other_line(cell):
    grouped = netlist(GROUPED, cell).read_text().splitlines()
    kept = [line for line in netlist(FLAT, cell).read_text().splitlines()[1:] if not KIT_MOS.match(line)]
    if cell in SPIRAL_CELLS:
        kept = [line + " rscale=1" if line.startswith(f".subckt {cell} ") else line for line in kept]
    assert kept and all(line in grouped for line in kept)


def test_signoff_simulates_the_grouped_netlist():
    library = tomllib.loads(CONFIG.read_text())["library"]
    assert library["extracted"] == "build/extracted-grouped/{cell}.spice"


# SAME FIGURES ON THE CORE BENCH AT TT
def core_deck(folder):
    config = tomllib.loads(CONFIG.read_text())
    corner = next(corner for corner in tomllib.loads((ROOT / "signoff" / "vco.limits.toml").read_text())["corner"]
                  if corner["name"] == "tt")
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
    header = [
        f"core bench at tt on {folder.name}",
        f".lib {models / 'cornerMOSlv.lib'} mos_{corner['process']}",
        f".lib {models / 'cornerRES.lib'} res_typ",
        f".lib {models / 'cornerCAP.lib'} cap_typ",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
        *[f".param {name}={value}" for name, value in corner["params"].items()],
        *[f".include {ROOT / include}" for include in config["spice"]["include"]],
        *[f".include {netlist(folder, cell)}" for cell in CELLS],
        ".param " + " ".join(f"{name}={value}" for name, value in held_params(SIZES, "tt").items()),
    ]
    return "\n".join(header) + "\n" + CORE.read_text()


@pytest.fixture(scope="module")
def core_runs(ngspice, tmp_path_factory):
    return {folder.name: ngspice(core_deck(folder), tmp_path_factory.mktemp(folder.name))
            for folder in (FLAT, GROUPED)}


def test_core_figures_agree(core_runs):
    flat, grouped = core_runs["extracted-flat"], core_runs["extracted-grouped"]
    assert {"loop_gain", "gneg_ms", "k_coupling", "f_res_ghz", "gneg_held_ms", "gneg_error_pct"} <= set(flat)
    assert set(flat) == set(grouped)
    for name in flat:
        assert grouped[name] == pytest.approx(flat[name], rel=SIGNIFICANT), name


def test_core_figures_are_those_of_an_oscillating_core(core_runs):
    # guards the comparison against two equally empty runs
    flat = core_runs["extracted-flat"]
    assert flat["gneg_ms"] > 1
    assert 4 < flat["f_res_ghz"] < 7


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="run make extracted"):
        netlist(tmp_path, "vco_core")
