#!/usr/bin/env python3

import argparse
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from draw import CONTACT, CUTS, DRAWING, LAYERS, METALS  # noqa: E402
from spiral_netlist import SpiralError, read_layout  # noqa: E402

# CUTS AND THEIR LAYERS
# A cut must lie wholly inside one layer of each group. The kit's KLayout deck measures
# TV2.d as an enclosure, which finds nothing where no TopMetal2 lies over the via.
LANDINGS = {CONTACT[0]: (("Activ", "GatPoly"), ("Metal1",))}
for lower, (cut, *_) in CUTS.items():
    LANDINGS[cut] = ((lower,), (METALS[METALS.index(lower) + 1],))
SHOWN = 3                 # positions printed for each kind of miss


class LandingError(Exception):
    """A layout that the check cannot judge, with its place."""


def read_top(path):
    try:
        return read_layout(path)
    except SpiralError as error:
        raise LandingError(str(error)) from None


def region(layout, top, name):
    index = layout.find_layer(LAYERS[name], DRAWING)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def misses(path):
    """Each cut of the top cell that lies outside every layer of one of its groups, as (cut, layers, centres in um)."""
    layout, top = read_top(path)
    found, total = [], 0
    for cut, groups in LANDINGS.items():
        cuts = region(layout, top, cut)
        total += cuts.count()
        if cuts.is_empty():
            continue
        for group in groups:
            cover = db.Region()
            for name in group:
                cover += region(layout, top, name)
            bare = cuts.not_inside(cover.merged())
            if not bare.is_empty():
                centres = sorted(((round(p.bbox().center().x * layout.dbu, 3), round(p.bbox().center().y * layout.dbu, 3))
                                  for p in bare.each()), key=lambda centre: (centre[1], centre[0]))
                found.append((cut, " or ".join(group), centres))
    if total == 0:
        raise LandingError(f"{path}: {top.name} holds no cut")
    return top.name, total, found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Checks that every cut lies wholly inside the layers under and over it.")
    parser.add_argument("layouts", nargs="+", type=Path)
    args = parser.parse_args(argv)

    failed = False
    for path in args.layouts:
        try:
            cell, total, found = misses(path)
        except LandingError as error:
            print(f"cut_landing: {error}", file=sys.stderr)
            return 2
        for cut, layers, centres in found:
            shown = ", ".join(f"({x:g}, {y:g})" for x, y in centres[:SHOWN])
            more = f" and {len(centres) - SHOWN} more" if len(centres) > SHOWN else ""
            print(f"cut_landing: {path}: {cell}: {len(centres)} {cut} not inside {layers}, at {shown}{more}")
        if found:
            failed = True
        else:
            print(f"cut_landing: {path}: {cell}: {total} cuts, each inside its layers")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
