import os
import sys
import tomllib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from draw import ENCLOSURE, GATE_BAR, GATE_GAP, GATE_OVERHANG, STRAP_WIDTH, Box, default_path, um, write_cell  # noqa: E402

# SIZES
# Device sizes come from design/sizes.toml, which kick size writes.
SIZES_PATH = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "design", "sizes.toml")
with open(SIZES_PATH, "rb") as handle:
    SIZES = tomllib.load(handle)["vco_core"]

# CELL
CELL = "vco_core"
CELL_WIDTH = 52.0          # at least; a wider pair row widens the cell
ROW_SIDE = 9.56            # cell edge to the pair row: ring, bias resistor column and its gate via
NMOS = "sg13_lv_nmos"
RING_WIDTH = 1.0           # ptap1 ring, Activ width
RING_CORNER = 0.3          # Activ gap where the ring's bars meet
PSD_MARGIN = 0.03          # pSD beyond a ptap1's Activ
RING_STACK_GAP = 0.6       # ring via stacks to the VCBS line
PORT_DEPTH = 0.8

# PAIR
PAIR_ORDER = "ABBABAAB"    # A is M1 and B is M2: common centroid, and the mirror swaps A and B
PAIR_PARTS = 4             # of M1 and of M2, as PAIR_ORDER draws them
PAIR_WIDTH = SIZES["pair"]["w_um"] / PAIR_PARTS
PAIR_LENGTH = SIZES["pair"]["l_um"]
PAIR_FINGERS = SIZES["pair"]["fingers"] // PAIR_PARTS
PAIR_GAP = 0.6
PAIR_CENTRE_GAP = 2.4
PAIR_TAP = 0.6             # ptap row between the gate tracks and the TAIL bus

# TRACKS
DRAIN_TRACK = 1.5
DRAIN_LIFT = 0.4           # pair Activ to the near drain track
DRAIN_JOG = 0.75           # half width of the drain crossover
GATE_TRACK = 0.5
GATE_DROP = 0.2            # gate bar to the near gate track
GATE_JOG = 0.3
TRACK_SPACE = 0.3
TRACK_OVERHANG = 0.2       # tracks beyond the row
JUMPER_REACH = 2.0         # Metal4 jumper beyond the crossover, where its Via3 sit
TOP_MARGIN = 0.5           # far drain track to the ring

# OUTPUTS
OUTPUT_GAP = 1.0           # Metal5 between VP and VN
PIN_WIDTH = 4.0
PIN_DEPTH = 1.0
PIN_INSET = 1.0            # VP and VN pins from the gap

# COUPLING AND BIAS
COUPLING_SIDE = SIZES["coupling"]["w_um"]
COUPLING_X = 0.9           # left edge of CC2's MIM
COUPLING_LIFT = 0.75       # gate track centre to the Metal5 plate of CC1 or CC2
GATE_VIA_OFFSET = 2.5      # RB pad to the TopVia1 that takes the gate up to CC
GATE_VIA_PAD = 1.7         # TopMetal1 around that TopVia1
LANDING = 1.2              # Metal4 and Metal5 under that TopVia1
LANDING_HEIGHT = 0.7       # its Metal5
BIAS_RESISTOR_WIDTH = SIZES["bias_resistor"]["w_um"]
BIAS_RESISTOR_LENGTH = SIZES["bias_resistor"]["l_um"]
BIAS_RESISTOR_X = 1.8      # left edge of RB2's poly
VCBS_WIDTH = 0.5

# TAIL
TAIL_CAP_SIDE = SIZES["tail_capacitor"]["w_um"]
TAIL_BAR = 1.8             # TAIL bus from Metal2 to TopMetal1
TAIL_GAP = 0.4             # Activ to a TAIL bus
TAIL_WIDTH = SIZES["tail"]["w_um"]
TAIL_LENGTH = SIZES["tail"]["l_um"]
TAIL_FINGERS = SIZES["tail"]["fingers"]
MIM_ENCLOSURE = 0.6        # Metal5 around a MIM
PLATE_SPACE = 0.7          # CT's Metal5 plate to a TAIL bar
PLATE_OVERLAP = 0.2        # TAIL TopMetal1 onto CT's top plate
TAIL_LINK = 4.0            # Metal4 from one TAIL bar to the other under CT

