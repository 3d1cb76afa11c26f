import re
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "cut_landing.py"
BUILD = ROOT / "build" / "gds"
SIZES = ROOT / "design" / "sizes.toml"
CELLS = ("vco_core", "cap_bank", "ldo", "vco")
# The report on commit 1ba9b60, where the spiral's origin was (135.26, 226.52).
REPORT = ROOT / "tests" / "fixtures" / "tv2d_miss.txt"
REPORT_ORIGIN = (135.26, 226.52)

sys.path.insert(0, str(ROOT / "scripts"))
from cut_landing import LandingError, misses  # noqa: E402

from conftest import layout_of  # noqa: E402

ACTIV, GATPOLY, CONT = (1, 0), (5, 0), (6, 0)
METAL1, VIA1, METAL2 = (8, 0), (19, 0), (10, 0)
TM1, TV2, TM2, IND = (126, 0), (133, 0), (134, 0), (27, 0)
VIA = db.Box(0, 0, 190, 190)                    # Via1, 0.19 um, in nm


def step(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)


def landed(box=VIA):
    return [(VIA1, box), (METAL1, box.enlarged(50, 50)), (METAL2, box.enlarged(50, 50))]


# BUILT CELLS
@pytest.mark.parametrize("cell", CELLS)
def test_built_cell_has_every_cut_inside_its_layers(cell):
    path = BUILD / f"{cell}.gds"
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing; run make layout")
    name, total, found = misses(path)
    assert name == cell and total > 0
    assert found == []


def test_three_turn_spiral_alone_leaves_the_reported_vias_bare(bare_spiral, tmp_path):
    """The kit PCell at 3 turns (w 8, s 2.1, d 150 um, the spiral of the report) alone in a cell leaves its
    outermost crossing's TopVia2 array bare: 4 x 4 vias, as the PCell's round((w + 0.06) / 1.96 - 0.5) gives
    at w = 8 um, at the positions of the report once both are taken from the spiral's origin."""
    _, _, found = misses(bare_spiral(tmp_path, 3, 8.0, 2.1, 150.0))
    assert [(cut, layers, len(centres)) for cut, layers, centres in found] == [("TopVia2", "TopMetal2", 16)]
    ours = [(round(x, 3), round(y, 3)) for x, y in found[0][2]]
    line = REPORT.read_text()
    assert "16 of 'The whole via must lie inside TM2'" in line
    theirs = [(round(float(x) - REPORT_ORIGIN[0], 3), round(float(y) - REPORT_ORIGIN[1], 3))
              for x, y in re.findall(r"\(([-\d.]+), ([-\d.]+)\)", line)]
    assert len(theirs) == 3 and ours[:3] == theirs


def test_drawn_spiral_alone_has_every_cut_inside_its_layers(bare_spiral, tmp_path):
    tank = tomllib.loads(SIZES.read_text())["tank"]
    path = bare_spiral(tmp_path, tank["turns"], tank["width_um"], tank["spacing_um"], tank["inner_diameter_um"])
    name, total, found = misses(path)
    assert name == "bare" and total > 0
    assert found == []


# CASES
def test_flush_via_lands(tmp_path):
    path = layout_of(tmp_path / "a.gds", [(VIA1, VIA), (METAL1, VIA), (METAL2, VIA)])
    assert misses(path) == ("top", 1, [])


def test_via_just_out_of_its_upper_metal_fails(tmp_path):
    path = layout_of(tmp_path / "a.gds", [(VIA1, VIA), (METAL1, VIA), (METAL2, VIA.moved(5, 0))])
    assert misses(path)[2] == [("Via1", "Metal2", [(0.095, 0.095)])]


def test_via_just_out_of_its_lower_metal_fails(tmp_path):
    path = layout_of(tmp_path / "a.gds", [(VIA1, VIA), (METAL1, VIA.moved(0, -5)), (METAL2, VIA)])
    assert misses(path)[2] == [("Via1", "Metal1", [(0.095, 0.095)])]


def test_via_under_no_metal_fails(tmp_path):
    """The case that an enclosure measurement passes: no metal at all over the cut."""
    path = layout_of(tmp_path / "a.gds", [(TV2, db.Box(0, 0, 900, 900)), (TM1, db.Box(-500, -500, 1400, 1400))])
    assert misses(path)[2] == [("TopVia2", "TopMetal2", [(0.45, 0.45)])]


