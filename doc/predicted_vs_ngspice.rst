.. Written by ``kick verify`` (src/kick/verify.py). Run it again rather than editing this file.

Predicted against ngspice
=========================

Each relation of the sizing tool is compared here with an ngspice run (ngspice-45), one thread per run. The sizes and predictions are those of design/sizes.toml, the gm/ID tables those of build/lut, and the core is the grouped extracted netlist build/extracted-grouped/vco_core.spice (pair 80 µm a side, C_c 16 µm square), whose pair and coupling capacitors match the sizes file, as the bank's switches and bit capacitors in build/extracted-grouped/cap_bank.spice do. Every run at a corner sets .option seed=1, and the transients with trrandom noise set setseed 1 and reset before they start.

An error is the compared figure less the predicted one, over the predicted figure where the tolerance is relative. A check passes when the error lies within its tolerance on either side. A miss that design/verify_misses.toml lists with its reason is accepted, and any other miss, an entry that no longer misses, or a run that gave no figure makes the command fail.

====================================================  ======  ====  =============  ============  ======
Relation                                              Checks  Pass  Listed misses  Other misses  Failed
====================================================  ======  ====  =============  ============  ======
Capacitor-array Q                                     8       6     2              0             0
Class-C amplitude bound                               16      16    0              0             0
Negative conductance                                  20      20    0              0             0
Tuning range                                          3       3     0              0             0
Capacitor bank at every code                          96      96    0              0             0
Tuning bench with the bank                            15      11    4              0             0
Pushing                                               7       6     1              0             0
Tank supply regulator                                 45      45    0              0             0
Inductance of the drawn spiral                        3       3     0              0             0
Start-up at the hardest point                         6       6     0              0             0
Class-C swing, current and stress on the stated tank  8       6     2              0             0
Tables                                                3       3     0              0             0
All                                                   230     221   9              0             0
====================================================  ======  ====  =============  ============  ======

Every miss is listed in design/verify_misses.toml with its reason, and every run gave its figures, so ``kick verify`` exits with 0.

Capacitor-array Q
-----------------

The coarse bank is not drawn yet, so a deck of two switched bits stands for it, each bit two cap_cmim with an sg13_lv_nmos switch between their bottom plates, its gate at VDD (the large bit two 14 µm cap_cmim with 64 switch fingers of 2 µm, the small bit two 10 µm cap_cmim with 24 switch fingers of 2 µm). The AC admittance between the two tank nodes at 4.4 GHz gives Q = Im(Y)/Re(Y) of the pair of bits and of each bit alone. The prediction takes R_on as 1/g_ds of the table at V_DS = 0 and V_GS = VDD, at the switch's own V_SB from the run's operating point, and C as the series pair of the kit's cap_cmim (kick.design.cmim_f).

The paper's Eq. 1 adds the branches' 1/Q as losses in series, so it understates the Q of parallel branches (doc/relations.rst). The weighted form and the single-bit relation are the ones the tool should use.

Tolerances:

- 10 % on every Q. The bank's share of R_p is Q/(ωC), and the hardest swing keeps about 12 % of R_p in hand (640 Ω against the 570 Ω that 0.8 V needs, "Class-C VCO with automatic start-up on SG13G2", section Budgets), so Q must be known to 10 %.

======================  ======  =========  ========  ================  ========  =========  ============
Figure                  Point   Predicted  Compared  Source            Error     Tolerance  Result
======================  ======  =========  ========  ================  ========  =========  ============
Q by the paper's Eq. 1  tt      20         41.46     cap_array_tt      +107 %    10 %       miss, listed
Q by the weighted form  tt      42.1       41.46     cap_array_tt      -1.52 %   10 %       pass
Q of the large bit      tt      47.29      46.32     cap_array_tt      -2.06 %   10 %       pass
Q of the small bit      tt      34.66      34.4      cap_array_tt      -0.752 %  10 %       pass
Q by the paper's Eq. 1  ss_hot  12.07      25.15     cap_array_ss_hot  +108 %    10 %       miss, listed
Q by the weighted form  ss_hot  25.4       25.15     cap_array_ss_hot  -0.983 %  10 %       pass
Q of the large bit      ss_hot  28.53      28.14     cap_array_ss_hot  -1.36 %   10 %       pass
Q of the small bit      ss_hot  20.91      20.82     cap_array_ss_hot  -0.465 %  10 %       pass
======================  ======  =========  ========  ================  ========  =========  ============

Class-C amplitude bound
-----------------------

The extracted core runs on the stated tank (models/stated_tank.lib, nominal inductor) at tt. VCBS stays at VDD for 15 ns and then steps down through 0.9, 0.8, 0.7, 0.6 V, 30 ns at each value, in one transient. Each step is measured over its last 10 ns and counts as settled when its largest differential peak moved less than 2 % from the 10 ns before.

The amplitude and the pair current are compared with Core.classc at the step's V_B, which integrates the table's current over the cycle. The simulated saturation margin is the drain's minimum less the opposite gate's maximum, plus V_th of the table at the device's bias at that instant (V_DS taken as at least 0), for the worse of the two devices. Its prediction is saturation_margin_v at the simulated amplitude with the same V_th and the tool's k. The simulated bound is the amplitude at which that margin reaches zero, A + margin/(1 + k) with the run's own k, and its prediction is amplitude_bound_v with the tool's k and V_th at the predicted class-C point.

In this run the swing lies above the bound at every step, so the pair spends part of each cycle in triode, and the bound is read from the run by the margin rather than by a change of slope.

Tolerances:

- 15 % on the class-C swing. amp_control's target keeps 15 % above the swing row (0.95 V against 0.8 V), and a prediction outside that cannot choose VREF.
- 10 % on the class-C current. The clamp leaves 10 % to the core current row.
- 0.05 V on the saturation margin. 50 mV of margin moves the bound by 50 mV/(1 + k), about 5 % of the bounds here.
- 10 % on the amplitude bound. The bound is exact once k and V_th are known, and both come from the tables, so it is held to the tighter end of the 10 to 20 % that a class-C amplitude needs.

