import math
import re
import subprocess
import sys
import tomllib
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "spiral_netlist.py"
CASES = ROOT / "tests" / "cases" / "spiral"
MODEL = ROOT / "models" / "inductor3.lib"
SIZES = ROOT / "design" / "sizes.toml"
BUILD = ROOT / "build"

IND, TEXT = (27, 0), (63, 0)
TM1, TV2, TM2 = (126, 0), (133, 0), (134, 0)
TM1_PIN, TM2_PIN = (126, 2), (134, 2)
METAL = (TM1, TV2, TM2)
WORDS = {"width": "w", "space": "s", "diameter": "d", "turns": "nr_r"}
PORTS = ("LA", "LC", "LB", "B")                 # models/inductor3.lib
HAND_END_F = 32.64e-15                          # a quarter of 66.46 fF over the metal and 64.09 fF along its edges


def label(**values):
    """The kit's geometry label for tests/cases/spiral/schematic.spice, with lines changed (None leaves one out)."""
    lines = {"width": "6.0", "space": "2.5", "diameter": "120.00", "turns": "2"} | values
    return "\n".join(f"  {word}={value}" for word, value in lines.items() if value is not None)


def spiral_layout(path, text=label(), spirals=1, shapes=(), marker=db.Box(-60000, 0, 60000, 120000)):
    layout = db.Layout()
    top = layout.create_cell("vco")
    if spirals:
        spiral = layout.create_cell("inductor3")
        spiral.shapes(layout.layer(*IND)).insert(marker)
        spiral.shapes(layout.layer(*TEXT)).insert(db.Text("inductor3", 0, 0))
        if text is not None:
            spiral.shapes(layout.layer(*TEXT)).insert(db.Text(text, 0, 60000))
        for k in range(spirals):
            top.insert(db.CellInstArray(spiral.cell_index(), db.Trans(300000 * k, 0)))
    for layer, shape in shapes:
        top.shapes(layout.layer(*layer)).insert(shape)
    layout.write(str(path))
    return path


def built(name, folder=BUILD):
    path = folder / name
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing; run make extracted")
    return path


