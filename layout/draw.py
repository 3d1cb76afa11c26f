import math

import pya

# LAYERS
LAYERS = {
    "Activ": 1, "GatPoly": 5, "Cont": 6, "pSD": 14,
    "Metal1": 8, "Via1": 19, "Metal2": 10, "Via2": 29, "Metal3": 30, "Via3": 49,
    "Metal4": 50, "Via4": 66, "Metal5": 67, "TopVia1": 125, "TopMetal1": 126,
    "MIM": 36, "NWell": 31, "prBoundary": 189, "TopVia2": 133, "TopMetal2": 134, "IND": 27,
}
DRAWING, PIN, TEXT = 0, 2, 25
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
GRID = 0.005

# CUTS
# Each cut joins a metal to the one above: size, space, space in arrays over 3 x 3
# (4 x 4 for contacts), and the enclosure that we give on every side.
CUTS = {
    "Metal1": ("Via1", 0.19, 0.22, 0.29, 0.05),
    "Metal2": ("Via2", 0.19, 0.22, 0.29, 0.05),
    "Metal3": ("Via3", 0.19, 0.22, 0.29, 0.05),
    "Metal4": ("Via4", 0.19, 0.22, 0.29, 0.05),
    "Metal5": ("TopVia1", 0.42, 0.42, 0.42, 0.42),
    "TopMetal1": ("TopVia2", 0.9, 1.06, 1.06, 0.5),
}
CONTACT = ("Cont", 0.16, 0.18, 0.20, 0.07)
ENCLOSURE = 0.05       # metal beyond a via, as in CUTS

# MOS STRAPS
GATE_GAP = 0.25        # Activ edge to the Metal1 gate bar
GATE_BAR = 0.30        # height of the poly and Metal1 gate bars
GATE_OVERHANG = 0.10   # poly bar beyond the outer fingers
STRIP_WIDTH = 0.21     # Metal1 widened under a column of Via1
STRAP_WIDTH = 0.29     # Metal2 over a column of Via1, wide enough for Via2 too
STRIP_MARGIN = 0.10    # Activ edge to the end of a via column


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def um(value):
    """A PCell length: a bare number would be read in metres."""
    return f"{snap(value):g}u"


class Box:
    """A rectangle in micrometres."""

    def __init__(self, x1, y1, x2, y2):
        self.x1, self.x2 = sorted((snap(x1), snap(x2)))
        self.y1, self.y2 = sorted((snap(y1), snap(y2)))

    @classmethod
    def of(cls, dbox):
        return cls(dbox.left, dbox.bottom, dbox.right, dbox.top)

    @property
    def width(self):
        return self.x2 - self.x1

    @property
    def height(self):
        return self.y2 - self.y1

    @property
    def cx(self):
        return (self.x1 + self.x2) / 2

    @property
    def cy(self):
        return (self.y1 + self.y2) / 2

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x1 - dx, self.y1 - dy, self.x2 + dx, self.y2 + dy)

    def shifted(self, dx, dy):
        return Box(self.x1 + dx, self.y1 + dy, self.x2 + dx, self.y2 + dy)

    def mirrored(self, axis):
        return Box(2 * axis - self.x2, self.y1, 2 * axis - self.x1, self.y2)

    def dbox(self):
        return pya.DBox(self.x1, self.y1, self.x2, self.y2)

    def __repr__(self):
        return f"Box({self.x1:g}, {self.y1:g}, {self.x2:g}, {self.y2:g})"


class Device:
    """A placed kit PCell, with its shapes in the parent's coordinates."""

    def __init__(self, canvas, cell, trans):
        self.canvas, self.cell, self.trans = canvas, cell, trans

    def shapes(self, layer, purpose=DRAWING):
        index = self.canvas.layout.find_layer(LAYERS[layer], purpose)
        if index is None:
            return []
        found = []
        iterator = self.cell.begin_shapes_rec(index)
        while not iterator.at_end():
            shape = iterator.shape()
            if not shape.is_text():
                dbox = shape.dbbox().transformed(iterator.dtrans()).transformed(self.trans)
                found.append(Box.of(dbox))
            iterator.next()
        return found

    def bound(self, layer):
        boxes = self.shapes(layer)
        return Box(min(b.x1 for b in boxes), min(b.y1 for b in boxes), max(b.x2 for b in boxes), max(b.y2 for b in boxes))

    @property
    def active(self):
        return self.bound("Activ")

    @property
    def gates(self):
        """Poly fingers from left to right."""
        return sorted(self.shapes("GatPoly"), key=lambda box: box.x1)

    @property
    def strips(self):
        """Metal1 strips on the diffusion from left to right; the two terminals alternate."""
        active = self.active
        inside = [box for box in self.shapes("Metal1") if box.y1 >= active.y1 - 1e-6 and box.y2 <= active.y2 + 1e-6]
        return sorted(inside, key=lambda box: box.x1)


