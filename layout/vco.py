import os
import sys
import tomllib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import pya  # noqa: E402

import cap_bank  # noqa: E402
import ldo  # noqa: E402
import vco_core  # noqa: E402
from draw import DRAWING, LAYERS, PIN, Box, default_path, snap, tap_ring, um, write_cell  # noqa: E402

# SIZES
SIZES_PATH = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "design", "sizes.toml")
with open(SIZES_PATH, "rb") as handle:
    TANK = tomllib.load(handle)["tank"]

# CELL
CELL = "vco"
SPIRAL = dict(w=um(TANK["width_um"]), s=um(TANK["spacing_um"]), d=um(TANK["inner_diameter_um"]), nr_r=int(TANK["turns"]))

# GUARD RING AROUND THE SPIRAL
GUARD_GAP = 1.0            # IND marker to the ptap ring
GUARD_WIDTH = 1.0
PSD_MARGIN = 0.03
TM2_SPACE = 2.0            # TM2.b

# LEADS
# Heights are measured down from the spiral's lower edge, where its leads end.
VDDT_BAR = (3.0, 7.0)      # TopMetal2 from LC across both leads
BANK_DROP = 14.0           # spiral to the bank's upper edge
STRAP = 6.0                # TopMetal1 from a lead to the bank's VP or VN spine
PIN_OVERLAP = 0.8          # onto a child's pin, which sits this deep inside it
CHANNEL = 8.0              # bank to core, for the bank's supply and ground links and the VP and VN jogs
JOG = (1.0, 4.0)           # TopMetal2 jog to the core's pins, above the core
VSS_LINK = 3.0             # Metal1 links from the guard ring to the cells' rings
VSS_LINK_X = 45.0          # their distance from the axis over the bank

# REGULATOR
LDO_GAP = 12.0             # bank to regulator, for the VDDT drop
DROP_WIDTH = 6.0           # VDDT drop on TopMetal2
LDO_DROP = 8.0             # spiral to the regulator's upper edge
VDDA_LINE = 0.5            # the bank's supply line on Metal3
VDDA_DROP = 4.0            # below the bank, where that line turns
STACK_HEIGHT = 3.0
WELL_LINE = 0.5            # the bank's well line to the regulator's VDD pin, on Metal3 and Metal4
WELL_DROP = 2.0            # below the bank, where that line turns
WELL_X = 1.0               # bank's right edge to the well line's Metal4 part


def um_dbu(value):
    return int(round(value * 1000))


