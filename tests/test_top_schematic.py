import re
import tomllib

import pytest

from kick import design, schematic
from kick.errors import KickError


# EVERY CELL'S SCHEMATIC AGAINST THE SIZES
@pytest.mark.parametrize("cell", schematic.CELLS)
def test_schematic_holds_the_sizes(cell):
    assert schematic.differences(schematic.schematic_of(cell), cell=cell) == []


# THE SPIRAL OF THE TOP CELL
def vco_copy(tmp_path, old, new):
    text = schematic.schematic_of("vco").read_text()
    assert text.count(old) == 1, old
    path = tmp_path / "vco.sch"
    path.write_text(text.replace(old, new))
    return path


def test_spiral_takes_the_tank_table():
    tank = tomllib.loads(design.SIZES.read_text())["tank"]
    assert schematic.expected(cell="vco") == {"L1": {"w": f"{tank['width_um']:g}e-6", "s": f"{tank['spacing_um']:g}e-6",
                                                     "d": f"{tank['inner_diameter_um']:g}e-6", "nr_r": str(tank["turns"])}}


@pytest.mark.parametrize("attribute, wrong", [("nr_r", "4"), ("w", "7e-6"), ("d", "151e-6")])
def test_changed_spiral_is_listed_and_applied(tmp_path, attribute, wrong):
    line = next(line for line in schematic.schematic_of("vco").read_text().splitlines() if "name=L1 " in line)
    present = re.search(rf"\s{attribute}=(\S+)", line).group(1)
    path = vco_copy(tmp_path, line, line.replace(f" {attribute}={present}", f" {attribute}={wrong}"))
    listed = schematic.differences(path, cell="vco")
    assert [(name, field, value) for name, field, value, _ in listed] == [("L1", attribute, wrong)]
    schematic.apply(path, cell="vco")
    assert schematic.differences(path, cell="vco") == []


def test_sizes_without_a_tank_fail(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text(design.SIZES.read_text().replace("[tank]", "[spiral]"))
    with pytest.raises(KickError, match=r"tank: missing"):
        schematic.expected(path, cell="vco")


def test_garbled_turns_fail(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text(re.sub(r"(\[tank\][^\[]*?turns = )\d+", r"\1-3", design.SIZES.read_text(), count=1))
    with pytest.raises(KickError, match=r"tank\.turns: not a positive number"):
        schematic.expected(path, cell="vco")
