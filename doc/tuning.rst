Tuning and pushing of the top cell
==================================

The tuning rows are judged on the extracted top cell vco (doc/top_cell.rst):
vco_core, cap_bank (doc/cap_bank.rst) and ldo with the drawn inductor3
spiral and the wiring between them, extracted by our own steps, with the
spiral's model from ``models/inductor3.lib``. Each bench places the
start-up current (``tank_noise`` of ``models/stated_tank.lib``) across the
copy's VP and VN. The tank sits on VDDT, the regulated tank supply, which
the copy's own ldo makes from VDD (the note "Tank supply regulator"). VDDT
feeds the centre tap and the bank's supply pin (its bit inverters and the
pull-ups of the off switches' nodes) inside vco, and the benches take it as
the KICK level of the VCBS ramp. The core current is the current of the
copy's VDD pin, which is the regulator's. The other supply pins are tied to
the one supply. The loop gain is judged on the cells with the stated
inductor (the vco_core_loop bench below), because it needs the pair's
admittance with the tank outside the pair.

Benches
-------

``benches/tuning.sp`` runs one transient of 175 ns at each corner with a
maximum step of 1.6 ps (T/100 at 6 GHz). A probe of the bench at T/200 at
ss_hot (2026-12-24, before the edges were moved off the noise steps) moved
every frequency by less than 0.02 % and cost 45 % more. The nominal copy
steps through five operating points. The frequency of each comes from the
rising crossings of 0.1 V over 50 cycles inside its own window.

============  =========  ==========  ===================================
Point         B3..B0     VTUNE       Window
============  =========  ==========  ===================================
b1111_vt10    1111       1.0 V       60 to 72 ns, after the KICK ramp
b0001_vt10    0001       1.0 V       87 to 99 ns
b0000_vt10    0000       1.0 V       104 to 116 ns
b0000_vt02    0000       0.2 V       146 to 158 ns, 30 ns after VTUNE
b0001_vt02    0001       0.2 V       163 to 175 ns
============  =========  ==========  ===================================

