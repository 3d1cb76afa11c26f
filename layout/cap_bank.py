import os
import sys
import tomllib

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from draw import CUTS, ENCLOSURE, GATE_BAR, GATE_GAP, STRAP_WIDTH, STRIP_MARGIN, STRIP_WIDTH, Box, Device, default_path, snap, tap_ring, um, write_cell  # noqa: E402

# SIZES
# Every instance's size comes from design/sizes.toml, looked up by instance name.
SIZES_PATH = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "design", "sizes.toml")
with open(SIZES_PATH, "rb") as handle:
    GROUPS = tomllib.load(handle)["cap_bank"]
SIZES = {name: group for group in GROUPS.values() if isinstance(group, dict) and "instances" in group
         for name in group["instances"].split()}

# CELL
CELL = "cap_bank"
BITS = 4
PSD_MARGIN = 0.03
RING_WIDTH = 1.0
RING_GAP = 0.6             # ring to the outermost vertical line
PORT_DEPTH = 0.8

# ROWS
TAP = 0.6                  # ptap strip under every device row
TAP_INSET = 0.5            # ring to the ends of a ptap strip
ROW_GAP = 0.5              # device band to device band
PLATE_GAP = 1.2            # Metal5 to Metal5 between rows, wider than the rule to keep bits apart
TOP_GAP = 1.8              # MIM to MIM between rows, so that TopMetal1 keeps 1.64 um
RESISTOR_LIFT = 1.05       # ptap strip top to a resistor's centre line
PAD_HALF = 0.23            # half height of the Metal2 cover on a resistor pad
RESISTOR_HALF = 0.45       # half width of a resistor's EXTBlock
PAD_TO_END = 0.33          # centre of a resistor's pad to the end of its pSD
MIM_ENCLOSURE = 0.6        # Metal5 around a MIM, as the PCell draws it

# SWITCH
BAR = 0.4                  # XP and XN bars on Metal2
BAR_LIFT = 0.25            # resistor cover to the XN bar
GATE_LIFT = 0.45           # XN bar to the gate bar
STRAP_LIFT = 0.3           # switch Activ to the XP bar
END_VIAS = 0.75            # length of a strip's Via1 column at its strap's end
TAB_GAP = 0.8              # switch Activ edge to the centre of a bottom-plate via stack
STACK = 0.7                # via stack from Metal2 (or Metal1) to a bottom plate
LINE = 0.29                # Metal4 gate lines and their Metal2 and Metal3 pads
LINE_SPACE = 0.21
STACK_SPACE = 0.24         # gate line to a bottom-plate via stack
LINK = 0.4                 # Metal2 from a bar or stack to a resistor pad
PAD_DROP = 0.22            # gate pad below the gate bar, for the Metal2 and Metal3 minimum area
PLATE_SHIFT = 0.25         # MIM edge beyond the far side of its via stack

# FINE TUNING
VARACTOR_GAP = 1.0         # between MV1 and MV2
VARACTOR_LIFT = 0.5        # ptap strip to the varactors' Activ

# DIRECT CAPACITOR
DIRECT_GAP = 2.1           # centre line to CD1 and CD2
PLATE_OVERLAP = 1.0        # TopMetal1 strap or finger onto a top plate, which the PCell draws inside the MIM
FINGER = 1.64              # TopMetal1 finger that takes each bottom plate to the other side
CROSS_VIA = 0.5            # centre line to the TopVia1 of a crossing
CROSS_PLATE = 1.0          # height of the Metal5 arm under that TopVia1
CROSS_PAD = 0.63           # TopMetal1 around that TopVia1, half width

# SPINES
SPINE_GAP = 1.0            # outermost Metal5 plate to a spine
SPINE_WIDTH = 4.0

