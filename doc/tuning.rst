Tuning and pushing of vco_core with cap_bank
============================================

The tuning rows are judged on the extracted vco_core with the extracted
cap_bank (doc/cap_bank.rst) and the stated inductor model
(``models/stated_tank.lib``, subcircuit ``stated_inductor``: the spiral of
``models/inductor3.lib`` and the trrandom start-up current, with no fixed
capacitor). Every supply pin is tied to the one supply through zero-volt
sources. The drawn spiral and its wiring come with the top cell.

Benches
-------

``benches/tuning.sp`` runs one transient of 220 ns at each corner with a
maximum step of 0.8 ps (T/200 at 6 GHz). The nominal copy steps through five
operating points. The frequency of each comes from the rising crossings of
0.1 V over 100 cycles inside its own window.

============  =========  ==========  ===================================
Point         B3..B0     VTUNE       Window
============  =========  ==========  ===================================
b1111_vt10    1111       1.0 V       60 to 85 ns, after the KICK ramp
b0001_vt10    0001       1.0 V       100 to 120 ns
b0000_vt10    0000       1.0 V       125 to 145 ns
b0000_vt02    0000       0.2 V       175 to 195 ns, 30 ns after VTUNE
b0001_vt02    0001       0.2 V       200 to 220 ns
============  =========  ==========  ===================================

f_low is the first point and f_high the fourth. band_overlap is the overlap
of the fine-tuning ranges of B = 0000 and B = 0001 over the wider of the two,
the top of the band, where the step between codes is largest ("Design review
of the plan", R10). A second copy with the inductor R raised by a third sits
at B = 1111 and VTUNE 1.0 V throughout, the hardest point for the swing
(R14), and is read in the last window. swing_min_v, i_core_ma and v_device_v
take the worst of every window of both copies, and v_plate_min_v the lowest
switch node of any bit while it is off.

``benches/pushing.sp`` holds one copy at VTUNE 0.6 V and steps the tied
supply to {vdd} - 0.12 V, {vdd} and {vdd} + 0.12 V at B = 0000 and at the
middle code B = 1000, six windows in one transient of 280 ns, each change
moving one thing only. The locked row runs it at vdd = 1.2 V at every
corner's process and temperature. mhz_per_v is the largest magnitude of
df/dVDD between neighbouring supplies. The deck sets reltol 1e-4, because at
the default the stand-in test bench, whose true pushing is zero, read
10.5 MHz/V. The calibration deck of R11 (an ideal LC tank and a negative
resistor that the supply does not reach) is built by
``tests/test_benches.py`` from the pushing deck itself, with its circuit
section replaced, and must print under 5 MHz/V.

The core bench (``benches/core.sp``) now loads the pair with the stated
inductor and cap_bank at B = 1111 and VTUNE 1.0 V, nominal and low-Q, so
startup_margin is judged at the lowest frequency with the bank's loss (the
second review of the plan, case 2).

Results
-------

The sign-off run of 2026-12-23 on the tree committed with this note
(``signoff run signoff/vco.toml``, extracted and grouped netlists, 2 cores)
gave:

=========  =======  ========  =====  ===========  ==========  ===========  ============  ===========
Corner     f_low    f_high    range  band         swing_min   i_core       plate_min     v_device
           (GHz)    (GHz)     (%)    overlap (%)  (V)         (mA)         (V)           (V)
=========  =======  ========  =====  ===========  ==========  ===========  ============  ===========
tt         4.629    5.642     19.7   32.3         1.98        2.40         0.353         2.60
ss_hot     4.514    5.558     20.7   29.9         1.31        2.09         0.280         2.19
ff_cold    4.767    5.746     18.6   33.9         2.40        2.61         0.449         2.96
sf         4.634    5.647     19.7   33.0         1.99        2.36         0.346         2.61
fs         4.624    5.637     19.7   31.3         1.97        2.44         0.362         2.59
=========  =======  ========  =====  ===========  ==========  ===========  ============  ===========