def read(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


def step(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)


def assert_fails(named, *args):
    result = step(*args)
    assert result.returncode == 1 and str(named) in result.stderr, result.stdout + result.stderr
    assert not Path(args[-1]).exists()


# LAYOUT AND NETLIST READING
def spirals(layout, top):
    return [(instance, layout.cell(instance.cell_index)) for instance in top.each_inst()
            if layout.cell(instance.cell_index).name.split("$")[0] == "inductor3"]


def label_geometry(layout, cell):
    texts = [shape.text_string for shape in cell.shapes(layout.find_layer(*TEXT)).each()
             if shape.is_text() and "turns=" in shape.text_string]
    assert len(texts) == 1, texts
    values = dict(re.findall(r"(\w+)=(\S+)", texts[0]))
    return {name: float(values[word]) * (1 if name == "nr_r" else 1e-6) for word, name in WORDS.items()}


def marker_of(layout, instance, cell):
    return db.Region(cell.begin_shapes_rec(layout.find_layer(*IND))).transformed(instance.cplx_trans)


def pins(layout, instance, cell):
    """LA, LC and LB pin boxes in top-cell coordinates. LA is the TopMetal1 pin at smaller x."""
    def boxes(layer):
        shapes = cell.shapes(layout.find_layer(*layer)).each()
        found = [shape.bbox().transformed(instance.cplx_trans) for shape in shapes]
        return sorted(found, key=lambda box: box.center().x)
    ends, centre = boxes(TM1_PIN), boxes(TM2_PIN)
    assert len(ends) == 2 and len(centre) == 1, (ends, centre)
    return {"LA": ends[0], "LC": centre[0], "LB": ends[1]}


def spiral_lines(path):
    return [line for line in path.read_text().splitlines()
            if not line.startswith("*") and "inductor3" in line.lower().split()]


def geometry_of(line):
    pairs = (token.split("=", 1) for token in line.split()[6:] if "=" in token)
    return {name: float(value) for name, value in pairs if name in WORDS.values()}


def capacitors(path):
    return [line for line in path.read_text().splitlines() if line[:1] in "Cc"]


def to_ground(path, net):
    pair = {net.lower(), "vss"}
    return sum(float(line.split()[3]) for line in capacitors(path)
               if {node.lower() for node in line.split()[1:3]} == pair)


def model_capacitance(geometry, pin):
    """Capacitance from one pin of models/inductor3.lib to B, by the model's own expressions evaluated as Python."""
    text = MODEL.read_text()
    values = {"sqrt": math.sqrt, "exp": math.exp, **geometry, "rscale": 1}
    for name, expression in re.findall(r"^\.param\s+(\w+)\s*=\s*(\{[^}]*\}|\S+)", text, re.M):
        values[name] = eval(expression.strip("{}"), {}, values)
    elements = re.findall(r"^C\w+\s+(\w+)\s+(\w+)\s+(\S+)", text, re.M)
    return sum(eval(value.strip("{}"), {}, values) for first, second, value in elements
               if {first, second} == {pin, "B"})


# MISSING AND GARBLED INPUTS
LAYOUT_CASES = ["missing", "not a GDS", "no inductor3", "two inductor3"]
BAD_LABELS = [
    *[pytest.param(label(**{word: None}), id=f"no {word}") for word in WORDS],
    *[pytest.param(label(**{word: "6,0"}), id=f"garbled {word}") for word in WORDS],
    pytest.param(label(width="0"), id="zero width"),
    pytest.param(label(turns="2.5"), id="half a turn"),
    pytest.param(None, id="no label"),
    pytest.param(label(width="inf"), id="infinite width"),
    pytest.param(label(turns="inf"), id="infinite turns"),
]
OTHER_GEOMETRY = [pytest.param(label(**{word: value}), id=word)
                  for word, value in {"width": "6.1", "space": "2.6", "diameter": "120.01", "turns": "3"}.items()]
BAD_SCHEMATICS = ["missing", "schematic_no_vco", "schematic_no_spiral", "schematic_two_spirals"]
BAD_GROUPED = ["missing", "grouped_no_vco", "grouped_with_spiral", "grouped_with_rscale"]


def layout_case(name, folder):
    path = folder / "in.gds"
    if name == "not a GDS":
        path.write_text("not a layout\n")
    elif name != "missing":
        spiral_layout(path, spirals={"no inductor3": 0, "two inductor3": 2}[name], shapes=[(TM1, db.Box(0, 0, 10, 10))])
    return path


def netlist_case(name, folder):
    return folder / "missing.spice" if name == "missing" else CASES / f"{name}.spice"


@pytest.mark.parametrize("name", LAYOUT_CASES)
def test_cut_fails_on_a_bad_layout(name, tmp_path):
    source = layout_case(name, tmp_path)
    assert_fails(source, "cut", source, tmp_path / "out.gds")


@pytest.mark.parametrize("name", BAD_SCHEMATICS + ["layout"])
def test_schematic_fails_on_a_bad_netlist(name, tmp_path):
    source = spiral_layout(tmp_path / "in.gds") if name == "layout" else netlist_case(name, tmp_path)
    assert_fails(source, "schematic", source, tmp_path / "out.spice")


@pytest.mark.parametrize("name", LAYOUT_CASES)
def test_add_fails_on_a_bad_layout(name, tmp_path):
    layout = layout_case(name, tmp_path)
    assert_fails(layout, "add", CASES / "grouped.spice", layout, CASES / "schematic.spice", tmp_path / "out.spice")


@pytest.mark.parametrize("text", BAD_LABELS + OTHER_GEOMETRY)
def test_add_fails_on_a_bad_label_or_other_geometry(text, tmp_path):
    layout = spiral_layout(tmp_path / "in.gds", text=text)
    assert_fails(layout, "add", CASES / "grouped.spice", layout, CASES / "schematic.spice", tmp_path / "out.spice")


@pytest.mark.parametrize("name", BAD_SCHEMATICS)
def test_add_fails_on_a_bad_schematic(name, tmp_path):
    schematic, layout = netlist_case(name, tmp_path), spiral_layout(tmp_path / "in.gds")
    assert_fails(schematic, "add", CASES / "grouped.spice", layout, schematic, tmp_path / "out.spice")


@pytest.mark.parametrize("name", BAD_GROUPED)
def test_add_fails_on_a_bad_grouped_netlist(name, tmp_path):
    grouped, layout = netlist_case(name, tmp_path), spiral_layout(tmp_path / "in.gds")
    assert_fails(grouped, "add", grouped, layout, CASES / "schematic.spice", tmp_path / "out.spice")


def test_missing_build_product_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="run make extracted"):
        built("vco.spice", tmp_path)