# CHANNEL AND DRIVERS
TRACK = 0.3                # Metal3 tracks and side lines
TRACK_PITCH = 0.6
CHANNEL_GAP = 0.5
COLUMN_PITCH = 2.0         # inverter columns
INPUT_OFFSET = -0.05       # input line from a column's origin
NMOS_LIFT = 0.7            # ring to the inverters' nmos Activ
GATE_SPAN = 0.8            # nmos Activ to pmos Activ across the shared gate bar
NTAP_LIFT = 0.8            # pmos Activ to the ntap strip
NTAP = 1.0
NWELL_MARGIN = 0.31        # NWell around the pmos Activ
NTAP_WELL = 0.24           # NWell around the ntap Activ
RAIL_LIFT = 0.2            # pmos Activ to the Metal1 source rail
RAIL = 0.36
COLUMN_INSET = 0.5         # column pitch to a column's Activ
SIDE_PIN_GAP = 1.5         # inverter block to the VTUNE and VDD lines
VSS_PORT_WIDTH = 3.0


def mos(name):
    size = SIZES[name]
    return dict(model=size["model"], w=um(size["w_um"]), l=um(size["l_um"]), ng=str(size["fingers"]))


def passive(name):
    size = SIZES[name]
    return size["w_um"], size["l_um"]


def strips(device):
    """Metal1 strips on the diffusion, left to right, without the PCell's duplicates."""
    seen = []
    for box in device.strips:
        if not any(abs(box.x1 - other.x1) < 1e-6 for other in seen):
            seen.append(box)
    return seen