@pytest.mark.parametrize("order", ["bad first", "good first"])
def test_only_the_bare_via_is_named(order, tmp_path):
    good, bad = landed(), [(VIA1, VIA.moved(2000, 1000)), (METAL1, VIA.moved(2000, 1000))]
    shapes = bad + good if order == "bad first" else good + bad
    path = layout_of(tmp_path / "a.gds", shapes)
    assert misses(path) == ("top", 2, [("Via1", "Metal2", [(2.095, 1.095)])])


def test_centres_are_listed_by_row(tmp_path):
    shapes = [(VIA1, VIA.moved(x, y)) for x, y in ((1000, 0), (0, 1000), (0, 0))]
    path = layout_of(tmp_path / "a.gds", shapes + [(METAL1, db.Box(-100, -100, 1300, 1300))])
    assert misses(path)[2] == [("Via1", "Metal2", [(0.095, 0.095), (1.095, 0.095), (0.095, 1.095)])]


def test_via_over_two_abutting_pieces_lands(tmp_path):
    shapes = [(VIA1, VIA), (METAL1, VIA.enlarged(50, 50)),
              (METAL2, db.Box(-50, -50, 95, 240)), (METAL2, db.Box(95, -50, 240, 240))]
    assert misses(layout_of(tmp_path / "a.gds", shapes))[2] == []


@pytest.mark.parametrize("under, lands", [(ACTIV, True), (GATPOLY, True), (METAL2, False)])
def test_contact_lands_on_active_or_poly(under, lands, tmp_path):
    contact = db.Box(0, 0, 160, 160)
    path = layout_of(tmp_path / "a.gds", [(CONT, contact), (METAL1, contact), (under, contact)])
    expected = [] if lands else [("Cont", "Activ or GatPoly", [(0.08, 0.08)])]
    assert misses(path)[2] == expected


@pytest.mark.parametrize("shift, lands", [(0, True), (300, False)])
def test_via_in_a_rotated_child_is_judged_where_it_lands(shift, lands, tmp_path):
    child = [(VIA1, db.Box(0, 0, 190, 190))]
    metals = [(METAL1, db.Box(-1250, 950, -950, 1250)), (METAL2, db.Box(-1250, 950, -950, 1250))]
    path = layout_of(tmp_path / "a.gds", metals, child, db.Trans(db.Trans.R90, db.Vector(-950 + shift, 1000)))
    expected = [] if lands else [("Via1", "Metal1", [(-0.745, 1.095)]), ("Via1", "Metal2", [(-0.745, 1.095)])]
    assert misses(path)[2] == expected


# MISSING AND GARBLED INPUTS
def test_missing_layout_fails(tmp_path):
    with pytest.raises(LandingError, match="no such layout"):
        misses(tmp_path / "none.gds")


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "a.gds"
    path.write_text("not a layout\n")
    with pytest.raises(LandingError, match="cannot read"):
        misses(path)


def test_layout_without_a_cut_fails(tmp_path):
    path = layout_of(tmp_path / "a.gds", [(METAL1, VIA)])
    with pytest.raises(LandingError, match="holds no cut"):
        misses(path)


def test_two_top_cells_fail(tmp_path):
    layout = db.Layout()
    for name in ("one", "two"):
        layout.create_cell(name).shapes(layout.layer(*VIA1)).insert(VIA)
    path = tmp_path / "a.gds"
    layout.write(str(path))
    with pytest.raises(LandingError, match="2 top cells"):
        misses(path)


# COMMAND
def test_command_exit_codes_and_lines(tmp_path):
    good = layout_of(tmp_path / "good.gds", landed())
    bad = layout_of(tmp_path / "bad.gds", [(VIA1, VIA.moved(1000 * k, 0)) for k in range(5)] + [(METAL1, db.Box(0, 0, 5000, 190))])

    result = step(good)
    assert result.returncode == 0 and "1 cuts, each inside its layers" in result.stdout, result.stdout + result.stderr
    result = step(good, bad)
    assert result.returncode == 1, result.stdout + result.stderr
    assert "5 Via1 not inside Metal2, at (0.095, 0.095), (1.095, 0.095), (2.095, 0.095) and 2 more" in result.stdout
    result = step(good, tmp_path / "none.gds")
    assert result.returncode == 2 and "no such layout" in result.stderr
