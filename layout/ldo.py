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
    GROUPS = tomllib.load(handle)["ldo"]
SIZES = {name: group for group in GROUPS.values() if isinstance(group, dict) and "instances" in group
         for name in group["instances"].split()}

# CELL
CELL = "ldo"
PSD_MARGIN = 0.03
RING_TOP = 1.03            # ptap ring, pSD margin included
PORT_DEPTH = 0.8

# CAPACITOR ARRAY
# Column 0 holds CO, column 1 CC, columns 2 and 3 CF, all four rows; rows count from the bottom.
# The CF top plates and R1 are on VSENSE, which only the level above joins to VDDT.
COLUMNS = [["CO1", "CO2", "CO3", "CO4"], ["CC1", "CC2", "CC3", "CC4"],
           ["CF1", "CF2", "CF3", "CF4"], ["CF5", "CF6", "CF7", "CF8"]]
MIM_GAP = 2.0              # MIM to MIM; leaves 0.8 um of Metal5 and 2.68 um of TopMetal1 between plates
MIM_ENCLOSURE = 0.6        # Metal5 around a MIM, as the PCell draws it
PLATE_INSET = 0.34         # MIM edge to the PCell's TopMetal1
ARRAY_GAP = 1.0            # ring to the outer Metal5 plates
BRIDGE = 12.0              # TopMetal1 and Metal5 joints between plates of one net
PLATE_OVERLAP = 1.0        # a TopMetal1 strap onto a top plate
RING_STACK = 8.0           # height of each VSS stack from the ring to a CO bottom plate

# TRACKS
TRACK = 0.4                # Metal3 tracks
TRACK_PITCH = 0.7
TRACK_END = 0.1            # track beyond the widest line that lands on it
RISER = 0.4                # Metal4 risers between tracks
GATE_DROP = 0.3            # gate bar to the nearest track

# AMPLIFIER
PART_GAP = 0.8             # Activ to Activ between parts of one row
PMOS_ORDER = ["M6", "M5", "M3", "M4", "M4", "M3", "M5", "M6"]
NMOS_ORDER = ["M7", "M8", "M1", "M2", "M2", "M1", "M8", "M7"]   # each under the PMOS part that shares its drain
CHANNEL = ["X1", "X2", "Y", "G"]                                 # from the bottom
PMOS_TRACKS = ["X1", "X2", "P3", "P4", "P5", "P6"]               # gates, then sources, away from the row
NMOS_TRACKS = ["Y", "VREF", "FB", "TS", "S7", "S8", "PON"]
VDDA_BUS = 1.0
BUS_GAP = 0.5              # ring to the VDDA bus
RP_LIFT = 0.5              # VDDA bus to a degeneration resistor's pSD
RP_GAP = 2.0               # between degeneration resistors
TRACK_LIFT = 0.45          # resistor pads to the first PMOS track
NTAP_LIFT = 0.8            # PMOS Activ to its ntap strip
NTAP = 1.0
NTAP_WELL = 0.24           # NWell around an ntap Activ
NWELL_MARGIN = 0.31        # NWell around a PMOS Activ
NTAP_REACH = 1.6           # ntap strip beyond the outer PMOS parts
CHANNEL_LIFT = 0.4         # ntap strip to the first channel track
NMOS_LIFT = 0.5            # last channel track to the NMOS Activ
NWELL_SPACE = 0.62         # NWell to an N+ Activ
STRIP_LIFT = 0.5           # last NMOS track to the ptap strip
TAP = 0.6                  # ptap strip between the amplifier and the pass device
TAP_INSET = 0.5            # ring to the ends of the ptap strip

# PASS DEVICE
VDD_LIFT = 0.7             # ptap strip to the VDD bus
BUS = 3.0                  # VDD and VDDT buses
BAR_LIFT = 0.3             # VDD bus to the gate bar
DRAIN_LIFT = 0.6           # pass device Activ to the VDDT bus
ARRAY_LIFT = 0.8           # VDDT bus to the array's Metal5
PASS_RIGHT = 3.6           # pass device's right Activ edge left of column 1's MIM
PULLUP_GAP = 1.2           # pull-up Activ to the pass device Activ
PON_REACH = 1.2            # pull-up gate bar beyond its poly, for the PON stack
BUS_OVERLAP = 0.3          # straps into a bus
STACK = 0.7                # square via stacks