class Bank:
    def __init__(self, canvas):
        self.canvas = canvas
        self.switches = [canvas.variant("nmos", **mos(f"MS{bit}")) for bit in range(BITS)]
        self.varactor = canvas.variant("nmos", **mos("MV1"))
        self.inverter_n = canvas.variant("nmos", **mos("MNA0"))
        self.inverter_p = canvas.variant("pmos", **mos("MPA0"))
        self.bias = [canvas.variant("rppd", model="rppd", w=um(passive(f"RP{bit}")[0]), l=um(passive(f"RP{bit}")[1]), b="0")
                     for bit in range(BITS)]
        self.tuning_resistor = canvas.variant("rppd", model="rppd", w=um(passive("RG1")[0]), l=um(passive("RG1")[1]), b="0")

        # GATE LINES
        # Each switch's gate goes down to the drivers on Metal4 over the switches below it, so every
        # line takes a drain strip of its own switch that keeps clear of the lines from above.
        self.lines = {}
        for bit in reversed(range(BITS)):
            device = self.switches[bit]
            width = device.active.width
            drains = [strip.cx - width / 2 for index, strip in enumerate(strips(device)) if index % 2]
            for x in sorted(drains, key=lambda x: (abs(x), x)):
                if all(abs(x - other) >= LINE + LINE_SPACE - 1e-6 for other in self.lines.values()):
                    self.lines[bit] = snap(x)
                    break
            else:
                raise RuntimeError(f"no drain strip of MS{bit} is clear of the gate lines above it")
        self.tabs = []
        for bit in range(BITS):
            passing = [abs(x) for other, x in self.lines.items() if other >= bit]
            self.tabs.append(snap(max(self.switches[bit].active.width / 2 + TAB_GAP,
                                      max(passing) + LINE / 2 + STACK_SPACE + STACK / 2)))
        self.tuning_tab = snap(VARACTOR_GAP / 2 + self.varactor.active.width + TAB_GAP)

        # ROWS FROM THE BOTTOM
        self.ring_top = PSD_MARGIN + RING_WIDTH
        self.nmos_y = snap(self.ring_top + NMOS_LIFT)
        self.pmos_y = snap(self.nmos_y + self.inverter_n.active.height + GATE_SPAN)
        self.ntap_y = snap(self.pmos_y + self.inverter_p.active.height + NTAP_LIFT)
        self.rail_y = snap(self.pmos_y + self.inverter_p.active.height + RAIL_LIFT)
        names = [f"H{bit}" for bit in range(BITS)] + ["VTUNE"] + [f"G{bit}" for bit in reversed(range(BITS))]
        channel = self.ntap_y + NTAP + CHANNEL_GAP
        self.tracks = {}
        for k, name in enumerate(reversed(names)):
            y = snap(channel + k * TRACK_PITCH)
            self.tracks[name] = Box(0, y, TRACK, y + TRACK)  # only the height is used
        top = channel + len(names) * TRACK_PITCH

        self.rows = []
        previous = {"device": (top, top), "plate": (top - PLATE_GAP + CHANNEL_GAP, top), "top": (-1e9, -1e9)}
        for row in [self.bit_plan(bit) for bit in range(BITS)] + [self.tuning_plan(), self.direct_plan()]:
            gaps = {"device": ROW_GAP, "plate": PLATE_GAP, "top": TOP_GAP}
            y = max(previous[band][1] + gaps[band] - row[band][0] for band in gaps if band in row)
            row["y"] = y = snap(y)
            for band in gaps:
                if band in row:
                    previous[band] = (row[band][0] + y, row[band][1] + y)
            self.rows.append(row)
        self.height = snap(max(previous["top"][1], previous["plate"][1]) + 1.0 + self.ring_top)
        self.height = snap(max(self.height, previous["device"][1] + ROW_GAP + self.ring_top))

        # WIDTH
        resistor_end = max(row["reach"] for row in self.rows if "reach" in row)
        self.line_x = {name: snap(resistor_end + RING_GAP + k * TRACK_PITCH + TRACK / 2)
                       for k, name in enumerate([f"H{bit}" for bit in range(BITS)] + ["VTUNE"])}
        half = self.line_x["VTUNE"] + TRACK / 2 + RING_GAP + self.ring_top
        self.plate_reach = max(row["outer"] for row in self.rows)
        half = max(half, self.plate_reach + SPINE_GAP + SPINE_WIDTH + 1.0 + self.ring_top)
        self.width = snap(2 * half)
        self.centre = snap(self.width / 2)
        self.ports, self.caps = {}, []

    # PLANS
    # Each plan gives a row's bands relative to its ptap strip: devices, Metal5 and MIM or TopMetal1.
    def bit_plan(self, bit):
        device = self.switches[bit]
        height = device.active.height
        resistor_y = TAP + RESISTOR_LIFT
        xn_bar = (resistor_y + PAD_HALF + BAR_LIFT, resistor_y + PAD_HALF + BAR_LIFT + BAR)
        gate = (xn_bar[1] + GATE_LIFT, xn_bar[1] + GATE_LIFT + GATE_BAR)
        active = gate[1] + GATE_GAP
        xp_bar = (active + height + STRAP_LIFT, active + height + STRAP_LIFT + BAR)
        centre = (xp_bar[0] + xp_bar[1] + xn_bar[0] + xn_bar[1]) / 4
        side = passive(f"CB{bit}P")
        mim = (snap(centre - side[1] / 2), snap(centre - side[1] / 2) + side[1])
        stacks = [(sum(xp_bar) / 2 - STACK / 2, sum(xp_bar) / 2 + STACK / 2), (sum(xn_bar) / 2 - STACK / 2, sum(xn_bar) / 2 + STACK / 2)]
        plate = (min(mim[0] - MIM_ENCLOSURE, *[s[0] for s in stacks]), max(mim[1] + MIM_ENCLOSURE, *[s[1] for s in stacks]))
        reach = self.tabs[bit] + self.bias[bit].bound("pSD").height - PAD_TO_END
        return {"kind": "bit", "bit": bit, "resistor_y": resistor_y, "xn_bar": xn_bar, "gate": gate, "active": active,
                "xp_bar": xp_bar, "mim": mim, "device": (-PSD_MARGIN, xp_bar[1] + STACK / 2), "plate": plate, "top": mim,
                "reach": reach, "outer": self.tabs[bit] + PLATE_SHIFT + side[0] + MIM_ENCLOSURE}

    def tuning_plan(self):
        active = TAP + VARACTOR_LIFT
        gate = (active + self.varactor.active.height + GATE_GAP, active + self.varactor.active.height + GATE_GAP + GATE_BAR)
        resistor_y = gate[1] + GATE_GAP + RESISTOR_HALF
        side = passive("CM1")
        centre = sum(gate) / 2
        mim = (snap(centre - side[1] / 2), snap(centre - side[1] / 2) + side[1])
        reach = self.tuning_tab + self.tuning_resistor.bound("pSD").height - PAD_TO_END
        return {"kind": "tuning", "active": active, "gate": gate, "resistor_y": resistor_y, "mim": mim,
                "device": (-PSD_MARGIN, resistor_y + RESISTOR_HALF), "plate": (mim[0] - MIM_ENCLOSURE, mim[1] + MIM_ENCLOSURE),
                "top": mim, "reach": reach, "outer": self.tuning_tab + PLATE_SHIFT + side[0] + MIM_ENCLOSURE}

    def direct_plan(self):
        side = passive("CD1")
        half = side[1] / 2
        finger = FINGER / 2 + FINGER
        mim = (-half, half)
        plate = (min(-half - MIM_ENCLOSURE, -FINGER - CROSS_PLATE / 2), max(half + MIM_ENCLOSURE, FINGER + CROSS_PLATE / 2))
        return {"kind": "direct", "mim": mim, "plate": plate, "top": (min(-half, -finger), max(half, finger)),
                "outer": DIRECT_GAP + side[0] + MIM_ENCLOSURE}

    # DRAWING
    def draw(self):
        self.inner = tap_ring(self.canvas, self.width, self.height)
        for row in self.rows:
            {"bit": self.bit, "tuning": self.tuning, "direct": self.direct}[row["kind"]](row)
        self.spines()
        self.drivers()
        self.channel()
        return self.ports

    def x(self, offset):
        return snap(self.centre + offset)

    def tap_strip(self, y):
        canvas, inner = self.canvas, self.inner
        canvas.device("ptap1", inner.x1 + TAP_INSET, y, w=um(inner.width - 2 * TAP_INSET), l=um(TAP))
        canvas.rect("Metal1", Box(PSD_MARGIN, y, self.width - PSD_MARGIN, y + TAP))

    def resistor(self, variant, inner_x, y, leftward):
        """A resistor along the row from its inner pad outwards; returns (inner cover, outer pad)."""
        rotation = 90 if leftward else 270
        probe = Device(self.canvas, variant.cell, pya.DCplxTrans(1.0, rotation, False, 0, 0))
        pads = sorted(probe.shapes("Metal1"), key=lambda box: abs(box.cx))
        poly = probe.bound("GatPoly")
        device = self.canvas.place(variant, snap(inner_x - pads[0].cx), snap(y - poly.cy), rotation)
        inner, outer = sorted(device.shapes("Metal1"), key=lambda box: abs(box.cx - inner_x))
        covers = []
        for pad in (inner, outer):
            self.canvas.cuts("Metal1", pad)
            covers.append(self.canvas.rect("Metal2", pad.grown(ENCLOSURE, 0)))
        return covers

    def side_line(self, name, cover, leftward):
        """Takes a resistor's outer end to its vertical line at the side of the cell."""
        canvas = self.canvas
        canvas.cuts("Metal2", cover)
        line = self.x(-self.line_x[name] if leftward else self.line_x[name])
        stub = Box(line - TRACK / 2, cover.y1, cover.x2, cover.y2) if leftward else Box(cover.x1, cover.y1, line + TRACK / 2, cover.y2)
        canvas.rect("Metal3", stub)
        track = self.tracks[name]
        canvas.rect("Metal3", Box(line - TRACK / 2, track.y1, line + TRACK / 2, cover.y2))

    def capacitor(self, name, x_inner, mim, leftward):
        """A cap_cmim whose Metal5 edge faces the centre at x_inner; its top plate reaches the spine."""
        width, length = passive(name)
        x = x_inner - PLATE_SHIFT - width if leftward else x_inner + PLATE_SHIFT
        device = self.canvas.device("cmim", snap(x), snap(mim[0]), model="cap_cmim", w=um(width), l=um(length))
        return device.bound("TopMetal1"), device.bound("Metal5")

    def plate_stack(self, x, y, bottom, plate):
        box = Box(x - STACK / 2, y - STACK / 2, x + STACK / 2, y + STACK / 2)
        self.canvas.stack(bottom, "Metal5", box)
        if box.y1 < plate.y1 or box.y2 > plate.y2:
            self.canvas.rect("Metal5", Box(box.x1, min(box.y1, plate.cy), box.x2, max(box.y2, plate.cy)))
        return box

    # BIT
    def bit(self, row):
        canvas, bit, y0 = self.canvas, row["bit"], row["y"]
        tab = self.tabs[bit]
        self.tap_strip(y0)

        # SWITCH
        # Odd strips are XP and rise to the XP bar; even strips are XN and fall across the gate bar
        # to the XN bar. The gate is tapped under an XP strip, where no strap passes.
        # Each strip takes its Via1 only at the end where its strap leaves, so that XP and XN straps
        # never run side by side over the fingers: full-length straps added about 0.6 fF per finger
        # between XP and XN, which adds straight to the bit's off capacitance.
        variant = self.switches[bit]
        switch = canvas.place(variant, self.x(-variant.active.width / 2), snap(y0 + row["active"]))
        gate = canvas.gate_bar(switch)
        xp_y, xn_y = [(y0 + row[bar][0], y0 + row[bar][1]) for bar in ("xp_bar", "xn_bar")]
        xp_right, xn_left = self.x(-tab), self.x(tab)
        for index, strip in enumerate(switch.strips):
            column = self.end_vias(switch, strip, index % 2)
            strap = Box(strip.cx - STRAP_WIDTH / 2, column.y1, strip.cx + STRAP_WIDTH / 2, column.y2)
            if index % 2:
                canvas.rect("Metal2", Box(strap.x1, strap.y1, strap.x2, xp_y[1]))
                xp_right = max(xp_right, strap.x2)
            else:
                canvas.rect("Metal2", Box(strap.x1, xn_y[0], strap.x2, strap.y2))
                xn_left = min(xn_left, strap.x1)
        xp_bar = canvas.rect("Metal2", Box(self.x(-tab), xp_y[0], xp_right, xp_y[1]))
        xn_bar = canvas.rect("Metal2", Box(xn_left, xn_y[0], self.x(tab), xn_y[1]))

        # GATE TAP
        x = self.x(self.lines[bit])
        pad = Box(x - LINE / 2, gate.y1 - PAD_DROP, x + LINE / 2, gate.y2)
        cut = Box(pad.x1, gate.y1, pad.x2, gate.y2)
        canvas.rect("Metal1", Box(min(gate.x1, pad.x1 - ENCLOSURE), gate.y1, max(gate.x2, pad.x2 + ENCLOSURE), gate.y2))
        for metal in ("Metal1", "Metal2", "Metal3"):
            canvas.cuts(metal, cut)
        canvas.rect("Metal2", pad)
        canvas.rect("Metal3", pad)
        canvas.rect("Metal4", Box(pad.x1, self.tracks[f"G{bit}"].y1, pad.x2, gate.y2))

        # CAPACITORS
        mim = (y0 + row["mim"][0], y0 + row["mim"][1])
        for leftward, name, bar, net in ((True, f"CB{bit}P", xp_bar, "XP"), (False, f"CB{bit}N", xn_bar, "XN")):
            sign = -1 if leftward else 1
            stack_x = self.x(sign * tab)
            top, plate = self.capacitor(name, stack_x, mim, leftward)
            self.plate_stack(stack_x, bar.cy, "Metal2", plate)
            self.caps.append((leftward, top))

            # BIAS RESISTOR
            cover, outer = self.resistor(self.bias[bit], stack_x, y0 + row["resistor_y"], leftward)
            canvas.rect("Metal2", Box(stack_x - LINK / 2, cover.y1, stack_x + LINK / 2, bar.y2))
            self.side_line(f"H{bit}", outer, leftward)

    def end_vias(self, device, strip, upper):
        """A column of Via1 at the upper or lower end of a strip, or along it on a short finger."""
        active = device.active
        low, high = active.y1 + STRIP_MARGIN, active.y2 - STRIP_MARGIN
        if high - low >= 2 * END_VIAS + STRIP_MARGIN:
            low, high = (high - END_VIAS, high) if upper else (low, low + END_VIAS)
        name, size, space, _, enclosure = CUTS["Metal1"]
        rows = int((high - low - 2 * enclosure + space) / (size + space) + 1e-9)
        y0 = snap((low + high) / 2 - (rows * (size + space) - space) / 2)
        for j in range(rows):
            y = y0 + j * (size + space)
            self.canvas.rect(name, Box(strip.cx - size / 2, y, strip.cx + size / 2, y + size))
        return self.canvas.rect("Metal1", Box(strip.cx - STRIP_WIDTH / 2, y0 - enclosure, strip.cx + STRIP_WIDTH / 2,
                                              y0 + rows * (size + space) - space + enclosure))

    # FINE TUNING
    def tuning(self, row):
        canvas, y0 = self.canvas, row["y"]
        self.tap_strip(y0)
        mim = (y0 + row["mim"][0], y0 + row["mim"][1])
        for leftward, capacitor, resistor in ((True, "CM1", "RG1"), (False, "CM2", "RG2")):
            sign = -1 if leftward else 1
            width = self.varactor.active.width
            x = self.x(-VARACTOR_GAP / 2 - width) if leftward else self.x(VARACTOR_GAP / 2)
            varactor = canvas.place(self.varactor, x, snap(y0 + row["active"]))
            for strip in strips(varactor):
                canvas.rect("Metal1", Box(strip.x1, y0 + TAP / 2, strip.x2, varactor.active.y1 + ENCLOSURE))
            gate = canvas.gate_bar(varactor, side=1)

            # VA OR VB
            stack_x = self.x(sign * self.tuning_tab)
            top, plate = self.capacitor(capacitor, stack_x, mim, leftward)
            stack = self.plate_stack(stack_x, gate.cy, "Metal1", plate)
            canvas.rect("Metal1", Box(stack.cx, gate.y1, gate.cx, gate.y2))
            self.caps.append((leftward, top))
            cover, outer = self.resistor(self.tuning_resistor, stack_x, y0 + row["resistor_y"], leftward)
            canvas.rect("Metal2", Box(stack_x - LINK / 2, stack.y1, stack_x + LINK / 2, cover.y2))
            self.side_line("VTUNE", outer, leftward)

    # DIRECT CAPACITOR
    def direct(self, row):
        # CD1 sits left with its top plate on VP and CD2 right with its top plate on VN. Each bottom plate
        # reaches across the centre on Metal5 and rises through TopVia1 into a TopMetal1 finger from the
        # other side's spine, CD1's above the centre and CD2's below it. A finger that stopped on the top
        # plate would leave a neck under TM1.a where it crosses the plate's corner.
        canvas, y0 = self.canvas, row["y"]
        mim = (y0 + row["mim"][0], y0 + row["mim"][1])
        plates = {}
        for leftward, name in ((True, "CD1"), (False, "CD2")):
            sign = -1 if leftward else 1
            top, plates[leftward] = self.capacitor(name, self.x(sign * (DIRECT_GAP - PLATE_SHIFT)), mim, leftward)
            self.caps.append((leftward, top))
        for leftward, level in ((True, 1), (False, -1)):
            sign = -1 if leftward else 1
            plate = plates[leftward]
            middle = y0 + level * FINGER
            via = self.x(-sign * CROSS_VIA)
            arm = Box(plate.x2 if leftward else plate.x1, middle - CROSS_PLATE / 2, via - sign * CROSS_PLATE / 2, middle + CROSS_PLATE / 2)
            canvas.rect("Metal5", arm)
            finger = Box(self.x(-sign * (self.plate_reach + SPINE_GAP)), middle - FINGER / 2, via + sign * FINGER / 2, middle + FINGER / 2)
            canvas.rect("TopMetal1", finger)
            canvas.cuts("Metal5", Box(via - CROSS_PAD, finger.y1, via + CROSS_PAD, finger.y2))

    # SPINES
    def spines(self):
        canvas = self.canvas
        reach = self.plate_reach + SPINE_GAP
        bottom = min(top.y1 for _, top in self.caps)
        for leftward, name in ((True, "VP"), (False, "VN")):
            spine = Box(self.x(-reach - SPINE_WIDTH), bottom, self.x(-reach), self.height)
            if not leftward:
                spine = spine.mirrored(self.centre)
            canvas.rect("TopMetal1", spine)
            for side, top in self.caps:
                if side == leftward:
                    canvas.rect("TopMetal1", Box(spine.x2, top.y1, top.x1 + PLATE_OVERLAP, top.y2) if leftward
                                else Box(top.x2 - PLATE_OVERLAP, top.y1, spine.x1, top.y2))
            pin = Box(spine.x1, self.height - PORT_DEPTH, spine.x2, self.height)
            canvas.pin("TopMetal1", name, pin)
            self.ports[name] = ("TopMetal1", pin)

    # DRIVERS
    # Each bit has two inverters in columns, nmos below and pmos above one shared gate bar:
    # A takes B<i> from the bottom edge and drives H<i>, B takes H<i> and drives the switch gate G<i>.
    def drivers(self):
        canvas = self.canvas
        columns = 2 * BITS
        x0 = self.x(-(columns * COLUMN_PITCH) / 2)
        self.outputs, self.inputs = {}, {}
        for k in range(columns):
            bit, second = divmod(k, 2)
            x = snap(x0 + k * COLUMN_PITCH + COLUMN_INSET)
            nmos = canvas.place(self.inverter_n, x, self.nmos_y)
            pmos = canvas.place(self.inverter_p, x, self.pmos_y)
            bar = canvas.gate_bar(nmos, side=1)
            canvas.gate_bar(pmos, side=-1)
            line_x = snap(x + INPUT_OFFSET)
            canvas.rect("Metal1", Box(line_x - LINE / 2 - ENCLOSURE, bar.y1, bar.x2, bar.y2))
            canvas.cuts("Metal1", Box(line_x - LINE / 2, bar.y1, line_x + LINE / 2, bar.y2))
            n_source, n_drain = strips(nmos)
            p_source, p_drain = strips(pmos)
            canvas.rect("Metal1", Box(n_source.x1, PSD_MARGIN, n_source.x2, nmos.active.y1 + ENCLOSURE))
            canvas.rect("Metal1", Box(p_source.x1, pmos.active.y2 - ENCLOSURE, p_source.x2, self.rail_y + RAIL))
            low = canvas.strip_vias(nmos, len(nmos.strips) - 1)
            canvas.strip_vias(pmos, len(pmos.strips) - 1)
            output = self.tracks[f"G{bit}" if second else f"H{bit}"]
            canvas.rect("Metal2", Box(n_drain.cx - STRAP_WIDTH / 2, low.y1, n_drain.cx + STRAP_WIDTH / 2, output.y2))
            self.outputs[k] = n_drain.cx
            if second:
                canvas.rect("Metal2", Box(line_x - LINE / 2, bar.y1, line_x + LINE / 2, self.tracks[f"H{bit}"].y2))
                self.inputs[k] = line_x
            else:
                line = canvas.rect("Metal2", Box(line_x - LINE / 2, 0, line_x + LINE / 2, bar.y2))
                pin = Box(line.x1 - ENCLOSURE, 0, line.x2 + ENCLOSURE, PORT_DEPTH)
                canvas.pin("Metal2", f"B{bit}", pin)
                self.ports[f"B{bit}"] = ("Metal2", pin)
        self.block = Box(x0, self.nmos_y, x0 + columns * COLUMN_PITCH, self.ntap_y + NTAP)

        # VDD
        # The well takes the supply, not the sources' VDDT: VDDT is the tank's centre tap, which reaches
        # VP and VN through the spiral, so a well on it would join both tank ports.
        ntap = Box(self.block.x1, self.ntap_y, self.block.x2 + SIDE_PIN_GAP + COLUMN_INSET, self.ntap_y + NTAP)
        canvas.device("ntap1", ntap.x1, ntap.y1, w=um(ntap.width), l=um(NTAP))
        metal = canvas.rect("Metal1", ntap.grown(0, -PSD_MARGIN))
        canvas.rect("NWell", Box(ntap.x1 - NTAP_WELL, self.pmos_y - NWELL_MARGIN, ntap.x2 + NTAP_WELL, ntap.y2 + NTAP_WELL))
        vdd_x = snap(ntap.x2 - COLUMN_INSET)
        vdd = canvas.rect("Metal2", Box(vdd_x - LINE / 2, 0, vdd_x + LINE / 2, metal.y2))
        canvas.cuts("Metal1", Box(vdd.x1, metal.y1, vdd.x2, metal.y2))
        pin = Box(vdd.x1 - ENCLOSURE, 0, vdd.x2 + ENCLOSURE, PORT_DEPTH)
        canvas.pin("Metal2", "VDD", pin)
        self.ports["VDD"] = ("Metal2", pin)

        # VDDA
        # the pmos sources on a Metal1 rail between their Activ and the ntap
        vdda_x = snap(self.block.x2 + COLUMN_INSET)
        rail = canvas.rect("Metal1", Box(self.block.x1, self.rail_y, vdda_x + LINE / 2 + ENCLOSURE, self.rail_y + RAIL))
        vdda = canvas.rect("Metal2", Box(vdda_x - LINE / 2, 0, vdda_x + LINE / 2, rail.y2))
        canvas.cuts("Metal1", Box(vdda.x1, rail.y1, vdda.x2, rail.y2))
        pin = Box(vdda.x1 - ENCLOSURE, 0, vdda.x2 + ENCLOSURE, PORT_DEPTH)
        canvas.pin("Metal2", "VDDA", pin)
        self.ports["VDDA"] = ("Metal2", pin)

        # VSS
        port = Box(vdd_x + SIDE_PIN_GAP, 0, vdd_x + SIDE_PIN_GAP + VSS_PORT_WIDTH, self.ring_top)
        canvas.rect("Metal2", port)
        canvas.cuts("Metal1", Box(port.x1, PSD_MARGIN, port.x2, self.ring_top))
        pin = Box(port.x1, 0, port.x2, PORT_DEPTH)
        canvas.pin("Metal2", "VSS", pin)
        self.ports["VSS"] = ("Metal2", pin)

    # CHANNEL
    def channel(self):
        canvas = self.canvas
        for bit in range(BITS):
            name = f"H{bit}"
            track = self.tracks[name]
            x = self.line_x[name]
            canvas.rect("Metal3", Box(self.x(-x) - TRACK / 2, track.y1, self.x(x) + TRACK / 2, track.y2))
            for column in (2 * bit, 2 * bit + 1):
                x = self.outputs[column] if column % 2 == 0 else self.inputs[column]
                canvas.cuts("Metal2", Box(x - LINE / 2, track.y1, x + LINE / 2, track.y2))

            name = f"G{bit}"
            track = self.tracks[name]
            line, output = self.x(self.lines[bit]), self.outputs[2 * bit + 1]
            canvas.rect("Metal3", Box(min(line, output) - LINE / 2, track.y1, max(line, output) + LINE / 2, track.y2))
            canvas.cuts("Metal3", Box(line - LINE / 2, track.y1, line + LINE / 2, track.y2))
            canvas.cuts("Metal2", Box(output - LINE / 2, track.y1, output + LINE / 2, track.y2))

        # VTUNE
        track = self.tracks["VTUNE"]
        x = self.line_x["VTUNE"]
        canvas.rect("Metal3", Box(self.x(-x) - TRACK / 2, track.y1, self.x(x) + TRACK / 2, track.y2))
        drop_x = snap(self.block.x1 - SIDE_PIN_GAP)
        drop = canvas.rect("Metal2", Box(drop_x - LINE / 2, 0, drop_x + LINE / 2, track.y2))
        canvas.cuts("Metal2", Box(drop.x1, track.y1, drop.x2, track.y2))
        pin = Box(drop.x1 - ENCLOSURE, 0, drop.x2 + ENCLOSURE, PORT_DEPTH)
        canvas.pin("Metal2", "VTUNE", pin)
        self.ports["VTUNE"] = ("Metal2", pin)


def draw(canvas):
    """Draws cap_bank into the canvas's cell; returns its size in um and its ports as (metal, Box)."""
    bank = Bank(canvas)
    ports = bank.draw()
    return (bank.width, bank.height), ports


def main(path):
    write_cell(CELL, draw, path)


if __name__ == "__main__":
    main(default_path(globals(), CELL))
