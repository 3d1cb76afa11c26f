Tank inductor model
===================

The tank inductor is the kit's inductor3 spiral on TopMetal2, drawn as a
2-turn octagon with 10 µm width, 2.1 µm spacing and 288.09 µm inner
diameter, which ``kick size`` chooses ("Sizing of vco_core", section The
spiral). Its centre tap LC sits on VDDT and its fourth pin B is the
substrate (VSS).
In simulation it is replaced by the lumped subcircuit ``inductor3`` in
``models/inductor3.lib``, which takes the same pins and parameters as the
kit's xschem symbol, so a schematic netlists unchanged against it.

Circuit
-------

Each half of the winding is a series L and R with a shunt C to the
substrate at both ends. A K element couples the two halves::

    LA ---- L1 ---- R1 ----+---- R2 ---- L2 ---- LB
    |                      | LC                  |
    C1                   C2, C3                  C4
    |                      |                     |
    B                      B                     B

    K1 couples L1 and L2 with k

The dots of L1 and L2 are placed so that a differential current
(LA to LC to LB) sees aiding flux, so the inductance between LA and LB
is 2 L_half (1 + k).

The instance line is the one that xschem writes for the kit symbol::

    XL1 VP VDDT VN VSS inductor3 w=10e-6 s=2.1e-6 d=288.09e-6 nr_r=2 m=1

The optional parameter ``rscale`` (default 1) multiplies both series
resistors. Every swing and start-up figure is run once more with
``rscale=4/3`` to stand in for the substrate eddy loss, which the model
leaves out.

Note that ngspice passes ``m`` of an X line to every element inside the
subcircuit. It divides L and R by it and multiplies C, but builds the
mutual inductance of the K element from the undivided L. Only ``m=1``
therefore gives a valid inductor. With ``m=2`` a 3-turn spiral of 8 µm
width and 150 µm diameter read 2.01 nH instead of the 1.45 nH of two
spirals in parallel. We never
set ``m`` on our own subcircuits, and the model does not use it.

Geometry
--------

The kit's PCell (``inductors_code.py``) draws the innermost turn with its
inner edges at ±d/2 and adds w + s to each side for every further turn,
so ``d`` is the inner diameter, flat to flat, and ``nr_r`` is the number
of turns. The kit's LVS extraction (``custom_extractor.lvs``) computes
``d`` the same way, from the outer extent less 2 (n - 1) s and 2 n w.
The model uses this meaning throughout. Lengths are in metres, as the
symbol passes them.

Expressions
-----------

Inductance follows the modified Wheeler expression for an octagon (Mohan
et al., "Simple accurate expressions for planar spiral inductances",
K1 = 2.25, K2 = 3.55)::

    d_out   = d + 2 n w + 2 (n - 1) s
    d_avg   = (d + d_out) / 2
    fill    = (d_out - d) / (d_out + d)
    L_diff  = K1 µ0 n² d_avg / (1 + K2 fill)
    L_half  = L_diff / (2 (1 + k))

The coupling k = 0.67 comes from a filament calculation (Neumann integral)
of the two interleaved half windings of the drawn octagon, with four
filaments across the width and the crossings and leads left out
(``python3 scripts/inductor_coupling.py --turns 2 --width 10e-6 --inner
288.09e-6``), which gives 0.672. k follows the geometry (0.634 at 2 turns
of 8 µm and 150 µm, 0.78 at 4 turns), so the model's value holds for the
drawn spiral only. The differential inductance does not depend on k. The
calculation's total inductance of 2.678 nH lies 4.4 % below the modified
Wheeler figure, which makes it a second method for the inductance of the
drawn spiral.

Resistance is taken over the centre line of the octagon turns. An octagon
of flat-to-flat width D has a perimeter of 8 (√2 - 1) D, and the centre
line of turn i (counted from 0 inside) has D = d + w + 2 i (w + s)::

    length  = 8 (√2 - 1) (n (d + w) + n (n - 1) (w + s))
    δ       = sqrt(R_sheet t / (π f µ0))          at f = 5.2 GHz
    F_skin  = t / (2 δ (1 - exp(-t / 2δ)))
    R_half  = rscale F_skin R_sheet (length / 2) / w

