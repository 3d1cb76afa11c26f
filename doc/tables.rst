gm/ID tables
============

The sizing tool works from tables of the two kit devices, sg13_lv_nmos
and sg13_lv_pmos, at the process and temperature of each corner of
``signoff/vco.limits.toml`` (tt 27 °C, ss_hot 125 °C, ff_cold -40 °C,
sf 27 °C and fs 27 °C). ``kick lut`` writes them into ``build/lut``, one
file for each device and corner (``sg13_lv_nmos_tt.npz`` and so on), and
``kick.lut`` reads and interpolates them. The tables are generated in the
build and never committed.

Reference device and quantities
-------------------------------

Every table is swept on one finger of 2 µm (``w=2u ng=1 m=1``), the finger
that the pair is drawn from. All currents, conductances, capacitances and
noise densities are stored per µm of gate width, and ``lookup`` multiplies
them by the width asked for. A device of N such fingers (``m=N`` on the kit
device, which is exact) is N times 2 µm wide.

The per-µm values hold for 2 µm fingers only. The tail is drawn from 5 µm
fingers, and the kit's model gives a 5 µm finger more current per µm than
a 2 µm finger at the same bias (the model's width dependence). At tt, L 0.5 µm and
V_DS 0.3 V, the test below measured these ratios of a 5 µm finger to the
table:

======  =====  =====  =====  =====
V_GS    I_D    g_m    C_gg   C_db
======  =====  =====  =====  =====
0.5 V   1.148  1.094  1.006  0.985
0.6 V   1.112  1.063  1.006  0.985
0.8 V   1.069  1.023  1.003  0.980
======  =====  =====  =====  =====

A tail sized from the table therefore carries 7 to 15 % more current than
predicted at the same V_GS, and the sizing must allow for it (or be
checked against a direct run of the drawn fingers).

The kit device is a subcircuit around the PSP 103 OSDI instance
``Nsg13_lv_nmos`` (or ``Nsg13_lv_pmos``), so the op-vars of instance
``xl0`` are saved as ``@n.xl0.nsg13_lv_nmos[gm]``. Each column is the sum of
the op-vars below, divided by the width:

========  ==========  =======================  ===============================================
Column    Unit        PSP 103 op-vars          Meaning
========  ==========  =======================  ===============================================
id        A/µm        ide                      drain terminal current
gm        S/µm        gm                       transconductance
gds       S/µm        gds                      output conductance
gmb       S/µm        gmb                      bulk transconductance
vth       V           vth                      threshold with bulk and drain bias (not scaled)
cgg       F/µm        cgg + cgsol + cgdol      gate capacitance
cgs       F/µm        cgs + cgsol              gate-source capacitance
cgd       F/µm        cgd + cgdol              gate-drain capacitance
cdb       F/µm        cdb + cjd                drain-bulk capacitance
sid       A²/Hz/µm    sid                      white (thermal) noise current density of the drain
========  ==========  =======================  ===============================================

Each table file also holds its axes and a JSON header (``meta``) with the
kit, device, corner, reference device, units, op-var sources, the grid, the
model lines of the corner (``kick.simulate.corner_header``), the ngspice
version and the CPU time of its run.

Sign conventions
----------------

PSP 103 reports its op-vars in the frame of an n-channel device
(``ctype`` is -1 for the pmos), so ``ide``, ``gm``, ``gds`` and ``gmb`` are
positive for both devices in normal operation, and each capacitance between
two terminals is C_xy = -dQ_x/dV_y. Two groupings need care:

- ``cgg``, ``cgs`` and ``cgd`` are the intrinsic capacitances only. The
  overlap and fringe charge sits in ``cgsol`` and ``cgdol``, which for the
  48 µm × 0.13 µm nmos at V_GS 0.7 V, V_DS 0.6 V, V_SB 0.3 V (30.5 fF and
  29.3 fF) is larger than the intrinsic ``cgg`` (19.9 fF). ``cdb`` leaves
  out the drain junction, which sits in ``cjd``.
- The intrinsic ``cgd`` of the pmos is slightly negative in saturation
  (-0.55 fF for the same device and bias, against 23.5 fF in ``cgdol``), so
  only the sum with ``cgdol`` is meaningful.

These values come from the direct operating point of the test module
(``build/lut-test/direct/*_on/direct.out``). The checks against ngspice
below hold every column but V_th to finite differences, AC runs and a
noise run, so the table does not rest on these conventions alone. V_th is
the model's own op-var and is compared only with a direct operating point.

The pmos is swept with its sources turned round, so its table holds
V_SG, V_SD and V_BS on the axes called vgs, vds and vsb, and the same
positive magnitudes as the nmos. Before magnitudes are taken, every column
must be positive wherever V_GS ≥ 0.4 V and V_DS ≥ 0.2 V, so a sign fault
stops the run instead of being folded away. Outside that region the stored
value is the magnitude: at V_DS = 0 the drain current is only gate
tunnelling and junction leakage, which can have either sign, and g_m is
of the same small order.

At high V_DS the drain leakage (GIDL) makes I_D fall with V_GS near 0 V
before it rises, in every pmos table and in the nmos ff_cold table. A
small current can then be met at two gate voltages, and
``vgs_for_current`` returns the crossing on the rising branch.

Grid
----

==========  ==============================================  ======
Axis        Values                                          Points
==========  ==============================================  ======
L           0.13, 0.15, 0.18, 0.2, 0.25, 0.3, 0.4, 0.5,         12
            0.7, 1.0, 1.4 and 2.0 µm
V_GS        0 to 1.6 V in 25 mV steps                           65
V_DS        0 to 1.6 V in 50 mV steps                           33
V_SB        0 to 0.9 V in 0.1 V steps                           10
==========  ==============================================  ======

V_DS reaches 1.6 V because the class-C drains swing above VDD, and 1.6 V
is the kit's safe operating area. V_SB covers the tail node of the pair
(0.1 to 0.55 V), and L reaches 2 µm for the regulator's input pair and
mirrors. The V_GS step is fine enough for cubic interpolation to stay
within 0.4 % in subthreshold, where linear interpolation at 25 mV is 5 to
6 % off (see below).

One ngspice run covers one device at one corner. It holds one copy of the
device for each L on shared gate, drain and bulk nodes, runs a nested DC
sweep of V_GS (inner) and V_DS (outer) for each V_SB (set with
``alter``), and writes one raw file for each V_SB. The raw files are read
with spicelib, and the swept node voltages are checked against the grid
before the raw files are deleted. Each run has its own folder under
``build/lut/run`` with the kit's ``.spiceinit`` and ``set num_threads=1``.

Lookup
------

::

    from kick import lut

    table = lut.load("sg13_lv_nmos", "tt")                  # folder="build/lut"
    table.lookup("gm", l_um, vgs, vds, vsb=0.0, width_um=1.0)
    table.point(l_um, vgs, vds, vsb=0.0, width_um=1.0)      # every column as a dict
    table.gm_id(l_um, vgs, vds, vsb=0.0)                     # 1/V
    table.ft(l_um, vgs, vds, vsb=0.0)                        # Hz, g_m / (2 pi C_gg)
    table.intrinsic_gain(l_um, vgs, vds, vsb=0.0)            # g_m / g_ds
    table.vgs_for_current(id_a, l_um, vds, vsb=0.0, width_um=1.0)

Lengths are in µm, voltages in V (magnitudes for the pmos) and currents in
A. ``lookup`` and the ratios take numbers or numpy arrays, which are
broadcast together. C_gg in ``ft`` includes the overlap and fringe
capacitance, as the op-var ``fug`` of PSP 103 does.

Each axis is interpolated through its four nearest grid points (cubic
Lagrange), with L taken as log L. A point on the grid returns the stored
value exactly. A point outside the grid, a number that is not finite, an
unknown quantity, a width that is not positive, a current outside the
column (``vgs_for_current``), an unknown device (such as
``nokit_lv_nmos``) or corner, and a missing or garbled table each stop
with a ``KickError`` that names the table file and the field (the axis
and the value, for a point outside the grid). Tables are never
extrapolated and never give NaN.

Checks against ngspice
----------------------

``pytest tests/test_lut.py`` builds its own tt tables in ``build/lut-test``
(the V axes above, L of 0.13, 0.15, 0.18, 0.2 and 0.5 µm), compares them
with separate ngspice runs, and writes every figure to
``build/lut-test/checks.txt``. The figures below come from that run
(74 tests passed).

The second calculation takes the pair device (24 fingers, 48 µm × 0.13 µm)
at V_GS 0.7 V, V_DS 0.6 V, V_SB 0.3 V, a grid point, and obtains each
column without the op-vars: g_m, g_ds and g_mb by central differences of
the drain terminal current over ±5 mV, the capacitances from the gate or
drain current of an AC run at 1 MHz with one terminal excited, and the
noise from a ``.noise`` run at 10 GHz of the drain current, less the thermal
noise of the gate resistance (4kT r_g g_m², 3.7 % of the total for the
nmos and 0.05 % for the pmos). The test holds each within 2 %, which a
swapped sign, a missing overlap term or a factor of 2 would all exceed:

=======  =============  ===============  ============  ===============
Column   nmos table     nmos difference  pmos table    pmos difference
=======  =============  ===============  ============  ===============
id       1.8363 mA      0.000 %          1.0032 mA     0.000 %
gm       14.797 mS      -0.001 %         7.3840 mS     0.000 %
gds      0.87631 mS     +0.001 %         0.54378 mS    -0.004 %
gmb      1.5861 mS      -0.001 %         0.98935 mS    -0.006 %
cgg      79.696 fF      0.000 %          68.066 fF     -0.081 %
cgs      48.682 fF      0.000 %          42.768 fF     0.000 %
cgd      29.625 fF      0.000 %          22.990 fF     0.000 %
cdb      15.664 fF      +0.275 %         14.468 fF     +0.012 %
sid      1.9800e-22     -0.320 %         1.7762e-22    -0.516 %
=======  =============  ===============  ============  ===============

The interpolation error is measured against a direct operating point of
the same 48 µm device at five off-grid points. Largest errors of the cubic
interpolation over both devices, with linear interpolation (two points per
axis) from the same run for comparison:

===============================  ================================  ================================
Point (L, V_GS, V_DS, V_SB)      cubic                             linear
===============================  ================================  ================================
0.13 µm, 0.71, 0.63, 0.27 V      below 0.005 %                     I_D 0.36 %
0.13 µm, 0.33, 0.63, 0.27 V      I_D 0.37 %, g_m 0.28 %            I_D 6.0 %, g_m 5.7 %
0.13 µm, 1.13, 0.37, 0.05 V      below 0.01 %                      g_ds 0.95 %
0.5 µm, 0.56, 0.17, 0.43 V       g_ds 3.0 % (pmos), C_gd 0.69 %    g_ds 16 %, C_gd 5.0 %
0.16 µm, 0.61, 0.83, 0.13 V      g_ds 0.76 %, I_D 0.22 %           g_ds 4.7 %, I_D 1.6 %
===============================  ================================  ================================

The test holds I_D, g_m, g_mb and the noise within 1.5 %, g_ds within 5 %,
the capacitances within 0.5 % (C_gd 1 %) and V_th within 0.2 %. g_ds near
the edge of saturation at low V_DS is the least accurate column. The
off-grid L point lies among the short lengths of the test grid. Lengths
between 0.5 and 1 µm, and V_DS below 0.1 V in subthreshold, were not
checked against ngspice.

Two further checks in the same module hold the table's grid points to a
direct operating point within 1e-4 (at a point with V_GS below V_DS, so
that swapped axes would show), and ``vgs_for_current`` for the current of
the direct run at V_GS 0.71 V to within 1 mV.

Sample values
-------------

nmos at tt, L 0.13 µm, W 48 µm (24 fingers), V_GS 0.7 V, V_DS 0.6 V,
V_SB 0.3 V, from ``build/lut/sg13_lv_nmos_tt.npz``:

=============  ==========
Quantity       Value
=============  ==========
I_D            1.8363 mA
g_m            14.797 mS
g_ds           0.87631 mS
g_mb           1.5861 mS
C_gg           79.70 fF
C_gs           48.68 fF
C_gd           29.63 fF
C_db           15.66 fF
V_th           0.4806 V
g_m/I_D        8.06 1/V
f_T            29.6 GHz
g_m/g_ds       16.9
=============  ==========

CPU cost
--------

With the grid above, ``kick lut`` for all ten tables took 73.6 CPU
seconds by its own count on 2026-12-23 (5.7 to 10.1 CPU seconds a table),
and the tables take 197 MB. The figures below are of the grid before L
reached 2 µm. ``kick lut`` for all ten tables took 65.1 CPU seconds by its own count
(ngspice and reading the raw files) and 67.0 CPU seconds by
``/usr/bin/time`` (59.2 s user, 7.8 s system), 34 s wall with two runs at a
time, with ngspice-45 on an AMD EPYC host. Each table took 5.3 to 8.1
CPU seconds, of which 0.7 to 1.7 s is spent reading its raw files. The
tables take 115 MB in ``build/lut``. Other jobs shared the host during
these runs, and an earlier run of the same command took 60.0 CPU seconds.
The test tables cost 2.6 to 4.4 CPU seconds for each device, and the whole
test module took 15 to 19 s on one core (``taskset -c 0``).

Plots
-----

``kick plot`` draws the usual charts from the tables in ``build/lut``
into ``build/plots``: g_m/I_D against I_D/W, f_T against g_m/I_D and
g_m/g_ds against g_m/I_D, one PNG for each chart and device, with a panel
for L 0.13 µm and one for 0.5 µm, at V_DS 0.6 V and V_SB 0, and a curve for
each corner. Each PNG names its generator and tables in the figure and in
its metadata (``Software``, ``Source``). ``--tables`` and ``--out`` choose
other folders.
