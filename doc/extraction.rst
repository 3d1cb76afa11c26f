Extracted netlists
==================

Sign-off simulates every cell on our own extracted netlist, which is
Magic's extraction with its identical parallel kit MOS fingers grouped into
one line with m=N. Magic writes each finger as its own device, so vco_core
holds 136 PSP instances (104 before the pair was widened to 80 µm) where
the schematic has five. The kit's MOS
subcircuit passes m to the model's mult, so a line with m=N is exactly N
such fingers in parallel at nominal, and the simulator evaluates the model
once instead of N times.

Flow
----

``make extracted`` builds both netlists for every cell:

=================================  ==============================================
File                               Contents
=================================  ==============================================
build/extracted-flat/CELL.spice    Magic's extraction, from ``signoff extract``
                                   on ``signoff/extract.toml``
build/extracted-grouped/CELL.spice the same with the fingers grouped, written by
                                   ``scripts/group_extracted.py``
=================================  ==============================================

The top cell vco holds the kit's inductor3 spiral, which Magic cannot
extract. Its flat netlist is the extraction of a copy with the spiral cut
away (``signoff/extract_cut.toml``), and its grouped netlist has the
schematic's inductor line added with the drawn geometry
(doc/top_cell.rst, section Own extraction).

``signoff/extract.toml`` lists the cells of ``signoff/vco.toml`` but vco, and has no
``extracted`` key, because ``signoff extract`` on a configuration that names
our netlist checks and copies that netlist instead of extracting. Only
Magic's flat output is grouped. The script refuses a file whose first line
does not say that Magic extracted it, and a file that it has grouped
already, because ngspice takes the last of two m= on one line and a netlist
grouped twice would silently lose fingers.

Grouping
--------

Two fingers are grouped when they are the same kit MOS device (one of the
subcircuits with pins d g s b in the kit's model files) on the same nets
with the same parameters. Drain and source may be taken in either order, in
which case ad is compared with as and pd with ps. Every parameter is compared
as a number, so ``2u`` and ``2e-6`` are the same width. A parameter that is
absent is not taken as equal to the kit's default. Nothing is merged across
models, sizes or nets.

The grouped line keeps the first finger's name, nets and parameters, with
m set to the sum of the counts, and a comment line above it lists the
fingers it holds. A finger with no twin is kept as written. Every other line
is kept as it is: capacitors, resistors, Rfloat lines, cap_cmim, rppd and
any subcircuit of our own, which never receives m=. A garbled device line,
an unknown parameter or a missing file stops the script with the file and
line named, and nothing is written.

For vco_core with its 80 µm pair the 136 fingers become eight lines (the
table gives the counts of ``make extracted`` on commit 455aa3e):

=====================  ==============  =====  =========================================
Device                 Size            m      Why it is a group of its own
=====================  ==============  =====  =========================================
MT (tail)              5 µm / 0.5 µm   52     inner fingers
MT (tail)              5 µm / 0.5 µm   2      fingers at the row's ends, larger area
MR (mirror diode)      5 µm / 0.5 µm   1      other nets
M1, M2 (pair)          2 µm / 0.13 µm  32     inner fingers, each device
M1, M2 (pair)          2 µm / 0.13 µm  8      fingers at the ends of a part, each device
MOFF                   2 µm / 0.13 µm  1      other nets
=====================  ==============  =====  =========================================

Exactness and speed
-------------------

``python3 scripts/bench_grouping.py`` runs the spec group of sign-off once
on each netlist and compares every figure that each bench printed at every
corner. On the vco_core of commit 52e363e (tuning and vco_core_loop
benches, five corners) on a machine with 8 cores:

==========  ============  ===========  ==========================
Netlist     CPU time      Wall time    Figures
==========  ============  ===========  ==========================
flat        2791 s        576 s        reference
grouped     223 s         47 s         within 3.2e-7 of the flat
==========  ============  ===========  ==========================

The grouped netlist takes 12.5 times less CPU time. The test
``tests/test_grouped_netlist.py`` runs the vco_core_loop bench at tt on
both netlists and holds every printed figure to six significant digits,
and checks that both netlists hold the same number of fingers of each
size.

Mismatch
--------

The mismatch rows (mismatch_t_start and bias_error, 10 samples at tt) run
on the grouped netlist, and the grouped netlist is not the same draw as
Magic's flat one. The kit's mismatch model draws the width and length
offsets once for each instance and divides only the threshold (delvto) and
mobility (factuo) sigmas by the square root of m W L. One m=N line therefore
carries a single length offset for all N fingers, as the schematic's single
multi-finger device does, while the flat netlist averages N independent
offsets. At the pair's short length the length term dominates, so the
grouped netlist spreads wider.

``tests/test_mismatch_grouping.py`` holds this for one device of 16 fingers
of 2 µm / 0.13 µm at V_GS 0.7 V and V_DS 0.6 V (tt, 27 °C). The expected
spreads come from the sensitivities of I_D to L, W, delvto and factuo at
that point (finite differences in ngspice) combined with the kit's sigmas.
Each sampled spread (300 samples of each form at seed 1) must lie within
three standard errors of its prediction:

================  ==============  ===============  ===============
Form              Predicted σ/I   Band             Sampled σ/I
================  ==============  ===============  ===============
16 lines          1.47 %          1.29 to 1.65 %   1.49 %
one m=16 line     1.98 %          1.74 to 2.23 %   1.93 %
================  ==============  ===============  ===============

For a single finger the length term is 1.35 % and the threshold term
5.63 %. Spread over 16 fingers, the threshold term falls to 1.41 %, which
is now about the size of the length term, so the length offset that the m=16
line does not average is what widens its spread.

The mismatch rows are therefore judged on the netlist with the wider
spread, which is the pessimistic choice. A row missed there may still hold
on the flat netlist, which should be run before the design is changed for
such a miss. In vco_core each pair device falls into an m=16 and an m=8
line, so its spread lies between the two forms of the table.