# G AND Z
G_X = 2.2                  # column 1's MIM edge to the G riser
G_PAD = 3.6                # width of the TopMetal1 strap and landing that take G from CC
G_LINE = 0.8               # Metal5 and Metal4 of the G riser
Z_X = 15.0                 # column 1's MIM edge to the Z line
Z_LINE = 1.0
RZ_X = 6.5                 # column 1's MIM edge to the left end of RZ's pSD
RESISTOR_DROP = 0.5        # VDDT bus to the pSD of a divider unit below it
RZ_DROP = 1.6              # VDDT bus to RZ's pSD, below the VSENSE line

# DIVIDER
DIVIDER_X = 16.0           # column 2's MIM edge to R1's poly
DIVIDER_PITCH = 2.0
SENSE_LANDING = (1.4, 12.0)  # column 2's MIM edge to the VSENSE strap into CF
SENSE_LINE = 0.8           # VSENSE on Metal3 and Metal4 under the VDDT bus, to the left edge
SENSE_GAP = 0.3
FB_DROP = 0.9              # bottom pads to the centre of the FB stack
FB_LINE = 0.8

# ENABLE AND SOURCE RESISTORS
SOURCE_X = 16.0            # column 3's MIM edge to RS7's left pad
SOURCE_STAGGER = 2.0       # each resistor above starts this far further left
SOURCE_PITCH = 2.0         # between their centre lines
SOURCE_LIFT = 1.3          # ptap strip to RS7's centre line
ENABLE_GAP = 1.0           # RT's right pad to MEN's Activ
ENABLE_LIFT = 1.2          # RT's centre line to MEN's gate bar, clear of RT's TE pad


