#!/usr/bin/env python3

import argparse
import math
import re
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from group_extracted import spice_number, write_atomic  # noqa: E402

SPIRAL_CELL = "inductor3"
SPIRAL_MARK = "inductor3 line added by scripts/spiral_netlist.py"
LAYERS = {"IND": (27, 0), "TEXT": (63, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0)}
GEOMETRY = {"width": "w", "space": "s", "diameter": "d", "turns": "nr_r"}


class SpiralError(Exception):
    """A layout or netlist that the spiral's steps cannot use, with its place."""


# LAYOUT
def read_layout(path):
    path = Path(path)
    if not path.is_file():
        raise SpiralError(f"{path}: no such layout")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise SpiralError(f"{path}: cannot read as GDS ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise SpiralError(f"{path}: {len(tops)} top cells, one expected")
    return layout, tops[0]


def spirals(layout, top):
    """Every placed inductor3 cell of the top cell, as (instance, cell)."""
    found = []
    for instance in top.each_inst():
        cell = layout.cell(instance.cell_index)
        if cell.name.split("$")[0] == SPIRAL_CELL:
            found.append((instance, cell))
    return found


def one_spiral(path, layout, top):
    found = spirals(layout, top)
    if len(found) != 1:
        raise SpiralError(f"{path}: {top.name} places {len(found)} {SPIRAL_CELL} cells, one expected")
    return found[0]


def drawn_geometry(path):
    """The spiral's w, s and d in metres and nr_r, from the label that the kit's PCell writes on TEXT."""
    layout, top = read_layout(path)
    _, cell = one_spiral(path, layout, top)
    layer = layout.find_layer(*LAYERS["TEXT"])
    labels = []
    if layer is not None:
        labels = [shape.text_string for shape in cell.shapes(layer).each() if shape.is_text()]
    labels = [label for label in labels if "diameter=" in label]
    if len(labels) != 1:
        raise SpiralError(f"{path}: {cell.name} holds {len(labels)} geometry labels, one expected")
    values = dict(re.findall(r"(\w+)=(\S+)", labels[0]))
    geometry = {}
    for word, name in GEOMETRY.items():
        text = values.get(word)
        if text is None:
            raise SpiralError(f"{path}: {cell.name}: label gives no {word}")
        try:
            value = float(text)
        except ValueError:
            raise SpiralError(f"{path}: {cell.name}: label gives {word}={text!r}, not a number") from None
        if not math.isfinite(value):
            raise SpiralError(f"{path}: {cell.name}: label gives {word}={text}, not a finite number")
        if not value > 0:
            raise SpiralError(f"{path}: {cell.name}: label gives {word}={text}, not positive")
        geometry[name] = value * 1e-6 if name != "nr_r" else value
    if geometry["nr_r"] != int(geometry["nr_r"]):
        raise SpiralError(f"{path}: {cell.name}: label gives turns={values['turns']}, not a whole count")
    geometry["nr_r"] = int(geometry["nr_r"])
    return geometry


def cut(source, target):
    """The layout without its spiral: the PCell and every top-level TopMetal1, TopMetal2 and TopVia2 shape inside its marker."""
    layout, top = read_layout(source)
    instance, cell = one_spiral(source, layout, top)
    marker = layout.find_layer(*LAYERS["IND"])
    if marker is None or cell.bbox_per_layer(marker).empty():
        raise SpiralError(f"{source}: {cell.name} has no IND marker")
    inside = db.Region(cell.begin_shapes_rec(marker)).merged().transformed(instance.cplx_trans)
    removed = 0
    for name in ("TopMetal1", "TopVia2", "TopMetal2"):
        layer = layout.find_layer(*LAYERS[name])
        if layer is None:
            continue
        shapes = top.shapes(layer)
        for shape in list(shapes.each()):
            if shape.is_text():
                within = inside.interacting(db.Region(db.Box(shape.text_pos, shape.text_pos).enlarged(1, 1)))
                found = not within.is_empty()
            else:
                found = not db.Region(shape.polygon).inside(inside).is_empty()
            if found:
                shapes.erase(shape)
                removed += 1
    top.erase(instance)
    layout.prune_cell(cell.cell_index(), -1)
    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(target))
    return removed


# NETLISTS
def logical_lines(path):
    path = Path(path)
    if not path.is_file():
        raise SpiralError(f"{path}: no such netlist")
    try:
        raw = path.read_text()
    except UnicodeDecodeError:
        raise SpiralError(f"{path}: not a text netlist") from None
    lines = []
    for text in raw.splitlines():
        if text.startswith("+") and lines:
            lines[-1] += " " + text[1:].strip()
        else:
            lines.append(text)
    return lines