# NETLIST STEPS
def test_schematic_drops_only_the_spiral_line(tmp_path):
    source, out = CASES / "schematic.spice", tmp_path / "out.spice"
    assert step("schematic", source, out).returncode == 0
    kept = [line for line in source.read_text().splitlines() if not line.startswith("XL1 ")]
    assert out.read_text().splitlines() == kept


def test_add_writes_the_drawn_geometry(tmp_path):
    layout, out = spiral_layout(tmp_path / "in.gds"), tmp_path / "out.spice"
    assert step("add", CASES / "grouped.spice", layout, CASES / "schematic.spice", out).returncode == 0

    lines = out.read_text().splitlines()
    (line,) = spiral_lines(out)
    drawn_layout, top = read(layout)
    ((_, cell),) = spirals(drawn_layout, top)
    drawn = label_geometry(drawn_layout, cell)
    assert line.split()[:6] == "XL1 VP VDDT VN VSS inductor3".split() and line.endswith(" rscale={rscale}")
    assert geometry_of(line) == pytest.approx(drawn) and drawn["w"] == pytest.approx(6e-6)
    assert ".subckt vco VDD VSS VP VN rscale=1" in lines
    assert all(text in lines for text in (CASES / "grouped.spice").read_text().splitlines()[2:])


def test_built_spiral_line_carries_the_sized_and_drawn_geometry():
    (line,) = spiral_lines(built("extracted-grouped/vco.spice"))
    (schematic,) = spiral_lines(built("netlist/vco.spice"))
    tank = tomllib.loads(SIZES.read_text())["tank"]
    sized = {"w": tank["width_um"] * 1e-6, "s": tank["spacing_um"] * 1e-6, "d": tank["inner_diameter_um"] * 1e-6,
             "nr_r": tank["turns"]}
    assert geometry_of(line) == pytest.approx(sized)
    assert geometry_of(line) == pytest.approx(geometry_of(schematic))


# CUT
def top_level(path, marker):
    """Top-cell shapes by layer and by lying inside the marker, and the placed cells."""
    layout, top = read(path)
    shapes = Counter()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each():
            inside = not shape.is_text() and not db.Region(shape.polygon).inside(marker).is_empty()
            shapes[(info.layer, info.datatype), inside] += 1
    placed = Counter((layout.cell(instance.cell_index).name, str(instance.trans)) for instance in top.each_inst())
    return shapes, placed, [cell.name for cell in layout.each_cell()]


def assert_cut(source, out):
    layout, top = read(source)
    ((instance, cell),) = spirals(layout, top)
    marker = marker_of(layout, instance, cell)
    shapes, placed, _ = top_level(source, marker)
    cut_shapes, cut_placed, cut_cells = top_level(out, marker)
    assert not any(name.startswith("inductor3") for name in cut_cells)
    assert cut_placed == placed - Counter([(cell.name, str(instance.trans))])
    assert cut_shapes == Counter({key: count for key, count in shapes.items() if not (key[0] in METAL and key[1])})


CUT_SHAPES = [
    *[(layer, db.Box(-10000, 10000 * k, 10000, 10000 * k + 5000)) for k, layer in enumerate(METAL, 1)],
    *[(layer, db.Box(70000, 10000 * k, 80000, 10000 * k + 5000)) for k, layer in enumerate(METAL, 1)],
    (TM1, db.Box(-5000, -5000, 5000, 5000)),    # across the marker's edge
    ((8, 0), db.Box(-10000, 10000, 10000, 15000)),
]
OCTAGON = db.Polygon([db.Point(x, y) for x, y in [(-25000, 0), (25000, 0), (60000, 35000), (60000, 85000),
                                                  (25000, 120000), (-25000, 120000), (-60000, 85000), (-60000, 35000)]])


def test_cut_removes_only_the_spiral_and_the_metal_inside_its_marker(tmp_path):
    source, out = spiral_layout(tmp_path / "in.gds", shapes=CUT_SHAPES), tmp_path / "out.gds"
    layout, top = read(source)
    via = layout.create_cell("via")             # child metal inside the marker stays
    via.shapes(layout.layer(*TM1)).insert(db.Box(0, 0, 1000, 1000))
    top.insert(db.CellInstArray(via.cell_index(), db.Trans(0, 50000)))
    layout.write(str(source))

    assert step("cut", source, out).returncode == 0
    assert_cut(source, out)
    shapes, _, _ = top_level(source, marker_of(layout, *spirals(layout, top)[0]))
    assert all(shapes[layer, True] == 1 and shapes[layer, False] >= 1 for layer in METAL)


