Class-C core (vco_core)
=======================

The cell contains the cross-coupled class-C pair of the oscillator with its
gate coupling and bias network, the tail source with its mirror from IBIAS,
and the tail capacitor. The tank (inductor and capacitor bank) is outside the
cell. The circuit follows the class-C core of "A Low-Power Class-C
Voltage-Controlled Oscillator with Robust Start-Up and Compact High-Q
Capacitor Array" (Section II), scaled from 20 GHz to 5.2 GHz.

The sizes come from ``kick size`` (doc/sizing.rst), which writes them to
``design/sizes.toml``. The schematic takes them with ``kick apply`` and the
layout generator reads them. The first sizes came from the calculation
further below.

Circuit
-------

The drains of M1 and M2 are the tank nodes VP and VN. Each gate is coupled to
the opposite tank node through C_c and biased from VCBS through R_B, so that
the gate bias can be moved from VDD (KICK, class-B) down to VREF (class-C)
without touching the tank. The common source node TAIL is held by C_T, which
supplies the current pulses of the pair. MT mirrors the current of the diode
MR, fed by IBIAS, through the filter resistor R_F. Current drawn from ICTL
lowers the tail current below its clamp, and TOFF pulls the tail gate to VSS.

.. code-block:: text

   M1    drain VP, gate G1, source TAIL        C_c1  G1 to VN     R_B1  G1 to VCBS
   M2    drain VN, gate G2, source TAIL        C_c2  G2 to VP     R_B2  G2 to VCBS
   C_T   TAIL to VSS                           MT    drain TAIL, gate ICTL, source VSS
   MR    diode on IBIAS                        R_F   IBIAS to ICTL
   MOFF  drain ICTL, gate TOFF, source VSS

Ports
-----

======  =========  =========================================================
Pin     Direction  Function
======  =========  =========================================================
VP, VN  inout      tank nodes, the drains of M1 and M2
VCBS    input      gate bias (VDD in KICK, VREF after start-up)
IBIAS   input      reference current into the mirror diode, 50 µA nominal
ICTL    inout      tail gate; current drawn here lowers the tail current
TOFF    input      high turns the tail off (RESET)
VSS     ground     ground and the only substrate tap
======  =========  =========================================================

Sizes
-----

``design/sizes.toml`` holds every size of the cell (tables ``vco_core.*``)
with VREF and the predicted figures. ``tests/test_design.py`` fails when the
schematic differs from it. The sizing tool changed three values against
the first, calculated core:

===========  ==============================  ==============================  ==========================================
Element      Before                          Now                             Reason
===========  ==============================  ==============================  ==========================================
M1, M2       W 48 µm, L 0.13 µm, 24 fingers  W 80 µm, L 0.13 µm, 40 fingers  loop gain at ss_hot, B = 1111, low-Q: 1.59
                                                                             predicted, 2.39 now (at least 2.3 asked)
C_c1, C_c2   cap_cmim 10 µm x 10 µm, 152 fF  cap_cmim 16 µm x 16 µm, 386 fF  keeps k at 0.69 with the wider pair
VREF         0.60 V                          0.55 V                          lowest VREF that gives the class-C swing
                                                                             at the hardest point (1.11 V predicted)
===========  ==============================  ==============================  ==========================================

The other elements keep their first sizes, which the tool writes from the
targets: R_B (rppd 0.5 µm x 28 µm, 14.6 kΩ), C_T (cap_cmim 44 µm x 44 µm,
2.9 pF), MT (270 µm, L 0.5 µm, 54 fingers of 5 µm, from the 2.7 mA clamp
over the 50 µA reference), MR (5 µm, L 0.5 µm), R_F (rppd 0.5 µm x 19 µm)
and MOFF (2 µm, L 0.13 µm).

The wider pair row widens the cell from 52 µm to 68.3 µm. The stated tank's
fixed capacitor went from 228 fF to 178 fF, so that the benches still
oscillate near 5.2 GHz with the larger pair and C_c.

Layout
------

``layout/vco_core.py`` draws the cell with the kit's PCells (68.3 µm by
84.2 µm). From the top:

- VP and VN leave on Metal5 at the top edge, symmetric about the centre
  line, where the tank connects in the top cell. C_c1 and C_c2 sit in the
  two upper corners.
- The pair is one row of eight instances of 20 µm (10 fingers each) in the
  order A B B A B A A B, A being M1. This is common-centroid, and the
  mirror about the centre line exchanges A and B, so the VP and VN
  routing are mirror images apart from one Metal4 jumper where the tracks
  cross at the centre.
- R_B1 and R_B2 run down the side columns. C_T fills the middle, with the
  TAIL bars above and below it stacked from Metal2 to TopMetal1.
- MT (54 fingers) lies under C_T, and MR, R_F and MOFF form the bottom row.
- A ptap ring and rows of taps under the pair and under MT tie the
  substrate to VSS only.

Hand calculation
----------------

This calculation gave the first core (48 µm pair, C_c of 152 fF, VREF
0.60 V), before the sizing tool re-sized it. Its figures are those of that
core.