# MIRROR, FILTER AND SWITCH
MIRROR_WIDTH = SIZES["mirror"]["w_um"]
MIRROR_LENGTH = SIZES["mirror"]["l_um"]
MIRROR_X = 8.0
FILTER_LENGTH = SIZES["filter"]["l_um"]
FILTER_LIFT = 1.0          # mirror's Activ to the filter's centre line
SWITCH_WIDTH = SIZES["switch"]["w_um"]
SWITCH_LENGTH = SIZES["switch"]["l_um"]
SWITCH_GATE_REACH = 0.9    # switch gate bar beyond its poly, for the TOFF via
BIAS_LIFT = 0.95           # ring to the mirror's Activ
DEVICE_GAP = 0.6           # Activ to a resistor's pSD
ICTL_X = 31.0              # the tail's gate is tapped at the first drain strip from here rightwards,
                           # clear of the filter's far end
ICTL_WIDTH = 0.5
LINK = 0.4                 # Metal2 links and tap pads
VSS_TAP = 0.8              # ptap row under the tail's source bus
VSS_TAP_LIFT = 0.5
VSS_TAP_INSET = 0.5        # ring to the ends of that row
TAIL_LIFT = 0.85           # VSS tap row to the tail's Activ
VSS_PORT_X = 40.0
VSS_PORT_WIDTH = 3.0


def band(y, height):
    return Box(0, y, CELL_WIDTH, y + height)


