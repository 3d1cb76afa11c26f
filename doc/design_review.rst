Design review
=============

"Design review of the plan" read the plan before its parts were built,
to find the cases in which the design would miss a requirement or a row
would pass on a wrong measurement. This note holds every finding that the project took up, with
its fix, the test, row or run that covers it, and where it stands in the
repository.

Sources and states
------------------

Findings R1 to R11 come from "Design review of the plan", and R12 to R16 from
its second part, "Review of the remaining plan, after the core was built". The
figures of R1 to R11 are calculations of that review, not simulations. The
figures of R12 to R16 come from the review's calculations and short runs, which
are named with them where the review names them, and none of those runs is part
of the repository. Cases 1 to 4 come from the second review of the plan, which
read the plan and the specification and simulated nothing. Each case was then
checked with the shortest run that shows it, where the part exists. P1 to
P6 are this project's own findings. R17 to R21 come from "Review of the tank
supply", written after the tank supply VDDT was added to the plan, whose
figures are hand calculations and the runs it names.

The severities of R1 to R16 are the review's. Cases 1 and 2 are rated high
here, because a binding row fails at the hardest point, and cases 3 and 4
medium, because they concern how a row is measured.

The state of each finding is one of:

- met: the fix is in the repository and the test or row that covers it
  passes.
- open: the row is declared and listed in ``signoff/pending``.
- not built yet: the fix belongs to a cell, bench or tool that a later
  issue brings. Its rows and parts are listed in ``signoff/pending`` as
  well.
- predicted: the sizing tool predicts the fix at the hardest point, and
  the bench that measures it there comes with a later cell.

A finding whose fix has parts in more than one state names each part.

Summary
-------

