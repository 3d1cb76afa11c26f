Class-C core (vco_core)
=======================

The cell contains the cross-coupled class-C pair of the oscillator with its
gate coupling and bias network, the tail source with its mirror from IBIAS,
and the tail capacitor. The tank (inductor and capacitor bank) is outside the
cell. The circuit follows the class-C core of "A Low-Power Class-C
Voltage-Controlled Oscillator with Robust Start-Up and Compact High-Q
Capacitor Array" (Section II), scaled from 20 GHz to 5.2 GHz.

The sizes below were chosen by hand calculation and checked with ngspice on
the schematic. The sizing tool replaces them.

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

      VP o---------+                      +---------o VN
                   |                      |
          C_c2     |  M1            M2    |    C_c1
     VP ---||--- G2|----+          +----|G1 ---||--- VN   (M1 gate G1, M2 gate G2)
                   |    |          |    |
      VCBS -- R_B -+    +--- TAIL -+    +- R_B -- VCBS
                             |
                   C_T ------+------ MT (gate ICTL)
                             |
      IBIAS -- MR (diode) -- R_F -- ICTL -- MOFF (gate TOFF) -- VSS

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

===========  ==========================================  =====================
Element      Size                                        Value
===========  ==========================================  =====================
M1, M2       sg13_lv_nmos, W 48 µm, L 0.13 µm, 24 fingers
C_c1, C_c2   cap_cmim, 8 µm x 8 µm                      97 fF
R_B1, R_B2   rppd, W 0.5 µm, L 28 µm                    14.7 kΩ
C_T          cap_cmim, 44 µm x 44 µm                    2.9 pF
MT           sg13_lv_nmos, W 270 µm, L 0.5 µm, 54 fingers
MR           sg13_lv_nmos, W 5 µm, L 0.5 µm, 1 finger
R_F          rppd, W 0.5 µm, L 19 µm                    10 kΩ
MOFF         sg13_lv_nmos, W 2 µm, L 0.13 µm
VREF         from the bench                              0.60 V
===========  ==========================================  =====================

Hand calculation
----------------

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
g_m = 12.2 mS (g_m/I_D = 8.8 V⁻¹) at tt. The gate sees C_gs of about
17 fF and the gate-drain overlap to its own drain, which swings in
antiphase to the coupled node. A first draft with C_c = 30 fF, sized
from C_gs alone, gave a coupling factor k of only 0.12 in the core bench,
because the overlap takes back much of the coupled signal. C_c was then
raised in steps on the same bench, and 97 fF gives k = 0.49 at tt and
0.53 at ss_hot (core bench on the schematic, ``signoff sim signoff/vco.toml
core --schematic``). This is inside the 0.4 to 0.6 of the architecture. In
class-C the gate spends most of the cycle below threshold, where C_gs is
smaller, so k is larger there than at the KICK point.

Loop gain. The differential negative conductance of the pair is
g_m k / 2 less half the drain conductance. With g_m = 12.2 mS and k = 0.49
this is 3.0 mS less 0.36 mS, against 2.6 mS in the core bench. With
R_p = 1.42 kΩ that is a loop gain of 3.7, and the start-up margin row asks
for 2.

Gate bias. R_B and C_c + C_gs place a pole at 93 MHz, far below the
oscillation, and R_B loads the tank through C_c with about k²/R_B, which
is negligible. VREF was first taken as 0.45 V. The study below shows that
the oscillation with the low-Q inductor at ss_hot is lost during the ramp
from VDD to 0.45 V, so we take 0.60 V.

Tail capacitor. C_T = 2.9 pF is 5.3 Ω at twice the oscillation frequency,
where the pair draws its pulses, against an R_p of about 1.4 kΩ.

Gate bias study
---------------

``make study-vref`` runs ``benches/study_vref.sp`` on the schematic at ss_hot
with the inductor R raised by a third, the tail at its clamp and VCBS ramped
from VDD to VREF between 20 ns and 80 ns. It prints the steady-state swing
at 100 to 120 ns:

=======  ===========  ============  =========
VREF     swing (V)    current (mA)  TAIL (V)
=======  ===========  ============  =========
0.45 V   0.04         0.33          0.02
0.50 V   1.61         1.65          0.12
0.55 V   1.70         1.81          0.14
0.60 V   1.72         1.91          0.16
0.65 V   1.72         2.00          0.18
=======  ===========  ============  =========

At 0.45 V the pair conducts too little at the gate peaks to hold the
amplitude that KICK leaves, and the oscillation dies. 0.60 V leaves 0.1 V
to that edge. Note also that the tail node falls to 0.12 to 0.18 V, below
the saturation voltage of MT (0.19 V), so the pair takes only 1.7 to 2.0 mA
of the 2.43 mA clamp at ss_hot. This is the case of the second review of the
plan in which the pair cannot carry the tail current with its gates near
VREF (doc/design_review.rst).