f_low is the first point and f_high the fourth. band_overlap is the overlap
of the fine-tuning ranges of B = 0000 and B = 0001 over the wider of the two,
the top of the band, where the step between codes is largest ("Design review
of the plan", R10). A second copy with the spiral's R raised by a third
(``vco rscale=1.3333``) sits at B = 1111 and VTUNE 1.0 V throughout, the
hardest point for the swing (R14), and is read in the last window. swing_min_v, i_core_ma and v_device_v
take the worst of every window of both copies, and v_plate_min_v the lowest
switch node of any bit while it is off. i_core_ma is the regulator's VDD pin
current, so it holds the divider's 0.1 mA and the bank's supply current
besides the core's. Every edge of the sources sits 5 ps off the 10 ps steps
of the tank's noise source, because an edge within rounding of a noise step
stopped the transient with a timestep of 1e-24 s in a test of the bench.

``benches/pushing.sp`` runs three copies of the extracted vco in one
transient of 114 ns, each on VDDT from its own regulator, on supplies of {vdd} - 0.12,
{vdd} and {vdd} + 0.12 V, at VTUNE 0.6 V. The locked row runs it at
vdd = 1.2 V at every corner's process and temperature. A supply stepped in
time would ring each regulator into the next window, and an alter of the
supply moved the operating point of the whole deck, so the supplies are
separate copies. Each copy reaches its supply only through its regulator
(the reference current is an ideal source), so its pushing is df/dVDDT times
dVDDT/dVDD:

- df/dVDDT of each code is the frequency step between the copies at 1.08 and
  1.32 V over their VDDT step, both read in the same window (B = 0000 from
  70 to 82 ns, B = 1000 from 102 to 114 ns), because the frequency follows
  VDDT at once.
- dVDDT/dVDD of each step is read at the operating point. Near dropout the
  regulator settles over microseconds after the oscillation starts, so in
  the windows the copies' VDDT have not yet parted by their line
  sensitivity, and the slopes taken between the copies' frequencies alone
  read low (the bench prints them as window_b0000_low and the like). At the
  operating point each copy draws the KICK current, which is larger than the
  class-C current, and the step from 1.08 V is 3 to 9 % larger than the ldo
  bench's line at the steady current (same sign-off run), so the line errs
  on the high side.

mhz_per_v is the largest magnitude of the four slopes, B = 0000 and 1000 at
the lower and upper step. The deck sets reltol 1e-4, because at the default
the stand-in test bench, whose true pushing is zero, read 10.5 MHz/V. The
calibration deck of R11 (an ideal LC tank and a negative resistor that the
supply does not reach) is built by ``tests/test_benches.py`` from the
pushing deck itself, with its circuit section replaced, and must print
under 5 MHz/V. The same file gives each supply pin of the circuit a
stand-in whose capacitance, or whose share of VDDT, follows that pin, and a
bench that holds any supply pin on a fixed source reads less than the
stand-ins' known pushing and fails.

The vco_core_loop bench (``benches/vco_core_loop.sp``) loads the pair with
the stated inductor and cap_bank at B = 1111 and VTUNE 1.0 V, nominal and
low-Q, so startup_margin is judged at the lowest frequency with the bank's
loss (the second review of the plan, case 2). The pair's gates and drains
sit at VDDT from a regulator, which is the KICK point on the regulated
tank, and the copy with its tail node held has a regulator of its own.

Results
-------

The sign-off run of 2026-12-26 on the tree committed with this note
(``signoff run signoff/vco.toml``, the extracted vco with the drawn 2-turn
spiral and the grouped netlists of the cells) gave:

=========  =======  ========  =====  ===========  ==========  ===========  ============  ===========
Corner     f_low    f_high    range  band         swing_min   i_core       plate_min     v_device
           (GHz)    (GHz)     (%)    overlap (%)  (V)         (mA)         (V)           (V)
=========  =======  ========  =====  ===========  ==========  ===========  ============  ===========
tt         4.669    5.622     18.5   37.0         1.68        2.31         0.269         2.00
ss_hot     4.563    5.567     19.8   28.4         1.25        2.11         0.239         1.92
ff_cold    4.784    5.681     17.1   42.8         1.84        2.43         0.316         2.03
sf         4.676    5.630     18.5   38.2         1.68        2.25         0.268         2.02
fs         4.663    5.612     18.5   35.6         1.67        2.37         0.270         1.99
=========  =======  ========  =====  ===========  ==========  ===========  ============  ===========

Every tuning row holds at every corner on the laid-out oscillator, whose
drawn spiral conducts in both of its turns, with VP and VN unloaded. The
band has no allowance for a load on them. It covers 4.888 to 5.512 GHz
with the least margin at ss_hot for f_high (55 MHz) and at ff_cold for
f_low (104 MHz), and the smallest swing is that of the low-Q copy at
ss_hot and B = 1111 (1.25 V against 0.8 V, design review R14).
device_stress is a stretch row and is missed (2.03 V at ff_cold), because
the amplitude is not regulated until amp_control exists.
startup_margin at B = 1111 with the bank's loss was 2.66 at ss_hot (4.46 at
tt, 6.85 at ff_cold, 4.45 at sf, 4.54 at fs), and gneg_error 0.06 to
3.05 %.

Pushing
-------

The pushing row is met at every corner (same sign-off run):

=========  ===========  ===========  ===========  ===========  ==========  =========  =========  ========
Corner     B = 0000,    B = 0000,    B = 1000,    B = 1000,    mhz_per_v   df/dVDDT   df/dVDDT   line,
           low          high         low          high                     B = 0000   B = 1000   low step
=========  ===========  ===========  ===========  ===========  ==========  =========  =========  ========
tt         1.57         1.04         2.77         1.84         2.77        61.2       107.8      0.0257
ss_hot     4.67         2.93         1.57         0.98         4.67        127.9      43.0       0.0365
ff_cold    1.45         0.99         2.15         1.47         2.15        75.4       111.6      0.0193
sf         1.78         1.21         2.73         1.86         2.73        72.1       110.7      0.0247
fs         2.39         1.56         3.09         2.01         3.09        89.1       115.2      0.0268
=========  ===========  ===========  ===========  ===========  ==========  =========  =========  ========

Slopes and df/dVDDT are in MHz/V, the line in V/V. Low is the step from
1.08 to 1.20 V and high from 1.20 to 1.32 V, and the frequency rises with
the supply in every case. The largest figure, 4.67 MHz/V at ss_hot, is under
a tenth of the row's 50 MHz/V, against 82.8 to 133.9 MHz/V with the tank on
the shared supply (sign-off run of 2026-12-23). The lower step is the larger
one, because the copy at 1.08 V runs its pass device near dropout, where the
regulator's loop gain is least. The B = 1000 figure at ss_hot is the least
certain one: its window follows the code step by 20 ns, and its copies still
settle at different rates there.