class Canvas:
    def __init__(self, name, technology="sg13g2", library="SG13_dev", layout=None):
        if layout is None:
            layout = pya.Layout()
            layout.dbu = 0.001
            layout.technology_name = technology
        self.layout = layout
        self.cell = self.layout.create_cell(name)
        self.library = library
        if pya.Library.library_by_name(library) is None:
            raise RuntimeError(f"the PCell library {library} is not loaded; set KLAYOUT_PATH to the kit's klayout folder")

    def child(self, name):
        """A canvas for another cell of the same layout, to be placed in this one."""
        return Canvas(name, library=self.library, layout=self.layout)

    def insert(self, child, x, y):
        """Places a child canvas's cell with its origin at (x, y)."""
        trans = pya.DCplxTrans(1.0, 0, False, x, y)
        self.cell.insert(pya.DCellInstArray(child.cell.cell_index(), trans))
        return Device(self, child.cell, trans)

    def pins(self):
        """The cell's own labelled pins as {name: (metal, Box)}: each label with the pin shape under it."""
        found = {}
        for metal in METALS:
            text = self.layout.find_layer(LAYERS[metal], TEXT)
            pin = self.layout.find_layer(LAYERS[metal], PIN)
            if text is None or pin is None:
                continue
            boxes = [Box.of(shape.dbbox()) for shape in self.cell.shapes(pin).each()]
            for shape in self.cell.shapes(text).each():
                if not shape.is_text():
                    continue
                x, y = shape.dtext.x, shape.dtext.y
                under = [box for box in boxes if box.x1 <= x <= box.x2 and box.y1 <= y <= box.y2]
                if len(under) != 1 or shape.text_string in found:
                    raise RuntimeError(f"{self.cell.name}: label {shape.text_string} on {metal} has {len(under)} pin shapes under it")
                found[shape.text_string] = (metal, under[0])
        return found

    # SHAPES
    def layer(self, name, purpose=DRAWING):
        return self.layout.layer(LAYERS[name], purpose)

    def rect(self, layer, box, purpose=DRAWING):
        if box.width <= 0 or box.height <= 0:
            raise ValueError(f"empty {layer} rectangle {box}")
        self.cell.shapes(self.layer(layer, purpose)).insert(box.dbox())
        return box

    def pin(self, metal, name, box):
        """Metal, its pin shape and the net label at the centre."""
        self.rect(metal, box)
        self.rect(metal, box, PIN)
        self.cell.shapes(self.layer(metal, TEXT)).insert(pya.DText(name, pya.DTrans(pya.DVector(box.cx, box.cy))))

    def boundary(self):
        box = Box.of(self.cell.dbbox())
        self.rect("prBoundary", box)
        return box

    # DEVICES
    def variant(self, pcell, **parameters):
        """A kit PCell at the origin, not yet placed; lengths are strings with units (see um)."""
        cell = self.layout.create_cell(pcell, self.library, parameters)
        if cell is None:
            raise RuntimeError(f"{self.library} has no PCell {pcell}")
        return Device(self, cell, pya.DCplxTrans())

    def place(self, variant, x, y, rotation=0, mirror=False):
        trans = pya.DCplxTrans(1.0, rotation, mirror, x, y)
        self.cell.insert(pya.DCellInstArray(variant.cell.cell_index(), trans))
        return Device(self, variant.cell, trans)

    def device(self, pcell, x, y, rotation=0, mirror=False, **parameters):
        return self.place(self.variant(pcell, **parameters), x, y, rotation, mirror)

    # CUTS AND STACKS
    def cuts(self, lower, box, cut=None):
        """An array of the cut above metal `lower` (or of contacts), centred in the box less its enclosure."""
        name, size, space, array_space, enclosure = cut or CUTS[lower]

        def count(length, gap):
            return int(math.floor((length - 2 * enclosure + gap) / (size + gap) + 1e-9))

        columns, rows = count(box.width, space), count(box.height, space)
        if columns < 1 or rows < 1:
            raise ValueError(f"no room for {name} in {box}")
        limit = 4 if name == "Cont" else 3
        if columns > limit and rows > limit:
            space = array_space
            columns, rows = count(box.width, space), count(box.height, space)
        pitch = size + space
        x0 = snap(box.cx - (columns * pitch - space) / 2)
        y0 = snap(box.cy - (rows * pitch - space) / 2)
        for i in range(columns):
            for j in range(rows):
                self.rect(name, Box(x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size))
        return columns * rows

    def contacts(self, box):
        return self.cuts(None, box, CONTACT)

    def stack(self, bottom, top, box):
        """The same rectangle on every metal from bottom to top, with the cuts between."""
        first, last = METALS.index(bottom), METALS.index(top)
        for metal in METALS[first:last + 1]:
            self.rect(metal, box)
        for metal in METALS[first:last]:
            self.cuts(metal, box)
        return box

    # MOS STRAPS
    def gate_bar(self, device, side=-1, reach=0.0):
        """Joins every finger with a contacted poly bar below (side -1) or above (side 1) the channel.

        The Metal1 bar reaches `reach` further to the right than the poly. Returns the Metal1 bar."""
        active, gates = device.active, device.gates
        x1, x2 = gates[0].x1 - GATE_OVERHANG, gates[-1].x2 + GATE_OVERHANG
        if side < 0:
            metal = Box(x1, active.y1 - GATE_GAP - GATE_BAR, x2 + reach, active.y1 - GATE_GAP)
            poly = Box(x1, metal.y1, x2, gates[0].y1)
        else:
            metal = Box(x1, active.y2 + GATE_GAP, x2 + reach, active.y2 + GATE_GAP + GATE_BAR)
            poly = Box(x1, gates[0].y2, x2, metal.y2)
        self.rect("GatPoly", poly)
        self.rect("Metal1", metal)
        reach = CONTACT[1] / 2 + CONTACT[4]
        for gate in gates:
            self.contacts(Box(gate.cx - reach, metal.cy - reach, gate.cx + reach, metal.cy + reach))
        return metal

    def strip_vias(self, device, index):
        """A column of Via1 on one strip, with the strip's Metal1 widened under it; returns the column."""
        active, strip = device.active, device.strips[index]
        column = Box(strip.cx - STRIP_WIDTH / 2, active.y1 + STRIP_MARGIN, strip.cx + STRIP_WIDTH / 2, active.y2 - STRIP_MARGIN)
        name, size, space, _, enclosure = CUTS["Metal1"]
        rows = int(math.floor((column.height - 2 * enclosure + space) / (size + space)))
        span = rows * (size + space) - space
        y0 = snap(column.cy - span / 2)
        for j in range(rows):
            y = y0 + j * (size + space)
            self.rect(name, Box(strip.cx - size / 2, y, strip.cx + size / 2, y + size))
        return self.rect("Metal1", Box(column.x1, y0 - enclosure, column.x2, y0 + span + enclosure))

    # OUTPUT
    def write(self, path):
        """Writes the cell; PCell variants that were measured but never placed are dropped."""
        for cell in self.layout.top_cells():
            if cell.cell_index() != self.cell.cell_index():
                self.layout.delete_cell(cell.cell_index())
        self.layout.write(path)