@pytest.mark.parametrize("shapes, marker", [
    pytest.param([(TM1, db.Box(-59000, 1000, -55000, 5000))], OCTAGON, id="corner of an octagon marker"),
    pytest.param([(TM1, db.Text("VP", 70000, 5000))], db.Box(-60000, 0, 60000, 120000), id="label on TopMetal1"),
])
def test_cut_keeps_what_lies_outside_the_marker(shapes, marker, tmp_path):
    source, out = spiral_layout(tmp_path / "in.gds", shapes=shapes, marker=marker), tmp_path / "out.gds"
    assert step("cut", source, out).returncode == 0
    assert_cut(source, out)


def test_built_cut_copy_lacks_only_the_spiral():
    assert_cut(built("gds/vco.gds"), built("cut/vco.gds"))


# CAPACITANCE ONCE
@pytest.mark.parametrize("net", ["VP", "VN"])
def test_spiral_capacitance_is_counted_once(net):
    grouped, flat = built("extracted-grouped/vco.spice"), built("extracted-flat/vco.spice")
    (line,) = spiral_lines(grouped)
    assert not Counter(capacitors(grouped)) - Counter(capacitors(flat))

    nodes = dict(zip(PORTS, line.split()[1:5]))
    assert nodes["B"] == "VSS"
    spiral = sum(model_capacitance(geometry_of(line), pin) for pin in PORTS[:3] if nodes[pin] == net)
    assert spiral == pytest.approx(HAND_END_F, rel=0.02)
    assert to_ground(grouped, net) + spiral == pytest.approx(to_ground(flat, net) + HAND_END_F, abs=0.02 * HAND_END_F)


# OWN SPIRAL LVS
def test_built_spiral_is_the_schematic_one():
    layout, top = read(built("gds/vco.gds"))
    ((_, cell),) = spirals(layout, top)
    (line,) = spiral_lines(built("netlist/vco.spice"))
    assert label_geometry(layout, cell) == pytest.approx(geometry_of(line))


def test_built_spiral_pins_are_joined_outside_the_marker():
    layout, top = read(built("gds/vco.gds"))
    ((instance, cell),) = spirals(layout, top)
    marker = marker_of(layout, instance, cell)
    # The kit's deck joins the leads on TopMetal1 only, so LC's TopMetal2 pin needs TopMetal1 too.
    metal = db.Region(top.shapes(layout.find_layer(*TM1)))
    for name, box in pins(layout, instance, cell).items():
        outside = db.Region(box) - marker
        assert not outside.is_empty() and not metal.interacting(outside).is_empty(), name


@pytest.mark.parametrize("order", [1, -1])
def test_pins_take_LA_at_smaller_x(order):
    layout = db.Layout()
    top, spiral = layout.create_cell("vco"), layout.create_cell("inductor3")
    for x in (-20000, 20000)[::order]:
        spiral.shapes(layout.layer(*TM1_PIN)).insert(db.Box(x - 4000, -1000, x + 4000, 1000))
    spiral.shapes(layout.layer(*TM2_PIN)).insert(db.Box(-4000, -1000, 4000, 1000))
    top.insert(db.CellInstArray(spiral.cell_index(), db.Trans(100000, 0)))
    found = pins(layout, *spirals(layout, top)[0])
    assert (found["LA"].center().x, found["LC"].center().x, found["LB"].center().x) == (80000, 100000, 120000)


def test_cut_copy_extraction_names_the_spiral_nets():
    # Magic writes vddt in lower case, and SPICE names are case-insensitive.
    nodes = {token.lower() for line in built("extracted-flat/vco.spice").read_text().splitlines()
             if line[:1].isalpha() for token in line.split()[1:]}
    assert {"vp", "vn", "vddt"} <= nodes