``kick size`` predicts df/dVDDT from the capacitances that VDDT biases
(104.3 MHz/V at B = 0000 at tt: 63.6 from the pair's drains and the rest
from the off switches' nodes) and the pushing as that times the regulator's
line from kick.ldo, 2.01 MHz/V at tt and 1.58 to 2.78 MHz/V over the
corners. ``kick verify`` holds df/dVDDT within 7 % of an AC run with VDDT
stepped by a source at tt and within -1 to +9 % of the bench at every
corner but ss_hot, where the bench's window reads 29 % high (listed). The
bench's pushing lies 36 to 68 % above the prediction, because the ldo
bench reads the line above the tool's and the pushing bench takes its line
at the KICK current (doc/predicted_vs_ngspice.rst, section Pushing, with
the misses at every corner listed).

``make study-pushing`` (``scripts/study_pushing.py``, outside CI) runs the
bench's three copies at B = 0000 for 300 ns at tt, ss_hot and ff_cold and
reads the direct slopes between the copies' frequencies in windows of
20 ns. Its run of 2026-12-24 (about 1000 CPU s a corner), with the former
3-turn spiral and not run again since, gave:

=========  =================  =================  ================  ===============
Corner     direct, low step   direct, high step  df/dVDDT          bench's figure
           280 to 300 ns      280 to 300 ns      80 to 300 ns      composed there
=========  =================  =================  ================  ===============
tt         2.46               1.92               108 to 126        3.02
ss_hot     3.21               2.34               103 to 114        4.12
ff_cold    2.73               1.75               150 to 160        2.96
=========  =================  =================  ================  ===============

In MHz/V. The direct low step still grows at 300 ns with the copies' VDDT
step (2.54 mV at tt, still 0.04 mV up in the last 20 ns), while the high
step has settled, which is why the bench takes its line from the operating
point. df/dVDDT reads 168 to 234 MHz/V in the window from 40 to 60 ns and
steadies after 80 ns, so the bench's own df/dVDDT from its window at 70 ns
carries up to about 25 % (129 at ff_cold and 130 at ss_hot against the study's
150 to 160 and 103 to 114). The bench's figure therefore lies within about
20 % of the composed figure at 300 ns, above it at ss_hot and below it at
tt and ff_cold, and every figure stays under a tenth of the row.

The row is met here on the core, the bank and the regulator. The output
buffers are not built yet, and design review R17 shows that a first buffer
stage on an unregulated supply can add 40 to 150 MHz/V through its input
capacitance, so the row must be judged again with out_buffer and its loads
in this bench.

Cost of the top cell's wiring
-----------------------------

``make study-wiring`` (``scripts/study_wiring.py``, outside CI) runs the
cells with the stated inductor (vco_core, cap_bank and ldo as the benches
held them before the top cell) and the extracted vco side by side at tt,
fed as the tuning bench feeds its nominal copy. A transient reads the
frequency, the swing and the VDD pin current at three points, and an AC run
at the KICK point and B = 1111 drives each copy with a differential current
between VP and VN, once with its tail on and once off, and takes the loop
gain as (Re Y_off - Re Y_on) / Re Y_off at the resonance. Its run of
2026-12-24 with the former 3-turn spiral (273 CPU s, not run again
since) gave:

==============  =========  =========  =============================
Figure          cells      vco        vco less cells
==============  =========  =========  =============================
f, 1111, 1.0    4.7043     4.6700     -34 MHz (-0.73 %)
f, 0000, 1.0    5.5753     5.5188     -56 MHz (-1.01 %)
f, 0000, 0.2    5.6980     5.6377     -60 MHz (-1.06 %)
swing, 1111     1.755      1.750      -5 mV (-0.3 %)
swing, 0000     1.893      1.888      -5 mV (-0.3 %)
current, 1111   2.120      2.124      +4 µA
f_res (AC)      4.6966     4.6630     -34 MHz (-0.72 %)
R_p (AC)        1356       1345       -11 Ω (-0.8 %)
loop gain       5.541      5.498      -0.043 (-0.8 %)
==============  =========  =========  =============================

Frequencies in GHz, swing in V (differential peak), current in mA. The
cells' loop gain by this method lies 2.2 % under the vco_core_loop bench's
nominal figure (5.663), which drives the pair with voltages.

The frequency falls by the capacitance of the top cell's own VP and VN
wiring. The extraction of vco less those of vco_core and cap_bank gives
9.2 fF from each side to VSS, 1.3 to 1.5 fF to VDDT, 0.36 fF between VP
and VN and 0.36 fF to the other side's gate, about 5.7 fF across the tank.
That shifts a tank of 269 fF (B = 0000, VTUNE 0.2 V) by 1.05 % and one of
395 fF (B = 1111) by 0.72 %, as the run shows. With the 2-turn spiral the
flat extractions of this tree give 9.7 fF from each side to VSS and
0.36 fF between VP and VN, and ``kick size`` still counts 5.65 fF across
the tank. Extractions of the wiring alone, with the cells taken away, place
it:

- the leads below the spiral and the TopMetal1 straps onto the bank's
  spines, about 2.9 fF to VSS and 1.2 fF to the VDDT bar that crosses them;
- the TopMetal2 trunks below the bank's spines, the jogs above the core and
  the via stacks down to its pins, about 6.3 fF to VSS. Over the spines the
  trunks add nothing, because the spine under them is the same net.

The spiral's own capacitance to the substrate is the model's in both
copies, so it is not part of the difference, and the PCell's leads inside
its marker are in neither (doc/top_cell.rst). R_p and the loop gain fall
by 0.8 % with the frequency, and the swing by 0.3 %, because in class-C the
swing follows the gate bias more than R_p. ``kick size`` now counts the
wiring as ``layout.top_tank_wiring_f`` (5.65 fF) in the fixed capacitance,
and the band target at tt moved from 4.65 to 4.70 GHz at B = 1111, because
with the wiring no LSB switch reached the bank's Q of 31.5 with the band of
4.65 to 5.70 GHz placed (6 fingers gave 30.8). With the band narrowed by
1 % the bank of 6 fingers reaches a predicted 32.4.

Coverage of the band
--------------------

``make study-tuning`` (``scripts/study_tuning.py``, outside CI) runs every
code at both ends of VTUNE on the extracted vco_core, cap_bank and ldo with
the stated inductor at tt, ss_hot and ff_cold, the tank on VDDT as in the
tuning bench. It holds the cells, not the top cell, so its frequencies lie
about 1 % above the vco's (section Cost of the top cell's wiring), while
the steps and overlaps between codes are the bank's own. Each code has a
transient of its own, which starts from the tuning bench's KICK ramp, holds
VTUNE at 0.2 V and then at 1.0 V, and counts 100 cycles in a 25 ns window
after each setting has settled. An earlier form that stepped all 16 codes
in one transient stopped with "timestep too small" at a code step, so every
code starts afresh. The figure below is from the run of 2026-12-24 on the
bank placed from 4.70 GHz (design review P3) with the former 3-turn
spiral, 48 transients three at a time, and ``doc/tuning_coverage.png`` is
written by the script. It was not run again for the 2-turn spiral.

