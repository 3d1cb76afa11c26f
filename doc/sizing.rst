Sizing of vco_core (kick size)
==============================

``kick size`` sizes vco_core for the whole band from the specification
(``signoff/vco.toml`` with the locked limits) and a small file of design
targets (``design/targets.toml``), and writes ``design/sizes.toml`` with the
sizes and the predicted figures at every corner. That file is the one place
of the sizes. ``kick apply`` writes them into the xschem schematic, the
layout generator reads them, and ``tests/test_design.py`` fails when the
schematic differs from the file or when ``kick size`` no longer writes
exactly the committed file.

The tool works from the gm/ID tables of ``kick lut`` (doc/tables.rst) and
the relations of ``src/kick/tank.py`` and ``src/kick/classc.py``
(doc/relations.rst). ``kick verify`` holds each relation to an ngspice run
(doc/predicted_vs_ngspice.rst). The same command sizes cap_bank (doc/cap_bank.rst)
and the tank supply regulator ldo (``src/kick/ldo.py``, the note "Tank supply
regulator", section How the tool sizes it), after vco_core, because both take
the core's predictions.

The tank supply
---------------

The core and the bank sit on VDDT, the regulator's output, so the tool
predicts them with the tank's supply in place of each corner's VDD: the
pair's drains and the KICK level of its gates, the bank's bit inverters and
the off switches' nodes all sit at VDDT. VDDT itself follows from the
class-C floor of the core's prediction, which is made on VDDT. The first
pass stands on each corner's VDD, sizes the regulator and takes its VDDT,
and each further pass predicts the core on the VDDT of the pass before,
until the regulator keeps the same divider (at most four passes). On the
present targets the second pass keeps 0.9625 V (the divider of 3 and 4
units on VREF 0.55 V). The regulator itself is sized and predicted at each
corner's own VDD.

The spiral
----------

The tank inductor is the kit's inductor3 PCell. It carries LC on the lower
edge of its outermost turn and draws each turn's top crossing toward a next
turn, so the winding conducts in every turn only at an even number of
turns. At 3 turns the outermost turn hangs open from LC, which the cases
of ``tests/test_spiral_netlist.py`` show on the PCell alone. The tool
therefore takes even turn counts only and refuses an odd one.

For each candidate of the targets (2 and 4 turns, widths of 6, 8, 10 and
12 µm, the PCell's least spacing of 2.1 µm), the tool solves the inner
diameter for the budget's 2.8 nH by the modified Wheeler expression, on the
PCell's 0.01 µm grid and no smaller than the least diameter that the PCell
draws at that width. Of the candidates within the floor plan's outer
diameter of 340 µm, it draws the one of the highest Q at 5.2 GHz and
27 °C:

=============  ===========  ===========  =====  ================
Turns, width   d (µm)       d_out (µm)   Q      C_total / 8 (fF)
=============  ===========  ===========  =====  ================
2, 6 µm        276.17       304.37       15.2   12.2
2, 8 µm        282.41       318.61       19.6   14.2
2, 10 µm       288.09       332.29       23.7   16.3
2, 12 µm       293.29       345.49       27.6   18.5
=============  ===========  ===========  =====  ================

At 4 turns the least diameter of every candidate width already gives more
than 2.8 nH (3.15 nH at 6 µm and 97.82 µm), and 12 µm at 2 turns lies
outside the floor plan, so the drawn spiral has 2 turns of 10 µm at
288.09 µm. C_total / 8 is the spiral's capacitance across the tank. At a
budget of 2.9 nH the same choice left the bank no switch that places the
band with Q 31.5 at B = 1111 (section The capacitor bank), so the budget
is 2.8 nH.

The hardest point
-----------------

Start-up and swing are hardest at ss_hot at B = 1111 (4.4 GHz), with the
inductor R raised by a third ("Design review of the plan", R14, and the
second review's cases 1 and 2). There the tool takes R_p as the drawn
spiral (2 turns, 10 µm, 2.1 µm, 288.09 µm, at 125 °C and rscale 4/3), a
bank of Q 30 holding the capacitance that brings the tank to 4.4 GHz, and a
20 kΩ differential allowance for the buffers. This gives R_p = 664 Ω. Both rows
must hold there with 15 % margin:

- loop gain g_neg R_p at the KICK point (VCBS and the drains at VDDT, tail at its clamp) of
  at least 2 × 1.15 = 2.3, the startup_margin row;
- swing of at least 0.8 × 1.15 = 0.92 V with the pair's class-C current,
  the swing row.

The bank's Q at B = 1111 of at least 30 at ss_hot is written into the sizes
file as a requirement of the cap_bank cell, which the bank's own sizing
meets with 10 % to spare (section The capacitor bank).

How the tool predicts
---------------------

KICK point. The tail current is the mirror's (IBIAS × 54, from the
tables at the mirror's own V_GS and the tail's V_DS). The tail node is
solved where the two pair devices, gates and drains at VDDT, carry that
current. g_m, g_ds and the capacitances come from the tables at that bias.
k follows from C_c (the kit's cap_cmim formula at the corner's cap case),
C_gs, C_gd, C_gb and the layout's wiring capacitance, which the targets give
per µm of pair width from an extraction of the cell. g_neg = (k g_m - g_ds)/2.

Class-C steady state. With the gates at VREF, one device's current is
taken from the tables over a whole cycle, its gate at VREF - k a cos θ and
its drain at VDDT + a cos θ (a the per-side amplitude). The tail node is
solved where the pair's average current equals the tail's own current at
that V_DS, so the current falls below the clamp when the tail leaves
saturation. The amplitude is the largest a at which the fundamental of the
device current times R_p gives back 2a. The class-C balance
VREF + k a - (V_GS,peak + V_DS,sat) is reported at the regulated amplitude
of 0.95 V at every corner.

The tables are swept on a 2 µm finger written as Magic extracts it
(pre_layout=0 and shared diffusions), because sign-off simulates the
extracted netlist. A schematic-style finger (pre_layout=1) gave about 30 %
more gate-drain overlap, which took 0.06 off k.

Choice
------

The tool walks the pair widths of the targets (48, 64, 80 and 96 µm, whole
fingers in each of the four parts of the common-centroid row) and, for
each, the coupling capacitor sides (10 to 16 µm). It takes the first pair
and C_c that reach the loop gain with k between 0.4 and 0.7, then the
lowest VREF of the targets (0.55 to 0.75 V) that reaches the swing. The
upper bound on k holds the gate-drain stress at the regulated amplitude
within 1.6 V (1.54 V predicted at ff_cold).

``kick size`` on the tree of this note printed, in its pass on VDDT (hardest
loop gain and k of each candidate at ss_hot):

==========  ======  ======  ======  ======  ======  ======  ======
Pair, C_c   10 µm   11 µm   12 µm   13 µm   14 µm   15 µm   16 µm
==========  ======  ======  ======  ======  ======  ======  ======
48 µm       1.54    1.70    1.84    k 0.71  k 0.74  k 0.77  k 0.79
64 µm       1.44    1.64    1.81    1.96    2.09    k 0.71  k 0.74
80 µm       1.31    1.53    1.73    1.91    2.07    2.21    2.33
==========  ======  ======  ======  ======  ======  ======  ======

Entries marked with k lie outside the target range. The pair of 80 µm with
C_c of 16 µm (k 0.69) is the first to reach 2.3, and VREF 0.55 V already
gives 1.05 V of swing at the hardest point. With the former 3-turn spiral
of 2.9 nH the same pair reached 2.34 and 1.06 V on VDDT, and 2.39 and
1.11 V on the shared supply (commit 455aa3e). The old core (48 µm, 10 µm)
gives a loop gain of 1.59 there and no class-C oscillation at VREF 0.60 V
in the tool's model.

Predicted figures
-----------------

At the hardest point (``design/sizes.toml``, table ``hardest``):

=====================  ==========
Figure                 Predicted
=====================  ==========
R_p                    664 Ω
loop gain (KICK)       2.33
class-C swing          1.05 V
pair current           1.90 mA
tail node, class-C     0.15 V
growth time constant   0.47 ns
bank capacitance       312 fF differential
=====================  ==========

This point has no bench yet: the bank comes with the next cell, and the
vco_core_loop bench moves to B = 1111 then. ``kick verify`` runs the
hardest point with a capacitor and a series resistor standing for the
bank.

On the stated tank, the predictions of the sizes file of commit 455aa3e
against the sign-off run on that tree (extracted, grouped netlist), with the
core on the shared supply before the tank moved to VDDT. The same figures on
VDDT are compared in doc/predicted_vs_ngspice.rst:

=======  ===============  ===========  ===============  ===============  ===============
Corner   g_neg held (mS)  k            loop gain low-Q  swing (V)        VDD current (mA)
=======  ===============  ===========  ===============  ===============  ===============
tt       4.28 / 4.24      0.657/0.654  6.90 / 6.78      2.16 / 2.23      2.29 / 2.17
ss_hot   3.58 / 3.54      0.688/0.685  4.21 / 4.13      1.78 / 1.78      2.06 / 2.00
ff_cold  4.84 / 4.79      0.621/0.618  10.5 / 10.3      2.47 / 2.58      2.55 / 2.40
sf       4.32 / 4.27      0.659/0.655  6.96 / 6.84      2.17 / 2.25      2.24 / 2.12
fs       4.33 / 4.28      0.655/0.651  6.96 / 6.84      2.14 / 2.21      2.35 / 2.22
=======  ===============  ===========  ===============  ===============  ===============

Each cell gives the prediction first. The negative conductance is held to
its prediction by the gneg_error row (1.1 % at every corner in that run).
The class-C swing and current are predicted within 7 %. Beyond the class-C
bound the drain falls below the tail node, and the device then conducts
backwards with its drain as the source. The tool's cycle carries that
current. Without it the swing came out 16 % high at ff_cold and the
amplitude check of ``kick verify`` missed by up to 22 %.

The capacitor bank
------------------

``kick size`` then sizes cap_bank (doc/cap_bank.rst) for a band of 4.70 to
5.70 GHz at tt (targets ``[bank]``). ff_cold lies about 3 % higher and
ss_hot about 1.5 % lower, which leaves about 2 % to the 4.888 GHz and
1 % to the 5.512 GHz edge of the specification at those corners. The fixed
capacitance across the tank holds the pair, the spiral and the top cell's
own VP and VN wiring (``layout.top_tank_wiring_f``, 5.65 fF, from the
extracted vco; doc/tuning.rst, section Cost of the top cell's wiring). The switch and the varactor come from
``src/kick/decks/bank_devices.sp``, an AC run at each corner of a 10 µm
switch (on resistance with its gate at VDDT, both nodes together off at
VSS gate and at VDDT and 0.12 V either side) and of the varactor's gate capacitance from
-1.5 to 2.5 V. The layout allowances of the targets come from the extracted
cell (switch nodes to ground and to each other, VP and VN, the varactor
gates).

The tool works from the differential admittance of the whole bank
(``kick.bank.admittance``):

- an on bit is its two cap_cmim in series with the switch's R_on, an off
  bit its cap_cmim in series with the off node, which also sees twice the
  coupling between the two nodes and the bias resistor;
- C_D is two cap_cmim across the tank;
- the varactor is C_M in series with the gate node, whose capacitance is
  the describing function of the C(V) curve at the gate's share of the swing,
  C_eff = (1/π) ∫ C(V + A cos θ) sin²θ dθ, with the gate resistor to VTUNE.

For each switch of 1, 2, ... fingers at the LSB (twice as many at each bit
up), it solves the LSB step, the varactor fingers (1.6 LSB steps of fine
range at the top code, at a differential swing of 2.0 V) and C_D (B = 0000 at
VTUNE 0.2 V on 5.70 GHz) so that B = 1111 at VTUNE 1.0 V lands on 4.70 GHz.
It takes the first switch whose bank holds Q 31.5 (30 and 5 %) at B = 1111
at ss_hot, at both ends of VTUNE, at the bank's own frequency. ``kick size``
printed on the tree of this note:

=============  ===================  =========
LSB fingers    Q at B = 1111        C_on/C_off
=============  ===================  =========
1              9.6                  5.77
2              16.3                 4.51
3              21.5                 3.82
4              25.5                 3.40
5              28.9                 3.10
6              31.7                 2.87
=============  ===================  =========

With the switches' gates at VDDT instead of the supply the Q of every
switch falls, by a fifth at 5 fingers (35.7 on the shared supply), and
7 fingers no longer place the band, so the margin above the Q of 30 is 5 %
(design review P2). With the top cell's wiring counted the band of 4.65 to
5.70 GHz left 6 fingers at Q 30.8, so the band starts at 4.70 GHz (design
review P3). The chosen bank has switches of 6, 12, 24 and
48 fingers of 2 µm, bit capacitors of 3.97, 5.57, 7.85 and 11.08 µm, C_D of
two 2.97 µm cap_cmim and a varactor of 9 fingers (L 0.5 µm) behind
12.2 µm C_M. Its C_on/C_off of 2.87 lies below the architecture's 5.6. The 5.6 of the budget was the
ratio that leaves room in the band for the off bits, and the tool places
the band with the off bits, C_D and the varactor as they are, so the ratio
is a result here and Q is the requirement. The sizes file's
``[predicted_bank.<corner>]`` tables hold the band, the overlap, the Q and
the loop gain at B = 1111 at every corner, and
doc/predicted_vs_ngspice.rst compares them with the benches.

Pushing
-------

The supply reaches the tank only through VDDT, so the tool predicts
df/dVDDT and multiplies it by the regulator's line sensitivity. df/dVDDT is
-f/(2 C) times the slope of the tank's capacitance with VDDT, at VTUNE
0.6 V and at B = 0000 and B = 1000. The slope has two parts, each a central
difference over 0.12 V either side of VDDT: the pair's drains (C_db, and
C_gd counted (1 + k)² because it moves k as well, from the tables at the
class-C tail node) and the off switches' nodes, whose junctions sit in
series with their bit capacitors. The line sensitivity is kick.ldo's at the
steady current between 1.08 and 1.20 V, the larger step, which is the
pushing row's lower step. The tool refuses a pushing row whose lowest
supply is not the regulator's ``vdd_min_v``. At tt it predicts
df/dVDDT of 104.3 MHz/V at B = 0000 (63.6 of it from the drains) and a
pushing of 2.01 MHz/V, in ``[predicted_bank.<corner>]``.

Speed
-----

``python3 scripts/bench_sizing.py`` compares the tables' search for the pair
width with an ngspice-in-the-loop search of the same candidates. For each
width, the ngspice search runs one AC deck of the pair (its fingers written
as Magic extracts them, with the same wiring allowances) against the
hardest tank, with the tail held at the tool's KICK voltage and the bank
capacitance that the tool asks for. Both stop at the first width that
reaches the loop gain of 2.3 with the chosen C_c of 16 µm, and neither
applies the k range. A run on 2026-12-23 with the tables and sizes of
commit 455aa3e printed:

=========  ==========  =========
Pair       tables      ngspice
=========  ==========  =========
48 µm      2.282       2.265
64 µm      2.366       2.347
=========  ==========  =========

Both searches answer 64 µm (difference 0 µm). The tables took 0.44 CPU s
and ngspice 0.69 CPU s, a ratio of 1.6. The AC decks are small, so the
tables gain little here. They gain where the figure needs a transient: the
class-C swing takes the tool about 1 s a point, against 15 to 60 CPU s for a
settled transient of 75 to 300 ns of one grouped core copy (at about 0.2 CPU s
per simulated nanosecond).