=================================  =======  =========  ========  ============  =========  =========  ======
Figure                             Point    Predicted  Compared  Source        Error      Tolerance  Result
=================================  =======  =========  ========  ============  =========  =========  ======
differential swing (V)             vb_0.90  1.866      1.89      amplitude_tt  +1.29 %    15 %       pass
pair current (mA)                  vb_0.90  2.566      2.44      amplitude_tt  -4.89 %    10 %       pass
saturation margin at the peak (V)  vb_0.90  -0.7768    -0.8101   amplitude_tt  -0.0332 V  0.05 V     pass
amplitude bound per side (V)       vb_0.90  0.475      0.4612    amplitude_tt  -2.91 %    10 %       pass
differential swing (V)             vb_0.80  1.985      2.037     amplitude_tt  +2.65 %    15 %       pass
pair current (mA)                  vb_0.80  2.486      2.442     amplitude_tt  -1.78 %    10 %       pass
saturation margin at the peak (V)  vb_0.80  -0.8051    -0.8357   amplitude_tt  -0.0306 V  0.05 V     pass
amplitude bound per side (V)       vb_0.80  0.532      0.5197    amplitude_tt  -2.31 %    10 %       pass
differential swing (V)             vb_0.70  2.097      2.171     amplitude_tt  +3.51 %    15 %       pass
pair current (mA)                  vb_0.70  2.4        2.349     amplitude_tt  -2.12 %    10 %       pass
saturation margin at the peak (V)  vb_0.70  -0.8217    -0.8475   amplitude_tt  -0.0258 V  0.05 V     pass
amplitude bound per side (V)       vb_0.70  0.589      0.5798    amplitude_tt  -1.56 %    10 %       pass
differential swing (V)             vb_0.60  2.2        2.284     amplitude_tt  +3.81 %    15 %       pass
pair current (mA)                  vb_0.60  2.295      2.261     amplitude_tt  -1.49 %    10 %       pass
saturation margin at the peak (V)  vb_0.60  -0.8208    -0.8501   amplitude_tt  -0.0293 V  0.05 V     pass
amplitude bound per side (V)       vb_0.60  0.6461     0.6348    amplitude_tt  -1.75 %    10 %       pass
=================================  =======  =========  ========  ============  =========  =========  ======

The gate coupling and the tail node of the same steps are shown without a verdict. The predicted k is that of the KICK point, which the relations use, while the simulated k is the gate swing over the opposite drain's swing in class-C.

=======  =======  ==============  ==================  ==================
Point    k, KICK  k, class-C run  Tail predicted (V)  Tail simulated (V)
=======  =======  ==============  ==================  ==================
vb_0.90  0.657    0.674           0.348               0.371
vb_0.80  0.657    0.675           0.290               0.301
vb_0.70  0.657    0.677           0.233               0.239
vb_0.60  0.657    0.677           0.180               0.184
=======  =======  ==============  ==================  ==================

Negative conductance
--------------------

Each corner runs the extracted core at the KICK point (VCBS at VDD, drains at VDD) in AC, driven differentially, as benches/core.sp does. One copy has its tail at the clamp, the other its tail node held by a source at Core.kick()'s tail voltage. g_neg, k and -1/g_neg are taken from the held copy at the resonance of the free copy with the stated tank, and compared with Core.kick() and negative_resistance_ohm. The free copy's DC tail voltage is compared with the predicted one, because the held copy is only as good as that voltage.

Tolerances:

- 15 % on g_neg and -1/g_neg. The gneg_error row of signoff/vco.toml allows 15 %.
- 10 % on k. k enters g_neg in proportion, so 10 % leaves 5 % of the gneg_error row for g_m and g_ds.
- 0.02 V on the tail node. 20 mV at the tail moves the pair's g_m by about 13 % at the KICK point (tt), within the 15 % of gneg_error.

=====================  =======  =========  ========  ============  ===========  =========  ======
Figure                 Point    Predicted  Compared  Source        Error        Tolerance  Result
=====================  =======  =========  ========  ============  ===========  =========  ======
g_neg (mS)             tt       4.283      4.236     gneg_tt       -1.09 %      15 %       pass
k                      tt       0.6569     0.6536    gneg_tt       -0.5 %       10 %       pass
-1/g_neg (Ω)           tt       -233.5     -236.1    gneg_tt       -1.11 %      15 %       pass
tail node at KICK (V)  tt       0.5615     0.5609    gneg_tt       -0.000563 V  0.02 V     pass
g_neg (mS)             ss_hot   3.58       3.54      gneg_ss_hot   -1.14 %      15 %       pass
k                      ss_hot   0.6877     0.6846    gneg_ss_hot   -0.455 %     10 %       pass
-1/g_neg (Ω)           ss_hot   -279.3     -282.5    gneg_ss_hot   -1.15 %      15 %       pass
tail node at KICK (V)  ss_hot   0.4586     0.458     gneg_ss_hot   -0.00059 V   0.02 V     pass
g_neg (mS)             ff_cold  4.844      4.792     gneg_ff_cold  -1.08 %      15 %       pass
k                      ff_cold  0.6211     0.6177    gneg_ff_cold  -0.545 %     10 %       pass
-1/g_neg (Ω)           ff_cold  -206.4     -208.7    gneg_ff_cold  -1.09 %      15 %       pass
tail node at KICK (V)  ff_cold  0.6781     0.6775    gneg_ff_cold  -0.000599 V  0.02 V     pass
g_neg (mS)             sf       4.315      4.268     gneg_sf       -1.09 %      15 %       pass
k                      sf       0.6587     0.6554    gneg_sf       -0.5 %       10 %       pass
-1/g_neg (Ω)           sf       -231.7     -234.3    gneg_sf       -1.1 %       15 %       pass
tail node at KICK (V)  sf       0.5389     0.5384    gneg_sf       -0.000579 V  0.02 V     pass
g_neg (mS)             fs       4.33       4.283     gneg_fs       -1.09 %      15 %       pass
k                      fs       0.6546     0.6514    gneg_fs       -0.499 %     10 %       pass
-1/g_neg (Ω)           fs       -230.9     -233.5    gneg_fs       -1.1 %       15 %       pass
tail node at KICK (V)  fs       0.5848     0.5843    gneg_fs       -0.000537 V  0.02 V     pass
=====================  =======  =========  ========  ============  ===========  =========  ======

Tuning range
------------

The relation gives the paper's range from its band of 19.3 to 22.0 GHz. The frequency of the stated tank's nominal copy (src/kick/decks/stated_tuning.sp, 100 cycles from 60 ns) is compared with Core.stated_tank(), whose capacitance is the stated fixed capacitor, the pair and C_c at the KICK point and an eighth of the spiral's.

Tolerances:

- 0.05 percentage points on the paper's range. The paper gives the range to one decimal.
- 2 % on the frequency. A code of the bank moves the frequency by 1.24 % at the bottom of the band ("Class-C VCO with automatic start-up on SG13G2", section Tuning), so the prediction must hold to about one and a half codes.

================  ======  =========  ========  ===============================  ==============  ======================  ======
Figure            Point   Predicted  Compared  Source                           Error           Tolerance               Result
================  ======  =========  ========  ===============================  ==============  ======================  ======
tuning range (%)  paper   13.08      13.1      the reference paper, Section IV  +0.0249 points  0.05 percentage points  pass
frequency (GHz)   tt      5.168      5.177     stated_tuning_tt                 +0.174 %        2 %                     pass
frequency (GHz)   ss_hot  5.164      5.158     stated_tuning_ss_hot             -0.119 %        2 %                     pass
================  ======  =========  ========  ===============================  ==============  ======================  ======

Capacitor bank at every code
----------------------------