.. list-table::
   :header-rows: 1
   :widths: 6 20 8 26 24 16

   * - Item
     - Finding
     - Severity
     - Fix
     - Covered by
     - State
   * - R1
     - The stated 2-turn spiral is 1.4 nH, not 3 nH
     - high
     - a 2-turn spiral of 288.09 µm inner diameter (2.8 nH), its diameter
       solved for the budget's L by the sizing tool
     - ``tests/test_inductor_model.py``, and ``tests/test_relations.py``
       for the second method
     - met
   * - R2
     - Swing fails at ss_hot and the lowest code with the low-Q inductor
     - high
     - inductor Q of at least 15 in the model, tail clamp of 2.7 mA
       nominal (budget replaced by R14)
     - ``test_quality_factor``, the tuning bench at ss_hot and B = 1111
       with the inductor R raised by a third
     - met
   * - R3
     - Unregulated amplitude overstresses the devices at tt and ff_cold
     - high
     - amp_control regulates to about 0.95 V differential, k of 0.4 to
       0.6, device_stress stays stretch
     - ``spec:device_stress`` (tuning bench), ``spec:amplitude_settling``
     - device_stress missed (stretch), amp_control not built yet, open
       under ``vco:spec:amplitude_settling``
   * - R4
     - Off bank switches turn on when their nodes sit at VSS
     - high
     - off switch nodes pulled to VDDA through rppd, on switch nodes to VSS
     - ``spec:plate_min`` at B = 0000
     - met
   * - R5
     - The start-up timeout into RAMP can never meet t_start
     - high
     - no timeout, V_H below half of the smallest KICK amplitude
     - ``spec:kick_headroom`` with the mismatch samples of the start-up
       bench
     - not built yet (osc_detector, startup_logic), open under
       ``vco:spec:kick_headroom``
   * - R6
     - CI time overruns 60 minutes on 2 cores
     - high
     - each bench steps its operating points in one run for each corner,
       full characterisation outside CI
     - wall time of ``make signoff`` on 2 cores, stated with each issue
     - met for the present benches, the benches to come under R12
   * - R7
     - A short supply dip after DONE leaves a dead oscillator with RDY high
     - medium
     - fast reset of the sequencer from the supervisor's raw comparator,
       amp_control's envelope returns the sequencer to KICK
     - ``spec:recovery``
     - not built yet (supervisor, amp_control, startup_logic), open under
       ``vco:spec:recovery``
   * - R8
     - The halved pair fails the start-up margin only in a thin design
     - medium
     - project row gneg_error, which the fault pair_width_halved must fail
     - ``spec:gneg_error``, fault pair_width_halved
     - met
   * - R9
     - An initial-condition seed decays before the pair has gain
     - medium
     - start from a trrandom noise current across the tank
     - tuning bench (starts from the noise alone), t_start at two reltol
       values with the start-up bench
     - noise start met, reltol check not built yet (start-up bench)
   * - R10
     - The fine-tuning range is sized from the mean step, not the largest
     - medium
     - fine range of at least 2.4 % at the top code
     - ``spec:band_overlap``, VTUNE sweep outside CI
     - met
   * - R11
     - The pushing bench cannot resolve its own limit
     - medium
     - the same steps and options at every supply (three copies in one
       transient)
     - pushing calibration deck in ``tests/test_benches.py``,
       ``spec:pushing``
     - met (the calibration deck reads 0.18 MHz/V on the shared supply and
       at most 0.09 MHz/V between the windows of the three copies in the
       bench on VDDT, ``tests/test_benches.py``); the
       pushing row itself is met since the tank runs on VDDT (P1)
   * - R12
     - The benches still to come do not fit CI on 2 cores
     - high
     - grouped extracted netlists, a fast amplitude loop, budgets in CPU
       seconds for each bench
     - ``scripts/bench_grouping.py``, ``tests/test_grouped_netlist.py``,
       ``tests/test_mismatch_grouping.py``
     - grouping met, loop and recovery deck not built yet
   * - R13
     - A threshold-voltage reference in the supervisor holds RESET at
       1.08 V
     - high
     - divided VDDA compared with VREF, project row por_release
     - por bench at the corners and crossings, ``spec:por_release``
     - not built yet (supervisor), open under ``vco:spec:por_release``
   * - R14
     - The swing at ss_hot and B = 1111 is budgeted with a clamp current
       that the pair never takes
     - high
     - sizing for the hardest point with the pair's class-C current, bank
       Q of at least 30
     - the tuning bench at ss_hot and B = 1111 with the inductor R raised
       by a third
     - met
   * - R15
     - Halving the pair moves gneg by only 3 to 8 % with the tail at its
       clamp
     - high
     - gneg measured with the tail node held at the predicted voltage
     - ``spec:gneg_error``, fault pair_width_halved
     - met
   * - R16
     - The own extraction of the top cell counts the spiral's substrate
       capacitance twice
     - medium
     - the extracted top netlist adds the inductor line alone
     - tests/test_spiral_netlist.py (VP and VN to VSS against the cut-away
       extraction, the model counted once)
     - met
   * - Case 1
     - The pair cannot carry the tail current with its gates near VREF
     - high
     - class-C balance as a relation of the sizing tool and a condition of
       amp_control, bias converter working at the chosen VREF
     - ``make study-vref`` (outside CI)
     - open under ``plan:tool:relations``, ``plan:cell:amp_control`` and
       ``plan:cell:bias_converter``
   * - Case 2
     - No start-up row names a tuning code
     - high
     - start-up, recovery, loop-gain and KICK-amplitude benches at
       B = 1111 with the bank's loss
     - ``spec:startup_margin`` at B = 1111 with the bank's loss
     - startup_margin met at B = 1111, start-up rows open under
       ``vco:spec:t_start``, ``vco:spec:mismatch_t_start`` and
       ``vco:spec:kick_headroom``
   * - Case 3
     - The recovery row can pass on an oscillation that is about to be
       reset
     - medium
     - dips just below the falling trip and near 0 V, timed to the last
       rise through 0.8 V
     - ``spec:recovery``
     - not built yet, open under ``vco:spec:recovery``
   * - Case 4
     - Pushing is measured over the wrong supply range and at an easy code
     - medium
     - 1.08, 1.20 and 1.32 V at each corner, largest slope over B = 0000
       and the middle code
     - ``spec:pushing``
     - met, on the tank on VDDT (P1)
   * - P1
     - Pushing from the pair's gate-drain overlap and the off bank
       switches is about twice the row
     - high
     - the regulated tank supply VDDT from the cell ldo
     - ``spec:ldo_line`` on the ldo bench; ``spec:pushing`` with the tank
       on VDDT from the extracted ldo; df/dVDDT in ``kick verify``
     - met on the core, the bank and the regulator (4.75 MHz/V at most);
       to be judged again with the output buffers (R17)
   * - P2
     - The bank's switches lose gate drive on VDDT, and with them the
       bank's Q at B = 1111
     - medium
     - LSB switch of 6 fingers instead of 5, with 5 % above the bank's
       Q of 30 instead of 10 %
     - the bank's Q in ``kick verify`` at ss_hot; ``spec:swing`` and
       ``spec:startup_margin``
     - met (Q 30.5 at VTUNE 0.2 V and ss_hot)
   * - P3
     - The top cell's tank wiring lowers f_high under the row at ss_hot
     - high
     - the wiring as an allowance of the sizing tool, and the band placed
       from 4.70 GHz at tt
     - ``spec:f_high`` and the other tuning rows on the extracted vco
     - met
   * - P4
     - No note named the load on VP and VN
     - medium
     - "Top cell vco", section Ports, and "Tuning and pushing of the top
       cell", section Results, name them unloaded
     - ``spec:f_high``
     - met unloaded
   * - P5
     - At 3 turns inductor3 leaves its outermost turn open, so the spiral
       conducted about 1.4 nH
     - high
     - 2 turns, and even counts only in ``kick size``
     - ``test_every_turn_of_the_built_spiral_carries_current``,
       ``lvs:vco``
     - met
   * - P6
     - The bank's bit inverters had their n-well on VDDT, which joins VP
       and VN through the spiral's windings, so both tank ports tapped one
       n-well
     - high
     - the n-well on the bank's own VDD pin, tied to the block's VDD
     - ``scripts/well_taps.py`` on the four cells and on
       tests/faults/well_on_tank_supply.patch; ``lvs:vco``
     - met
   * - R17
     - The output buffers' first stage brings the pushing back through
       VDDB
     - high
     - the buffers' first stage on a second regulated rail
     - the pushing bench with out_buffer and amp_control
     - not built yet (``plan:cell:out_buffer``)
   * - R18
     - The bias converter would ramp between VDDT and VREF, with 0.41 V
       across it
     - high
     - the converter's input side on VDDS, only the KICK pull-up on VDDT
     - the start-up bench with the RAMP duration
     - not built yet (``plan:cell:bias_converter``)
   * - R19
     - A reset that turns the regulator off makes every recovery a cold
       start
     - high
     - the regulator's enable PON driven only by the power-on detector
     - the recovery deck with the real regulator
     - enable pin built; test not built yet (``vco:spec:recovery``,
       ``plan:cell:supervisor``)
   * - R20
     - The error amplifier has no headroom at VREF on 1.08 V
     - high
     - NMOS input pair on a resistive tail, common-source output stage,
       pass device sized for its gate at 0.3 V at ss_hot and 1.08 V
     - ``spec:vddt_error`` at every corner, ``make study-ldo`` at the ss,
       -40 °C crossing
     - met
   * - R21
     - The phase margin row is not taken at the regulator's lightest load
     - medium
     - Miller compensation, divider of 0.1 mA, margin at the divider alone
       and at the clamp, feed-forward capacitor across the upper divider
     - ``spec:ldo_phase_margin``, ``spec:ldo_noise`` (stretch)
     - phase margin met; noise row missed (stretch)

