Top cell vco
============

The top cell ``vco`` places vco_core, cap_bank and ldo whole with the
kit's inductor3 spiral (``layout/vco.py``, ``xschem/vco.sch``). The spiral
is the PCell at the geometry of design/sizes.toml [tank]: 2 turns of
TopMetal2, 10 µm wide, 2.1 µm apart, 288.09 µm inner diameter (2.8 nH,
"Tank inductor model"). Its centre tap LC sits on VDDT, the regulator's output,
and its substrate pin on VSS. The other cells of the plan (out_buffer,
amp_control, the start-up cells and the supervisor) will join it, so the
nets that they will drive are ports for now.

Floor plan
----------

The spiral sits at the top, and the cell measures 442 µm × 621 µm. The
spiral's leads leave its lower edge, LA and LB on TopMetal1 24.2 µm apart
(centre to centre) and LC on TopMetal2 between them. The bank hangs under
the spiral on the same axis, and the core under the bank, so that VP and
VN are mirror images of each other on the axis. The regulator stands to
the right under the spiral and reaches past its edge, and its VDDT pin
faces the bank.

- LA and LB run down 8 µm and turn outward on a TopMetal1 strap onto the
  bank's VP and VN spines, which are TopMetal1 columns at the bank's
  upper edge.
- A TopMetal2 trunk lies on each spine, joined to it by a column of
  TopVia2, and runs on past the bank's lower edge to a short jog above the
  core. A via stack takes each jog down to the core's Metal5 pin. Over the
  spine the trunk adds no capacitance, because the metal under it is the
  same net.
- VDDT leaves LC on a TopMetal2 bar that crosses both leads, so that VP
  and VN see the same crossing. The bar's right end drops to the
  regulator's VDDT pin, where VSENSE joins it. The bank's supply pin (VDDA
  on the cell) reaches the drop on Metal3.
- The bank's well pin (VDD on the cell) runs on Metal3 to the gap between
  the bank and the regulator, down it on Metal4 and on Metal3 into the
  regulator's VDD pin, which is the block's VDD port.
- A ptap ring with Metal1 over it surrounds the spiral's IND marker
  1 µm outside it, and nothing else lies within the marker. Metal1 links
  tie it to the rings of the bank and the regulator, and the bank's VSS
  pin is tied to the core's ring.

The spiral has an even number of turns, because the PCell carries LC on
the lower edge of its outermost turn and draws each turn's top crossing
toward a next turn. At an odd count the outermost turn's crossing leads
toward a turn that is never drawn, so that turn hangs open from LC and
its crossing leaves a TopVia2 array with no TopMetal2 over it (TV2.d).
``kick size`` refuses an odd count ("Sizing of vco_core", section The
spiral), and section LVS of the spiral below names the cases that show
every turn conducting.

From three turns on, the PCell also leaves an acute TopMetal2 notch at
the underpass of every turn beyond the second (TM2.b). ``layout/vco.py``
finds each notch with KLayout's notch check and fills the box of its 45°
edge, which lies between two parts of the same winding. The drawn 2-turn
spiral has none.

The kit's DRC deck measures TV2.d as an enclosure and so finds nothing
where no metal lies over a via at all. ``scripts/cut_landing.py`` therefore
checks that every cut of a cell lies wholly inside the layers under and
over it, and the tests run it on the four cells.

Every n-well must be tapped from one supply port. The spiral's windings
join VP, VN and VDDT at DC, so a well tapped from VDDT would join both tank
ports to one n-well, which neither the kit's LVS deck (it reads the spiral
as an inductor and an ntap as a device) nor signoff's checks report.
``scripts/well_taps.py`` therefore extracts each cell with the spiral's
metal as wire and checks that the net tapping each n-well carries exactly
one top-level label, VDD or VDDA. The tests run it on the four cells, and
on the top cell with the bank's n-well tapped from VDDT
(tests/faults/well_on_tank_supply.patch), where it reports VN and VP on
the well at (199.195, 142.94).

The kit's LVS deck joins an inductor's lead to its pin only on TopMetal1.
LC is a TopMetal2 lead, so it gets TopMetal1 under its end, with TopVia2 to
the VDDT bar.

