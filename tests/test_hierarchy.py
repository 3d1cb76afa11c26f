import importlib.util
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
CHILDREN = ("vco_core", "cap_bank", "ldo")
TOP_GDS = ROOT / "build" / "gds" / "vco.gds"


def rebuilds(changed, target):
    """The commands make would run for target if changed were new."""
    result = subprocess.run(["make", "-n", "-W", changed, target], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return result.stdout


def built(path):
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing; run make layout")
    return path


# REBUILD WITH A CHILD
@pytest.mark.parametrize("child", CHILDREN)
def test_top_layout_follows_a_child_generator(child):
    assert "layout/vco.py" in rebuilds(f"layout/{child}.py", "build/gds/vco.gds")


@pytest.mark.parametrize("source", [f"xschem/{child}.{kind}" for child in CHILDREN for kind in ("sch", "sym")])
def test_top_netlist_follows_a_child_schematic(source):
    assert "vco.sch" in rebuilds(source, "build/netlist/vco.spice")


def test_top_extraction_follows_the_top_layout():
    commands = rebuilds("build/gds/vco.gds", "build/extracted-grouped/vco.spice")
    assert "spiral_netlist.py cut" in commands and "spiral_netlist.py add" in commands


def test_unrelated_file_rebuilds_nothing():
    built(TOP_GDS)
    assert "layout/vco.py" not in rebuilds("README.md", "build/gds/vco.gds")


# ONE GENERATOR FOR EACH CELL
@pytest.mark.parametrize("cell", (*CHILDREN, "vco"))
def test_generator_is_an_importable_function(cell):
    spec = importlib.util.spec_from_file_location(f"layout_{cell}", ROOT / "layout" / f"{cell}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    assert callable(module.draw) and callable(module.main)
    assert module.CELL == cell


def shapes(layout, cell):
    """Every layer's flattened region of a cell."""
    found = {}
    for index in layout.layer_indexes():
        region = db.Region(cell.begin_shapes_rec(index))
        if not region.is_empty():
            info = layout.get_info(index)
            found[(info.layer, info.datatype)] = region
    return found


@pytest.mark.parametrize("child", CHILDREN)
def test_top_cell_holds_each_child_as_its_generator_draws_it(child):
    top = db.Layout()
    top.read(str(built(TOP_GDS)))
    alone = db.Layout()
    alone.read(str(built(ROOT / "build" / "gds" / f"{child}.gds")))
    inside, own = shapes(top, top.cell(child)), shapes(alone, alone.cell(child))
    assert inside.keys() == own.keys()
    for layer, region in own.items():
        assert (region ^ inside[layer]).is_empty(), f"{child} differs on {layer}"