Findings of the first part
--------------------------

R1 Spiral inductance
   The modified Wheeler expression gives 1.38 nH for 2 turns of 8 µm width,
   2.1 µm spacing and 150 µm inner diameter (octagon). R_p scales with L, so
   the swing at ss_hot would fall to about 0.4 V.

   The spiral has 2 turns of 10 µm width at 288.09 µm inner diameter, which
   ``kick size`` solves for the budget's 2.8 nH ("Sizing of vco_core",
   section The spiral). The model in ``models/inductor3.lib`` gives 2.800 nH
   for it (deck ``tests/cases/inductor3_ac.sp``, run by
   ``tests/test_inductor_model.py``), and ``test_drawn_inductance`` holds it
   to 2.8 nH within 10 %. The filament calculation of
   ``scripts/inductor_coupling.py`` gives 2.678 nH, 4.4 % below the
   modified Wheeler figure, and the current-sheet expression 2.895 nH, 3.4 %
   above. ``tests/test_relations.py`` holds the three methods within 10 % of
   each other.

R2 Swing at the worst operating point
   At ss_hot and B = 1111 (4.4 GHz, cap_cmim +10 %), with the inductor R up
   37 % for temperature and a third for the low-Q check and a bank Q of 18,
   R_p is about 410 Ω and the swing 0.9 × 1.8 mA × 410 Ω, or 0.66 V.

   The fix raised the inductor Q to at least 15 in the model and the tail
   clamp to 2.7 mA nominal (2.43 mA at ss_hot), which gave 0.83 V by the
   same calculation. The model has Q of 22.6 at 5.2 GHz and 27 °C
   (``test_quality_factor``), and the core's mirror ratio of 54 sets the
   clamp from 50 µA. R14 showed that the pair does not take the clamp in
   class-C, so the swing budget at this point is now that of R14.

   With the fixed capacitor at mid band the swing row is met, with 1.72 V at
   ss_hot and the low-Q inductor in the sign-off run of the note "Class-C
   core" (section Results). The tuning bench at B = 1111 comes with the
   capacitor bank.

