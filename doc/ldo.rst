Tank supply regulator (ldo)
===========================

The cell makes the tank supply VDDT from VDD, so that the tank's DC bias
does not follow the supply (design review P1). VDDT feeds the centre tap,
the bank's bit inverters and the pull-ups of the off switch nodes, and it
is the high level of KICK. The sizes come from ``kick size`` (module
``kick.ldo``), and the cell is proved alone here. The tuning, pushing and
vco_core_loop benches run the tank on it, one extracted regulator for each
oscillator copy (the note "Tuning and pushing of vco_core with cap_bank").

Circuit
-------

An sg13_lv_pmos pass device MP runs from VDD to VDDT with its gate on G.
An rppd divider of seven equal units from VSENSE to VSS gives the feedback
tap FB after the upper three, so that VDDT = 7/4 VREF, and eight cap_cmim
units (CF) across the upper units lower the divider's noise at 1 MHz. The
cell's VSENSE pin is joined to VDDT at the level above, which lets the
bench break the loop at that pin without moving its operating point.

The error amplifier runs on VDDA. Its input pair M1 (gate VREF) and M2
(gate FB) are sg13_lv_nmos on a resistive tail RT, switched to VSS by MEN,
so that the inputs work at VREF, 0.55 V, on 1.08 V (design review R20).
The pair's drains X1 and X2 are loaded by PMOS diodes M3 and M4. M5
mirrors X2 to the output G, and M6 mirrors X1 into the diode M7, which M8
mirrors to G. G is thus pulled up by the FB side and down by the VREF
side, and a rising VDDT raises G and turns the pass device down. Every
mirror device carries an rppd source resistor (RP3 to RP6, RS7 and RS8),
which lowers its noise and its mismatch. The mirror devices and the pair
are 2 µm long for their output resistance and their 1/f noise.

The loop is Miller-compensated by four cap_cmim units (CC) in series with
the zero resistor RZ from G to VDDT, and four units (CO) hold VDDT to VSS
(design review R21). The divider draws about 0.1 mA, so that the lightest
load the regulator ever sees is not a few microamperes.

PON enables the cell. With PON low, MEN opens the tail and the PMOS MPU
pulls G to VDD, so the pass device is off. Only the supervisor's power-on
detector will drive PON, never EN, PORB or the brown-out comparator, so
that a supply dip does not turn the regulator off and a recovery does not
include its cold start (design review R19). PON is tied to VDDA in the
benches until the supervisor exists.

.. code-block:: text

   MP    VDD to VDDT, gate G               MPU   VDD to G, gate PON
   M1    X1 to TS, gate VREF               M2    X2 to TS, gate FB
   RT    TS to TE                          MEN   TE to VSS, gate PON
   M3    X1 diode, source RP3 to VDDA      M4    X2 diode, source RP4 to VDDA
   M5    G, gate X2, source RP5            M6    Y, gate X1, source RP6
   M7    Y diode, source RS7 to VSS        M8    G, gate Y, source RS8 to VSS
   CC    G to Z                            RZ    Z to VDDT
   CO    VDDT to VSS                       CF    VSENSE to FB
   R1 to R7  VSENSE to VSS, FB after R3

Ports
-----

==========  =========  =====================================================
Pin         Direction  Function
==========  =========  =====================================================
VDD         supply     supply of the pass device
VDDA        supply     supply of the error amplifier
VREF        input      reference, 0.55 V
PON         input      enable, high from the power-on detector only
VDDT        output     regulated tank supply, 7/4 VREF
VSENSE      input      top of the divider, joined to VDDT at the level above
VSS         ground     ground and the only substrate tap
==========  =========  =====================================================

Sizes
-----

=================  ==============================  =====================================
Instances          Device                          Size
=================  ==============================  =====================================
MP                 sg13_lv_pmos                    195 µm / 0.13 µm, 39 fingers
MPU                sg13_lv_pmos                    1 µm / 0.13 µm
M1, M2             sg13_lv_nmos                    80 µm / 2 µm, 16 fingers
M3 to M6           sg13_lv_pmos                    80 µm / 2 µm, 16 fingers
M7, M8             sg13_lv_nmos                    40 µm / 2 µm, 8 fingers
MEN                sg13_lv_nmos                    4 µm / 0.13 µm
RT                 rppd, 1 µm wide                 8.6 µm, 2.24 kΩ
RS7, RS8           rppd, 1 µm wide                 10.8 µm, 2.81 kΩ
RP3 to RP6         rppd, 1 µm wide                 5.8 µm, 1.51 kΩ
RZ                 rppd, 1 µm wide                 4.5 µm, 1.17 kΩ
R1 to R7           rppd, 1 µm wide                 5.3 µm, 1.38 kΩ each
CC1 to CC4         cap_cmim, 41 µm square          10.1 pF in all
CO1 to CO4         cap_cmim, 41 µm square          10.1 pF in all
CF1 to CF8         cap_cmim, 41 µm square          20.2 pF in all
=================  ==============================  =====================================

How the tool sizes it
---------------------

``kick size`` chooses the divider ratio first. It takes the highest ratio
of the candidates in design/targets.toml whose VDDT leaves at least
115 mV of dropout at 1.08 V and still clears the class-C floor, the
lowest tank supply at which the regulated amplitude stays 5 % under the
bound (VDDT - VREF + V_th)/(1 + k) at every corner, with V_th and k of the
core's prediction. 7/4 gives 0.9625 V against a floor of 0.931 V.

