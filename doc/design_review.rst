Design review
=============

This note holds the review cases that were found true of the plan, with
the fix and the bench or row that covers each. The findings R1 to R11 of the
first review of the plan are added with the sizing tool.

Second review of the plan
-------------------------

The second review read the plan and the specification and simulated
nothing. Each case below was then checked with the shortest run that shows
it, where the part exists.

Case 1: the pair cannot carry the tail current with its gates near VREF
   With the gates biased below threshold, the pair must deliver the tail
   current in short pulses at the gate peaks (VREF + k A). At ss_hot with
   the inductor R raised by a third, ``make study-vref`` on the first draft
   of the core (C_c = 97 fF) lost the oscillation during the ramp to
   VREF = 0.45 V and held it from 0.50 V up. The present core
   (C_c = 152 fF, larger k) holds it at 0.45 V too, and is biased at
   VREF = 0.60 V, which holds the swing row at every corner with the tail at
   its clamp (doc/vco_core.rst). Even so the tail node falls to 0.13 to
   0.19 V, below the saturation voltage of the tail, so the pair takes only
   1.7 to 2.0 mA of the 2.43 mA clamp at ss_hot. The balance VREF + k A
   against the peak V_GS and the tail saturation voltage at the regulated
   amplitude is still open. It is a relation of the sizing tool and a
   condition of amp_control, and the bias converter must work at the chosen
   VREF. These are listed in signoff/pending.

Case 2: no start-up row names a tuning code
   The start-up rows name supplies and samples only, and the tank's R_p at
   B = 1111 is well below the middle code's, so a loop gain and a start-up
   time that pass at the middle code can fail at B = 1111. The capacitor
   bank does not exist yet, so the core bench stands for the bank with a
   fixed capacitor. The case holds for this core. The extracted
   pair gives 2.42 mS of negative conductance at ss_hot (core bench), and
   the budget's R_p at B = 1111 and ss_hot is about 425 Ω, a loop gain of
   about 1.0 against the 2 that startup_margin asks. The pair's negative
   conductance must about double before the bank is added. The start-up,
   recovery, loop-gain and KICK-amplitude benches must run at B = 1111 with
   the real bank's loss once the bank exists, and B = 0000 once at each
   corner outside CI. This is listed in signoff/pending under the rows that
   it concerns.

Case 3: the recovery row can pass on an oscillation that is about to be reset
   The dip depth is not given, and a dip that leaves the tank swinging can
   report a recovery before the delayed reset stops the oscillator. The
   recovery bench does not exist yet. It must use dips just below the
   falling trip and near 0 V, and measure from the supply's return to the
   last time the amplitude rises through 0.8 V, in a window longer than the
   reset delay. This is listed in signoff/pending under the recovery row.

Case 4: pushing over the wrong supply range and at an easy code
   The pushing row holds over 1.08 to 1.32 V, while the plan measured the
   corner supply ± 0.12 V at the middle code only. The pushing bench does
   not exist yet. It must measure at 1.08, 1.20 and 1.32 V with each
   corner's process and temperature, and print the largest slope over
   B = 0000 and the middle code. This is listed in signoff/pending under
   the pushing row.