The grouped extracted cap_bank (build/extracted-grouped/cap_bank.spice) runs in AC at tt and ss_hot, driven differentially between VP and VN, at every code with VTUNE at 0.2 V (vtlow) and 1 V (vthigh). Each state is measured at the small-signal resonance that the tool predicts for it with the core and the spiral. Q = Im(Y)/Re(Y) and C = Im(Y)/ω of the run are compared with the capacitor-array relation in its weighted form, whose R_S,VAR, C_VAR, R_S,SC and C_SC are the series equivalents of the varactor branch and of the switched branch (bits, C_D and the layout allowance) of kick.bank, and with the bank's capacitance from the same model. The model's switch and varactor come from src/kick/decks/bank_devices.sp at the corner.

Tolerances:

- 10 % on every Q. The bank's share of R_p is Q/(ωC), and the hardest swing keeps about 12 % of R_p in hand (640 Ω against the 570 Ω that 0.8 V needs, "Class-C VCO with automatic start-up on SG13G2", section Budgets), so Q must be known to 10 %.
- 3 % on the bank's capacitance. A code of the bank is 3 to 4 % of its capacitance at the top of the band, so the prediction must hold to less than a code.

==============================  ======  =========  ========  ==============  =========  =========  ======
Figure                          Point   Predicted  Compared  Source          Error      Tolerance  Result
==============================  ======  =========  ========  ==============  =========  =========  ======
Q at B = 0000, VTUNE low        tt      58.78      62.51     bank_ac_tt      +6.35 %    10 %       pass
Q at B = 0000, VTUNE high       tt      71.91      74.83     bank_ac_tt      +4.07 %    10 %       pass
C at B = 0000, VTUNE high (fF)  tt      134.8      137.9     bank_ac_tt      +2.31 %    3 %        pass
Q at B = 0001, VTUNE low        tt      62.09      64.24     bank_ac_tt      +3.47 %    10 %       pass
Q at B = 0001, VTUNE high       tt      76.27      77.47     bank_ac_tt      +1.57 %    10 %       pass
C at B = 0001, VTUNE high (fF)  tt      142.8      145.7     bank_ac_tt      +2 %       3 %        pass
Q at B = 0010, VTUNE low        tt      57.45      59.63     bank_ac_tt      +3.79 %    10 %       pass
Q at B = 0010, VTUNE high       tt      70.14      71.71     bank_ac_tt      +2.24 %    10 %       pass
C at B = 0010, VTUNE high (fF)  tt      150.9      153.8     bank_ac_tt      +1.94 %    3 %        pass
Q at B = 0011, VTUNE low        tt      61.23      62.11     bank_ac_tt      +1.44 %    10 %       pass
Q at B = 0011, VTUNE high       tt      75.02      75.08     bank_ac_tt      +0.0823 %  10 %       pass
C at B = 0011, VTUNE high (fF)  tt      158.9      161.5     bank_ac_tt      +1.63 %    3 %        pass
Q at B = 0100, VTUNE low        tt      51.06      52.77     bank_ac_tt      +3.36 %    10 %       pass
Q at B = 0100, VTUNE high       tt      61.49      62.89     bank_ac_tt      +2.28 %    10 %       pass
C at B = 0100, VTUNE high (fF)  tt      167        169.9     bank_ac_tt      +1.73 %    3 %        pass
Q at B = 0101, VTUNE low        tt      54.53      55.32     bank_ac_tt      +1.45 %    10 %       pass
Q at B = 0101, VTUNE high       tt      65.82      66.15     bank_ac_tt      +0.508 %   10 %       pass
C at B = 0101, VTUNE high (fF)  tt      175        177.6     bank_ac_tt      +1.5 %     3 %        pass
Q at B = 0110, VTUNE low        tt      52.57      53.57     bank_ac_tt      +1.91 %    10 %       pass
Q at B = 0110, VTUNE high       tt      63.04      63.77     bank_ac_tt      +1.15 %    10 %       pass
C at B = 0110, VTUNE high (fF)  tt      183        185.6     bank_ac_tt      +1.42 %    3 %        pass
Q at B = 0111, VTUNE low        tt      56.34      56.42     bank_ac_tt      +0.15 %    10 %       pass
Q at B = 0111, VTUNE high       tt      67.75      67.39     bank_ac_tt      -0.532 %   10 %       pass
C at B = 0111, VTUNE high (fF)  tt      191.1      193.3     bank_ac_tt      +1.19 %    3 %        pass
Q at B = 1000, VTUNE low        tt      44.7       45.88     bank_ac_tt      +2.64 %    10 %       pass
Q at B = 1000, VTUNE high       tt      52.55      53.65     bank_ac_tt      +2.09 %    10 %       pass
C at B = 1000, VTUNE high (fF)  tt      199.1      202       bank_ac_tt      +1.44 %    3 %        pass
Q at B = 1001, VTUNE low        tt      47.68      48.28     bank_ac_tt      +1.24 %    10 %       pass
Q at B = 1001, VTUNE high       tt      56.13      56.57     bank_ac_tt      +0.776 %   10 %       pass
C at B = 1001, VTUNE high (fF)  tt      207.1      209.8     bank_ac_tt      +1.26 %    3 %        pass
Q at B = 1010, VTUNE low        tt      46.96      47.7      bank_ac_tt      +1.56 %    10 %       pass
Q at B = 1010, VTUNE high       tt      55.01      55.68     bank_ac_tt      +1.21 %    10 %       pass
C at B = 1010, VTUNE high (fF)  tt      215.2      217.9     bank_ac_tt      +1.24 %    3 %        pass
Q at B = 1011, VTUNE low        tt      50.19      50.29     bank_ac_tt      +0.199 %   10 %       pass
Q at B = 1011, VTUNE high       tt      58.91      58.85     bank_ac_tt      -0.0984 %  10 %       pass
C at B = 1011, VTUNE high (fF)  tt      223.2      225.6     bank_ac_tt      +1.05 %    3 %        pass
Q at B = 1100, VTUNE low        tt      45.58      46.29     bank_ac_tt      +1.56 %    10 %       pass
Q at B = 1100, VTUNE high       tt      52.89      53.61     bank_ac_tt      +1.36 %    10 %       pass
C at B = 1100, VTUNE high (fF)  tt      231.3      233.9     bank_ac_tt      +1.11 %    3 %        pass
Q at B = 1101, VTUNE low        tt      48.64      48.81     bank_ac_tt      +0.347 %   10 %       pass
Q at B = 1101, VTUNE high       tt      56.54      56.65     bank_ac_tt      +0.194 %   10 %       pass
C at B = 1101, VTUNE high (fF)  tt      239.3      241.6     bank_ac_tt      +0.964 %   3 %        pass
Q at B = 1110, VTUNE low        tt      48.23      48.57     bank_ac_tt      +0.698 %   10 %       pass
Q at B = 1110, VTUNE high       tt      55.83      56.19     bank_ac_tt      +0.63 %    10 %       pass
C at B = 1110, VTUNE high (fF)  tt      247.4      249.7     bank_ac_tt      +0.926 %   3 %        pass
Q at B = 1111, VTUNE low        tt      51.56      51.29     bank_ac_tt      -0.524 %   10 %       pass
Q at B = 1111, VTUNE high       tt      59.83      59.49     bank_ac_tt      -0.562 %   10 %       pass
C at B = 1111, VTUNE high (fF)  tt      255.4      257.3     bank_ac_tt      +0.769 %   3 %        pass
Q at B = 0000, VTUNE low        ss_hot  66.32      71.35     bank_ac_ss_hot  +7.59 %    10 %       pass
Q at B = 0000, VTUNE high       ss_hot  77.22      81.58     bank_ac_ss_hot  +5.66 %    10 %       pass
C at B = 0000, VTUNE high (fF)  ss_hot  140.2      143.5     bank_ac_ss_hot  +2.32 %    3 %        pass
Q at B = 0001, VTUNE low        ss_hot  61.21      63.48     bank_ac_ss_hot  +3.71 %    10 %       pass
Q at B = 0001, VTUNE high       ss_hot  71.87      73.49     bank_ac_ss_hot  +2.25 %    10 %       pass
C at B = 0001, VTUNE high (fF)  ss_hot  149.2      152.2     bank_ac_ss_hot  +2 %       3 %        pass
Q at B = 0010, VTUNE low        ss_hot  52.43      54.32     bank_ac_ss_hot  +3.61 %    10 %       pass
Q at B = 0010, VTUNE high       ss_hot  61.41      62.92     bank_ac_ss_hot  +2.45 %    10 %       pass
C at B = 0010, VTUNE high (fF)  ss_hot  158.2      161.3     bank_ac_ss_hot  +1.93 %    3 %        pass
Q at B = 0011, VTUNE low        ss_hot  51.08      51.78     bank_ac_ss_hot  +1.36 %    10 %       pass
Q at B = 0011, VTUNE high       ss_hot  59.94      60.16     bank_ac_ss_hot  +0.383 %   10 %       pass
C at B = 0011, VTUNE high (fF)  ss_hot  167.2      169.9     bank_ac_ss_hot  +1.62 %    3 %        pass
Q at B = 0100, VTUNE low        ss_hot  42.63      43.92     bank_ac_ss_hot  +3.01 %    10 %       pass
Q at B = 0100, VTUNE high       ss_hot  49.47      50.56     bank_ac_ss_hot  +2.2 %     10 %       pass
C at B = 0100, VTUNE high (fF)  ss_hot  176.2      179.2     bank_ac_ss_hot  +1.72 %    3 %        pass
Q at B = 0101, VTUNE low        ss_hot  42.7       43.22     bank_ac_ss_hot  +1.21 %    10 %       pass
Q at B = 0101, VTUNE high       ss_hot  49.54      49.8      bank_ac_ss_hot  +0.514 %   10 %       pass
C at B = 0101, VTUNE high (fF)  ss_hot  185.2      187.9     bank_ac_ss_hot  +1.49 %    3 %        pass
Q at B = 0110, VTUNE low        ss_hot  40.26      40.87     bank_ac_ss_hot  +1.51 %    10 %       pass
Q at B = 0110, VTUNE high       ss_hot  46.46      46.9      bank_ac_ss_hot  +0.93 %    10 %       pass
C at B = 0110, VTUNE high (fF)  ss_hot  194.2      196.9     bank_ac_ss_hot  +1.42 %    3 %        pass
Q at B = 0111, VTUNE low        ss_hot  40.81      40.85     bank_ac_ss_hot  +0.104 %   10 %       pass
Q at B = 0111, VTUNE high       ss_hot  47.06      46.87     bank_ac_ss_hot  -0.412 %   10 %       pass
C at B = 0111, VTUNE high (fF)  ss_hot  203.1      205.6     bank_ac_ss_hot  +1.18 %    3 %        pass
Q at B = 1000, VTUNE low        ss_hot  34.47      35.23     bank_ac_ss_hot  +2.21 %    10 %       pass
Q at B = 1000, VTUNE high       ss_hot  39.23      39.93     bank_ac_ss_hot  +1.79 %    10 %       pass
C at B = 1000, VTUNE high (fF)  ss_hot  212.1      215.2     bank_ac_ss_hot  +1.45 %    3 %        pass
Q at B = 1001, VTUNE low        ss_hot  35.23      35.58     bank_ac_ss_hot  +0.987 %   10 %       pass
Q at B = 1001, VTUNE high       ss_hot  40.06      40.31     bank_ac_ss_hot  +0.62 %    10 %       pass
C at B = 1001, VTUNE high (fF)  ss_hot  221.1      223.9     bank_ac_ss_hot  +1.27 %    3 %        pass
Q at B = 1010, VTUNE low        ss_hot  34.34      34.73     bank_ac_ss_hot  +1.13 %    10 %       pass
Q at B = 1010, VTUNE high       ss_hot  38.88      39.2      bank_ac_ss_hot  +0.827 %   10 %       pass
C at B = 1010, VTUNE high (fF)  ss_hot  230.1      233       bank_ac_ss_hot  +1.25 %    3 %        pass
Q at B = 1011, VTUNE low        ss_hot  35.24      35.27     bank_ac_ss_hot  +0.0721 %  10 %       pass
Q at B = 1011, VTUNE high       ss_hot  39.87      39.79     bank_ac_ss_hot  -0.191 %   10 %       pass
C at B = 1011, VTUNE high (fF)  ss_hot  239.1      241.6     bank_ac_ss_hot  +1.06 %    3 %        pass
Q at B = 1100, VTUNE low        ss_hot  32.86      33.23     bank_ac_ss_hot  +1.13 %    10 %       pass
Q at B = 1100, VTUNE high       ss_hot  36.92      37.26     bank_ac_ss_hot  +0.917 %   10 %       pass
C at B = 1100, VTUNE high (fF)  ss_hot  248.1      250.9     bank_ac_ss_hot  +1.12 %    3 %        pass
Q at B = 1101, VTUNE low        ss_hot  33.82      33.86     bank_ac_ss_hot  +0.144 %   10 %       pass
Q at B = 1101, VTUNE high       ss_hot  37.96      37.95     bank_ac_ss_hot  -0.0326 %  10 %       pass
C at B = 1101, VTUNE high (fF)  ss_hot  257.1      259.6     bank_ac_ss_hot  +0.977 %   3 %        pass
Q at B = 1110, VTUNE low        ss_hot  33.35      33.47     bank_ac_ss_hot  +0.356 %   10 %       pass
Q at B = 1110, VTUNE high       ss_hot  37.31      37.39     bank_ac_ss_hot  +0.226 %   10 %       pass
C at B = 1110, VTUNE high (fF)  ss_hot  266.1      268.6     bank_ac_ss_hot  +0.942 %   3 %        pass
Q at B = 1111, VTUNE low        ss_hot  34.38      34.2      bank_ac_ss_hot  -0.536 %   10 %       pass
Q at B = 1111, VTUNE high       ss_hot  38.45      38.2      bank_ac_ss_hot  -0.645 %   10 %       pass
C at B = 1111, VTUNE high (fF)  ss_hot  275.1      277.3     bank_ac_ss_hot  +0.785 %   3 %        pass
==============================  ======  =========  ========  ==============  =========  =========  ======