Tank. A 2.9 nH differential inductor with Q of 15 at 5.2 GHz has
R_p = Q ω L = 1.42 kΩ, and resonates at 5.2 GHz with 323 fF
differential (646 fF per side). The model of the drawn spiral
(doc/inductor.rst) has Q of 22 at 27 °C, so the benches see a higher R_p
than this budget figure with the ideal capacitor that stands for the bank.

Tail. The clamp is 2.7 mA from 50 µA, a ratio of 54. MR and MT are drawn
from the same 5 µm finger at L = 0.5 µm (1 finger against 54), so the
ratio holds to the extent that V_DS matches. At the KICK point (gates at VDD)
the tail node sits at 0.52 V against 0.44 V on the diode, and the operating
point gives 2.79 mA at tt. The tail gate carries 0.81 pF, so R_F gives a
filter of 8 ns, which also sets the tail turn-on time after TOFF falls.

Pair and coupling. At the KICK point each transistor carries 1.39 mA with
g_m = 12.2 mS (g_m/I_D = 8.8 V⁻¹) at tt. The gate sees C_gs of about 17 fF
and the gate-drain overlap to its own drain, which swings in antiphase to
the coupled node. A first draft with C_c = 30 fF, sized from C_gs alone,
gave a coupling factor k of only 0.12 in the vco_core_loop bench, because
the overlap takes back much of the coupled signal. With C_c = 97 fF the
schematic gave k = 0.49 at tt, but the extracted cell gave only 0.39, and
a loop gain of 1.99 at ss_hot with the low-Q inductor, under the row's 2.
The layout adds about 6 fF from each gate to VSS, 11 fF to TAIL and 5.5 fF
between the two gates, which count twice because the gates swing in
antiphase. We therefore took C_c = 152 fF (10 µm x 10 µm). A pair of 64 µm
with the same C_c gave a lower loop gain on the schematic (3.2 against 3.4
at ss_hot with the low-Q inductor), because its larger C_gs lowers k more
than its g_m/I_D rises. In class-C the gate spends most of the cycle below
threshold, where C_gs is smaller, so k is larger there than at the KICK
point.

Loop gain. The differential negative conductance of the pair is g_m k / 2
less half the drain conductance. With g_m = 12.2 mS and g_ds = 0.71 mS
from the operating point at tt, and k = 0.53 as the extracted core shows
it, this is 2.87 mS, and the extracted core gives 2.87 mS (vco_core_loop
bench, ``signoff sim signoff/vco.toml vco_core_loop``). The model tank has
R_p of 2.2 kΩ at its resonance, so the loop gain at tt is 6.3, and 4.7
with the low-Q inductor. The figures of the whole run are in the results
below.

Gate bias. R_B and C_c + C_gs place a pole at 63 MHz, far below the
oscillation, and R_B loads the tank through C_c with about k²/R_B, which
is negligible. VREF was first taken as 0.45 V. The study below shows that
the oscillation with the low-Q inductor at ss_hot is lost during the ramp
from VDD to 0.45 V, so we take 0.60 V.

Tail capacitor. C_T = 2.9 pF is 5.3 Ω at twice the oscillation frequency,
where the pair draws its pulses, against an R_p of about 2 kΩ.

Results
-------

The figures below come from ``signoff run signoff/vco.toml`` on the
tree of commit 455aa3e, on the extracted cell with its fingers grouped
(doc/extraction.rst), with the tail at its clamp and VCBS ramped to VREF =
0.55 V. The low-Q column is the tank with the inductor R raised by a third.

=======  ==========  =========  ==========  ==========  ===========  =========  ==========  ==========
Corner   i_core_ma   swing (V)  swing (V)   v_device_v  f (GHz)      loop gain  loop gain   gneg_error
         (largest)   nominal    low-Q       (V)         nominal      nominal    low-Q       (%)
=======  ==========  =========  ==========  ==========  ===========  =========  ==========  ==========
tt       2.17        2.34       2.23        2.63        5.177        9.02       6.78        1.09
ss_hot   2.00        1.95       1.78        2.20        5.158        5.49       4.13        1.14
ff_cold  2.40        2.65       2.58        2.98        5.194        13.72      10.30       1.08
sf       2.12        2.36       2.25        2.65        5.181        9.10       6.84        1.09
fs       2.22        2.31       2.21        2.60        5.172        9.11       6.84        1.09
=======  ==========  =========  ==========  ==========  ===========  =========  ==========  ==========

The rows judged on these figures:

=================  ============  ==========================  ============
Row                Limit         Worst                       State
=================  ============  ==========================  ============
core_current       at most 3 mA  2.40 mA at ff_cold          met
swing              at least 0.8  1.78 V at ss_hot, low-Q     met
startup_margin     at least 2    4.13 at ss_hot, low-Q       met
gneg_error         at most 15 %  1.14 % at ss_hot            met
device_stress      at most 1.6   2.98 V at ff_cold           missed (stretch)
=================  ============  ==========================  ============

The fault pair_width_halved (both pair devices halved in the sizes and the
schematic, so in the layout as well) fails gneg_error in the same run.