R3 Amplitude spread and device stress
   Without regulation the amplitude spreads about fourfold (current ×1.22,
   R_p ×3.4) from ss_hot at B = 1111 to ff_cold at B = 0000. tt and ff_cold
   then sit at the class-C bound with the drains near 2.2 V, against the
   kit's safe operating area of 1.6 V and its 2.0 V minimum breakdown.

   amp_control will regulate the tail current to about 0.95 V differential
   in every state, from VDDA. The device_stress row holds the kit's 1.6 V
   between any two terminals and stays stretch, because the drain-to-bulk
   voltage at 1.32 V is VDD + A, at least 1.72 V with the 0.8 V swing that
   the specification needs. The extracted core has k of 0.53 at tt (core
   bench, the note "Class-C core", section Hand calculation), inside the 0.4
   to 0.6 of the fix.

   The tuning bench prints ``tuning.v_device_v`` at every corner, and the
   ``test_device_voltage_*`` tests and the device_stress case of
   ``test_just_past_limit`` in ``tests/test_benches.py`` hold it to
   calculations on stand-in cores. On the unregulated core the sign-off run
   of the note "Class-C core" (section Results) gives 2.81 V at ff_cold, so
   device_stress is missed. As a stretch row it is reported by the sign-off
   run and not listed in ``signoff/pending``. The amplitude_settling row
   after a 10 % IBIAS step is open under ``vco:spec:amplitude_settling``,
   and amp_control is listed under ``plan:cell:amp_control``.

R4 Off-state bank switches
   With the off switch nodes held at VSS, the bottom plates follow the tank
   by about 1/1.22 and reach -0.55 to -0.74 V at tt. The off switch then
   sees V_GS of 0.55 to 0.74 V against a threshold of 0.43 to 0.55 V, and
   its junctions are forward-biased, at B = 0000 where f_high is measured.

   The off switch nodes are pulled to VDDA through rppd and the on switch
   nodes to VSS. The tuning bench will print ``tuning.v_plate_min_v`` at
   B = 0000 for the project row plate_min (at least -0.3 V), which is
   declared in ``signoff/vco.toml`` and open under ``vco:spec:plate_min``.

R5 Timeout into RAMP
   With the gates at VDD the KICK swing is limited to about 2 V_th/(1 + k)
   differential, 0.39 V at ff and 125 °C with k = 0.85. If V_H sits above
   it, a 500 ns timeout fires and the first 0.8 V peak cannot come before
   560 ns. Ramping a weak oscillation to class-C bias can also stop it while
   RDY rises.

   The sequence follows the start-up circuit of "A Low-Power Class-C
   Voltage-Controlled Oscillator with Robust Start-Up and Compact High-Q
   Capacitor Array" (Section III-A) without a timeout. V_H must lie below
   half of the smallest KICK amplitude at every corner and mismatch sample.
   If the detector never fires, the sequencer stays in KICK and RDY stays
   low. The project row kick_headroom (smallest KICK amplitude over V_H, at
   least 2) is declared and open under ``vco:spec:kick_headroom``.

R6 CI time
   One run for each code, corner and supply point gives about 90 tuning, 15
   pushing, 20 start-up and 80 overlap transients, 44 to 68 µs of simulation
   of the whole extracted block, or 74 to 114 minutes on 2 cores before DRC,
   LVS and PEX.

   Each bench steps its operating points inside one run for each corner, and
   the 16-code characterisation and the band overlap over all codes run
   outside CI. The tuning bench holds the nominal and the low-Q tank in one
   transient, and the vco_core_loop bench both tanks in one AC run. After
   the grouping of R12, ``signoff run signoff/vco.toml`` with these two
   benches took 136 s on 2 cores. The budget is now kept in CPU seconds
   (R12). No test covers the CI time, which each issue states as the
   measured wall time of ``make signoff`` with the core count.

R7 Short supply dip after DONE
   VDD dips to 0.5 V for 200 ns after DONE. The 1 µs PORB filter holds the
   sequencer in DONE while the tank decays in under a nanosecond. On
   recovery the gates sit at VREF, 100 mV below threshold, the loop gain is
   about 0.05 and zero amplitude is stable, with the detector off and RDY
   high.

   The supervisor's raw comparator resets the sequencer at once (PORB keeps
   its filter), and amp_control's always-on envelope sends the sequencer
   back to KICK when the oscillation is lost. The recovery row (dips of
   50 ns, 200 ns and 2 µs after DONE at tt and ff_cold, the 0.8 V peak back
   within 200 ns) is open under ``vco:spec:recovery``, with the dips of case
   3.

R8 Catching the halved pair
   With the tail current fixed, halving W doubles the inversion coefficient,
   so g_m falls by about 0.75, while C_gs halves and k rises by 1.14 to
   1.33. The loop gain moves by 0.85 to 1.01 and fails a limit of 2 only if
   the design was thinner than 2.35. A relation check alone does not catch
   it, because the relation holds at any W.

   The vco_core_loop bench will print ``vco_core_loop.gneg_error_pct``, the
   pair's negative conductance at the KICK point against the prediction of
   the sizing tool in ``design/sizes.toml``. The project row gneg_error (at
   most 15 %) is declared in ``signoff/vco.toml``, and the fault
   pair_width_halved must fail it (``fails = "spec:gneg_error"``). R15 sets
   how the figure is measured.

   State: met. In the sign-off run on the tree of commit 455aa3e gneg_error
   was 1.08 to 1.14 % at the five corners, and the fault pair_width_halved
   failed it (the note "Class-C core", section Results).