class Top:
    def __init__(self, canvas):
        self.canvas = canvas
        self.core, self.bank, self.regulator = canvas.child("vco_core"), canvas.child("cap_bank"), canvas.child("ldo")
        vco_core.draw(self.core)
        cap_bank.draw(self.bank)
        ldo.draw(self.regulator)
        for child in (self.core, self.bank, self.regulator):
            child.boundary()
        self.spiral = canvas.variant("inductor3", model="inductor3", **SPIRAL)

    def draw(self):
        canvas = self.canvas
        spiral_marker = self.spiral.bound("IND")
        core_size, bank_size, ldo_size = (Box.of(child.cell.dbbox()) for child in (self.core, self.bank, self.regulator))

        # PLACEMENT
        # The spiral's origin is the middle of its lower edge; the bank and the core hang
        # under it on its axis, and the regulator sits to the right under the spiral's edge.
        guard = GUARD_GAP + GUARD_WIDTH + PSD_MARGIN
        self.axis = snap(-spiral_marker.x1 + guard)
        self.base = snap(ldo_size.height + LDO_DROP)
        axis, base = self.axis, self.base
        canvas.place(self.spiral, axis, base)
        self.notches()
        self.bank_origin = (snap(axis - bank_size.width / 2), snap(base - BANK_DROP - bank_size.height))
        self.core_origin = (snap(axis - core_size.width / 2), snap(self.bank_origin[1] - CHANNEL - core_size.height))
        self.ldo_origin = (snap(axis + bank_size.width / 2 + LDO_GAP), snap(base - LDO_DROP - ldo_size.height))
        self.bank_top = self.bank_origin[1] + bank_size.height
        self.bank_right = self.bank_origin[0] + bank_size.width
        self.core_top = self.core_origin[1] + core_size.height
        self.placed = {"bank": canvas.insert(self.bank, *self.bank_origin), "core": canvas.insert(self.core, *self.core_origin),
                       "ldo": canvas.insert(self.regulator, *self.ldo_origin)}
        self.pins = {}
        for name, child, origin in (("core", self.core, self.core_origin), ("bank", self.bank, self.bank_origin),
                                    ("ldo", self.regulator, self.ldo_origin)):
            self.pins[name] = {pin: (metal, box.shifted(*origin)) for pin, (metal, box) in child.pins().items()}

        self.guard_ring(spiral_marker.shifted(axis, base))
        self.tank()
        self.supply()
        self.ground()
        self.ports()

    # SPIRAL NOTCHES
    def notches(self):
        """Fills the kit PCell's acute TopMetal2 notches at the underpasses.

        From three turns on, inductor3 joins two turns with a 45 degree edge that leaves a notch under
        the 2 um space of TM2.b. The box of that edge, between the two turns, is filled: both sides are
        the same winding, and the gap then ends square at the turn spacing."""
        canvas = self.canvas
        layer = canvas.layout.find_layer(LAYERS["TopMetal2"], DRAWING)
        winding = pya.Region(self.spiral.cell.begin_shapes_rec(layer)).merged()
        edges = list(winding.edges().each())
        for pair in winding.notch_check(um_dbu(TM2_SPACE)).each():
            for part in (pair.first, pair.second):
                if part.dx() == 0 or part.dy() == 0:
                    continue
                whole = [edge for edge in edges if edge.is_parallel(part) and edge.contains(part.p1) and edge.contains(part.p2)]
                for edge in whole:
                    box = Box.of(edge.bbox().to_dtype(canvas.layout.dbu)).shifted(self.axis, self.base)
                    canvas.rect("TopMetal2", box)

    # GUARD RING
    def guard_ring(self, marker):
        """A ptap ring around the spiral's marker, with Metal1 over it; keeps its lower bar."""
        edge = marker.grown(GUARD_GAP + GUARD_WIDTH + PSD_MARGIN)
        inner = tap_ring(self.canvas, edge.width, edge.height, GUARD_WIDTH, margin=PSD_MARGIN, origin=(edge.x1, edge.y1))
        self.guard = Box(inner.x1 - GUARD_WIDTH, inner.y1 - GUARD_WIDTH, inner.x2 + GUARD_WIDTH, inner.y1)

    # TANK
    def tank(self):
        """LA and LB to the bank's spines on TopMetal1, and on to the core's pins over those spines on TopMetal2.

        Each piece outside the cells adds to the tank's capacitance, mostly by its edges, so the leads stop
        at the bank's upper edge and the TopMetal2 runs over the spine, which is the same net."""
        canvas, base, axis = self.canvas, self.base, self.axis
        leads = sorted((box.shifted(axis, base) for box in self.spiral.shapes("TopMetal1", PIN)), key=lambda box: box.x1)
        bank_top, core_top = self.bank_top, self.core_top
        self.straps = {}
        for net, lead in zip(("VP", "VN"), leads):
            spine = self.pins["bank"][net][1]
            pin = self.pins["core"][net][1]
            # TopMetal1 from the lead's end to the strap, and the strap onto the spine's upper end
            canvas.rect("TopMetal1", Box(lead.x1, bank_top + STRAP, lead.x2, lead.y1 + 1.0))
            strap = canvas.rect("TopMetal1", Box(min(spine.x1, lead.x1), bank_top, max(spine.x2, lead.x2), bank_top + STRAP))
            canvas.rect("TopMetal1", Box(spine.x1, spine.y1, spine.x2, bank_top))
            self.straps[net] = strap

            # TopMetal2 over the spine, down to the jog above the core
            trunk = canvas.rect("TopMetal2", Box(spine.x1, core_top + JOG[0], spine.x2, bank_top))
            column = max((box for box in self.placed["bank"].shapes("TopMetal1") if box.x1 == spine.x1 and box.x2 == spine.x2),
                         key=lambda box: box.height)
            canvas.cuts("TopMetal1", Box(spine.x1, column.y1, spine.x2, column.y2))
            jog = Box(min(trunk.x1, pin.x1), core_top + JOG[0], max(trunk.x2, pin.x2), core_top + JOG[1])
            canvas.rect("TopMetal2", jog)

            # stack from the jog to the core's Metal5 pin
            canvas.rect("Metal5", Box(pin.x1, pin.y1, pin.x2, jog.y2))
            canvas.stack("Metal5", "TopMetal2", Box(pin.x1, jog.y1, pin.x2, jog.y2))

    # TANK SUPPLY
    def supply(self):
        """VDDT from LC across both leads to the regulator, the bank's supply pin onto it, and the bank's well pin to VDD."""
        canvas, base, axis = self.canvas, self.base, self.axis
        tap = self.spiral.shapes("TopMetal2", PIN)[0].shifted(axis, base)
        drop_x1 = self.ldo_origin[0] - LDO_GAP / 2 - DROP_WIDTH / 2
        bar = Box(2 * axis - drop_x1 - DROP_WIDTH, base - VDDT_BAR[1], drop_x1 + DROP_WIDTH, base - VDDT_BAR[0])
        # The kit's LVS joins a lead to its pin only on TopMetal1, so LC gets TopMetal1 under its end.
        canvas.rect("TopMetal2", Box(tap.x1, bar.y1, tap.x2, tap.y1 + 1.0))
        canvas.stack("TopMetal1", "TopMetal2", Box(tap.x1, bar.y2, tap.x2, tap.y1 + 1.0))
        canvas.rect("TopMetal2", bar)

        # drop to the regulator's VDDT pin, which VSENSE joins at the pin
        vddt = self.pins["ldo"]["VDDT"][1]
        sense = self.pins["ldo"]["VSENSE"][1]
        canvas.rect("TopMetal2", Box(drop_x1, vddt.y1, drop_x1 + DROP_WIDTH, bar.y2))
        canvas.stack("Metal3", "TopMetal2", Box(drop_x1, vddt.y1, drop_x1 + DROP_WIDTH, vddt.y2))
        canvas.rect("Metal3", Box(drop_x1, min(vddt.y1, sense.y1), vddt.x2, max(vddt.y2, sense.y2)))

        # the bank's supply pin, VDDA on the cell, is VDDT here
        pin = self.pins["bank"]["VDDA"][1]
        turn = pin.y1 + PIN_OVERLAP - VDDA_DROP
        canvas.rect("Metal2", Box(pin.x1, turn, pin.x2, pin.y2))
        canvas.rect("Metal3", Box(pin.x1, turn, drop_x1 + DROP_WIDTH, turn + VDDA_LINE))
        canvas.cuts("Metal2", Box(pin.x1, turn, pin.x2, turn + VDDA_LINE))
        canvas.stack("Metal3", "TopMetal2", Box(drop_x1, turn + VDDA_LINE - STACK_HEIGHT, drop_x1 + DROP_WIDTH, turn + VDDA_LINE))

        # the bank's well pin to the regulator's VDD pin, down the gap between the bank and the regulator
        pin = self.pins["bank"]["VDD"][1]
        vdd = self.pins["ldo"]["VDD"][1]
        turn = pin.y1 + PIN_OVERLAP - WELL_DROP
        x = snap(self.bank_right + WELL_X)
        canvas.rect("Metal2", Box(pin.x1, turn, pin.x2, pin.y2))
        canvas.cuts("Metal2", Box(pin.x1, turn, pin.x2, turn + WELL_LINE))
        canvas.rect("Metal3", Box(pin.x1, turn, x + WELL_LINE, turn + WELL_LINE))
        canvas.rect("Metal4", Box(x, vdd.y1, x + WELL_LINE, turn + WELL_LINE))
        canvas.cuts("Metal3", Box(x, turn, x + WELL_LINE, turn + WELL_LINE))
        canvas.cuts("Metal3", Box(x, vdd.y1, x + WELL_LINE, vdd.y2))
        canvas.rect("Metal3", Box(x, vdd.y1, vdd.x2, vdd.y2))

    # GROUND
    def ground(self):
        """The guard ring to the bank's and the regulator's rings, and the bank's VSS pin to the core's ring."""
        canvas, axis = self.canvas, self.axis
        ldo_box = Box.of(self.regulator.cell.dbbox()).shifted(*self.ldo_origin)
        for x in (axis - VSS_LINK_X - VSS_LINK, axis + VSS_LINK_X):
            canvas.rect("Metal1", Box(x, self.bank_top - 1.0, x + VSS_LINK, self.guard.y2))
        x = snap((ldo_box.x1 + self.guard.x2) / 2)
        canvas.rect("Metal1", Box(x, ldo_box.y2 - 1.0, x + VSS_LINK, self.guard.y2))

        pin = self.pins["bank"]["VSS"][1]
        canvas.rect("Metal2", Box(pin.x1, self.core_top, pin.x2, pin.y2))
        pad = Box(pin.x1, self.core_top + 0.1, pin.x2, self.core_top + 1.0)
        canvas.rect("Metal1", Box(pin.x1, self.core_top - 1.0, pin.x2, pad.y2))
        canvas.cuts("Metal1", pad)

    # PORTS
    def ports(self):
        canvas = self.canvas
        for cell, names in (("core", ("IBIAS", "ICTL", "TOFF", "VCBS", "VSS")),
                            ("bank", ("B0", "B1", "B2", "B3", "VTUNE")),
                            ("ldo", ("VDD", "VDDA", "VREF", "PON", "VSS"))):
            for name in names:
                metal, box = self.pins[cell][name]
                canvas.pin(metal, name, box)
        for net, strap in self.straps.items():
            canvas.pin("TopMetal1", net, strap)


def draw(canvas):
    """Draws vco, its children and the spiral into the canvas's layout."""
    Top(canvas).draw()


def main(path):
    write_cell(CELL, draw, path)


if __name__ == "__main__":
    main(default_path(globals(), CELL))