The swing is unregulated here, so it runs up to the class-C bound and far
beyond the 0.95 V that amp_control will hold. This is why the device stress
row is missed by a wide margin, and the larger k of the re-sized core adds
to it. The tail takes 2.0 to 2.4 mA of its 2.43 to 2.97 mA clamp, because
the tail node sits below MT's saturation voltage in class-C. The stated
tank is the middle of the band, so these loop gains are far above those
of the hardest point (doc/sizing.rst). The frequency rows need the
capacitor bank and stay open.

For the first core (48 µm, C_c 152 fF, VREF 0.60 V) the same run on commit
52e363e gave a worst swing of 1.72 V, a worst loop gain of 2.91 (both at
ss_hot, low-Q) and a largest current of 2.29 mA (ff_cold).

Gate bias study
---------------

This study was run on the first core (48 µm pair, C_c of 152 fF), before
the sizing tool took VREF to 0.55 V. ``make study-vref`` runs
``benches/study_vref.sp`` on the schematic at ss_hot
with the inductor R raised by a third, the tail at its clamp and VCBS ramped
from VDD to VREF between 20 ns and 80 ns. It prints the steady-state swing
at 100 to 120 ns:

=======  ===========  ============  =========
VREF     swing (V)    current (mA)  TAIL (V)
=======  ===========  ============  =========
0.45 V   1.80         1.72          0.13
0.50 V   1.82         1.81          0.14
0.55 V   1.83         1.90          0.16
0.60 V   1.82         1.97          0.17
0.65 V   1.80         2.04          0.19
=======  ===========  ============  =========

The same study on the earlier draft (C_c = 97 fF, 260 fF of bank) lost
the oscillation at 0.45 V (0.04 V of swing left, 0.33 mA) and held it from
0.50 V up. With the smaller k the pair conducts too little at the gate peaks
to hold the amplitude that KICK leaves. The present C_c holds it at 0.45 V
as well, but we keep 0.60 V, because the tail node then stays at 0.17 V
rather than 0.13 V. Both are below the saturation voltage of MT (0.19 V),
so the pair takes only 1.7 to 2.0 mA of the 2.43 mA clamp at ss_hot. This
is the case of the second review of the plan in which the pair cannot carry
the tail current with its gates near VREF (the note "Design review", case 1 of the second review).

Benches
-------

Both benches run on the extracted cell at every corner, with the stated
tank around it: the inductor model (doc/inductor.rst) with its centre tap
on VDD, and a fixed capacitor of 178 fF between VP and VN that stands for
the bank at mid band. The tank, with its noise source, and the 50 µA
reference are the subcircuits ``stated_tank`` and ``reference_current`` of
``models/stated_tank.lib``, which every deck places and the bench tests
read, so the bank will replace one file. Each bench holds two copies of the core, one with the
nominal inductor and one with the inductor R raised by a third
(``rscale=1.3333``), so that every figure covers the low-Q case as well.

This section describes the benches as the core was landed, on the shared
supply and the stated tank. With the bank and the tank on VDDT from the ldo
they are described in the note "Tuning and pushing of vco_core with
cap_bank", section Benches.

``benches/tuning.sp`` (bench ``tuning``) holds VCBS at VDD for 15 ns, ramps
it to VREF by 45 ns, and measures from 60 ns to 85 ns with the tail at its
clamp and a maximum step of 0.8 ps (T/200 at 6 GHz). The oscillators start
only from a trrandom current across each tank, sized to the tank's thermal
noise over the 10 ps noise step. It prints:

=====================  ==============================================================
Figure                 Meaning
=====================  ==============================================================
i_core_ma              average VDD (centre tap) current, the larger of the two cores
swing_min_v            differential peak, the smaller of the two tanks
swing_nominal_v        differential peak with the nominal inductor
swing_lowq_v           differential peak with the inductor R raised by a third
v_device_v             largest voltage between two terminals of any MOS device
f_low_ghz, f_high_ghz  frequency over 100 cycles, timed at rising crossings of 0.1 V
range_pct              0, until the capacitor bank exists
=====================  ==============================================================

``benches/vco_core_loop.sp`` (bench ``vco_core_loop``) biases the pair in
KICK (VCBS at VDD, tail on), drives VP and VN differentially around VDD
and reads the pair's differential admittance. The tanks are driven alone
in the same way. At the frequency where the susceptances of pair and tank
cancel, it prints the loop gain, the pair's negative conductance over the
tank's conductance, as ``loop_gain`` (the smaller of the two tanks), with
``gneg_ms``, ``k_coupling`` and ``f_res_ghz``. A third copy of the core
has its tail node held by a source at the KICK voltage that ``kick size``
predicts for the corner, so that its current follows the pair's width
("Design review of the plan", R15). Its negative conductance is printed as
``gneg_held_ms`` and compared with the prediction as ``gneg_error_pct``.
The predictions come from ``design/sizes.toml``, so
``benches/vco_core_loop.py`` writes the deck for each corner (a command
bench of the sign-off configuration) from ``benches/vco_core_loop.sp``.

``tests/test_benches.py`` runs both decks with stand-in cores made of ideal
elements and holds each figure to a hand calculation, including the choice
of the smaller or larger instance in both orders and a dead core, which
must give no frequency.