Ports
-----

Each port is labelled on metal in the top cell, on the child's pin that it
is.

=========  ===========  ==============================================
Port       On           Until the plan's cells exist
=========  ===========  ==============================================
VDD        ldo          the regulator's pass device and the bank's n-well
VDDA       ldo          the regulator's error amplifier and enable
VSS        core, ldo    one net with the rings and the spiral's guard
VREF       ldo          the divider's reference
PON        ldo          tied to VDDA in the benches (supervisor)
IBIAS      vco_core     the tail mirror's reference
VCBS       vco_core     driven by the benches' ramp (bias_converter)
ICTL       vco_core     left open, the tail at its clamp (amp_control)
TOFF       vco_core     held low (startup_logic)
B0 to B3   cap_bank     the code
VTUNE      cap_bank     fine tuning
VP, VN     straps       the tank, unloaded in the benches. A load here
                        lowers the band, and a buffer's input takes its
                        top at ss_hot below 5.512 GHz.
=========  ===========  ==============================================

VDDT is an internal net. The benches read it as ``x<copy>.vddt`` for the
KICK level, as the bias converter will take it inside the cell.

Own extraction
--------------

Magic cannot extract the spiral, so the top cell is extracted in steps
(Makefile, ``scripts/spiral_netlist.py``):

#. ``cut`` copies build/gds/vco.gds without the inductor3 instance and
   without the top-level TopMetal1, TopVia2 and TopMetal2 inside its
   marker (the notch fills, where there are any) into build/cut/vco.gds.
#. ``schematic`` copies the schematic netlist without its inductor3 line.
#. ``signoff extract`` (signoff/extract_cut.toml) extracts the cut copy
   flat into build/extracted-flat/vco.spice, and its match names the nets
   as the schematic does.
#. ``scripts/group_extracted.py`` groups the identical parallel fingers,
   as for every other cell.
#. ``add`` writes build/extracted-grouped/vco.spice: the grouped netlist
   with the schematic's inductor3 line, its w, s, d and nr_r read back from
   the PCell's label in the GDS (the step fails where they differ from the
   schematic's), ``rscale={rscale}`` on it and ``rscale=1`` on the
   ``.subckt`` line. A bench places a copy with the spiral's R raised by a
   third as ``vco rscale=1.3333``.

The model holds the spiral's capacitance to the substrate (32.6 fF at LA
and at LB), so nothing more is added ("Design review of the plan", R16).
tests/test_spiral_netlist.py holds the capacitance from VP and from VN to
VSS in the final netlist to the cut-away extraction's, with the model
counted once. The PCell's own leads inside the marker (30 µm of
TopMetal1 at LA and LB and of TopMetal2 at LC) are in neither the model
nor the extraction.

LVS of the spiral
-----------------

signoff judges the top cell's LVS with the kit's KLayout deck, because the
cell holds the inductor. In the sign-off run of 2026-12-26 on this tree
(``signoff run signoff/vco.toml``) that deck read the drawn spiral
as 2 turns with w 10 µm, s 2.097 µm and d 288.116 µm, within its 5 %
tolerance of the schematic line (w 10 µm, s 2.1 µm, d 288.09 µm), and
vco matched its schematic with every device and net.

A match of the deck's parameters does not show that every turn carries
current. tests/test_spiral_netlist.py therefore cuts each side of each
turn of the built spiral at mid-height, and every cut parts LC from LA or
from LB. The same cases on the PCell alone find the outermost turn of a
3-turn spiral open (both of its cuts leave LA, LC and LB joined) and every
turn of a 4-turn spiral conducting.

Build
-----

Each layout generator draws its cell through a ``draw(canvas)`` function,
and its script lines stand behind ``main``. ``layout/vco.py`` draws the
three children into cells of its own layout through those functions and
places them, so build/gds/vco.gds holds each child exactly as its own GDS
does (tests/test_hierarchy.py). The Makefile rebuilds the top cell's GDS
when a child's generator changes, and its netlist when a child's schematic
or symbol changes, and the extraction follows the GDS.