Every tuning row holds at every corner: the band covers 4.888 to
5.512 GHz with the least margin at ss_hot for f_high (46 MHz) and at
ff_cold for f_low (121 MHz), and the smallest swing is that of the low-Q
copy at ss_hot and B = 1111 (1.31 V against 0.8 V, design review R14).
device_stress is a stretch row and is missed, because the amplitude is not
regulated until amp_control exists. startup_margin at B = 1111 with the
bank's loss was 2.69 at ss_hot (4.71 at tt, 7.51 at ff_cold, 4.75 at sf,
4.76 at fs), and gneg_error 1.05 to 1.09 %. With the bank at B = 0000 and
VTUNE 0.2 V instead (``make study-core-b0000``, outside CI) the loop gain
was 7.41 at tt, 4.56 at ss_hot, 10.95 at ff_cold, 7.50 at sf and 7.45 at fs.

Pushing
-------

The pushing row is missed at every corner (same sign-off run):

=========  ===============  ===============  ===============  ===============  ============
Corner     B = 0000, low    B = 0000, high   B = 1000, low    B = 1000, high   mhz_per_v
=========  ===============  ===============  ===============  ===============  ============
tt         64.6             95.2             54.3             51.5             95.2
ss_hot     82.0             82.8             58.2             72.5             82.8
ff_cold    68.5             133.9            70.6             58.7             133.9
sf         67.7             88.9             50.1             49.6             88.9
fs         60.0             101.8            58.0             54.1             101.8
=========  ===============  ===============  ===============  ===============  ============

Low is the step from 1.08 to 1.20 V and high from 1.20 to 1.32 V, in MHz/V;
the frequency rises with the supply in every case. The calibration deck
reads 0.18 MHz/V, so the figures are the circuit's. ``kick size`` predicts
98 MHz/V at B = 0000 at tt from the capacitances that the supply biases: 63
from the pair's drains, where the gate-drain overlap falls with V_DG and
counts (1 + k)² because it also moves k, and 35 from the off switch nodes
on VDDA. An AC run of the extracted cells with the tail node held gives
92 MHz/V (doc/predicted_vs_ngspice.rst, section Pushing). The drains alone
exceed the row at the top of the band, so the row cannot be met by sizing
the bank (design review P1). The transient figures also carry the
unregulated amplitude, which grows with the supply.

Coverage of the band
--------------------

``make study-tuning`` (``scripts/study_tuning.py``, outside CI) runs every
code at both ends of VTUNE on the extracted vco_core and cap_bank with
the stated inductor at tt, ss_hot and ff_cold. Each code has a transient
of its own, which starts from the tuning bench's KICK ramp, holds VTUNE at
0.2 V and then at 1.0 V, and counts 100 cycles in a 25 ns window after
each setting has settled. An earlier form that stepped all 16 codes in one
transient stopped with "timestep too small" at a code step, so every code
now starts afresh. The figure below is from the run of 2026-12-23 on this
tree, 48 transients three at a time, and ``doc/tuning_coverage.png`` is
written by the script.

.. image:: tuning_coverage.png

========  ========  ========  ===========  ==========  =============  ========
Corner    f_min     f_max     Smallest     Between     Band           CPU s
          (GHz)     (GHz)     overlap (%)  codes       4.888 to 5.512
========  ========  ========  ===========  ==========  =============  ========
tt        4.629     5.643     28.3         0011/0100   covered        3168
ss_hot    4.513     5.560     27.6         0001/0010   covered        2690
ff_cold   4.768     5.746     27.7         0011/0100   covered        2650
========  ========  ========  ===========  ==========  =============  ========

The codes fall in frequency in monotonic steps of 0.9 to 1.5 % at every
corner, and the fine range of each code is 1.6 to 2.2 % of its frequency,
so every pair of neighbouring codes overlaps and the union of the fine
ranges holds the band without a gap at all three corners. The smallest
overlap lies in the middle of the band, not only between B = 0000 and
B = 0001 where the band_overlap row takes it, and it still exceeds that
row's 20 %. The smallest differential peak of the 96 points is 1.62 V at
ss_hot. The study costs about 8500 CPU seconds, which is why it stays
outside CI.

Cost of the benches
-------------------

One core copy with the bank costs about 0.78 CPU s for each simulated
nanosecond, against about 0.25 for the core alone. Measured on this
machine, one corner costs about 340 to 370 CPU s for the tuning bench
(two copies, 220 ns), 240 to 330 CPU s for the pushing bench (one copy,
280 ns, reltol 1e-4) and about 1.3 CPU s for the core bench. The sign-off
run above took 2682 s of wall time on 2 cores, with the kit's DRC of both
cells running beside the benches.