# ENTRY POINT
def write_cell(name, draw, path):
    """A layout of one cell, drawn by draw(canvas), with its boundary, written to path."""
    canvas = Canvas(name)
    draw(canvas)
    canvas.boundary()
    canvas.write(path)


def default_path(script_globals, name):
    """The GDS that klayout's -rd out=... names, or the build's own."""
    return script_globals.get("out", f"build/gds/{name}.gds")


# SUBSTRATE RING
def tap_ring(canvas, width, height, bar=1.0, corner=0.3, margin=0.03, origin=(0.0, 0.0)):
    """A ptap1 ring on the edge of a box, the cell's or one placed at origin, with one Metal1 ring over it;
    returns the box inside the ring."""
    inner = margin + bar
    span, side = width - 2 * margin, height - 2 * (inner + corner)
    x0, y0 = origin
    for x, y, w, l in [(margin, margin, span, bar), (margin, height - inner, span, bar),
                       (margin, inner + corner, bar, side), (width - inner, inner + corner, bar, side)]:
        canvas.device("ptap1", x0 + x, y0 + y, w=um(w), l=um(l))
        box = Box(x, y, x + w, y + l)
        if w < l:
            # The side bars' pSD and Metal1 run the full height: no pSD notch, and one Metal1 ring.
            box = Box(x, margin, x + w, height - margin)
            canvas.rect("pSD", box.grown(margin).shifted(x0, y0))
        canvas.rect("Metal1", box.shifted(x0, y0))
    return Box(inner, inner, width - inner, height - inner).shifted(x0, y0)