The skin factor assumes current on both broad faces of the strip, because
TopMetal2 has no plane near it. A single-face factor (t / δ over
1 - exp(-t/δ), as for a strip over a ground plane) would be 2.61 instead
of 1.71 and would bring Q at 5.2 GHz to about 14.7 (the deck's 22.6
times 1.71/2.61, not simulated), under the 15 that the tank needs. The
factor is fixed at 5.2 GHz and 27 °C, so R does not change with frequency
and only the resistor's tc1 (3800 ppm/K, tnom 27 °C) moves it with temperature. The
crossings, the TopVia2 arrays and the leads add resistance that the model
leaves out.

Capacitance to the substrate is the metal area times the area capacitance
plus the fringe capacitance along the inner and outer edge of the winding::

    C_total = C_area length w + C_fringe 8 (√2 - 1) (d + d_out)
    C_end   = C_total / 4

The edges between turns are not counted, because the 2.1 µm gaps are
small against the height of TopMetal2 over the substrate (about 11 µm).
Each half carries C_total / 2, split equally between its ends, so LC sees
2 C_end. The capacitance between turns is left out.

Kit data
--------

=====================================  =============  ==================================================================
Figure                                 Value          Source under $PDK_ROOT/ihp-sg13g2/libs.tech
=====================================  =============  ==================================================================
TopMetal2 sheet resistance             11 mΩ/sq       ``parasitics/itf/sg13g2_typ.itf`` (RPSQ), ``magic/ihp-sg13g2-extract.tech`` (resist metal7)
TopMetal2 thickness                    3.0 µm         ``parasitics/itf/sg13g2_typ.itf``
TopMetal2 to substrate, area           3.233 aF/µm²   ``magic/ihp-sg13g2-extract.tech``, nominal, topmetal2->subs
TopMetal2 to substrate, fringe         31.175 aF/µm   ``magic/ihp-sg13g2-extract.tech``, nominal, topmetal2->subs
Meaning of d and nr_r                  inner, turns   ``klayout/python/sg13g2_pycell_lib/ihp/inductors_code.py``
=====================================  =============  ==================================================================

The temperature coefficient of 3800 ppm/K is the project's figure from the
architecture. We did not find it in the kit's text files.

Values
------

The drawn spiral gives the values below. d_out is 332.29 µm, d_avg
310.19 µm, the fill ratio 0.0712, the centre line 2055.8 µm and the metal
area 20558 µm².

=============================  ==============
Quantity                       Drawn spiral
=============================  ==============
L_diff at 100 MHz              2.800 nH
L_half                         0.838 nH
k                              0.67
Skin depth, skin factor        1.27 µm, 1.71
R (LA to LB) at 27 °C          3.86 Ω
R (LA to LB) at 125 °C         5.29 Ω
R at 27 °C with rscale 4/3     5.14 Ω
C per end (C_end)              32.6 fF
Q at 5.2 GHz, 27 °C            22.6
Q at 5.2 GHz, 125 °C           16.4
Q at 5.2 GHz, 27 °C, rscale    16.9
=============================  ==============

Each half carries half of the R figures. C_total is 130.6 fF, of which
66.5 fF is area and 64.1 fF is fringe.

The numbers in the table come from the deck ``tests/cases/inductor3_ac.sp``,
run by ``tests/test_inductor_model.py`` at the geometry of
design/sizes.toml [tank]. The deck drives 1 A AC between LA and LB with LC
and B at ground (LC is the AC ground of the tank). L_diff is Im(Z)/ω and R
is Re(Z) at 100 MHz, and Q is Im(Z)/Re(Z) at 5.2 GHz, all with the shunt
capacitors in place. k is read back as L_diff / (2 L_half) - 1, so it shows
that the K element acts.

Checks
------

The tests hold L_diff of the drawn spiral to the budget's 2.8 nH within
10 %, k to 0.67, and show that 4 turns at the same width and diameter give
more than three times the budget. They hold Q at 5.2 GHz and 27 °C to at
least 15, R at 27 °C to the hand figure from the geometry, R at 125 °C to
(1 + 0.0038 × 98) R(27 °C) and R with ``rscale=4/3`` to 4/3 R(27 °C),
each within 1 %. A missing model file, a line that ngspice cannot parse
and a deck that prints nothing must each fail the run.

Limits
------

- Substrate eddy loss is not modelled, which ``rscale=4/3`` covers.
- R is frequency-independent and evaluated at 5.2 GHz only. At the lowest
  code (4.4 GHz) the skin factor would be about 4 % lower.
- The skin factor does not follow temperature. At 125 °C the deeper skin
  would lower it from 1.71 to 1.59, so the model's R is about 7 % high there.
- Crossings, leads, vias and the capacitance between turns are left out.