Tuning bench with the bank
--------------------------

The tuning bench (benches/tuning.sp) runs in the sign-off run at every corner on the extracted core and bank with the stated inductor, and its f_low, f_high and band_overlap rows are read from build/signoff/vco/spec/values.csv. They are compared with the sizes file's [predicted_bank] tables, which take the varactor's describing-function capacitance at the differential swing of the bank's targets (2 V).

Tolerances:

- 2 % on the frequency. A code of the bank moves the frequency by 1.24 % at the bottom of the band ("Class-C VCO with automatic start-up on SG13G2", section Tuning), so the prediction must hold to about one and a half codes.
- 10 percentage points on the band overlap. The overlap is a difference of two fine-tuning ranges, so 10 percentage points is about 2 % of the fine range at each end.

================  =======  =========  ========  ======================  ============  ====================  ============
Figure            Point    Predicted  Compared  Source                  Error         Tolerance             Result
================  =======  =========  ========  ======================  ============  ====================  ============
f_low (GHz)       tt       4.65       4.629     sign-off, tuning bench  -0.448 %      2 %                   pass
f_high (GHz)      tt       5.699      5.642     sign-off, tuning bench  -1 %          2 %                   pass
band overlap (%)  tt       43.04      32.26     sign-off, tuning bench  -10.8 points  10 percentage points  miss, listed
f_low (GHz)       ss_hot   4.539      4.514     sign-off, tuning bench  -0.538 %      2 %                   pass
f_high (GHz)      ss_hot   5.634      5.558     sign-off, tuning bench  -1.34 %       2 %                   pass
band overlap (%)  ss_hot   34.25      29.92     sign-off, tuning bench  -4.33 points  10 percentage points  pass
f_low (GHz)       ff_cold  4.775      4.767     sign-off, tuning bench  -0.178 %      2 %                   pass
f_high (GHz)      ff_cold  5.765      5.746     sign-off, tuning bench  -0.322 %      2 %                   pass
band overlap (%)  ff_cold  48.52      33.91     sign-off, tuning bench  -14.6 points  10 percentage points  miss, listed
f_low (GHz)       sf       4.656      4.634     sign-off, tuning bench  -0.465 %      2 %                   pass
f_high (GHz)      sf       5.71       5.647     sign-off, tuning bench  -1.11 %       2 %                   pass
band overlap (%)  sf       43.85      33        sign-off, tuning bench  -10.9 points  10 percentage points  miss, listed
f_low (GHz)       fs       4.644      4.624     sign-off, tuning bench  -0.421 %      2 %                   pass
f_high (GHz)      fs       5.687      5.637     sign-off, tuning bench  -0.877 %      2 %                   pass
band overlap (%)  fs       42.16      31.33     sign-off, tuning bench  -10.8 points  10 percentage points  miss, listed
================  =======  =========  ========  ======================  ============  ====================  ============

