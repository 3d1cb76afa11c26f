Design relations of the sizing tool
===================================

The sizing tool computes the tank and the class-C core from a set of plain
relations in ``src/kick/tank.py`` and ``src/kick/classc.py``. Each relation
is a function of SI quantities (hertz, henry, farad, ohm, siemens, volt,
ampere, metre, with rad/s for ω and °C for temperature), and the unit is
part of the argument and function names (``f_hz``, ``r_p_ohm``,
``amplitude_bound_v``). The core follows "A Low-Power Class-C
Voltage-Controlled Oscillator with Robust Start-Up and Compact High-Q
Capacitor Array" (Sections II and III), called the reference paper below.

Every relation checks its arguments before it computes. A NaN, an infinite
value, text, a missing argument or a value outside its range (a negative
capacitance, a coupling factor above 1) stops it with
``KickError("relation <name>", <argument>, <message>)``. Infinity is
accepted only where it means an open circuit (resistances in parallel, a
lossless capacitor's Q). Capacitances, g_m and g_ds are positive
magnitudes. The PSP 103 models of the kit report some operating-point
values with other signs than BSIM, so a table value with the wrong sign
fails here instead of turning a subtraction into a sum.

Conventions
-----------

- R_p, g_neg and C_diff are differential, seen between VP and VN.
  C_diff is half the capacitance from each side to the AC ground, so the
  tank needs 323 fF differential (646 fF per side) at 5.2 GHz with
  2.9 nH. ``per_side_capacitance_f`` and ``differential_capacitance_f``
  convert.
- A is the per-side peak of a drain around VDD, half the differential
  peak. The amplitude bound, the class-C balance, the conduction angle and
  the stress take A. ``classc_amplitude_v``, ``classb_amplitude_v`` and
  ``pulse_amplitude_v`` return the differential peak.
- The conduction angle Φ is the full width of one device's current pulse
  in each cycle (0 to 2π), and α = Φ/2.
- Results with more than one figure are named tuples: ``TuningStep``
  (``bottom_pct``, ``top_pct``) and ``DeviceStress`` (``gate_drain_v``,
  ``drain_bulk_v``, ``largest_v``, ``largest``).

Tank
----

Spiral inductor
~~~~~~~~~~~~~~~

The geometry is that of models/inductor3.lib and doc/inductor.rst: ``d``
is the inner diameter flat to flat, the outer diameter is
d + 2 n w + 2 (n - 1) s, d_avg is their mean and the fill ratio
ρ = (d_out - d)/(d_out + d).

============================================  ======================================================  =========
Function                                      Form                                                    Unit
============================================  ======================================================  =========
``spiral_inductance_wheeler_h``               K1 µ0 n² d_avg / (1 + K2 ρ), K1 2.25, K2 3.55            H
``spiral_inductance_current_sheet_h``         µ0 n² d_avg c1/2 (ln(c2/ρ) + c3 ρ + c4 ρ²),              H
                                              c1 1.07, c2 2.29, c3 0, c4 0.19
``spiral_length_m``                           8 (√2 - 1) (n (d + w) + n (n - 1)(w + s))               m
``spiral_resistance_ohm``                     rscale F_skin R_sheet length / w (1 + tc1 (T - 27 °C))  Ω
``spiral_capacitance_f``                      C_area length w + C_fringe 8 (√2 - 1)(d + d_out)        F
``spiral_q``                                  ω L / R (series, without the shunt capacitance)         1
``spiral_parallel_resistance_ohm``            R (1 + Q²), within 1/Q² of (ω L)² / R                   Ω
``series_to_parallel_ohm``                    R + (ω L)² / R                                          Ω
============================================  ======================================================  =========

Both inductance forms are those of Mohan et al., "Simple Accurate
Expressions for Planar Spiral Inductances" (Sections II and III), for an
octagon. The resistance uses TopMetal2 at 11 mΩ/sq and 3 µm, tc1
3800 ppm/K and the skin factor F = t / (2δ (1 - exp(-t/2δ))) with δ
evaluated at 5.2 GHz and 27 °C, exactly as the model file does, so R does
not follow the operating frequency. rscale is 1, or 4/3 for the low-Q run.

For the drawn spiral (2 turns, 10 µm, 2.1 µm, 288.09 µm) the relations give:

=========================================  ============
Figure                                     Drawn spiral
=========================================  ============
L, modified Wheeler                        2.800 nH
L, current sheet                           2.895 nH
L, segment summation (scripts/...)         2.678 nH
R at 27 °C                                 3.857 Ω
R at 125 °C, rscale 4/3                    7.06 Ω
Q (series) at 5.2 GHz, 27 °C               23.7
R_p at 5.2 GHz, 27 °C                      2.17 kΩ
R_p at 4.4 GHz, 125 °C, rscale 4/3         856 Ω
C_total to the substrate                   130.6 fF
=========================================  ============

The current-sheet figure lies 3.4 % above the Wheeler figure, and the
segment summation of ``scripts/inductor_coupling.py`` (filaments,
crossings and leads left out) 4.4 % below. All three agree within the
10 % that the architecture asks for. The series Q leaves out the shunt
capacitance (C_total/8 across LA and LB), which lowers the Q of an AC run
of the model at 5.2 GHz by about ω²LC, 5 % (22.6). R_p is not changed by
that lossless capacitance, which simply adds to the tank capacitance.

``inductor3_min_inner_diameter_m`` is the least inner diameter that the
kit's PCell draws at a width and spacing (its own ``inductor_minD``), and
``spiral_inner_diameter_for_inductance_m`` solves the inner diameter for an
inductance on the PCell's 0.01 µm grid, refusing one that lies below what
the least diameter gives.

Capacitor array
~~~~~~~~~~~~~~~

=====================================  ====================================================  ====
Function                               Form                                                  Unit
=====================================  ====================================================  ====
``capacitor_array_q``                  1/Q_C = ω R_S,VAR C_VAR + ω R_S,SC C_SC               1
``capacitor_array_q(weighted=True)``   1/Q_C = Σ (C_i / ΣC) ω R_S,i C_i                      1
``branch_q``                           1 / (ω R C), exact for one series-RC branch           1
``parallel_branches_q``                Im(Y)/Re(Y) of series-RC branches in parallel, exact  1
``capacitor_parallel_resistance_ohm``  Q / (ω C)                                             Ω
=====================================  ====================================================  ====

The default form is Eq. 1 of the reference paper (Section III-B), where
C_VAR and C_SC are the capacitances of the varactors and of the switched
capacitors, not weighted by their share of the total, and
1/Q_C = 1/Q_C,VAR + 1/Q_C,SC. That sum is the rule for losses in series.
For branches in parallel the exact figure weights each branch's 1/Q by its
share of the capacitance, so Eq. 1 understates Q_C: by a factor of 2 for
two branches of equal Q, and the two forms agree only when one branch
holds all the capacitance. Eq. 1 also cannot show the paper's own result
that the direct capacitor C_D raises Q_C (a further term can only lower
it), which the weighted and exact forms do show. The weighted form is the
high-Q limit of ``parallel_branches_q`` (within 0.1 % for two branches
of Q 32 and 41 in the tests). The bank's Q should therefore be predicted
with ``parallel_branches_q``, and Eq. 1 kept for comparison with the paper.

Resonance, tuning and R_p
~~~~~~~~~~~~~~~~~~~~~~~~~

================================  ===================================================  ====
Function                          Form                                                 Unit
================================  ===================================================  ====
``resonance_hz``                  1 / (2π √(L C)), C differential                      Hz
``capacitance_for_f``             1 / ((2π f)² L), differential                        F
``per_side_capacitance_f``        2 C_diff                                             F
``differential_capacitance_f``    C_side / 2                                           F
``tuning_range_pct``              200 (f_high - f_low) / (f_high + f_low)              %
``tuning_step_pct``               100 (f_upper - f_lower) / f_upper of adjacent codes  %
``parallel_resistance_ohm``       1 / Σ (1/R_i), inf an open, any 0 gives 0            Ω
``tank_parallel_resistance_ohm``  R_p,L ∥ Q_C / (ω C) ∥ R_load                         Ω
================================  ===================================================  ====

The tuning range is the specification's tuning_range row and the
reference paper's FTR (Section IV). It gives 13.08 % for 19.3 to 22.0 GHz,
the paper's 13.1 %. It refuses f_high below f_low.

``tuning_step_pct`` takes a binary bank of N bits, whose 2^N codes
make 2^N - 1 equal steps of capacitance between the capacitance at f_high
and that at f_low. For 4.6 to 5.8 GHz and 4 bits (16 codes, 15 steps) it
gives 1.24 % at the bottom and 1.91 % at the top, the architecture's
figures. Those figures hold only with 15 steps and with the step taken
over the upper frequency of each pair; 16 steps, or a step over the lower
frequency, give other numbers.

For 4.6 to 5.8 GHz with 2.9 nH, ``capacitance_for_f`` gives 413 to 260 fF
differential, which is 826 to 519 fF per side. The design review (R10)
states 798 to 502 fF per side, which is the figure for 3.0 nH, 3.4 %
below ours. The test that holds the stated figures is kept as an expected
failure, and the per-side figures for 2.9 nH are held to the calculation.

Class-C core
------------

Negative conductance and coupling
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

===========================  ===============================================================  ====
Function                     Form                                                             Unit
===========================  ===============================================================  ====
``negative_conductance_s``   g_neg = (k g_m - g_ds) / 2, positive when the pair can start     S
``negative_resistance_ohm``  -1 / g_neg = -2 / (k g_m - g_ds), about -2/g_m for k = 1         Ω
``coupling_factor``          k = (C_c - C_gd) / (C_c + C_gs + C_gd + C_gb + C_par + 2 C_gg')  1
``startup_loop_gain``        g_neg R_p, equal to g_m k R_p / 2 with g_ds = 0                  1
===========================  ===============================================================  ====

Derivation of k. Gate G1 is coupled through C_c to the opposite drain D2
and through its overlap C_gd to its own drain D1. C_gs goes to TAIL, and
C_gb and the wiring C_par to VSS, both AC ground for the differential
signal. The gate-to-gate capacitance C_gg' goes to G2, which moves
opposite to G1. With v_D1 = -v_D2 and v_G2 = -v_G1, the current law at G1
reads::

    C_c (v_D2 - v_G1) + C_gd (v_D1 - v_G1) - (C_gs + C_gb + C_par) v_G1 - C_gg' (v_G1 - v_G2) = 0
    v_G1 (C_c + C_gd + C_gs + C_gb + C_par + 2 C_gg') = (C_c - C_gd) v_D2

so k = v_G1 / v_D2 is the form above. The overlap subtracts because its
drain swings in antiphase to the coupled one, and C_gg' counts twice
because it sees twice the gate voltage. R_B to VCBS is left out: with
C_c + C_gs its pole lies near 63 MHz (doc/vco_core.rst), far below the
oscillation, where it would add a conductance of about k²/R_B.

Derivation of g_neg. With the drains at ±v/2, device 1 draws
g_m k v_D2 + g_ds v_D1 = (g_ds - k g_m) v/2 into D1, and device 2 the
opposite. The differential port therefore sees a conductance of
(g_ds - k g_m)/2, whose negative is g_neg. The drain conductance enters
as g_ds/2 against the tank. The gate-drain overlap enters only through k.
The currents through C_c, C_gd and the gate capacitances are reactive and
add to the tank capacitance, because k is real when R_B is left out.

The core note's operating point (g_m 12.2 mS, g_ds 0.71 mS, k 0.53) gives
2.88 mS, and the extracted core gave 2.87 mS in the vco_core_loop bench
(doc/vco_core.rst). A nodal analysis of the pair with every capacitance of
``coupling_factor`` in place, in ``tests/test_relations.py``, gives the
same real part to 1e-9.

Amplitude and class-C bound
~~~~~~~~~~~~~~~~~~~~~~~~~~~

===========================  =====================================================================  ====
Function                     Form                                                                   Unit
===========================  =====================================================================  ====
``amplitude_bound_v``        A < (VDD - V_B + V_th) / (1 + k), per side                             V
``saturation_margin_v``      (VDD - A) - (V_B + k A - V_th), positive in saturation                 V
``classc_amplitude_v``       I R_p, differential peak                                               V
``classb_amplitude_v``       (2/π) I R_p, differential peak                                         V
``pulse_fundamental_ratio``  I_1 / I_avg = (α - sin α cos α) / (sin α - α cos α)                    1
``pulse_amplitude_v``        (I_1/I_avg) / 2 × I R_p, differential peak                             V
``peak_pulse_current_a``     I_pk = I_avg π (1 - cos α) / (sin α - α cos α)                         A
``conduction_angle_rad``     Φ = 2 arccos((V_th + V_tail - V_B) / (k A))                            rad
``classc_balance_v``         VREF + k A - (V_GS,peak + V_DS,sat,tail), positive passes the current  V
===========================  =====================================================================  ====

The bound follows from the waveforms. At the peak the drain of one device
falls to VDD - A while its gate, driven by the opposite drain, rises to
V_B + k A. The device stays in saturation while the drain stays above the
gate less V_th, which gives the bound. The reference paper describes the
class-C bias and the start-up with the gates at VDD (Section II), but it
does not write this bound, so it rests on the derivation here. With the
gates at VDD (KICK) it reduces to V_th/(1 + k) per side, as the
architecture states. ``saturation_margin_v`` is the same comparison at a
given A, and it changes sign exactly at the bound.

In class-C each device carries I/2 on average in narrow pulses, whose
fundamental is twice their average. The differential drive (i1 - i2)/2
then has a fundamental of I, so the differential peak is I R_p. With the
tail current switched fully from side to side (class-B) the drive is a
square wave of ±I/2, and the peak is (2/π) I R_p. For cosine pulses of
conduction angle Φ the fundamental over the average is the ratio above,
2 for narrow pulses, π/2 for half-cosine pulses and 1 at Φ = 2π, and
``pulse_amplitude_v`` is half of it times I R_p. Note that half-cosine
pulses (Φ = π) give (π/4) I R_p, not the square-wave (2/π) I R_p. The
budgets of the design review take 0.8 to 0.9 of I R_p (R2, R14), which is
a ratio of 1.6 to 1.8.

``peak_pulse_current_a`` turns a device's average current (half the
pair's I) and Φ into the peak current, so that the gm/ID tables can give
the V_GS at that peak for the balance. ``conduction_angle_rad`` estimates
Φ from the gate swing, with the tail node held steady by C_T and the
current taken as linear in the overdrive. It returns 0 when the gate
never rises V_th above the tail and 2π when it never falls below.

In the balance the gate peak is VREF + k A with A per side, because each
gate is coupled to one drain. The architecture's case (VREF 0.60 V,
k 0.53, 0.95 V differential) puts the gate peak at 0.852 V.

Start-up
~~~~~~~~

==========================  ==============================  ====
Function                    Form                            Unit
==========================  ==============================  ====
``growth_time_constant_s``  τ = 2 C_diff / (g_neg - 1/R_p)  s
``startup_time_s``          τ ln(v_end / v_start)           s
==========================  ==============================  ====

Across VP and VN the tank with the pair obeys
C_diff v'' + (1/R_p - g_neg) v' + v/L = 0, whose roots have the real part
(g_neg - 1/R_p) / (2 C_diff). The envelope therefore grows as exp(t/τ)
with the τ above, negative when it decays and infinite at the balance.
The 2 is that of the second-order tank. The half circuit gives the same
figure, with R_p/2 and 2 C_diff per side. The passive tank (g_neg = 0)
decays with τ = 2 R_p C_diff, 0.65 ns for 1 kΩ and 323 fF.
``startup_time_s`` refuses a τ of zero or below (the envelope never
grows) and an end below the start.

Device stress
~~~~~~~~~~~~~

``device_stress_v`` returns the gate-drain voltage VDD - V_B + A (1 + k)
(drain at VDD + A, its gate at V_B - k A), the drain-bulk voltage VDD + A
with the bulk on VSS, and the larger of the two with its name (a tie is
reported as drain-bulk). At the class-C bound the gate-drain figure is
2 (VDD - V_B) + V_th ("Design review of the plan", R3). The architecture's case,
1.32 V with A = 0.475 V per side, VREF 0.60 V and k 0.53, gives 1.447 V
gate to drain and 1.795 V drain to bulk.

Figures of merit and phase noise
--------------------------------

=============================  =========================================================  ======
Function                       Form                                                       Unit
=============================  =========================================================  ======
``fom``                        L(Δf) - 20 log(f0/Δf) + 10 log(P_DC / 1 mW)                dBc/Hz
``fom_t``                      FoM - 20 log(FTR / 10 %)                                   dBc/Hz
``fom_a``                      FoM + 10 log(area / mm²)                                   dBc/Hz
``tank_signal_power_w``        A_diff² / (2 R_p)                                          W
``leeson_phase_noise_dbc_hz``  10 log[(2 F k T / P_s)(1 + (f0 / (2 Q Δf))²)(1 + f_c/Δf)]  dBc/Hz
=============================  =========================================================  ======

The figures of merit are those of the reference paper (Section IV, Eq. 2,
and the formulas under Table I), with the paper's signs: a lower figure is
better, and a wider tuning range or a smaller area lowers it further. The
paper's own row (19.7 GHz, -106.33 dBc/Hz at 1 MHz, 3.8 mW, 13.1 %,
0.064 mm²) gives -186.42, -188.77 and -198.36 dBc/Hz against the table's
-186.4, -188.8 and -198.3. Leeson's form (Leeson, "A Simple Model of
Feedback Oscillator Noise Spectrum") needs an empirical noise factor F, so
it is an estimate for the phase-noise study and no run checks it.

Checks
------

``tests/test_relations.py`` holds every relation to a case in
``tests/cases/relations/``: the paper's figures (``paper.toml``), the
architecture's and design review's figures (``architecture.toml``) and a
written-out calculation for each relation (``calculations.toml``). Where a
relation decides something it is run just either side of the limit, and
``device_stress_v`` is run with each of its two figures the larger. Every
argument of every relation is tried as NaN, ±inf, text, None, negative and
missing. Garbled case files (not TOML, an unknown relation, no expectation,
no tolerance, a text argument, a missing argument) must fail. Beside the
cases, the tests compare:

- the spiral relations with an ngspice AC run of models/inductor3.lib
  (``tests/cases/inductor3_ac.sp`` at 3 and 2 turns): L, R at 27 °C and
  125 °C, R with rscale 4/3 and C_end within 0.1 %, and Q with the shunt
  capacitance within 0.2 %;
- the Wheeler inductance with the current-sheet form and with the segment
  summation of ``scripts/inductor_coupling.py``, within 10 %;
- the negative conductance and k with a nodal analysis of the pair;
- the growth time constant with the roots of the tank's equation;
- the pulse relations and the class-B amplitude with a numerical Fourier
  series, and the tuning step with the frequencies of every code;
- the weighted array Q with ``parallel_branches_q``.

The run of ``python3 -m pytest tests/test_relations.py`` gave 1025 passed
and 1 expected failure (the per-side band capacitance above). Changing any
relation by a factor of 2 or a sign (46 such changes, one at a time) made
the tests fail.

The checks against ngspice on the circuit itself belong to ``kick
verify``, which is not yet written. The runs it is meant to compare with
are these:

=====================================================  ==============================================================
Relation                                               ngspice run
=====================================================  ==============================================================
spiral L, R, C, Q                                      AC of models/inductor3.lib (tests/cases/inductor3_ac.sp), run now
capacitor-array Q, parallel branches                   AC admittance of cap_bank at each code, Q = Im(Y)/Re(Y)
resonance, tuning range and step                       tuning bench, f_low and f_high and the frequency of each code
negative conductance, coupling factor, loop gain       vco_core_loop bench at the KICK point (``gneg_ms``, ``k_coupling``,
                                                       ``loop_gain``, and ``gneg_held_ms`` with the tail node held)
amplitude bound, saturation margin                     transient amplitude while V_B is swept, and the amplitude at
                                                       which the pair leaves saturation
class-C and class-B amplitude, balance                 tuning bench swing at ss_hot, B = 1111, and the VREF study
                                                       (benches/study_vref.sp)
growth time constant, start-up time                    start-up bench, envelope slope and t_start from the trrandom
                                                       noise source
device stress                                          tuning bench, ``tuning.v_device_v``
figures of merit                                       computed from the pnoise bench and the core current, no run
=====================================================  ==============================================================