class Core:
    def __init__(self, canvas):
        global CELL_WIDTH
        self.canvas = canvas
        self.pair_part = canvas.variant("nmos", model=NMOS, w=um(PAIR_WIDTH), l=um(PAIR_LENGTH), ng=str(PAIR_FINGERS))
        row_width = len(PAIR_ORDER) * self.pair_part.active.width + (len(PAIR_ORDER) - 2) * PAIR_GAP + PAIR_CENTRE_GAP
        CELL_WIDTH = round(max(CELL_WIDTH, row_width + 2 * ROW_SIDE), 2)
        self.centre = CELL_WIDTH / 2
        self.tail_part = canvas.variant("nmos", model=NMOS, w=um(TAIL_WIDTH), l=um(TAIL_LENGTH), ng=str(TAIL_FINGERS))
        self.mirror_part = canvas.variant("nmos", model=NMOS, w=um(MIRROR_WIDTH), l=um(MIRROR_LENGTH), ng="1")
        self.switch_part = canvas.variant("nmos", model=NMOS, w=um(SWITCH_WIDTH), l=um(SWITCH_LENGTH), ng="1")
        self.bias_part = canvas.variant("rppd", model="rppd", w=um(BIAS_RESISTOR_WIDTH), l=um(BIAS_RESISTOR_LENGTH), b="0")
        self.filter_part = canvas.variant("rppd", model="rppd", w=um(BIAS_RESISTOR_WIDTH), l=um(FILTER_LENGTH), b="0")

        # LEVELS FROM THE BOTTOM
        centre, pair_width = self.centre, self.pair_part.active.width
        self.ring_top = PSD_MARGIN + RING_WIDTH
        self.bias_y = self.ring_top + BIAS_LIFT
        mirror_top = self.bias_y + self.mirror_part.active.height
        self.vss_row = Box(self.ring_top + VSS_TAP_INSET, mirror_top + VSS_TAP_LIFT,
                           CELL_WIDTH - self.ring_top - VSS_TAP_INSET, mirror_top + VSS_TAP_LIFT + VSS_TAP)
        self.tail_y = self.vss_row.y2 + TAIL_LIFT
        tail_top, tail_width = self.tail_y + self.tail_part.active.height, self.tail_part.active.width
        self.lower_bar = Box(centre - tail_width / 2, tail_top + TAIL_GAP, centre + tail_width / 2, tail_top + TAIL_GAP + TAIL_BAR)
        self.cap_y = self.lower_bar.y2 + PLATE_SPACE + MIM_ENCLOSURE
        self.plate = Box(PSD_MARGIN, self.cap_y - MIM_ENCLOSURE, CELL_WIDTH - PSD_MARGIN, self.cap_y + TAIL_CAP_SIDE + MIM_ENCLOSURE)
        row_width = len(PAIR_ORDER) * pair_width + (len(PAIR_ORDER) - 2) * PAIR_GAP + PAIR_CENTRE_GAP
        self.row_left, self.row_right = centre - row_width / 2, centre + row_width / 2
        self.upper_bar = Box(self.row_left, self.plate.y2 + PLATE_SPACE, self.row_right, self.plate.y2 + PLATE_SPACE + TAIL_BAR)
        self.pair_tap = Box(self.row_left, self.upper_bar.y2 + TAIL_GAP, self.row_right, self.upper_bar.y2 + TAIL_GAP + PAIR_TAP)
        self.gate_far = band(self.pair_tap.y2 + TRACK_SPACE, GATE_TRACK)
        self.gate_near = band(self.gate_far.y2 + TRACK_SPACE, GATE_TRACK)
        self.pair_y = self.gate_near.y2 + GATE_DROP + GATE_BAR + GATE_GAP
        self.drain_near = band(self.pair_y + self.pair_part.active.height + DRAIN_LIFT, DRAIN_TRACK)
        self.drain_far = band(self.drain_near.y2 + TRACK_SPACE, DRAIN_TRACK)
        self.coupling_y = self.gate_far.cy + COUPLING_LIFT + MIM_ENCLOSURE
        self.height = max(self.drain_far.y2 + TOP_MARGIN + RING_WIDTH + PSD_MARGIN, self.coupling_y + COUPLING_SIDE + MIM_ENCLOSURE)

    def draw(self):
        self.ring()
        self.tail_capacitor()
        self.pair()
        self.coupling_and_bias()
        self.tracks()
        self.outputs()
        self.tail_source()
        self.mirror_filter_and_switch()
        self.vss()

    # RING
    def ring(self):
        canvas, height = self.canvas, self.height
        span = CELL_WIDTH - 2 * PSD_MARGIN
        side = height - 2 * (self.ring_top + RING_CORNER)
        right = CELL_WIDTH - self.ring_top
        for x, y, w, l in [(PSD_MARGIN, PSD_MARGIN, span, RING_WIDTH), (PSD_MARGIN, height - self.ring_top, span, RING_WIDTH),
                           (PSD_MARGIN, self.ring_top + RING_CORNER, RING_WIDTH, side), (right, self.ring_top + RING_CORNER, RING_WIDTH, side)]:
            canvas.device("ptap1", x, y, w=um(w), l=um(l))
            bar = Box(x, y, x + w, y + l)
            if w < l:
                # The side bars' pSD and Metal1 run the full height: no pSD notch, and one Metal1 ring.
                bar = Box(x, PSD_MARGIN, x + w, height - PSD_MARGIN)
                canvas.rect("pSD", bar.grown(PSD_MARGIN))
            canvas.rect("Metal1", bar)
        self.left_ring = Box(PSD_MARGIN, PSD_MARGIN, self.ring_top, height - PSD_MARGIN)
        self.right_ring = self.left_ring.mirrored(self.centre)

    # TAIL CAPACITOR
    def tail_capacitor(self):
        canvas = self.canvas
        capacitor = canvas.device("cmim", self.centre - TAIL_CAP_SIDE / 2, self.cap_y, model="cap_cmim", w=um(TAIL_CAP_SIDE), l=um(TAIL_CAP_SIDE))
        top_plate = capacitor.bound("TopMetal1")
        canvas.rect("Metal5", self.plate)
        for bar in (self.upper_bar, self.lower_bar):
            canvas.stack("Metal2", "TopMetal1", bar)
        canvas.rect("TopMetal1", Box(self.upper_bar.x1, top_plate.y2 - PLATE_OVERLAP, self.upper_bar.x2, self.upper_bar.y1))
        canvas.rect("TopMetal1", Box(top_plate.x1, self.lower_bar.y2, top_plate.x2, top_plate.y1 + PLATE_OVERLAP))

        # TAIL LINK
        # A Metal4 strap under CT joins the two TAIL bars, so that TAIL does not depend on CT's top
        # plate. Its coupling to the bottom plate only adds to CT.
        canvas.rect("Metal4", Box(self.centre - TAIL_LINK / 2, self.lower_bar.y1, self.centre + TAIL_LINK / 2, self.upper_bar.y2))

    # PAIR
    def pair(self):
        canvas, pair_width = self.canvas, self.pair_part.active.width
        half = len(PAIR_ORDER) // 2
        for position, kind in enumerate(PAIR_ORDER):
            x = self.row_left + position * (pair_width + PAIR_GAP) + (PAIR_CENTRE_GAP - PAIR_GAP if position >= half else 0)
            device = canvas.place(self.pair_part, x, self.pair_y)
            bar = canvas.gate_bar(device)

            # Left of the centre, M1 drains to the far track and takes its gate from the near one, and
            # M2 the other way round; the right half is the mirror. The gate bar is tapped under each
            # drain strip, where no source strap passes on its way down to TAIL.
            outer = (kind == "A") == (position < half)
            drain_band = self.drain_far if outer else self.drain_near
            gate_band = self.gate_near if outer else self.gate_far
            for index, strip in enumerate(device.strips):
                column = canvas.strip_vias(device, index)
                strap = Box(strip.cx - STRAP_WIDTH / 2, column.y1, strip.cx + STRAP_WIDTH / 2, column.y2)
                if index % 2 == 0:
                    canvas.rect("Metal2", Box(strap.x1, self.upper_bar.cy, strap.x2, strap.y2))
                    continue
                canvas.rect("Metal2", Box(strap.x1, strap.y1, strap.x2, drain_band.y2))
                canvas.cuts("Metal2", Box(strap.x1, drain_band.y1, strap.x2, drain_band.y2))
                tap = Box(strap.x1, bar.y1, strap.x2, bar.y2)
                canvas.cuts("Metal1", tap)
                canvas.rect("Metal2", Box(tap.x1, gate_band.y1, tap.x2, tap.y2))
                canvas.cuts("Metal2", Box(tap.x1, gate_band.y1, tap.x2, gate_band.y2))

        # SUBSTRATE TAP
        canvas.device("ptap1", self.pair_tap.x1, self.pair_tap.y1, w=um(self.pair_tap.width), l=um(PAIR_TAP))
        canvas.rect("Metal1", Box(self.left_ring.x1, self.pair_tap.y1, self.right_ring.x2, self.pair_tap.y2))

    # COUPLING CAPACITORS AND BIAS RESISTORS
    def coupling_and_bias(self):
        canvas, track = self.canvas, self.gate_far
        top_pad = max(self.bias_part.shapes("Metal1"), key=lambda box: box.y2)
        resistor_y = track.cy - top_pad.cy
        self.gate_ends = {}
        for mirrored in (False, True):
            def place(x, width=0.0):
                return CELL_WIDTH - x - width if mirrored else x

            coupling = canvas.device("cmim", place(COUPLING_X, COUPLING_SIDE), self.coupling_y, model="cap_cmim", w=um(COUPLING_SIDE), l=um(COUPLING_SIDE))
            plate = coupling.bound("TopMetal1")
            via_x = place(BIAS_RESISTOR_X + BIAS_RESISTOR_WIDTH / 2 + GATE_VIA_OFFSET)
            via = Box(via_x - GATE_VIA_PAD / 2, track.cy - GATE_VIA_PAD / 2, via_x + GATE_VIA_PAD / 2, track.cy + GATE_VIA_PAD / 2)
            landing = Box(via_x - LANDING / 2, track.y1, via_x + LANDING / 2, track.y2)
            canvas.rect("Metal4", landing)
            canvas.cuts("Metal3", landing)
            canvas.cuts("Metal4", landing)
            canvas.rect("Metal5", Box(landing.x1, track.cy - LANDING_HEIGHT / 2, landing.x2, track.cy + LANDING_HEIGHT / 2))
            canvas.cuts("Metal5", via)
            canvas.rect("TopMetal1", Box(via.x1, via.y1, via.x2, plate.y1 + PLATE_OVERLAP))

            resistor = canvas.device("rppd", place(BIAS_RESISTOR_X, BIAS_RESISTOR_WIDTH), resistor_y,
                                     model="rppd", w=um(BIAS_RESISTOR_WIDTH), l=um(BIAS_RESISTOR_LENGTH), b="0")
            bottom_pad, top_pad = sorted(resistor.shapes("Metal1"), key=lambda box: box.y1)
            for pad in (top_pad, bottom_pad):
                canvas.cuts("Metal1", pad)
                cover = canvas.rect("Metal2", pad.grown(0, ENCLOSURE))
                canvas.cuts("Metal2", cover)
            self.gate_ends[mirrored] = top_pad.x2 + TRACK_OVERHANG / 2 if mirrored else top_pad.x1 - TRACK_OVERHANG / 2

        # VCBS
        self.vcbs = Box(0, bottom_pad.cy - VCBS_WIDTH / 2, CELL_WIDTH, bottom_pad.cy + VCBS_WIDTH / 2)
        canvas.rect("Metal3", self.vcbs)
        canvas.pin("Metal3", "VCBS", Box(0, self.vcbs.y1, RING_WIDTH, self.vcbs.y2))

    # TRACKS
    def tracks(self):
        canvas, centre = self.canvas, self.centre
        row = (self.row_left - TRACK_OVERHANG, self.row_right + TRACK_OVERHANG)
        crossover(canvas, centre, self.gate_near, self.gate_far, GATE_JOG, near=row, far=(self.gate_ends[False], self.gate_ends[True]))
        crossover(canvas, centre, self.drain_near, self.drain_far, DRAIN_JOG, near=row, far=row)

        # VP AND VN UP TO METAL5
        far, reach = self.drain_far, DRAIN_JOG + TRACK_SPACE
        vp = Box(row[0], far.y1, centre - reach - JUMPER_REACH, far.y2)
        vn = vp.mirrored(centre)
        canvas.rect("Metal4", vp)
        canvas.rect("Metal4", Box(centre + reach, far.y1, vn.x2, far.y2))
        canvas.cuts("Metal3", Box(vp.x1, vp.y1, vp.x2 - TRACK_SPACE, vp.y2))
        canvas.cuts("Metal3", Box(vn.x1 + TRACK_SPACE, vn.y1, vn.x2, vn.y2))
        canvas.cuts("Metal3", Box(centre + reach, far.y1, centre + reach + JUMPER_REACH, far.y2))
        canvas.cuts("Metal4", Box(vp.x1, far.y1, centre - reach, far.y2))
        canvas.cuts("Metal4", Box(centre + reach, far.y1, vn.x2, far.y2))

    # OUTPUTS
    def outputs(self):
        canvas, centre = self.canvas, self.centre
        vp = Box(COUPLING_X - MIM_ENCLOSURE, self.drain_far.y1, centre - OUTPUT_GAP / 2, self.height)
        canvas.rect("Metal5", vp)
        canvas.rect("Metal5", vp.mirrored(centre))
        pin = Box(vp.x2 - PIN_INSET - PIN_WIDTH, self.height - PIN_DEPTH, vp.x2 - PIN_INSET, self.height)
        canvas.pin("Metal5", "VP", pin)
        canvas.pin("Metal5", "VN", pin.mirrored(centre))

    # TAIL SOURCE
    def tail_source(self):
        canvas = self.canvas
        self.tail = canvas.place(self.tail_part, self.lower_bar.x1, self.tail_y)
        self.tail_gate = canvas.gate_bar(self.tail)
        for index, strip in enumerate(self.tail.strips):
            column = canvas.strip_vias(self.tail, index)
            if index % 2 == 0:
                canvas.rect("Metal2", Box(strip.cx - STRAP_WIDTH / 2, self.vss_row.cy, strip.cx + STRAP_WIDTH / 2, column.y2))
            else:
                canvas.rect("Metal2", Box(strip.cx - STRAP_WIDTH / 2, column.y1, strip.cx + STRAP_WIDTH / 2, self.lower_bar.cy))

        # SUBSTRATE TAP AND VSS BUS
        canvas.device("ptap1", self.vss_row.x1, self.vss_row.y1, w=um(self.vss_row.width), l=um(VSS_TAP))
        bus = Box(self.left_ring.x1, self.vss_row.y1, self.right_ring.x2, self.vss_row.y2)
        canvas.rect("Metal1", bus)
        canvas.rect("Metal2", bus)
        canvas.cuts("Metal1", bus)

    # MIRROR, FILTER AND SWITCH
    def mirror_filter_and_switch(self):
        canvas = self.canvas

        # MIRROR
        mirror = canvas.place(self.mirror_part, MIRROR_X, self.bias_y)
        source, drain = mirror.strips
        gate = canvas.gate_bar(mirror, reach=drain.cx + STRAP_WIDTH / 2 - mirror.gates[-1].x2 - GATE_OVERHANG)
        column = canvas.strip_vias(mirror, 1)
        ibias = canvas.rect("Metal2", Box(drain.cx - STRAP_WIDTH / 2, 0, drain.cx + STRAP_WIDTH / 2, column.y2))
        canvas.cuts("Metal1", Box(ibias.x1, gate.y1, ibias.x2, gate.y2))
        canvas.rect("Metal1", Box(source.x1, source.y2 - ENCLOSURE, source.x2, self.vss_row.cy))
        canvas.pin("Metal2", "IBIAS", Box(ibias.x1 - ENCLOSURE, 0, ibias.x2 + ENCLOSURE, PORT_DEPTH))

        # FILTER
        # Turned by 270 degrees, the resistor runs to the right of its origin with its centre line at -w/2.
        body = self.filter_part.bound("pSD")
        filter_x = mirror.active.x2 + DEVICE_GAP - body.y1
        filter_y = self.bias_y + FILTER_LIFT + body.cx
        resistor = canvas.place(self.filter_part, filter_x, filter_y, rotation=270)
        near_pad, far_pad = sorted(resistor.shapes("Metal1"), key=lambda box: box.x1)
        for pad in (near_pad, far_pad):
            canvas.cuts("Metal1", pad)
        canvas.rect("Metal2", Box(ibias.x1, near_pad.cy - LINK / 2, near_pad.x2 + ENCLOSURE, near_pad.cy + LINK / 2))

        # SWITCH
        tap = min(index for index in range(1, len(self.tail.strips), 2) if self.tail.strips[index].cx >= ICTL_X)
        ictl_x = self.tail.strips[tap].cx
        switch = canvas.place(self.switch_part, ictl_x - self.switch_part.strips[1].cx, self.bias_y)
        source, drain = switch.strips
        gate = canvas.gate_bar(switch, reach=SWITCH_GATE_REACH)
        column = canvas.strip_vias(switch, 1)
        strap = canvas.rect("Metal2", Box(drain.cx - STRAP_WIDTH / 2, column.y1, drain.cx + STRAP_WIDTH / 2, column.y2))
        canvas.cuts("Metal2", strap)
        canvas.rect("Metal1", Box(source.x1, source.y2 - ENCLOSURE, source.x2, self.vss_row.cy))
        canvas.rect("Metal2", Box(far_pad.x1 - ENCLOSURE, far_pad.cy - LINK / 2, strap.x2, far_pad.cy + LINK / 2))
        toff_x = gate.x2 - STRAP_WIDTH / 2 - ENCLOSURE
        toff = canvas.rect("Metal2", Box(toff_x - STRAP_WIDTH / 2, 0, toff_x + STRAP_WIDTH / 2, gate.y2 + ENCLOSURE))
        canvas.cuts("Metal1", Box(toff.x1, gate.y1, toff.x2, gate.y2))
        canvas.pin("Metal2", "TOFF", Box(toff.x1 - ENCLOSURE, 0, toff.x2 + ENCLOSURE, PORT_DEPTH))

        # ICTL
        # Via1 and Via2 are stacked on the tail's gate bar: the VSS bus leaves no room to set them apart.
        gate = self.tail_gate
        cut = Box(ictl_x - STRAP_WIDTH / 2, gate.y1, ictl_x + STRAP_WIDTH / 2, gate.y2)
        pad = canvas.rect("Metal2", Box(ictl_x - LINK / 2, gate.y1 - ENCLOSURE, ictl_x + LINK / 2, gate.y2 + ENCLOSURE))
        canvas.cuts("Metal1", cut)
        canvas.cuts("Metal2", cut)
        canvas.rect("Metal3", Box(ictl_x - ICTL_WIDTH / 2, 0, ictl_x + ICTL_WIDTH / 2, pad.y2))
        canvas.pin("Metal3", "ICTL", Box(ictl_x - ICTL_WIDTH / 2, 0, ictl_x + ICTL_WIDTH / 2, PORT_DEPTH))

    # VSS
    def vss(self):
        canvas = self.canvas
        for ring in (self.left_ring, self.right_ring):
            for y1, y2 in ((self.plate.y1, self.vcbs.y1 - RING_STACK_GAP), (self.vcbs.y2 + RING_STACK_GAP, self.plate.y2)):
                canvas.stack("Metal1", "Metal5", Box(ring.x1, y1, ring.x2, y2))
        port = Box(VSS_PORT_X, 0, VSS_PORT_X + VSS_PORT_WIDTH, self.ring_top)
        canvas.rect("Metal2", port)
        canvas.cuts("Metal1", Box(port.x1, PSD_MARGIN, port.x2, self.ring_top))
        canvas.pin("Metal2", "VSS", Box(port.x1, 0, port.x2, PORT_DEPTH))