Pushing
-------

The tool predicts df/dVDD from the capacitances that the supply biases: the off switch nodes (through VDDA) and the pair's drains (C_db, and C_gd counted (1 + k)² because it moves k as well, through the centre tap), each as a central difference over 0.12 V either side. An AC run of the extracted core, bank and spiral at tt with every supply tied and stepped to 1.08, 1.2, 1.32 V, the core's tail node held at its predicted class-C voltage and VCBS at VREF, finds the small-signal resonance at each supply. Its largest slope between neighbouring supplies is compared with the prediction at B = 0000 and at the middle code. The pushing row of the sign-off run (benches/pushing.sp, a transient at each corner's process and temperature at 1.2 V) is compared with the larger of the two, read from build/signoff/vco/spec/values.csv.

Tolerances:

- 25 % on df/dVDD. The pushing row allows 50 MHz/V, and the junction and overlap slopes of the prediction come from central differences over 0.24 V.

=========================================  =======  =========  ========  =======================  =======  =========  ============
Figure                                     Point    Predicted  Compared  Source                   Error    Tolerance  Result
=========================================  =======  =========  ========  =======================  =======  =========  ============
df/dVDD at B = 0000, small-signal (MHz/V)  tt       97.71      92.26     pushing_ac_tt            -5.58 %  25 %       pass
df/dVDD at B = 1000, small-signal (MHz/V)  tt       58.06      55.44     pushing_ac_tt            -4.52 %  25 %       pass
df/dVDD of the pushing bench (MHz/V)       tt       97.71      95.15     sign-off, pushing bench  -2.62 %  25 %       pass
df/dVDD of the pushing bench (MHz/V)       ss_hot   91.73      82.79     sign-off, pushing bench  -9.74 %  25 %       pass
df/dVDD of the pushing bench (MHz/V)       ff_cold  105.1      133.9     sign-off, pushing bench  +27.4 %  25 %       miss, listed
df/dVDD of the pushing bench (MHz/V)       sf       95.97      88.89     sign-off, pushing bench  -7.37 %  25 %       pass
df/dVDD of the pushing bench (MHz/V)       fs       99.54      101.8     sign-off, pushing bench  +2.24 %  25 %       pass
=========================================  =======  =========  ========  =======================  =======  =========  ============

Tank supply regulator
---------------------

The ldo bench (benches/ldo.sp) runs on the grouped extracted regulator (build/extracted-grouped/ldo.spice) at every corner's process, temperature and supply, as the sign-off run does. VDDT at 1.08 V with the clamp current drawn is compared with the sizes file's regulator.vddt_v, and the pass gate there with the operating point of kick.ldo, which solves the amplifier and the pass device from the PMOS and NMOS tables. The line sensitivity (the larger of the two supply steps at the steady current), the phase margin and unity-gain frequency of the loop at the divider alone and at the clamp (Middlebrook's double injection), the noise of VDDT at 1 MHz and the amplifier's current from VDDA are compared with the sizes file's [predicted_ldo] tables.

The tool's loop model keeps two nodes, the amplifier's output with the Miller capacitor and its zero resistor and VDDT with the output capacitor and the divider with its feed-forward capacitor, and it takes the poles of the two current mirrors from the tables' capacitances.

Tolerances:

- 0.02 V on VDDT. The vddt_error row allows 20 mV.
- 0.03 V on the pass gate. The pass device is sized for its gate at 0.3 V, and the lowest predicted gate stands about 50 mV above that, so the prediction must hold to 30 mV.
- 30 % on the line sensitivity. The highest prediction (about 0.03 V/V) stays under the ldo_line row's 0.05 V/V with 30 % added, so the tool can still tell a met row from a missed one.
- 15 deg on the phase margin. The tool keeps its predicted margin 15 degrees above the ldo_phase_margin row for the model's error (pm_margin_deg of design/targets.toml).
- 20 % on the unity-gain frequency. The tool holds the second pole at twice the unity-gain frequency or more, and 20 % keeps that separation above 1.6.
- 20 % on the noise. The input pair and the mirrors carry about two thirds of the model's noise power at tt, so a factor of 2 in their share moves the noise by about 28 %.
- 10 % on the amplifier's current. The tail resistor sets the current, and the rppd corner alone moves it by 10 %.

===============  =======  =========  ========  ===========  ===========  =========  ======
Figure           Point    Predicted  Compared  Source       Error        Tolerance  Result
===============  =======  =========  ========  ===========  ===========  =========  ======
vddt (V)         tt       0.9625     0.9607    ldo_tt       -0.00178 V   0.02 V     pass
gate (V)         tt       0.3923     0.3922    ldo_tt       -1.64e-05 V  0.03 V     pass
line (V/V)       tt       0.01926    0.02414   ldo_tt       +25.4 %      30 %       pass
pm_light (deg)   tt       69.04      77.82     ldo_tt       +8.78 deg    15 deg     pass
pm_clamp (deg)   tt       92.03      102.6     ldo_tt       +10.6 deg    15 deg     pass
ugf_light (MHz)  tt       10.15      9.812     ldo_tt       -3.32 %      20 %       pass
ugf_clamp (MHz)  tt       11.5       11.43     ldo_tt       -0.592 %     20 %       pass
noise (nV/√Hz)   tt       15.84      16.77     ldo_tt       +5.9 %       20 %       pass
i_vdda (µA)      tt       200.9      198.9     ldo_tt       -0.993 %     10 %       pass
vddt (V)         ss_hot   0.9625     0.9594    ldo_ss_hot   -0.00312 V   0.02 V     pass
gate (V)         ss_hot   0.3716     0.3724    ldo_ss_hot   +0.000816 V  0.03 V     pass
line (V/V)       ss_hot   0.02804    0.03545   ldo_ss_hot   +26.4 %      30 %       pass
pm_light (deg)   ss_hot   72.83      84        ldo_ss_hot   +11.2 deg    15 deg     pass
pm_clamp (deg)   ss_hot   103.2      108.9     ldo_ss_hot   +5.7 deg     15 deg     pass
ugf_light (MHz)  ss_hot   6.219      5.304     ldo_ss_hot   -14.7 %      20 %       pass
ugf_clamp (MHz)  ss_hot   3.618      2.92      ldo_ss_hot   -19.3 %      20 %       pass
noise (nV/√Hz)   ss_hot   18.67      19.63     ldo_ss_hot   +5.15 %      20 %       pass
i_vdda (µA)      ss_hot   192        182.1     ldo_ss_hot   -5.19 %      10 %       pass
vddt (V)         ff_cold  0.9625     0.9618    ldo_ff_cold  -0.000695 V  0.02 V     pass
gate (V)         ff_cold  0.4305     0.4297    ldo_ff_cold  -0.000802 V  0.03 V     pass
line (V/V)       ff_cold  0.01404    0.01769   ldo_ff_cold  +26 %        30 %       pass
pm_light (deg)   ff_cold  66.5       71.58     ldo_ff_cold  +5.08 deg    15 deg     pass
pm_clamp (deg)   ff_cold  86.8       93.33     ldo_ff_cold  +6.53 deg    15 deg     pass
ugf_light (MHz)  ff_cold  15.48      16.14     ldo_ff_cold  +4.26 %      20 %       pass
ugf_clamp (MHz)  ff_cold  19.01      22.36     ldo_ff_cold  +17.7 %      20 %       pass
noise (nV/√Hz)   ff_cold  12.72      13.41     ldo_ff_cold  +5.44 %      20 %       pass
i_vdda (µA)      ff_cold  226.9      227.7     ldo_ff_cold  +0.336 %     10 %       pass
vddt (V)         sf       0.9625     0.9613    ldo_sf       -0.00116 V   0.02 V     pass
gate (V)         sf       0.43       0.4291    ldo_sf       -0.000904 V  0.03 V     pass
line (V/V)       sf       0.01908    0.02352   ldo_sf       +23.2 %      30 %       pass
pm_light (deg)   sf       69.77      77.95     ldo_sf       +8.19 deg    15 deg     pass
pm_clamp (deg)   sf       92.31      102.3     ldo_sf       +10 deg      15 deg     pass
ugf_light (MHz)  sf       9.576      9.348     ldo_sf       -2.38 %      20 %       pass
ugf_clamp (MHz)  sf       10.81      10.84     ldo_sf       +0.239 %     20 %       pass
noise (nV/√Hz)   sf       16.21      17.09     ldo_sf       +5.46 %      20 %       pass
i_vdda (µA)      sf       186.8      187.4     ldo_sf       +0.32 %      10 %       pass
vddt (V)         fs       0.9625     0.96      ldo_fs       -0.00246 V   0.02 V     pass
gate (V)         fs       0.3532     0.3539    ldo_fs       +0.000647 V  0.03 V     pass
line (V/V)       fs       0.01949    0.02486   ldo_fs       +27.6 %      30 %       pass
pm_light (deg)   fs       68.52      77.88     ldo_fs       +9.35 deg    15 deg     pass
pm_clamp (deg)   fs       91.75      102.9     ldo_fs       +11.1 deg    15 deg     pass
ugf_light (MHz)  fs       10.73      10.28     ldo_fs       -4.2 %       20 %       pass
ugf_clamp (MHz)  fs       12.2       12.04     ldo_fs       -1.26 %      20 %       pass
noise (nV/√Hz)   fs       15.51      16.49     ldo_fs       +6.3 %       20 %       pass
i_vdda (µA)      fs       214.6      209.8     ldo_fs       -2.22 %      10 %       pass
===============  =======  =========  ========  ===========  ===========  =========  ======

Inductance of the drawn spiral
------------------------------

The geometry is that of design/sizes.toml [tank]. The modified Wheeler and current-sheet expressions are compared with each other and with an AC run of models/inductor3.lib between LA and LB at 100 MHz, where the shunt capacitance does not count.

Tolerances:

- 10 % between two methods. "Class-C VCO with automatic start-up on SG13G2", section Sizing tool, holds a second inductance method to 10 %.
- 1 % between the Wheeler figure and the model's AC run. The model computes the same expression, and only its shunt capacitance (far below 0.1 % at 100 MHz) separates them. 1 % catches a wrong geometry or coupling factor.

==========================  =============  =========  ========  ========================  ==========  =========  ======
Figure                      Point          Predicted  Compared  Source                    Error       Tolerance  Result
==========================  =============  =========  ========  ========================  ==========  =========  ======
L by modified Wheeler (nH)  current_sheet  2.903      2.886     current-sheet expression  -0.591 %    10 %       pass
L by modified Wheeler (nH)  ngspice        2.903      2.903     inductor                  -0.00495 %  1 %        pass
L by current sheet (nH)     ngspice        2.886      2.903     inductor                  +0.59 %     10 %       pass
==========================  =============  =========  ========  ========================  ==========  =========  ======

Start-up at the hardest point
-----------------------------

The extracted core runs at ss_hot on the drawn spiral with its R raised by 1.3333, a capacitor of 301.5 fF (the tool's bank capacitance for 4.4 GHz with the pair) behind a series resistor for a Q of 30, and a 20 kΩ differential load. The predictions are those of the sizes file's [hardest] table.

An AC run as in benches/core.sp gives the loop gain, the tank's R_p and the resonance. A transient starts from the trrandom noise of the tank with VCBS at VDD, ramps VCBS to VREF from 40 ns over 30 ns as the tuning bench does, and runs to 300 ns. τ is fitted to the half-cycle peaks of the differential voltage between 2 mV and 50 mV during KICK. The settled swing and pair current come from the last 30 ns, and the swing counts as settled when its peak moved less than 2 % from the 30 ns before, or when it has fallen below 10 mV (no oscillation).

Tolerances:

- 15 % on the loop gain. The tank's R_p comes from exact relations, so the loop gain carries the error of g_neg and takes the 15 % of gneg_error.
- 5 % on the tank's R_p. R_p comes from exact relations of the model's elements, and 5 % leaves room for the resonance lying off 4.4 GHz (the inductor's R_p goes with f²).
- 2 % on the frequency. A code of the bank moves the frequency by 1.24 % at the bottom of the band ("Class-C VCO with automatic start-up on SG13G2", section Tuning), so the prediction must hold to about one and a half codes.
- 25.8 % on τ. τ = 2 R_p C/(G - 1), so the loop gain's 15 % becomes 15 % × G/(G - 1), which is 25.8 % at the predicted G of 2.39.
- 15 % on the class-C swing. amp_control's target keeps 15 % above the swing row (0.95 V against 0.8 V), and a prediction outside that cannot choose VREF.
- 10 % on the class-C current. The clamp leaves 10 % to the core current row.

===========================  ======  =========  ========  ===================  ========  =========  ======
Figure                       Point   Predicted  Compared  Source               Error     Tolerance  Result
===========================  ======  =========  ========  ===================  ========  =========  ======
loop gain                    ss_hot  2.391      2.357     hardest_ac_ss_hot    -1.45 %   15 %       pass
tank R_p (Ω)                 ss_hot  667.9      662.3     hardest_ac_ss_hot    -0.835 %  5 %        pass
frequency (GHz)              ss_hot  4.4        4.368     hardest_ac_ss_hot    -0.721 %  2 %        pass
growth time constant τ (ns)  ss_hot  0.4326     0.4397    hardest_tran_ss_hot  +1.64 %   25.8 %     pass
differential swing (V)       ss_hot  1.106      1.08      hardest_tran_ss_hot  -2.31 %   15 %       pass
pair current (mA)            ss_hot  1.974      1.99      hardest_tran_ss_hot  +0.798 %  10 %       pass
===========================  ======  =========  ========  ===================  ========  =========  ======

Class-C swing, current and stress on the stated tank
----------------------------------------------------

The tuning bench (benches/tuning.sp) runs at tt and ss_hot on the extracted core with VREF 0.55 V from the sizes file, with setseed and reset added before its transient and a measurement of the nominal copy's gate-drain voltages added to it. Its swing (the smaller of the nominal and the low-Q copy) and core current (the larger) are compared with swing_stated_v and i_core_stated_ma, which Core.classc gives for the same two tanks.

The sizes file's stress figure assumes the regulated 0.95 V, which no bench reaches until amp_control exists, so it is not compared. We compare device_stress_v instead at the amplitude that the bench's nominal copy reaches, with the tool's k. Its gate-drain figure is compared with the largest drain less gate voltage of that copy, and its drain-bulk figure with the copy's highest drain voltage.

Tolerances:

- 15 % on the class-C swing. amp_control's target keeps 15 % above the swing row (0.95 V against 0.8 V), and a prediction outside that cannot choose VREF.
- 10 % on the class-C current. The clamp leaves 10 % to the core current row.
- 3 % on the stress figures. The stress figures are read against the kit's 1.6 V, where 3 % is 48 mV.

======================  ======  =========  ========  ====================  ========  =========  ============
Figure                  Point   Predicted  Compared  Source                Error     Tolerance  Result
======================  ======  =========  ========  ====================  ========  =========  ============
differential swing (V)  tt      2.159      2.232     stated_tuning_tt      +3.42 %   15 %       pass
core current (mA)       tt      2.292      2.169     stated_tuning_tt      -5.38 %   10 %       pass
gate-drain voltage (V)  tt      2.586      2.627     stated_tuning_tt      +1.57 %   3 %        pass
drain-bulk voltage (V)  tt      2.369      2.515     stated_tuning_tt      +6.18 %   3 %        miss, listed
differential swing (V)  ss_hot  1.781      1.777     stated_tuning_ss_hot  -0.231 %  15 %       pass
core current (mA)       ss_hot  2.056      2.004     stated_tuning_ss_hot  -2.56 %   10 %       pass
gate-drain voltage (V)  ss_hot  2.174      2.196     stated_tuning_ss_hot  +0.979 %  3 %        pass
drain-bulk voltage (V)  ss_hot  2.054      2.146     stated_tuning_ss_hot  +4.49 %   3 %        miss, listed
======================  ======  =========  ========  ====================  ========  =========  ============

Tables
------

One sg13_lv_nmos of the pair's width at the pair's KICK bias at tt (V_GS and V_DS 0.6385 V, V_SB 0.5615 V) runs in an operating point with copies whose gate or drain is stepped by ±5 mV. The table's I_D, g_m and g_ds are compared with the centre copy's current and the central differences.

Tolerances:

- 2 % on I_D and g_m. The tables' own tests hold I_D and g_m to 1.5 % between grid points, and the central difference adds a little.
- 5 % on g_ds. The tables' own tests hold g_ds to 5 % between grid points.

=========  =====  =========  ========  ========  ==========  =========  ======
Figure     Point  Predicted  Compared  Source    Error       Tolerance  Result
=========  =====  =========  ========  ========  ==========  =========  ======
I_D (mA)   tt     1.41       1.41      table_tt  -0.00113 %  2 %        pass
g_m (mS)   tt     14.47      14.47     table_tt  +0.00988 %  2 %        pass
g_ds (mS)  tt     0.9395     0.9395    table_tt  +0.00517 %  5 %        pass
=========  =====  =========  ========  ========  ==========  =========  ======

Misses
------

``capacitor_array/q_paper/tt``

   Predicted 20, compared 41.46 (cap_array_tt), error +107 % against 10 %.

   Eq. 1 of the reference paper (Section III-B) adds the branches' losses ω R C as for elements in series. For bits in parallel each branch's loss counts only with its share of the capacitance, so Eq. 1 gives about half the Q of these two bits. The weighted form holds the run within its tolerance, and the bank's Q is predicted with it or with parallel_branches_q.

``capacitor_array/q_paper/ss_hot``

   Predicted 12.07, compared 25.15 (cap_array_ss_hot), error +108 % against 10 %.

   Eq. 1 of the reference paper (Section III-B) adds the branches' losses ω R C as for elements in series. For bits in parallel each branch's loss counts only with its share of the capacitance, so Eq. 1 gives about half the Q of these two bits. The weighted form holds the run within its tolerance, and the bank's Q is predicted with it or with parallel_branches_q.

``bank_tuning/overlap/tt``

   Predicted 43.04 %, compared 32.26 % (sign-off, tuning bench), error -10.8 points against 10 percentage points.

   The prediction takes the varactor's describing-function capacitance at the 2.0 V swing of the bank's targets. In the tuning bench the unregulated swing at B = 0000 and 0001 is 2.2 to 2.4 V, and the fine range of both codes comes out about a fifth narrower than predicted, while the step between the codes agrees within 1 MHz at tt. band_overlap itself holds with 29.9 to 33.9 %.

``bank_tuning/overlap/ff_cold``

   Predicted 48.52 %, compared 33.91 % (sign-off, tuning bench), error -14.6 points against 10 percentage points.

   The prediction takes the varactor's describing-function capacitance at the 2.0 V swing of the bank's targets. In the tuning bench the unregulated swing at B = 0000 and 0001 is 2.2 to 2.4 V, and the fine range of both codes comes out about a fifth narrower than predicted, while the step between the codes agrees within 1 MHz at tt. band_overlap itself holds with 29.9 to 33.9 %.

``bank_tuning/overlap/sf``

   Predicted 43.85 %, compared 33 % (sign-off, tuning bench), error -10.9 points against 10 percentage points.

   The prediction takes the varactor's describing-function capacitance at the 2.0 V swing of the bank's targets. In the tuning bench the unregulated swing at B = 0000 and 0001 is 2.2 to 2.4 V, and the fine range of both codes comes out about a fifth narrower than predicted, while the step between the codes agrees within 1 MHz at tt. band_overlap itself holds with 29.9 to 33.9 %.

``bank_tuning/overlap/fs``

   Predicted 42.16 %, compared 31.33 % (sign-off, tuning bench), error -10.8 points against 10 percentage points.

   The prediction takes the varactor's describing-function capacitance at the 2.0 V swing of the bank's targets. In the tuning bench the unregulated swing at B = 0000 and 0001 is 2.2 to 2.4 V, and the fine range of both codes comes out about a fifth narrower than predicted, while the step between the codes agrees within 1 MHz at tt. band_overlap itself holds with 29.9 to 33.9 %.

``pushing/bench/ff_cold``

   Predicted 105.1 MHz/V, compared 133.9 MHz/V (sign-off, pushing bench), error +27.4 % against 25 %.

   The prediction holds the small-signal capacitances that the supply biases, and the AC check of pushing at tt agrees within 6 %. The pushing bench at ff_cold runs the largest unregulated swing (2.4 V), which grows with the supply and adds its own pushing on the step from 1.20 to 1.32 V (133.9 MHz/V there against 68.5 below). The row is missed either way (design review P1).

``stated_tank/stress_drain_bulk/tt``

   Predicted 2.369 V, compared 2.515 V (stated_tuning_tt), error +6.18 % against 3 %.

   device_stress_v puts the drain's peak at VDD + A with A half the differential peak, which assumes a symmetric swing. On the stated tank the pair runs beyond its class-C bound, the drain's fall stops near the tail node and its rise is larger, so the drain peaks above VDD + A. The gate-drain figure stays within its tolerance. At the regulated 0.95 V the pair stays below its bound, where the symmetric swing is assumed, but no bench runs there until amp_control exists.

``stated_tank/stress_drain_bulk/ss_hot``

   Predicted 2.054 V, compared 2.146 V (stated_tuning_ss_hot), error +4.49 % against 3 %.

   device_stress_v puts the drain's peak at VDD + A with A half the differential peak, which assumes a symmetric swing. On the stated tank the pair runs beyond its class-C bound, the drain's fall stops near the tail node and its rise is larger, so the drain peaks above VDD + A. The gate-drain figure stays within its tolerance. At the regulated 0.95 V the pair stays below its bound, where the symmetric swing is assumed, but no bench runs there until amp_control exists.

Runs
----

The decks are in src/kick/decks. The tuning and pushing benches are not run again here: their rows come from the sign-off run, which make runs first. Each run leaves its deck, output and raw file in its own folder under the run folder. The CPU seconds are those of each ngspice process.

====================  =======================  =======  ==================================================  =====  ======
Run                   Deck                     Corner   Analysis                                            CPU s  Result
====================  =======================  =======  ==================================================  =====  ======
hardest_tran_ss_hot   hardest_tran.sp          ss_hot   transient 300 ns                                    49.7   done
hardest_ac_ss_hot     hardest_ac.sp            ss_hot   AC, 3 to 7 GHz                                      0.3    done
stated_tuning_tt      stated_tuning.sp         tt       transient 85 ns, two core copies                    27.0   done
stated_tuning_ss_hot  stated_tuning.sp         ss_hot   transient 85 ns, two core copies                    25.9   done
amplitude_tt          amplitude.sp             tt       transient 135 ns                                    22.0   done
bank_ac_tt            bank_ac.sp               tt       AC at each code's own frequency                     2.1    done
bank_ac_ss_hot        bank_ac.sp               ss_hot   AC at each code's own frequency                     2.1    done
pushing_ac_tt         pushing_ac.sp            tt       AC, resonance at three supplies                     1.2    done
gneg_tt               negative_conductance.sp  tt       AC, 3 to 8 GHz                                      0.2    done
gneg_ss_hot           negative_conductance.sp  ss_hot   AC, 3 to 8 GHz                                      0.2    done
gneg_ff_cold          negative_conductance.sp  ff_cold  AC, 3 to 8 GHz                                      0.2    done
gneg_sf               negative_conductance.sp  sf       AC, 3 to 8 GHz                                      0.2    done
gneg_fs               negative_conductance.sp  fs       AC, 3 to 8 GHz                                      0.2    done
cap_array_tt          cap_array.sp             tt       AC at 4.4 GHz                                       0.2    done
cap_array_ss_hot      cap_array.sp             ss_hot   AC at 4.4 GHz                                       0.2    done
ldo_tt                benches/ldo.sp           tt       transient, operating point, noise, AC and DC sweep  7.3    done
ldo_ss_hot            benches/ldo.sp           ss_hot   transient, operating point, noise, AC and DC sweep  7.7    done
ldo_ff_cold           benches/ldo.sp           ff_cold  transient, operating point, noise, AC and DC sweep  8.4    done
ldo_sf                benches/ldo.sp           sf       transient, operating point, noise, AC and DC sweep  8.1    done
ldo_fs                benches/ldo.sp           fs       transient, operating point, noise, AC and DC sweep  7.9    done
inductor              inductor.sp              27 °C    AC at 100 MHz                                       0.0    done
table_tt              table_point.sp           tt       operating point                                     0.2    done
All                                                                                                         171.1
====================  =======================  =======  ==================================================  =====  ======

