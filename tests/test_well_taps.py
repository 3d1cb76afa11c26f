import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "well_taps.py"
BUILD = ROOT / "build" / "gds"
CELLS = ("vco_core", "cap_bank", "ldo", "vco")
FAULT = ROOT / "tests" / "faults" / "well_on_tank_supply.patch"
# The finding on commit 0e8e4db, whose bank tapped its inverters' well from VDDT.
REPORT = ROOT / "tests" / "fixtures" / "well_short.txt"
BANK_WELL = (199.195, 142.94)

sys.path.insert(0, str(ROOT / "scripts"))
from well_taps import TapError, taps  # noqa: E402

from conftest import layout_of, run_klayout  # noqa: E402

NWELL, ACTIV, PSD, CONT = (31, 0), (1, 0), (14, 0), (6, 0)
METAL1, METAL1_PIN, METAL1_TEXT = (8, 0), (8, 2), (8, 25)
VIA1, METAL2, METAL2_TEXT = (19, 0), (10, 0), (10, 25)
WELL = db.Box(0, 0, 4000, 2000)                 # 4 x 2 um, in nm
LEFT, RIGHT = db.Point(1000, 1000), db.Point(3000, 1000)


def step(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)


def square(centre, size):
    return db.Box(centre.x - size // 2, centre.y - size // 2, centre.x + size // 2, centre.y + size // 2)


def label(name, centre, layer=METAL1_TEXT):
    return (layer, db.Text(name, db.Trans(db.Vector(centre.x, centre.y))))


def ntap(centre, name=None, metal=METAL1):
    """A 1 x 1 um ntap with one contact and a Metal1 pad, labelled at the pad's centre when named."""
    shapes = [(ACTIV, square(centre, 1000)), (CONT, square(centre, 160)), (metal, square(centre, 800))]
    return shapes + ([label(name, centre)] if name else [])


def pdiff(centre, name):
    """A p+ diffusion of the same size, contacted to a labelled Metal1 pad."""
    return [(PSD, square(centre, 1200))] + ntap(centre, name)


def well(offset=db.Vector(0, 0)):
    return (NWELL, WELL.moved(offset))


def bridge(one, other):
    """Via1 on two Metal1 pads and a Metal2 bar between them."""
    bar = db.Box(one.x - 300, one.y - 300, other.x + 300, other.y + 300)
    return [(VIA1, square(one, 190)), (VIA1, square(other, 190)), (METAL2, bar)]


# SINGLE WELLS
def test_well_tapped_from_a_supply_passes(tmp_path):
    path = layout_of(tmp_path / "a.gds", [well()] + ntap(LEFT, "VDD"))
    assert taps(path) == ("top", [((2, 1), ("VDD",))], [])
    result = step(path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout == f"well_taps: {path}: top: 1 n-wells, each tapped from one supply\n"


def test_well_tapped_from_a_signal_fails(tmp_path):
    path = layout_of(tmp_path / "a.gds", [well()] + ntap(LEFT, "VP"))
    assert taps(path)[2] == ["the port VP taps the n-well at (2, 1) and is no supply"]


@pytest.mark.parametrize("first", ["VDDA", "VDD"])
def test_well_tapped_from_two_supplies_fails_alike_in_either_order(first, tmp_path):
    second = "VDD" if first == "VDDA" else "VDDA"
    path = layout_of(tmp_path / "a.gds", [well()] + ntap(LEFT, first) + ntap(RIGHT, second))
    assert taps(path)[2] == ["the ports VDD, VDDA tap one n-well, at (2, 1), and are shorted through it"]
    result = step(path)
    assert result.returncode == 1
    assert result.stdout == f"well_taps: {path}: top: the ports VDD, VDDA tap one n-well, at (2, 1), and are shorted through it\n"


def test_tank_ports_on_one_well_read_as_the_customer_finding(tmp_path):
    offset = db.Vector(199195 - 2000, 142940 - 1000)
    shapes = [well(offset)] + ntap(LEFT + offset, "VP") + ntap(RIGHT + offset, "VN")
    path = layout_of(tmp_path / "a.gds", shapes)
    result = step(path)
    assert result.returncode == 1
    assert result.stdout == (f"well_taps: {path}: top: the ports VN, VP tap one n-well, at (199.195, 142.94), "
                             "and are shorted through it\n")


def test_well_without_an_ntap_is_tapped_by_no_port(tmp_path):
    path = layout_of(tmp_path / "a.gds", [well(), label("VDD", LEFT), (METAL1, square(LEFT, 800))])
    assert taps(path)[2] == ["the n-well at (2, 1) is tapped by no port"]


def test_ntap_on_unlabelled_metal_is_tapped_by_no_port(tmp_path):
    path = layout_of(tmp_path / "a.gds", [well()] + ntap(LEFT))
    assert taps(path)[2] == ["the n-well at (2, 1) is tapped by no port"]


def test_p_diffusion_in_the_well_is_no_tap(tmp_path):
    path = layout_of(tmp_path / "a.gds", [well()] + pdiff(LEFT, "VP") + ntap(RIGHT, "VDD"))
    assert taps(path) == ("top", [((2, 1), ("VDD",))], [])


def test_label_in_a_child_cell_is_no_port(tmp_path):
    path = layout_of(tmp_path / "a.gds", [well()] + ntap(LEFT), [label("VDD", db.Point(0, 0))], db.Trans(LEFT - db.Point(0, 0)))
    assert taps(path)[2] == ["the n-well at (2, 1) is tapped by no port"]


def test_shapes_of_a_child_cell_conduct(tmp_path):
    path = layout_of(tmp_path / "a.gds", [well(), label("VDD", LEFT)], ntap(db.Point(0, 0)), db.Trans(LEFT - db.Point(0, 0)))
    assert taps(path)[2] == []


def test_pin_shape_conducts(tmp_path):
    path = layout_of(tmp_path / "a.gds", [well()] + ntap(LEFT, "VDD", metal=METAL1_PIN))
    assert taps(path)[2] == []


# VIA STACKS
def test_tap_reaches_its_label_through_a_via(tmp_path):
    far = db.Point(6000, 1000)
    shapes = [well()] + ntap(LEFT) + [(METAL1, square(far, 800)), label("VDD", far, METAL2_TEXT)] + bridge(LEFT, far)
    path = layout_of(tmp_path / "a.gds", shapes)
    assert taps(path) == ("top", [((2, 1), ("VDD",))], [])


@pytest.mark.parametrize("missing", [None, (29, 0), (133, 0)])
def test_tap_reaches_top_metal2_through_every_cut(missing, tmp_path):
    metals = [(10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0)]
    cuts = [(19, 0), (29, 0), (49, 0), (66, 0), (125, 0), (133, 0)]
    stack = [(layer, square(LEFT, 3000)) for layer in metals]
    stack += [(layer, square(LEFT, 900)) for layer in cuts if layer != missing]
    path = layout_of(tmp_path / "a.gds", [well()] + ntap(LEFT) + stack + [label("VDD", LEFT, (134, 25))])
    expected = [] if missing is None else ["the n-well at (2, 1) is tapped by no port"]
    assert taps(path)[2] == expected


@pytest.mark.parametrize("bridged", [True, False])
def test_pads_joined_only_through_metal2_short_their_ports(bridged, tmp_path):
    apart = db.Vector(6000, 0)
    shapes = [well(), well(apart)] + ntap(LEFT, "VP") + ntap(LEFT + apart, "VN")
    if bridged:
        shapes += bridge(LEFT, LEFT + apart)
    cell, wells, findings = taps(layout_of(tmp_path / "a.gds", shapes))
    if bridged:
        assert findings == ["the ports VN, VP tap one n-well, at (2, 1), and are shorted through it",
                            "the ports VN, VP tap one n-well, at (8, 1), and are shorted through it"]
    else:
        assert findings == ["the port VP taps the n-well at (2, 1) and is no supply",
                            "the port VN taps the n-well at (8, 1) and is no supply"]


# SEVERAL WELLS
@pytest.mark.parametrize("order", ["bad first", "good first"])
def test_only_the_bad_well_is_named(order, tmp_path):
    apart = db.Vector(1000, 5000)
    good, bad = [well()] + ntap(LEFT, "VDD"), [well(apart)] + ntap(LEFT + apart)
    path = layout_of(tmp_path / "a.gds", bad + good if order == "bad first" else good + bad)
    cell, wells, findings = taps(path)
    assert wells == [((2, 1), ("VDD",)), ((3, 6), ())]
    assert findings == ["the n-well at (3, 6) is tapped by no port"]


def test_cell_without_a_well_passes(tmp_path):
    path = layout_of(tmp_path / "a.gds", [(METAL1, square(LEFT, 800)), label("VSS", LEFT)])
    assert taps(path) == ("top", [], [])
    result = step(path)
    assert result.returncode == 0 and result.stdout == f"well_taps: {path}: top: no n-well\n"


def test_label_on_no_metal_fails(tmp_path):
    path = layout_of(tmp_path / "a.gds", [well()] + ntap(LEFT, "VDD") + [label("VDDA", db.Point(6000, 500))])
    assert taps(path)[2] == ["the label VDDA at (6, 0.5) lies on no Metal1"]
    result = step(path)
    assert result.returncode == 1 and "lies on no Metal1" in result.stdout, result.stdout + result.stderr


def test_label_over_a_bare_contact_fails(tmp_path):
    """A contact alone under the text is connected to Metal1 but is no Metal1."""
    bare = [(ACTIV, square(RIGHT, 1000)), (CONT, square(RIGHT, 160)), label("VDDA", RIGHT)]
    path = layout_of(tmp_path / "a.gds", [well()] + ntap(LEFT, "VDD") + bare)
    assert taps(path)[2] == ["the label VDDA at (3, 1) lies on no Metal1"]


# SUPPLIES
def test_supplies_are_taken_from_the_command(tmp_path):
    vdd = layout_of(tmp_path / "vdd.gds", [well()] + ntap(LEFT, "VDD"))
    vddx = layout_of(tmp_path / "vddx.gds", [well()] + ntap(LEFT, "VDDX"))
    assert step(vddx).returncode == 1
    result = step(vddx, "--supplies", "VDDX")
    assert result.returncode == 0, result.stdout + result.stderr
    result = step(vdd, "--supplies", "VDDX")
    assert result.returncode == 1 and "the port VDD taps the n-well at (2, 1) and is no supply" in result.stdout


# MISSING AND GARBLED INPUTS
def test_missing_layout_cannot_be_judged(tmp_path):
    with pytest.raises(TapError, match="no such layout"):
        taps(tmp_path / "none.gds")
    good = layout_of(tmp_path / "good.gds", [well()] + ntap(LEFT, "VDD"))
    result = step(good, tmp_path / "none.gds")
    assert result.returncode == 2 and result.stderr.startswith("well_taps: ") and "no such layout" in result.stderr


def test_garbled_layout_cannot_be_judged(tmp_path):
    path = tmp_path / "x.gds"
    path.write_text("not a layout\n")
    result = step(path)
    assert result.returncode == 2 and "cannot read" in result.stderr, result.stdout + result.stderr


def test_two_top_cells_cannot_be_judged(tmp_path):
    layout = db.Layout()
    for name in ("one", "two"):
        layout.create_cell(name).shapes(layout.layer(*NWELL)).insert(WELL)
    path = tmp_path / "a.gds"
    layout.write(str(path))
    result = step(path)
    assert result.returncode == 2 and "2 top cells" in result.stderr, result.stdout + result.stderr


# BUILT CELLS
@pytest.mark.parametrize("cell", CELLS)
def test_built_cell_taps_every_well_from_one_supply(cell):
    path = BUILD / f"{cell}.gds"
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing; run make layout")
    name, _, findings = taps(path)
    assert name == cell
    assert findings == []


def test_bank_well_sits_on_the_block_vdd():
    _, wells, _ = taps(BUILD / "vco.gds")
    assert dict(wells)[BANK_WELL] == ("VDD",)


def draw_copy(folder, patch):
    """build/gds/vco.gds of a copy of layout/ and design/ with a patch applied, drawn by KLayout."""
    for name in ("layout", "design"):
        shutil.copytree(ROOT / name, folder / name)
    result = subprocess.run(["patch", "-p1", "-d", str(folder), "-i", str(patch)], capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"{patch} does not apply:\n{result.stdout}{result.stderr}")
    return run_klayout(folder / "layout" / "vco.py", folder, folder / "vco.gds")


def test_well_on_tank_supply_gives_the_reported_finding(tmp_path):
    _, _, findings = taps(draw_copy(tmp_path, FAULT))
    x, y = BANK_WELL
    assert findings == [f"the ports VN, VP tap one n-well, at ({x:g}, {y:g}), and are shorted through it"]

    reported = re.search(r"the ports (.+) tap one n-well, at \(([-\d.]+), ([-\d.]+)\)", REPORT.read_text())
    names = [name.strip().upper() for name in reported.group(1).split(",")]
    assert names == ["VN", "VP"]
    assert (float(reported.group(2)), float(reported.group(3))) == BANK_WELL