def crossover(canvas, centre, near_band, far_band, jog, near, far):
    """Two nets swap tracks at the centre line: the one on the far track at the left takes the near
    track at the right over a Metal4 jumper, and the other jogs across on Metal3."""
    reach = jog + TRACK_SPACE
    low, high = min(near_band.y1, far_band.y1), max(near_band.y2, far_band.y2)

    # JUMPER
    canvas.rect("Metal3", Box(far[0], far_band.y1, centre - reach, far_band.y2))
    canvas.rect("Metal3", Box(centre + reach, near_band.y1, near[1], near_band.y2))
    canvas.rect("Metal4", Box(centre - reach - JUMPER_REACH, far_band.y1, centre + jog, far_band.y2))
    canvas.rect("Metal4", Box(centre - jog, low, centre + jog, high))
    canvas.rect("Metal4", Box(centre - jog, near_band.y1, centre + reach + JUMPER_REACH, near_band.y2))
    canvas.cuts("Metal3", Box(centre - reach - JUMPER_REACH, far_band.y1, centre - reach, far_band.y2))
    canvas.cuts("Metal3", Box(centre + reach, near_band.y1, centre + reach + JUMPER_REACH, near_band.y2))

    # JOG
    canvas.rect("Metal3", Box(near[0], near_band.y1, centre + jog, near_band.y2))
    canvas.rect("Metal3", Box(centre - jog, low, centre + jog, high))
    canvas.rect("Metal3", Box(centre - jog, far_band.y1, far[1], far_band.y2))


def draw(canvas):
    """Draws vco_core into the canvas's cell."""
    Core(canvas).draw()


def main(path):
    write_cell(CELL, draw, path)


if __name__ == "__main__":
    main(default_path(globals(), CELL))