# CURRENT IN EVERY TURN
def spiral_joins(layout, top, instance, cell, cut=None):
    """Which of LA, LC and LB the drawn spiral joins, as a set of pairs, with TopMetal2 cut away in the box cut.

    The metal is the top cell's TopMetal1, TopVia2 and TopMetal2 inside the marker, so the notch fills and
    the landing pad count, and the leads outside the marker do not."""
    marker = marker_of(layout, instance, cell)

    def inside(layer, merged=True):
        found = db.Region(top.begin_shapes_rec(layout.find_layer(*layer))) & marker
        return found.merged() if merged else found

    lower, upper = inside(TM1), inside(TM2)
    if cut is not None:
        upper = (upper - db.Region(cut)).merged()
    pieces = [db.Region(polygon) for polygon in list(lower.each()) + list(upper.each())]
    parent = list(range(len(pieces)))

    def root(i):
        while parent[i] != i:
            i = parent[i]
        return i

    for via in inside(TV2, merged=False).each():
        touched = [i for i, piece in enumerate(pieces) if not piece.interacting(db.Region(via)).is_empty()]
        for i in touched[1:]:
            parent[root(i)] = root(touched[0])

    nets = {}
    for name, box in pins(layout, instance, cell).items():
        point = db.Box(box.center().x, box.top - 100, box.center().x + 1, box.top - 99)
        nets[name] = {root(i) for i, piece in enumerate(pieces) if not piece.interacting(db.Region(point)).is_empty()}
        assert len(nets[name]) == 1, (name, nets[name])
    return {(a, b) for a, b in (("LA", "LC"), ("LB", "LC"), ("LA", "LB")) if nets[a] == nets[b]}


TANK = tomllib.loads(SIZES.read_text())["tank"]
TURNS = TANK["turns"]
JOINED = {("LA", "LC"), ("LB", "LC"), ("LA", "LB")}


def turn_cut(layout, top, instance, cell, geometry, turn, side):
    """A box 6 um high across one side (-1 left, 1 right) of a turn at the marker's mid-height."""
    width, pitch = geometry["width_um"], geometry["width_um"] + geometry["spacing_um"]
    inner = geometry["inner_diameter_um"] / 2 + (turn - 1) * pitch
    marker = marker_of(layout, instance, cell).bbox()
    middle, axis = marker.center().y * layout.dbu, instance.dcplx_trans.disp.x
    x1, x2 = sorted((axis + side * (inner - 0.5), axis + side * (inner + width + 0.5)))
    cut = db.DBox(x1, middle - 3, x2, middle + 3).to_itype(layout.dbu)
    # The cut must take the turn's whole width and nothing of its neighbours; else the case judges nothing.
    upper = db.Region(top.begin_shapes_rec(layout.find_layer(*TM2))).merged() & db.Region(cut)
    if upper.area() * layout.dbu ** 2 != pytest.approx(width * 6, rel=1e-3) or upper.count() != 1:
        raise ValueError(f"the cut {cut} holds {upper.area() * layout.dbu ** 2} um2 of TopMetal2 in {upper.count()} pieces")
    return cut


def parted_turns(path, geometry, turns):
    """(turn, side) of every cut that parts LC from LA or from LB."""
    layout, top = read(path)
    ((instance, cell),) = spirals(layout, top)
    assert spiral_joins(layout, top, instance, cell) == JOINED
    return {(turn, side) for turn in range(1, turns + 1) for side in (-1, 1)
            if spiral_joins(layout, top, instance, cell, turn_cut(layout, top, instance, cell, geometry, turn, side))
            != JOINED}


@pytest.mark.parametrize("turn", range(1, TURNS + 1))
@pytest.mark.parametrize("side", [-1, 1])
def test_every_turn_of_the_built_spiral_carries_current(turn, side):
    """Cutting one side of a turn at mid-height must part LC from LA or from LB."""
    layout, top = read(built("gds/vco.gds"))
    ((instance, cell),) = spirals(layout, top)
    assert spiral_joins(layout, top, instance, cell) == JOINED
    cut = turn_cut(layout, top, instance, cell, TANK, turn, side)
    assert spiral_joins(layout, top, instance, cell, cut) != JOINED


def test_cuts_find_the_open_outermost_turn_of_three(bare_spiral, tmp_path):
    """The kit PCell at 3 turns alone: both sides of the inner two turns carry current, the outermost turn's do not."""
    geometry = dict(width_um=8.0, spacing_um=2.1, inner_diameter_um=150.0)
    path = bare_spiral(tmp_path, 3, *geometry.values())
    assert parted_turns(path, geometry, 3) == {(turn, side) for turn in (1, 2) for side in (-1, 1)}


def test_every_turn_of_four_carries_current(bare_spiral, tmp_path):
    """The kit PCell at 4 turns alone, the even count that kick size may also choose."""
    geometry = dict(width_um=5.0, spacing_um=2.1, inner_diameter_um=90.0)
    path = bare_spiral(tmp_path, 4, *geometry.values())
    assert parted_turns(path, geometry, 4) == {(turn, side) for turn in range(1, 5) for side in (-1, 1)}