The pass device is sized from the PMOS tables at ss_hot and 1.08 V, so
that it carries the clamp current and the divider with 35 % to spare
with its gate at 0.3 V (design review R20). The margin stands for the
ss, -40 °C crossing, which has no table. The tail resistor sets 0.1 mA in
the pair at tt, and the degeneration resistors drop 140 mV (NMOS) and
75 mV (PMOS) at half of that. The zero resistor is 1/g_m1, which puts the
Miller zero near the unity-gain frequency, and the tool takes the smallest
number of Miller units for which the second pole at the lightest load lies
at least twice the unity-gain frequency and the predicted phase margin
holds the row with 15° to spare at every corner and both loads.

The tool's loop model has two nodes: G, with the Miller branch and the
mirrors' output resistance, and VDDT, with the output capacitor, the pass
device's g_m and g_ds, and the divider with its feed-forward capacitor. The
poles of the two current mirrors come from the tables' capacitances. It
predicts the pass-gate voltage at 1.08 V, the line sensitivity, the phase
margin and unity-gain frequency at both loads, the noise at 1 MHz and the
amplifier's current, which ``kick verify`` holds against the ldo bench
(the note "Predicted against ngspice", section Tank supply regulator).

Bench
-----

``benches/ldo.sp`` holds four copies of the extracted cell, each fed from
the shared supply and with PON and VDDA tied to it:

- The power-up copy sees the supply rise from 0 to 1.08 V in 1 µs, then
  a load step from nothing to the clamp current within 20 ns at 3 µs.
  vddt_error_mv is VDDT less its target at 6 µs, and dip_mv the dip after
  the step. Because the supply rises from zero, a loop that holds only at
  an unstable balance runs away here rather than settling on it.
- The steady copy carries 2.2 mA, the top of the core's regulated range.
  Its noise at 1 MHz gives noise_nv_1mhz, and a DC sweep of the supply over
  1.08, 1.20 and 1.32 V gives line_v_per_v as the larger of the two steps.
- The clamp copy and the light copy (the divider alone, the EN-low load)
  break the loop at VSENSE by Middlebrook's double injection. The loop gain
  is T = (T_v T_i - 1)/(T_v + T_i + 2), and its phase is taken from 10 Hz,
  a turn removed so that a loop of the wrong sign shows a negative margin.
  phase_margin_deg is the smaller of the two.

Each figure is held to a hand figure on an ideal stand-in regulator of
known gain, poles, line feedthrough, output resistance and input noise
(``tests/cases/ldo_standin.sp``, ``tests/test_ldo_bench.py``), with a case
just past each limit, both orders of each worst case and a missing or
garbled input.

Results
-------

The sign-off run of 2026-12-23 on the tree committed with this note
judged the ldo bench on the grouped extracted cell at every corner's
process and temperature. DRC, LVS and PEX pass for the cell, which is
175 µm by 219 µm (38 300 µm²), and the fault ldo_inputs_swapped fails
vddt_error as it must.

=========  ===========  ==========  ============  ===============  ===========
Corner     vddt_error   ldo_line    phase margin  noise at 1 MHz    pass gate
           (mV)         (V/V)       (deg)         (nV/√Hz)          (V)
=========  ===========  ==========  ============  ===============  ===========
tt         1.78         0.0241      77.8          16.8             0.392
ss_hot     3.12         0.0354      84.0          19.6             0.372
ff_cold    0.70         0.0177      71.6          13.4             0.430
sf         1.16         0.0235      78.0          17.1             0.429
fs         2.46         0.0249      77.9          16.5             0.354
limit      20 at most   0.05 at     45 at least   10 at most
                        most                      (stretch)
=========  ===========  ==========  ============  ===============  ===========

vddt_error, ldo_line and ldo_phase_margin are met at every corner, with
the worst figures 3.12 mV (ss_hot), 0.0354 V/V (ss_hot) and 71.6°
(ff_cold, at the divider alone). The margin at the clamp is 93° to 109°.
The stretch row ldo_noise is missed at every corner, by 1.34 times at
ff_cold and 1.96 times at ss_hot. In the tool's noise model at tt the
input pair and the mirrors give about two thirds of the noise power at
FB and the divider the rest, and the loop carries it to VDDT with the
divider's gain of 7/4. A larger pair would cost current on VDDA, which
the plan holds to 250 µA (the amplifier draws 182 to 228 µA at the five
corners).

The pass gate is the amplifier's output at 1.08 V with the clamp drawn,
and it stays at 0.35 V or higher, above the 0.3 V for which the pass
device is sized.

The ss, -40 °C crossing
-----------------------

``make study-ldo`` (``scripts/study_ldo.py``, outside CI) runs the same
bench at every corner and once at the ss, -40 °C crossing, with the
ss_hot corner's passives and bias scale at 1.08 V (design review R20).
In its run of 2026-12-23 the crossing gave vddt_error 3.05 mV, the pass
gate at 0.320 V, line sensitivity 0.022, phase margin 85.1° and
108.5° at the two loads, noise 13.8 nV/√Hz and 140 µA from VDDA. The
input pair keeps its gain there, and the pass gate stays above 0.3 V
with 20 mV to spare, which is the least of any point.

Load step
---------

The same study draws VDDT of the power-up copy around the load step from
nothing to the clamp current within 20 ns at 1.08 V
(``doc/ldo_load_step.png``, written by ``scripts/study_ldo.py``).

.. image:: ldo_load_step.png

The dip is 103 mV at ff_cold, 110 mV at the crossing, 125 to 131 mV at
tt, sf and fs and 171 mV at ss_hot, and VDDT recovers to within a few
millivolts in about 0.5 µs. A step this fast is the worst case, because
the core's current rises over the KICK ramp. Whether the dip matters is
for the start-up rows, which run on the whole core once the tank is on
VDDT.

Cost
----

The ldo bench costs 7 to 10 CPU seconds a corner (a 6 µs transient of one
copy, an operating point, one noise point, two AC sweeps of two copies and
a three-point DC sweep), about 45 CPU seconds for the five corners of the
sign-off run.