def mos(name, parts=1):
    size = SIZES[name]
    fingers = size["fingers"]
    if fingers % parts:
        raise ValueError(f"{name} has {fingers} fingers, which do not split into {parts} parts")
    return dict(model=size["model"], w=um(size["w_um"] / parts), l=um(size["l_um"]), ng=str(fingers // parts))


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


class Track:
    """A horizontal Metal3 line that spans every via put on it."""

    def __init__(self, net, y, width=TRACK):
        self.net, self.y1, self.y2 = net, snap(y), snap(y + width)
        self.xs = []

    @property
    def cy(self):
        return (self.y1 + self.y2) / 2

    def reach(self, *xs):
        self.xs.extend(xs)


class Regulator:
    def __init__(self, canvas):
        self.canvas = canvas
        self.variants = {}
        self.ports = {}
        self.plan()

    def variant(self, pcell, **parameters):
        key = (pcell, tuple(sorted(parameters.items())))
        if key not in self.variants:
            self.variants[key] = self.canvas.variant(pcell, **parameters)
        return self.variants[key]

    def resistor_variant(self, name):
        width, length = passive(name)
        return self.variant("rppd", model="rppd", w=um(width), l=um(length), b="0")

    # FLOORPLAN
    def plan(self):
        canvas = self.canvas
        self.pmos = {name: self.variant("pmos", **mos(name, 2)) for name in ("M3", "M4", "M5", "M6")}
        self.nmos = {name: self.variant("nmos", **mos(name, 2)) for name in ("M1", "M2", "M7", "M8")}
        self.pass_device = self.variant("pmos", **mos("MP"))
        self.pullup = self.variant("pmos", **mos("MPU"))
        self.enable = self.variant("nmos", **mos("MEN"))

        # COLUMNS
        side = max(passive(name)[0] for column in COLUMNS for name in column)
        self.pitch = snap(side + MIM_GAP)
        self.mim_x = [snap(RING_TOP + ARRAY_GAP + MIM_ENCLOSURE + c * self.pitch) for c in range(len(COLUMNS))]
        self.width = snap(self.mim_x[-1] + side + MIM_ENCLOSURE + ARRAY_GAP + RING_TOP)
        centre = self.width / 2

        # AMPLIFIER ROWS
        part_width = self.pmos["M3"].active.width
        row_width = len(PMOS_ORDER) * part_width + (len(PMOS_ORDER) - 1) * PART_GAP
        self.part_x = [snap(centre - row_width / 2 + k * (part_width + PART_GAP)) for k in range(len(PMOS_ORDER))]

        # LEVELS FROM THE BOTTOM
        self.vdda_bus = Box(RING_TOP + BUS_GAP, RING_TOP + BUS_GAP, self.width - RING_TOP - BUS_GAP, RING_TOP + BUS_GAP + VDDA_BUS)
        rp_height = self.resistor_variant("RP3").bound("pSD").width   # lying on its side
        self.rp_y = snap(self.vdda_bus.y2 + RP_LIFT + rp_height / 2)
        y = self.rp_y + rp_height / 2 + TRACK_LIFT
        self.pmos_tracks = {}
        for name in reversed(PMOS_TRACKS):
            self.pmos_tracks[name] = Track(name, y)
            y += TRACK_PITCH
        self.pmos_y = snap(y - TRACK_PITCH + TRACK + GATE_DROP + GATE_BAR + GATE_GAP)
        pmos_top = self.pmos_y + self.pmos["M3"].active.height
        self.ntap_y = snap(pmos_top + NTAP_LIFT)
        self.pmos_well_top = snap(self.ntap_y + NTAP + NTAP_WELL)
        y = self.ntap_y + NTAP + CHANNEL_LIFT
        self.channel = {}
        for name in CHANNEL:
            self.channel[name] = Track(name, y)
            y += TRACK_PITCH
        self.nmos_y = snap(max(y - TRACK_PITCH + TRACK + NMOS_LIFT, self.pmos_well_top + NWELL_SPACE))
        y = self.nmos_y + self.nmos["M1"].active.height + GATE_GAP + GATE_BAR + GATE_DROP
        self.nmos_tracks = {}
        for name in NMOS_TRACKS:
            self.nmos_tracks[name] = Track(name, y)
            y += TRACK_PITCH
        self.strip_y = snap(y - TRACK_PITCH + TRACK + STRIP_LIFT)
        self.vdd_bus_y = snap(self.strip_y + TAP + VDD_LIFT)
        self.pass_y = snap(self.vdd_bus_y + BUS + BAR_LIFT + GATE_BAR + GATE_GAP)
        self.vddt_bus_y = snap(self.pass_y + self.pass_device.active.height + DRAIN_LIFT)
        self.mim_y = [snap(self.vddt_bus_y + BUS + ARRAY_LIFT + MIM_ENCLOSURE + r * self.pitch) for r in range(len(COLUMNS[0]))]
        self.height = snap(self.mim_y[-1] + side + MIM_ENCLOSURE + ARRAY_GAP + RING_TOP)
        self.tracks = list(self.pmos_tracks.values()) + list(self.channel.values()) + list(self.nmos_tracks.values())

    def draw(self):
        self.inner = tap_ring(self.canvas, self.width, self.height)
        self.array()
        self.amplifier()
        self.degeneration()
        self.substrate_strip()
        self.pass_stage()
        self.compensation()
        self.divider()
        self.enable_and_sources()
        self.finish_tracks()
        self.supply_ports()
        return self.ports

    # HELPERS
    def via2(self, track, x):
        """Metal2 strap at x onto a track."""
        self.canvas.cuts("Metal2", Box(x - STRAP_WIDTH / 2, track.y1, x + STRAP_WIDTH / 2, track.y2))
        track.reach(x - STRAP_WIDTH / 2, x + STRAP_WIDTH / 2)

    def riser(self, x, *tracks, low=None, high=None, width=RISER):
        """A Metal4 line at x with Via3 onto each track; it may run on to low or high."""
        ys = [t.y1 for t in tracks] + [t.y2 for t in tracks] + [v for v in (low, high) if v is not None]
        line = self.canvas.rect("Metal4", Box(x - width / 2, min(ys), x + width / 2, max(ys)))
        for track in tracks:
            self.canvas.cuts("Metal3", Box(x - width / 2, track.y1, x + width / 2, track.y2))
            track.reach(x - width / 2, x + width / 2)
        return line

    def stack_at(self, x, y, bottom, top, half=STACK / 2):
        return self.canvas.stack(bottom, top, Box(x - half, y - half, x + half, y + half))

    def column(self, device, strip):
        """A column of Via1 along a strip, with the strip's Metal1 widened under it; returns the column."""
        active = device.active
        name, size, space, _, enclosure = CUTS["Metal1"]
        low, high = active.y1 + STRIP_MARGIN, active.y2 - STRIP_MARGIN
        rows = int((high - low - 2 * enclosure + space) / (size + space) + 1e-9)
        y0 = snap((low + high) / 2 - (rows * (size + space) - space) / 2)
        for j in range(rows):
            y = y0 + j * (size + space)
            self.canvas.rect(name, Box(strip.cx - size / 2, y, strip.cx + size / 2, y + size))
        return self.canvas.rect("Metal1", Box(strip.cx - STRIP_WIDTH / 2, y0 - enclosure, strip.cx + STRIP_WIDTH / 2,
                                              y0 + rows * (size + space) - space + enclosure))

    def place_resistor(self, variant, x, y, lying=False):
        """A resistor whose pSD has its lower left corner at (x, y); returns its two pads, left or bottom first."""
        rotation = 90 if lying else 0
        probe = Device(self.canvas, variant.cell, pya.DCplxTrans(1.0, rotation, False, 0, 0))
        body = probe.bound("pSD")
        device = self.canvas.place(variant, snap(x - body.x1), snap(y - body.y1), rotation)
        pads = device.shapes("Metal1")
        pads = sorted({(p.x1, p.y1): p for p in pads}.values(), key=lambda p: (p.x1, p.y1))
        return device, pads

    # ARRAY
    def array(self):
        canvas = self.canvas
        self.tops, self.plates = {}, {}
        for c, column in enumerate(COLUMNS):
            for r, name in enumerate(column):
                width, length = passive(name)
                device = canvas.device("cmim", self.mim_x[c], self.mim_y[r], model="cap_cmim", w=um(width), l=um(length))
                self.tops[c, r] = device.bound("TopMetal1")
                self.plates[c, r] = device.bound("Metal5")

        # JOINTS
        # Plates of one net are joined across the gaps by bridges narrower than the plates.
        top_nets = {0: "VDDT", 1: "G", 2: "VSENSE", 3: "VSENSE"}
        bottom_nets = {0: "VSS", 1: "Z", 2: "FB", 3: "FB"}
        for c in range(len(COLUMNS)):
            for r in range(len(COLUMNS[c])):
                for dc, dr in ((1, 0), (0, 1)):
                    other = (c + dc, r + dr)
                    if other not in self.tops:
                        continue
                    for nets, shapes, metal in ((top_nets, self.tops, "TopMetal1"), (bottom_nets, self.plates, "Metal5")):
                        if nets[c] != nets[other[0]]:
                            continue
                        a, b = shapes[c, r], shapes[other]
                        if dc:
                            canvas.rect(metal, Box(a.x2 - PLATE_OVERLAP, a.cy - BRIDGE / 2, b.x1 + PLATE_OVERLAP, a.cy + BRIDGE / 2))
                        else:
                            canvas.rect(metal, Box(a.cx - BRIDGE / 2, a.y2 - PLATE_OVERLAP, a.cx + BRIDGE / 2, b.y1 + PLATE_OVERLAP))

        # CO BOTTOM PLATES TO THE RING
        ring = Box(PSD_MARGIN, 0, RING_TOP, 0)
        for r in range(len(COLUMNS[0])):
            plate = self.plates[0, r]
            box = canvas.stack("Metal1", "Metal5", Box(ring.x1, plate.cy - RING_STACK / 2, ring.x2, plate.cy + RING_STACK / 2))
            canvas.rect("Metal5", Box(box.x1, box.y1, plate.x1 + PLATE_OVERLAP, box.y2))

    # AMPLIFIER
    def amplifier(self):
        canvas = self.canvas
        nets = {"M3": ("X1", "X1", "P3"), "M4": ("X2", "X2", "P4"), "M5": ("G", "X2", "P5"), "M6": ("Y", "X1", "P6"),
                "M1": ("X1", "VREF", "TS"), "M2": ("X2", "FB", "TS"), "M7": ("Y", "Y", "S7"), "M8": ("G", "Y", "S8")}
        self.pmos_parts, self.nmos_parts = [], []
        for k, (p_name, n_name) in enumerate(zip(PMOS_ORDER, NMOS_ORDER)):
            x = self.part_x[k]
            variant = self.pmos[p_name]
            device = canvas.place(variant, x, self.pmos_y)
            self.mos_part(device, 1, nets[p_name], self.channel, self.pmos_tracks)
            self.pmos_parts.append(device)

            # The narrower NMOS parts sit centred, shifted by whole finger pairs so that drain strips line up.
            variant = self.nmos[n_name]
            offset = snap((self.pmos[p_name].active.width - variant.active.width) / 2)
            device = canvas.place(variant, x + offset, self.nmos_y)
            self.mos_part(device, -1, nets[n_name], self.channel, self.nmos_tracks)
            self.nmos_parts.append(device)

        # DIODES
        for k, name in enumerate(PMOS_ORDER):
            if name in ("M3", "M4"):
                net = "X1" if name == "M3" else "X2"
                self.riser(self.pmos_parts[k].active.cx, self.pmos_tracks[net], self.channel[net])
        for k in (0, 7):
            self.riser(self.nmos_parts[k].active.cx, self.channel["Y"], self.nmos_tracks["Y"])

        # NTAP STRIP
        first, last = self.pmos_parts[0].active, self.pmos_parts[-1].active
        ntap = Box(first.x1 - NTAP_REACH, self.ntap_y, last.x2 + NTAP_REACH, self.ntap_y + NTAP)
        canvas.device("ntap1", ntap.x1, ntap.y1, w=um(ntap.width), l=um(NTAP))
        metal = canvas.rect("Metal1", ntap.grown(-0.08, -0.18))
        self.pmos_well = canvas.rect("NWell", Box(ntap.x1 - NTAP_WELL, self.pmos_y - NWELL_MARGIN, ntap.x2 + NTAP_WELL, self.pmos_well_top))
        for x in (ntap.x1 + 0.5, ntap.x2 - 0.5):
            drop = canvas.rect("Metal2", Box(x - STRAP_WIDTH / 2, self.vdda_bus.y1, x + STRAP_WIDTH / 2, metal.y2))
            canvas.cuts("Metal1", Box(drop.x1, metal.y1, drop.x2, metal.y2))

    def mos_part(self, device, facing, nets, drain_tracks, side_tracks):
        """Straps one part: drains to the tracks on the facing side, gate and source to the tracks behind the gate bar."""
        canvas = self.canvas
        drain, gate, source = nets
        bar = canvas.gate_bar(device, side=-facing)
        half = STRAP_WIDTH / 2
        for index, strip in enumerate(strips(device)):
            column = self.column(device, strip)
            x = strip.cx
            if index % 2:
                track = drain_tracks[drain]
                canvas.rect("Metal2", Box(x - half, column.y1, x + half, track.y2) if facing > 0 else Box(x - half, track.y1, x + half, column.y2))
                self.via2(track, x)
                track = side_tracks[gate]
                canvas.cuts("Metal1", Box(x - half, bar.y1, x + half, bar.y2))
                canvas.rect("Metal2", Box(x - half, track.y1, x + half, bar.y2) if facing > 0 else Box(x - half, bar.y1, x + half, track.y2))
                self.via2(track, x)
            else:
                track = side_tracks[source]
                canvas.rect("Metal2", Box(x - half, track.y1, x + half, column.y2) if facing > 0 else Box(x - half, column.y1, x + half, track.y2))
                self.via2(track, x)

    # DEGENERATION RESISTORS
    def degeneration(self):
        canvas = self.canvas
        names = ["RP3", "RP4", "RP5", "RP6"]
        lengths = [self.resistor_variant(name).bound("pSD").height for name in names]
        total = sum(lengths) + RP_GAP * (len(names) - 1)
        x = snap(self.width / 2 - total / 2)
        for name, length in zip(names, lengths):
            _, (left, right) = self.place_resistor(self.resistor_variant(name), x, self.rp_y - self.resistor_variant(name).bound("pSD").width / 2, lying=True)
            canvas.stack("Metal1", "Metal4", left)
            self.riser(left.cx, self.pmos_tracks["P" + name[2:]], low=left.y1, width=left.width)
            canvas.cuts("Metal1", right)
            canvas.rect("Metal2", Box(right.x1, self.vdda_bus.y1, right.x2, right.y2))
            x += length + RP_GAP
        canvas.rect("Metal2", self.vdda_bus)
        canvas.rect("Metal3", self.vdda_bus)
        canvas.cuts("Metal2", self.vdda_bus)

    # SUBSTRATE STRIP
    def substrate_strip(self):
        canvas, inner = self.canvas, self.inner
        canvas.device("ptap1", inner.x1 + TAP_INSET, self.strip_y, w=um(inner.width - 2 * TAP_INSET), l=um(TAP))
        self.strip = canvas.rect("Metal1", Box(PSD_MARGIN, self.strip_y, self.width - PSD_MARGIN, self.strip_y + TAP))

    # PASS DEVICE AND PULL-UP
    def pass_stage(self):
        canvas = self.canvas
        half = STRAP_WIDTH / 2
        device = self.pass_device
        x = snap(self.mim_x[1] - PASS_RIGHT - device.active.width)
        self.mp = mp = canvas.place(device, x, self.pass_y)
        self.vdd_bus = Box(0, self.vdd_bus_y, mp.active.x2 + half, self.vdd_bus_y + BUS)
        self.vddt_bus = Box(0, self.vddt_bus_y, 0, self.vddt_bus_y + BUS)   # its right end is set by RZ
        bar = canvas.gate_bar(mp, side=-1)
        for index, strip in enumerate(strips(mp)):
            column = self.column(mp, strip)
            if index % 2:
                canvas.rect("Metal2", Box(strip.cx - half, column.y1, strip.cx + half, self.vddt_bus.y1 + BUS_OVERLAP))
            else:
                canvas.rect("Metal2", Box(strip.cx - half, self.vdd_bus.y2 - BUS_OVERLAP, strip.cx + half, column.y2))

        # PULL-UP
        variant = self.pullup
        mpu = canvas.place(variant, snap(mp.active.x1 - PULLUP_GAP - variant.active.width), self.pass_y)
        source, drain = strips(mpu)
        pon = canvas.gate_bar(mpu, side=1)
        pon = canvas.rect("Metal1", Box(pon.x1 - PON_REACH, pon.y1, pon.x2, pon.y2))
        column = self.column(mpu, source)
        canvas.rect("Metal2", Box(source.cx - half, self.vdd_bus.y2 - BUS_OVERLAP, source.cx + half, column.y2))
        canvas.rect("Metal1", Box(drain.x1, bar.y1, drain.x2, mpu.active.y1 + ENCLOSURE))
        canvas.rect("Metal1", Box(drain.x1, bar.y1, bar.x1 + ENCLOSURE, bar.y2))
        stack = self.stack_at(pon.x1 + STACK / 2, pon.cy, "Metal1", "Metal4")
        self.riser(stack.cx, self.nmos_tracks["PON"], high=stack.y2, width=STACK)

        # WELL AND TAP
        ntap = Box(mpu.active.x1 - 0.5, self.vdd_bus.y1 + 0.3, mp.active.x2, self.vdd_bus.y1 + 0.3 + NTAP)
        canvas.device("ntap1", ntap.x1, ntap.y1, w=um(ntap.width), l=um(NTAP))
        metal = canvas.rect("Metal1", ntap.grown(-0.08, -0.18))
        canvas.cuts("Metal1", metal)
        canvas.rect("NWell", Box(ntap.x1 - NTAP_WELL, ntap.y1 - NTAP_WELL, mp.active.x2 + NWELL_MARGIN, mp.active.y2 + NWELL_MARGIN))
        for metal in ("Metal2", "Metal3"):
            canvas.rect(metal, self.vdd_bus)
        canvas.cuts("Metal2", self.vdd_bus)

        # G AT THE BAR'S RIGHT END
        self.g_x = snap(self.mim_x[1] + G_X)
        canvas.rect("Metal1", Box(bar.x2 - ENCLOSURE, bar.y1, self.g_x + STACK / 2, bar.y2))
        self.g_stack = Box(self.g_x - STACK / 2, bar.y1, self.g_x + STACK / 2, bar.y2 + STACK - GATE_BAR)
        canvas.stack("Metal1", "Metal5", self.g_stack)
        self.riser(self.g_x, self.channel["G"], high=self.g_stack.y2, width=G_LINE)

        # VDDT STRAP INTO CO
        plate = self.tops[0, 0]
        landing = Box(max(mp.active.x1, plate.x1), self.vddt_bus.y1, min(mp.active.x2, plate.x2), self.vddt_bus.y2)
        canvas.rect("Metal5", landing)
        canvas.cuts("Metal4", landing)
        canvas.cuts("Metal5", landing)
        canvas.rect("TopMetal1", Box(landing.x1, landing.y1, landing.x2, plate.y1 + PLATE_OVERLAP))

    # COMPENSATION
    def compensation(self):
        canvas = self.canvas
        bus = self.vddt_bus

        # G FROM CC
        plate = self.tops[1, 0]
        landing = Box(self.g_x - G_PAD / 2, bus.y1, self.g_x + G_PAD / 2, bus.y2)
        landing = Box(max(landing.x1, plate.x1), landing.y1, landing.x1 + G_PAD, landing.y2)
        canvas.rect("Metal5", landing)
        canvas.cuts("Metal5", landing)
        canvas.rect("TopMetal1", Box(landing.x1, landing.y1, landing.x2, plate.y1 + PLATE_OVERLAP))
        canvas.rect("Metal5", Box(self.g_x - G_LINE / 2, self.g_stack.y1, self.g_x + G_LINE / 2, landing.y2))

        # RZ
        variant = self.resistor_variant("RZ")
        body = Device(self.canvas, variant.cell, pya.DCplxTrans(1.0, 90, False, 0, 0)).bound("pSD")
        _, (left, right) = self.place_resistor(variant, self.mim_x[1] + RZ_X, bus.y1 - RZ_DROP - body.height, lying=True)
        canvas.cuts("Metal1", left)
        canvas.rect("Metal2", Box(left.x1, left.y1, left.x2, bus.y1 + BUS_OVERLAP))
        self.vddt_bus = Box(0, bus.y1, left.x2, bus.y2)
        stack = canvas.stack("Metal1", "Metal5", Box(right.x1, right.y1, right.x2, right.y2))
        plate = self.plates[1, 0]
        z_x = snap(self.mim_x[1] + Z_X)
        canvas.rect("Metal5", Box(stack.x1, stack.y1, z_x + Z_LINE / 2, stack.y2))
        canvas.rect("Metal5", Box(z_x - Z_LINE / 2, stack.y1, z_x + Z_LINE / 2, plate.y1 + PLATE_OVERLAP))

    # DIVIDER
    def divider(self):
        canvas = self.canvas
        bus = self.vddt_bus
        names = [f"R{k}" for k in range(1, 8)]
        pads = []
        top = bus.y1 - RESISTOR_DROP
        for k, name in enumerate(names):
            variant = self.resistor_variant(name)
            body = variant.bound("pSD")
            x = snap(self.mim_x[2] + DIVIDER_X + k * DIVIDER_PITCH + body.x1)
            _, (bottom_pad, top_pad) = self.place_resistor(variant, x, top - body.height)
            pads.append((bottom_pad, top_pad))

        # CHAIN
        # Neighbours share their bottom pads from R1 and their top pads from R2, so FB is R3 and R4's bottom joint.
        for k in range(len(names) - 1):
            level = 0 if k % 2 == 0 else 1
            a, b = pads[k][level], pads[k + 1][level]
            canvas.rect("Metal1", Box(a.x2 - ENCLOSURE, a.y1, b.x1 + ENCLOSURE, a.y2))

        # VSENSE
        first = pads[0][1]
        line = Box(0, bus.y1 - SENSE_GAP - SENSE_LINE, first.x2, bus.y1 - SENSE_GAP)
        for metal in ("Metal3", "Metal4"):
            canvas.rect(metal, line)
        canvas.cuts("Metal3", line)
        canvas.cuts("Metal1", first)
        cover = canvas.rect("Metal2", Box(first.x1, first.y1, first.x2, line.y2))
        canvas.cuts("Metal2", Box(cover.x1, max(line.y1, cover.y1), cover.x2, line.y2))
        plate = self.tops[2, 0]
        landing = Box(self.mim_x[2] + SENSE_LANDING[0], bus.y1, self.mim_x[2] + SENSE_LANDING[1], bus.y2)
        drop = Box(landing.x1, line.y1, landing.x2, landing.y2)
        for metal in ("Metal3", "Metal4", "Metal5"):
            canvas.rect(metal, drop)
        canvas.cuts("Metal4", drop)
        canvas.cuts("Metal5", landing)
        canvas.rect("TopMetal1", Box(landing.x1, landing.y1, landing.x2, plate.y1 + PLATE_OVERLAP))
        pin = Box(0, line.y1, PORT_DEPTH, line.y2)
        canvas.pin("Metal3", "VSENSE", pin)
        self.ports["VSENSE"] = ("Metal3", pin)

        # FB
        a, b = pads[2][0], pads[3][0]
        fb_x = snap((a.x2 + b.x1) / 2)
        stack = self.stack_at(fb_x, a.cy - FB_DROP, "Metal1", "Metal5")
        canvas.rect("Metal1", Box(fb_x - STACK / 2, stack.y1, fb_x + STACK / 2, a.y2))
        canvas.rect("Metal5", Box(fb_x - FB_LINE / 2, stack.y1, fb_x + FB_LINE / 2, self.plates[2, 0].y1 + PLATE_OVERLAP))
        self.riser(fb_x, self.nmos_tracks["FB"], high=stack.y2, width=STACK)

        # VSS
        last = pads[-1][0]
        canvas.rect("Metal1", Box(last.x1, self.strip.y1, last.x2, last.y2))

    # ENABLE SWITCH AND SOURCE RESISTORS
    def enable_and_sources(self):
        canvas = self.canvas
        half = STRAP_WIDTH / 2
        ring = self.width - RING_TOP
        left_x = self.mim_x[3] + SOURCE_X
        rows = [("RS7", "S7", True), ("RS8", "S8", True), ("RT", "TS", False)]
        for k, (name, net, grounded) in enumerate(rows):
            variant = self.resistor_variant(name)
            body = Device(canvas, variant.cell, pya.DCplxTrans(1.0, 90, False, 0, 0)).bound("pSD")
            centre = self.strip.y2 + SOURCE_LIFT + k * SOURCE_PITCH
            probe_pads = sorted(Device(canvas, variant.cell, pya.DCplxTrans(1.0, 90, False, 0, 0)).shapes("Metal1"), key=lambda p: p.x1)
            pad_offset = probe_pads[0].cx - body.x1
            _, (left, right) = self.place_resistor(variant, left_x - k * SOURCE_STAGGER - pad_offset, centre - body.height / 2, lying=True)
            stack = canvas.stack("Metal1", "Metal4", left)
            self.riser(left.cx, self.nmos_tracks[net], high=stack.y2, width=left.width)
            if grounded:
                canvas.rect("Metal1", Box(right.x1, right.y1, ring, right.y2))
            else:
                te = right

        # MEN
        variant = self.enable
        bar_y = te.cy + ENABLE_LIFT
        device = canvas.place(variant, snap(te.x2 + ENABLE_GAP), snap(bar_y + GATE_BAR + GATE_GAP))
        drain, source = strips(device)
        bar = canvas.gate_bar(device, side=-1)
        canvas.rect("Metal1", Box(source.x1, source.cy - 0.3, ring, source.cy + 0.3))
        column = self.column(device, drain)
        canvas.cuts("Metal1", te)
        canvas.rect("Metal2", Box(te.x1, te.y1, drain.cx + half, te.y2))
        canvas.rect("Metal2", Box(drain.cx - half, te.y1, drain.cx + half, column.y2))
        pon = canvas.rect("Metal1", Box(bar.x1 - PON_REACH, bar.y1, bar.x2, bar.y2))
        stack = self.stack_at(pon.x1 + STACK / 2, pon.cy, "Metal1", "Metal4")
        self.riser(stack.cx, self.nmos_tracks["PON"], high=stack.y2, width=STACK)

    # TRACKS
    def finish_tracks(self):
        self.nmos_tracks["VREF"].reach(self.width - TRACK_END)
        self.nmos_tracks["PON"].reach(TRACK_END)
        for track in self.tracks:
            if track.xs:
                self.canvas.rect("Metal3", Box(max(0, min(track.xs) - TRACK_END), track.y1, min(self.width, max(track.xs) + TRACK_END), track.y2))
        for name, x in (("VREF", self.width - PORT_DEPTH), ("PON", 0)):
            track = self.nmos_tracks[name]
            pin = Box(x, track.y1, x + PORT_DEPTH, track.y2)
            self.canvas.pin("Metal3", name, pin)
            self.ports[name] = ("Metal3", pin)

    # SUPPLY PORTS
    def supply_ports(self):
        canvas = self.canvas
        bus = self.vddt_bus
        for metal in ("Metal2", "Metal3", "Metal4"):
            canvas.rect(metal, bus)
        canvas.cuts("Metal2", bus)
        canvas.cuts("Metal3", bus)
        for name, box in (("VDD", self.vdd_bus), ("VDDT", bus)):
            pin = Box(0, box.y1, PORT_DEPTH, box.y2)
            canvas.pin("Metal3", name, pin)
            self.ports[name] = ("Metal3", pin)

        # VDDA AND VSS AT THE BOTTOM
        bus = self.vdda_bus
        x = snap(self.width / 2 - 20)
        drop = Box(x, 0, x + BUS, bus.y2)
        canvas.rect("Metal2", drop)
        pin = Box(drop.x1, 0, drop.x2, PORT_DEPTH)
        canvas.pin("Metal2", "VDDA", pin)
        self.ports["VDDA"] = ("Metal2", pin)
        x = snap(self.width / 2 + 20)
        port = Box(x, 0, x + BUS, RING_TOP)
        canvas.rect("Metal2", port)
        canvas.cuts("Metal1", Box(port.x1, PSD_MARGIN, port.x2, RING_TOP))
        pin = Box(port.x1, 0, port.x2, PORT_DEPTH)
        canvas.pin("Metal2", "VSS", pin)
        self.ports["VSS"] = ("Metal2", pin)


def draw(canvas):
    """Draws ldo into the canvas's cell; returns its size in um and its ports as (metal, Box)."""
    regulator = Regulator(canvas)
    ports = regulator.draw()
    return (regulator.width, regulator.height), ports


def main(path):
    write_cell(CELL, draw, path)


if __name__ == "__main__":
    main(default_path(globals(), CELL))