.. image:: tuning_coverage.png

========  ========  ========  ===========  ==========  ===============  ========
Corner    f_min     f_max     Smallest     Between     Band             CPU s
          (GHz)     (GHz)     overlap (%)  codes       4.888 to 5.512
========  ========  ========  ===========  ==========  ===============  ========
tt        4.703     5.699     33.7         0011/0100   covered          3250
ss_hot    4.594     5.633     27.0         0011/0100   covered          3009
ff_cold   4.827     5.775     38.5         0011/0100   covered          2840
========  ========  ========  ===========  ==========  ===============  ========

The codes fall in frequency in monotonic steps of 0.9 to 1.5 % at every
corner, and the fine range of each code is 1.6 to 2.2 % of its frequency,
so every pair of neighbouring codes overlaps, and the union of the fine ranges holds the band without a
gap at all three corners. The smallest overlap lies in the middle of the
band, between B = 0011 and B = 0100, not between B = 0000 and B = 0001
where the band_overlap row takes it, and it still exceeds that row's 20 %.
The smallest differential peak of the 96 points is 1.50 V at ss_hot. The
study costs about 9100 CPU seconds, which is why it stays outside CI. With
the bank placed from 4.65 GHz (run of the same day before P3) the smallest
overlap was 30.8 %, because the varactor now has 9 fingers instead of 10.

Cost of the benches
-------------------

A copy of the extracted vco costs about as much as the cells it replaced:
the top cell's wiring adds nodes but no devices. Single runs of the decks
on this machine on 2026-12-24 (``signoff sim`` at ss_hot) cost 328 CPU s
for the tuning bench (two copies, 175 ns) and 335 CPU s for the pushing
bench (three copies, 114 ns, reltol 1e-4), against about 380 and 350 to 380
on the cells before, and the vco_core_loop bench costs about 3 CPU s. The
spec group with the ldo bench comes to about 3400 CPU s of its 5000. The
2-turn spiral leaves that cost as it was: on 2026-12-25, on a machine
about twice as slow, the tuning deck at ss_hot cost 676 CPU s alone, and
run side by side at k 0.63 it cost 859 CPU s with the 2-turn spiral and
882 CPU s with the 3-turn spiral's line in its place. In the sign-off run above the spec
group took 830 s of wall time, not pinned to 2 cores, while tests and other runs
shared the machine.