R9 Start-up seed
   A 0.1 mV initial imbalance decays freely until the tail is on. After
   10 ns at ss_hot it is about 1e-18 V, below the resolution of a 1.08 V
   node, so start-up comes from rounding, and a symmetric netlist may not
   start at all.

   The stated tank in ``models/stated_tank.lib`` places a differential
   trrandom current across the tank, sized to 4kT/R_p over the bandwidth of
   its 10 ps step, which repeats at a fixed seed (trnoise does not repeat on
   this ngspice). The tuning bench starts from this current alone and
   oscillates at every corner in the sign-off run of the note "Class-C
   core". The check that t_start at ss_hot agrees within τ ln 10 at reltol
   1e-3 and 1e-4 comes with the start-up bench, whose rows are open under
   ``vco:spec:t_start``.

R10 Fine-tuning overlap
   4.6 to 5.8 GHz needs 502 to 798 fF per side. In 15 equal steps the
   frequency step is 1.91 % at the top code and 1.24 % at the bottom, and a
   fine range sized from the 1.6 % mean leaves about 4 % overlap at the top
   codes.

   The fine range must be at least 2.4 % at the top code. The project row
   band_overlap (at least 20 % at the two top codes) is open under
   ``vco:spec:band_overlap``, and the VTUNE sweep at ss_hot and ff_cold runs
   outside CI once the fine tuning exists.

R11 Pushing resolution
   Trapezoidal integration lowers an LC frequency by (ωh)²/12, 0.13 % or
   6.8 MHz at a step of T/50, while the limit's own signal over 0.12 V is
   6 MHz. Step control that settles differently at two supplies moves the
   figure by about 28 MHz/V.

   The pushing bench must use the same step and the same options at every
   supply, and a calibration deck with an ideal LC tank and a
   supply-independent negative resistor must print under 5 MHz/V. The
   bench now runs its three supplies as three copies in one transient, so
   they share every step, at a maximum of 1.6 ps (T/100 at 6 GHz, a
   trapezoidal error of 0.03 % that is the same in every copy). The
   calibration deck reads at most 0.09 MHz/V between the copies' windows
   (``tests/test_benches.py``).

Findings of the second part
---------------------------

