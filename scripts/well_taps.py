#!/usr/bin/env python3

import argparse
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from draw import CONTACT, CUTS, DRAWING, LAYERS, METALS, PIN, TEXT  # noqa: E402
from spiral_netlist import SpiralError, read_layout  # noqa: E402

SUPPLIES = ("VDD", "VDDA")

# CONDUCTORS FROM THE TAP UP
# Each metal is joined to the one above through its cut. The spiral is extracted as
# plain metal, so its ends and its centre tap are one net.
STACK = [CONTACT[0]]
for metal in METALS:
    STACK.append(metal)
    if metal in CUTS:
        STACK.append(CUTS[metal][0])


class TapError(Exception):
    """A layout that the check cannot judge, with its place."""


def read_top(path):
    try:
        return read_layout(path)
    except SpiralError as error:
        raise TapError(str(error)) from None


def top_labels(layout, top):
    """The texts of the top cell itself on each metal's text layer, as (name, metal, position in dbu)."""
    labels = []
    for metal in METALS:
        index = layout.find_layer(LAYERS[metal], TEXT)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                labels.append((shape.text_string, metal, shape.text_pos))
    return labels


def extract(layout, top):
    """The flattened top cell's connectivity, its layers by name and the extractor's errors."""
    top.flatten(-1, True)

    # pin shapes conduct as the drawing does
    for metal in METALS:
        pin = layout.find_layer(LAYERS[metal], PIN)
        if pin is not None:
            layout.copy_layer(pin, layout.layer(LAYERS[metal], DRAWING))

    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {}
    for name in ["NWell", "Activ", "pSD"] + STACK:
        layers[name] = l2n.make_polygon_layer(layout.layer(LAYERS[name], DRAWING), name)

    # n+ diffusion in the well is a tap, p+ diffusion is a junction
    ntap = (layers["Activ"] & layers["NWell"]) - layers["pSD"]
    l2n.register(ntap, "ntap")
    layers["ntap"] = ntap

    chain = ["NWell", "ntap"] + STACK
    for name in chain:
        l2n.connect(layers[name])
    for lower, upper in zip(chain, chain[1:]):
        l2n.connect(layers[lower], layers[upper])

    l2n.extract_netlist()
    errors = [entry.message for entry in l2n.each_log_entry() if entry.severity == db.Severity.Error]
    return l2n, layers, errors


def on_layer(region, point):
    """Whether a shape of the region holds the point. probe_net alone is not enough, because it also
    answers for a point that only a cut connected to the layer covers."""
    nearby = region.interacting(db.Region(db.Box(point, point).enlarged(1, 1)))
    return any(polygon.inside(point) for polygon in nearby.each())


def um(layout, value):
    return round(value * layout.dbu, 3)


def taps(path, supplies=SUPPLIES):
    """Each n-well of the top cell as (centre in um, port names of its net), and the findings, as sentences."""
    layout, top = read_top(path)
    cell = top.name
    labels = top_labels(layout, top)
    try:
        l2n, layers, errors = extract(layout, top)
    except RuntimeError as error:
        raise TapError(f"{path}: {cell}: extraction failed ({error})") from None
    if errors:
        raise TapError(f"{path}: {cell}: extraction failed ({'; '.join(errors)})")

    # LABELS ON THEIR NETS
    findings, names = [], {}
    for name, metal, position in sorted(labels, key=lambda label: (label[2].y, label[2].x, label[0])):
        net = l2n.probe_net(layers[metal], position) if on_layer(layers[metal], position) else None
        if net is None:
            findings.append(f"the label {name} at ({um(layout, position.x):g}, {um(layout, position.y):g}) lies on no {metal}")
            continue
        names.setdefault(net.cluster_id, set()).add(name)

    # WELLS BY NET
    wells = []
    circuit = next(l2n.netlist().each_circuit_top_down(), None)
    if circuit is not None:
        for net in circuit.each_net():
            region = l2n.shapes_of_net(net, layers["NWell"], True).merged()
            for polygon in region.each():
                box = polygon.bbox()
                centre = (um(layout, (box.left + box.right) / 2), um(layout, (box.bottom + box.top) / 2))
                wells.append((centre, tuple(sorted(names.get(net.cluster_id, ())))))
    drawn = layers["NWell"].merged().count()
    if len(wells) != drawn:
        raise TapError(f"{path}: {cell}: {drawn} n-wells drawn but {len(wells)} found on nets")
    wells.sort(key=lambda well: (well[0][1], well[0][0], well[1]))

    # VERDICTS
    for (x, y), ports in wells:
        if len(ports) > 1:
            findings.append(f"the ports {', '.join(ports)} tap one n-well, at ({x:g}, {y:g}), and are shorted through it")
        elif len(ports) == 1 and ports[0] not in supplies:
            findings.append(f"the port {ports[0]} taps the n-well at ({x:g}, {y:g}) and is no supply")
        elif not ports:
            findings.append(f"the n-well at ({x:g}, {y:g}) is tapped by no port")
    return cell, wells, findings


def main(argv=None):
    parser = argparse.ArgumentParser(description="Checks that every n-well is tapped from exactly one supply port.")
    parser.add_argument("layouts", nargs="+", type=Path)
    parser.add_argument("--supplies", nargs="+", default=list(SUPPLIES), metavar="NAME")
    args = parser.parse_args(argv)

    failed = False
    for path in args.layouts:
        try:
            cell, wells, findings = taps(path, args.supplies)
        except TapError as error:
            print(f"well_taps: {error}", file=sys.stderr)
            return 2
        for finding in findings:
            print(f"well_taps: {path}: {cell}: {finding}")
        if findings:
            failed = True
        elif wells:
            print(f"well_taps: {path}: {cell}: {len(wells)} n-wells, each tapped from one supply")
        else:
            print(f"well_taps: {path}: {cell}: no n-well")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