def subckt_span(path, lines, cell):
    starts = [index for index, text in enumerate(lines) if re.match(rf"\.subckt\s+{re.escape(cell)}\s", text, re.IGNORECASE)]
    if len(starts) != 1:
        raise SpiralError(f"{path}: {len(starts)} '.subckt {cell}' lines, one expected")
    for index in range(starts[0] + 1, len(lines)):
        word = lines[index].split()[0].lower() if lines[index].split() else ""
        if word == ".subckt":
            break
        if word == ".ends":
            return starts[0], index
    raise SpiralError(f"{path}: '.subckt {cell}' has no .ends")


def spiral_lines(path, lines, start, end):
    found = [index for index in range(start + 1, end)
             if len(lines[index].split()) > 5 and lines[index].split()[5].lower() == SPIRAL_CELL]
    if len(found) != 1:
        raise SpiralError(f"{path}: the top subcircuit has {len(found)} {SPIRAL_CELL} lines, one expected")
    return found[0]


def schematic_without_spiral(source, target, cell):
    lines = logical_lines(source)
    start, end = subckt_span(source, lines, cell)
    index = spiral_lines(source, lines, start, end)
    write_atomic("\n".join(lines[:index] + lines[index + 1:]) + "\n", target)
    return lines[index]


def add_spiral(grouped, layout_path, schematic, target, cell):
    """The grouped cut-away netlist with the schematic's spiral line, its geometry read from the layout, and rscale."""
    geometry = drawn_geometry(layout_path)
    reference = logical_lines(schematic)
    start, end = subckt_span(schematic, reference, cell)
    tokens = reference[spiral_lines(schematic, reference, start, end)].split()
    written = dict(token.split("=", 1) for token in tokens[6:] if "=" in token)
    for name, value in geometry.items():
        if name not in written:
            raise SpiralError(f"{schematic}: the {SPIRAL_CELL} line gives no {name}")
        if not close(number(written[name], schematic, name), value):
            raise SpiralError(f"{layout_path}: the drawn spiral has {name}={value:g}, the schematic {written[name]}")

    lines = logical_lines(grouped)
    start, end = subckt_span(grouped, lines, cell)
    if any(SPIRAL_CELL in text.split() for text in lines[start:end]):
        raise SpiralError(f"{grouped}: already holds an {SPIRAL_CELL} line")
    head = lines[start]
    if re.search(r"\brscale\s*=", head):
        raise SpiralError(f"{grouped}: '.subckt {cell}' already takes rscale")
    spiral = " ".join(tokens[:6] + [f"{name}={value:g}" for name, value in geometry.items()] + ["rscale={rscale}"])
    lines[start] = head + " rscale=1"
    lines[end:end] = [f"* {SPIRAL_MARK}; its model holds the spiral's capacitance to the substrate", spiral]
    write_atomic("\n".join(lines) + "\n", target)
    return spiral


def number(text, path, name):
    value = spice_number(text)
    if value is None:
        raise SpiralError(f"{path}: {name}={text} is not a number")
    return value


def close(first, second):
    return abs(first - second) <= 1e-9 * max(abs(first), abs(second))


def main(argv=None):
    parser = argparse.ArgumentParser(description="The top cell's own extraction around its inductor3 spiral.")
    steps = parser.add_subparsers(dest="step", required=True)
    step = steps.add_parser("cut", help="a copy of the layout without the spiral")
    step.add_argument("layout")
    step.add_argument("out")
    step = steps.add_parser("schematic", help="the schematic netlist without the spiral's line")
    step.add_argument("netlist")
    step.add_argument("out")
    step.add_argument("--cell", default="vco")
    step = steps.add_parser("add", help="the grouped cut-away extraction with the spiral's line")
    step.add_argument("grouped")
    step.add_argument("layout")
    step.add_argument("schematic")
    step.add_argument("out")
    step.add_argument("--cell", default="vco")
    args = parser.parse_args(argv)
    try:
        if args.step == "cut":
            removed = cut(args.layout, args.out)
            print(f"spiral_netlist: {args.out}: spiral cut away, with {removed} shapes inside its marker")
        elif args.step == "schematic":
            line = schematic_without_spiral(args.netlist, args.out, args.cell)
            print(f"spiral_netlist: {args.out}: without '{line}'")
        else:
            line = add_spiral(args.grouped, args.layout, args.schematic, args.out, args.cell)
            print(f"spiral_netlist: {args.out}: '{line}' added")
    except SpiralError as error:
        print(f"spiral_netlist: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