R12 CI time of the benches to come
   Magic extracts each finger as a device, so the extracted core holds 104
   PSP instances where the schematic has five. In the review's run one 85 ns
   transient of two core copies at 0.8 ps took 351 CPU seconds, about 2 CPU
   seconds per simulated nanosecond of one copy. Two cores for an hour give
   7200 CPU seconds, about 3.5 µs of one copy, against about 11.5 µs for the
   start-up rows, 50 µs for the recovery dips and 5 to 25 µs for pushing.

   Sign-off now simulates our own extracted netlists, in which identical
   parallel kit MOS fingers are one line with m=N (the note "Extracted
   netlists"). ``python3 scripts/bench_grouping.py`` ran the spec group on
   the vco_core of commit 52e363e (tuning and vco_core_loop benches, five
   corners, 8 cores). It took 2791 CPU seconds on the flat netlist and 223
   on the grouped one, 12.5 times less, and every figure agreed within
   3.2e-7. The sign-off time on 2 cores after grouping is given under R6.
   ``tests/test_grouped_netlist.py`` holds the vco_core_loop bench's figures
   at tt on both netlists to six significant digits and the finger counts to
   each other. Under mismatch an m=N line draws its length and width offsets
   once, so the grouped netlist spreads wider. For 16 fingers of 2 µm
   / 0.13 µm, ``tests/test_mismatch_grouping.py`` samples 1.93 % against
   1.49 % for the flat form (300 samples of each at seed 1), and the
   mismatch rows are judged on the wider spread.

   The amplitude loop of 10 to 20 MHz, which settles in under 100 ns, comes
   with amp_control (``plan:cell:amp_control``), and recovery gets its own
   deck with the start-up circuit (``vco:spec:recovery``). Each new bench
   states its cost in CPU seconds with its issue.

R13 Supervisor reference
   The review gives the V_GS of a diode-connected sg13_lv_nmos at 5 µA as
   0.424 V at tt, 0.491 V at ss and -40 °C and 0.350 V at ff and 125 °C. A
   rising trip of 0.95 V at tt that scales with it becomes 1.10 V at ss and
   -40 °C, so the reset never releases at 1.08 V, and 0.78 V at ff and
   125 °C, below the falling trip's floor. At ss_hot and ff_cold the shifts
   cancel, so only the crossings show it.

   The supervisor compares divided VDDA with VREF, and a threshold-voltage
   detector only holds the reset at power-on until VREF is up. The project
   row por_release (rising trip at most 1.06 V) is open under
   ``vco:spec:por_release``. The por bench at the five corners and at ss
   -40 °C and ff 125 °C, and t_start at ss -40 °C and 1.08 V, belong to
   ``plan:bench:por`` and ``plan:study:crossings``.

R14 Swing budget at the hardest code
   In class-C the extracted pair takes 1.7 to 2.0 mA of the 2.43 mA clamp at
   ss_hot, because the tail node falls below the tail's saturation voltage.
   With the budget's 425 Ω at B = 1111 the swing is 0.8 × (1.7 to 2.0) mA ×
   425 Ω, or 0.58 to 0.68 V, and amp_control can only lower the current.

   The run of the review for this finding was the tuning bench at ss_hot on
   the extracted core, with the fixed capacitor raised to 360 fF (4.40 GHz)
   and a series resistor standing for the bank's Q. At a bank Q of 18 the
   swing was 0.61 V with the nominal inductor, and the low-Q copy did not
   oscillate by 85 ns. At a bank Q of 30 the low-Q copy settled at 0.49 V in
   a 300 ns run, and the same run with VREF at 0.70 V gave 0.98 V at the
   2.43 mA clamp. The class-C balance, not the current limit, holds the
   swing back.

   The budget now uses the pair's class-C current, the inductor is held at
   its drawn Q, and the bank's Q at B = 1111 and ss_hot must be at least 30.
   The sizing tool sizes for the hardest point (ss_hot, B = 1111, 4.4 GHz,
   inductor R up by a third), with a loop gain of at least 2 and a swing of
   at least 0.8 V at the pair's class-C current, each with 15 % margin. It
   widened the pair to 80 µm and C_c to 16 µm and took VREF to 0.55 V, and
   predicts a loop gain of 2.39 and a swing of 1.11 V there (the note
   "Sizing of vco_core", section Predicted figures). The tuning bench at
   B = 1111 comes with the capacitor bank (``plan:cell:cap_bank``) and is
   not built yet.

R15 Catching the halved pair
   The review's vco_core_loop bench on copies of the schematic with W of
   48 µm and 24 µm gave gneg of 3.40 and 3.30 mS at tt (-3 %) and 2.88 and
   2.66 mS at ss_hot (-8 %), because the tail holds the current while k
   rises from 0.62 to 0.77. Both are inside the 15 % of gneg_error before
   the sizing tool's own error.

   gneg is measured at the KICK point with the tail node held by a source at
   the sizing tool's predicted voltage, so that the pair's current follows
   its width. The review gives 3.31 to 2.09 mS (-37 %) at tt for this
   measurement. The fault pair_width_halved must fail ``spec:gneg_error``,
   and its build must remake the grouped netlist (``make layout
   extracted``), because the benches simulate that netlist.

   State: met, together with R8. The same run gave gneg_error of 1.1 % with
   the full pair.

R16 Spiral capacitance in the own extraction
   The inductor model already holds the spiral's capacitance from each of
   LA and LB to the substrate (32.6 fF for the drawn spiral, the note "Tank
   inductor model", section Values). For the 3-turn spiral of the review
   (20.7 fF), adding it again in the extracted netlist put 10.4 fF more
   across the tank, which lowers f_high by about 2 % (116 MHz) at B = 0000,
   where the design sits only tens of MHz above 5.512 GHz at ss_hot.

   The extracted top netlist adds the inductor line alone to the extraction
   of the cell with the spiral cut away (doc/top_cell.rst, section Own
   extraction). tests/test_spiral_netlist.py sums the capacitance from VP
   and from VN to VSS in that netlist and holds it to the cut-away
   extraction's, with the model's capacitance counted once.

   State: met.

Cases of the second review
--------------------------

Case 1: the pair cannot carry the tail current with its gates near VREF
   With the gates biased below threshold, the pair must deliver the tail
   current in short pulses at the gate peaks (VREF + k A). At ss_hot with
   the inductor R raised by a third, ``make study-vref`` on the first draft
   of the core (C_c = 97 fF) lost the oscillation during the ramp to
   VREF = 0.45 V and held it from 0.50 V up. The present core
   (C_c = 152 fF, larger k) holds it at 0.45 V too, and is biased at
   VREF = 0.60 V, which holds the swing row at every corner with the tail
   at its clamp (the note "Class-C core", section Gate bias study).

   Even so the tail node falls to 0.13 to 0.19 V in the same study, below
   the saturation voltage of the tail, so the pair takes only 1.7 to 2.0 mA
   of the 2.43 mA clamp at ss_hot. The balance of VREF + k A against the
   peak V_GS and the tail's saturation voltage is now a relation of the
   sizing tool, which reports it at the regulated amplitude at every corner.
   It is negative at every corner for the re-sized core (-0.06 to -0.23 V
   in ``design/sizes.toml``), so the tool takes the pair's class-C current
   from its own solution of the tail node and never the clamp. The
   condition stays with amp_control (``plan:cell:amp_control``), and the
   bias converter must work at the chosen VREF of 0.55 V
   (``plan:cell:bias_converter``). R14 carries this case into the swing
   budget.

Case 2: no start-up row names a tuning code
   The start-up rows name supplies and samples only, and the tank's R_p at
   B = 1111 is well below the middle code's, so a loop gain and a start-up
   time that pass at the middle code can fail at B = 1111. The case holds
   for this core. The extracted pair gives 2.42 mS of negative conductance
   at ss_hot (vco_core_loop bench on the extracted cell), and the budget's
   R_p at B = 1111 and ss_hot was about 425 Ω, a loop gain of about 1.0
   against the 2 that startup_margin asks. At mid band, with the fixed
   capacitor that stands for the bank, startup_margin is met with 2.91 at
   ss_hot and the low-Q inductor (the note "Class-C core", section Results).

   The sizing for the hardest point of R14 took this up. For the re-sized
   core the tool predicts a loop gain of 2.39 at B = 1111 and ss_hot with
   the low-Q inductor and a bank Q of 30, and the old core 1.59. The
   start-up, recovery, loop-gain and KICK-amplitude benches must run at
   B = 1111 with the real bank's loss once the bank exists, and at B = 0000
   once at each corner outside CI. This is listed under
   ``plan:cell:cap_bank``, ``vco:spec:t_start``,
   ``vco:spec:mismatch_t_start`` and ``vco:spec:kick_headroom``.

Case 3: the recovery row can pass on an oscillation that is about to be reset
   The dip depth is not given, and a dip that leaves the tank swinging can
   report a recovery before the delayed reset stops the oscillator. The
   recovery bench must use dips just below the falling trip and near 0 V,
   and measure from the supply's return to the last time the amplitude rises
   through 0.8 V, in a window longer than the reset delay. The bench is not
   built yet, and the row is open under ``vco:spec:recovery``.

Case 4: pushing over the wrong supply range and at an easy code
   The pushing row holds over 1.08 to 1.32 V, while the plan measured the
   corner supply ± 0.12 V at the middle code only. The pushing bench must
   measure at 1.08, 1.20 and 1.32 V with each corner's process and
   temperature, and print the largest slope over B = 0000 and the middle
   code. The pushing bench measures there with three copies on those
   supplies, and the row is met (P1).

Findings of this project
------------------------

P1 Pushing from the pair's overlap and the off switches
   Each drain of the pair sits at VDD through the centre tap, and its
   gate at VREF, so the supply moves V_DG of the pair. The gate-drain
   overlap capacitance of the 80 µm pair falls by about 3.9 fF/V with V_DS
   (tables at tt, V_GS 0.37 V), and because C_gd also moves k, it counts
   (1 + k)², about 2.7 times, across the tank. The off bank switches'
   nodes sit at VDDA, and their junctions fall by about 0.2 fF/V per µm of
   switch. At B = 0000 and 5.7 GHz the tool predicts 63 MHz/V from the
   drains and 35 MHz/V from the switches at tt (``[predicted_bank.tt]``),
   and the AC check of ``kick verify`` confirms the sum within 6 %. The
   pushing row allows 50 MHz/V.

   The drains alone exceed the row at the top of the band, whatever the
   bank does, and smaller switches would lose the bank's Q at B = 1111
   that R14 needs. On the shared supply the sign-off run of 2026-12-23 read
   82.8 to 133.9 MHz/V, so the plan gave the tank a supply that the tied
   supply does not move.

   The regulator ldo holds VDDT within 3.1 mV of its target with a line
   sensitivity of at most 0.036 V/V (the note "Tank supply regulator",
   section Results), and the tank now runs on it in the tuning, pushing and
   vco_core_loop benches: the centre tap, the bank's supply pin and the KICK
   level sit on VDDT from the extracted ldo. The sign-off run of 2026-12-24
   read 2.3 to 4.75 MHz/V at the five corners, worst at ss_hot and B = 0000,
   with df/dVDDT of 92 to 130 MHz/V, and every tuning row held (the note
   "Tuning and pushing of vco_core with cap_bank", sections Results and
   Pushing). The row is met on the core, the bank and the regulator only.
   R17 shows that the output buffers can bring the pushing back, so the row
   must be held again when out_buffer and amp_control enter the bench.

P2 The bank's switches on VDDT
   On VDDT the bit inverters drive the switches' gates to 0.96 V instead of
   the supply, 0.12 V less at ss_hot and 0.36 V less at ff_cold. The landed
   bank, with an LSB switch of 5 fingers, then falls to a predicted Q of 28.8
   at B = 1111 and ss_hot, under the 30 that R14 asks for. Seven fingers
   cannot place the band, because their off capacitance leaves too little for
   C_D and the varactor at the top. The bank now has 6 fingers in its LSB
   switch (predicted Q 31.6), and the tool's margin above the Q of 30 comes
   down from 10 % to 5 % (``bank.q_margin`` in ``design/targets.toml``). The
   extracted bank read Q 30.3 at VTUNE 0.2 V and 33.8 at 1.0 V there (``kick
   verify``, section Capacitor bank at every code), and the swing and
   start-up rows held with it. The bank placed again for P3 read 31.0 and
   34.5, and the bank placed again for the 2-turn spiral (P5) reads 30.5
   and 33.7.

P3 The top cell's tank wiring
   The leads, straps, trunks and via stacks that join the spiral, the bank
   and the core in the top cell add 9.2 fF from each of VP and VN to VSS,
   1.3 to 1.5 fF to VDDT and 0.36 fF between them, about 5.7 fF across the
   tank, which lowers the frequency by 0.7 % at B = 1111 and 1.1 % at
   B = 0000 (doc/tuning.rst, section Cost of the top cell's wiring). On the
   cells f_high sat 55 MHz (1.0 %) above the row's 5.512 GHz at ss_hot, so
   the drawn wiring alone would bring it to the row.

   ``kick size`` counts the wiring in the fixed capacitance
   (``layout.top_tank_wiring_f``). With it no LSB switch reached the bank's
   Q of 31.5 with the band of 4.65 to 5.70 GHz placed at tt, so the band now
   starts at 4.70 GHz (``bank.f_low_hz``), which ff_cold's f_low can afford
   (145 MHz of margin before). The 6-finger bank then reaches a predicted
   Q of 32.4, and the bits, C_D, C_M and the varactor became smaller.

   State: met. The tuning rows are judged on the extracted vco at every
   corner (doc/tuning.rst, section Results).

Findings of the review of the tank supply
-----------------------------------------

R17 Output buffers on an unregulated supply
   A self-biased first buffer stage on the unregulated VDDB changes its
   input capacitance by tens of fF/V, which behind its coupling capacitor
   gives 40 to 150 MHz/V. Its first stage must run from a second pass
   device held at the same 7/4 VREF. The test is the pushing bench with the
   buffers and their loads, which comes with ``plan:cell:out_buffer``.

R18 Bias converter between VDDT and VREF
   An inverter between VDDT and VREF has at most 0.41 V for its pull-down,
   which makes the RAMP phase 14 ns at ss_hot and about 2 µs at the ss,
   -40 °C crossing. The converter's input side must run on VDDS. The test is
   the start-up bench, which comes with ``plan:cell:bias_converter``.

R19 Regulator restart on recovery
   The regulator's only enable is PON, which only the supervisor's
   power-on detector will drive; EN, PORB and the brown-out comparator do
   not reach it. With PON high through a dip the amplifier stays enabled
   and drives the pass gate low while VDDT is under its target, so VDDT
   should follow VDD back up; no run shows this yet. The test with the real
   regulator is the recovery deck, which comes with the supervisor and the
   start-up circuit (``plan:cell:supervisor``, ``vco:spec:recovery``).

R20 Error amplifier headroom and dropout
   The amplifier's input pair is NMOS on a resistive tail, and its output
   stage is a common-source NMOS against a PMOS mirror, so the pass gate
   can be pulled to about 0.1 V. The pass device is sized from the tables
   at ss_hot and 1.08 V for the clamp and the divider with 35 % to spare
   with its gate at 0.3 V. The ldo bench at every corner gives vddt_error
   of at most 3.1 mV with the gate at 0.35 V or higher (sign-off run of
   2026-12-23), and the run at the
   ss, -40 °C crossing (``make study-ldo``) 3.0 mV with the gate at 0.32 V.

R21 Phase margin at the lightest load
   The loop is Miller-compensated, the divider draws 0.1 mA, and the bench
   takes the phase margin at the divider alone and at the clamp. The
   smaller is 71.6° to 84.0° at the five corners (sign-off run of
   2026-12-23). The noise at 1 MHz with
   eight feed-forward units across the upper divider is 13.4 to 19.6
   nV/√Hz, above the stretch row's 10. The amplifier's input pair and
   mirrors carry most of it, and a larger pair costs current on VDDA,
   which the plan holds to 250 µA.
