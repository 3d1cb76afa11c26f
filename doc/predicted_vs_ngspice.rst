.. Written by ``kick verify --out build/verify/predicted_vs_ngspice.rst`` (src/kick/verify.py). Run it again rather than editing this file.

Predicted against ngspice
=========================

Each relation of the sizing tool is compared here with an ngspice run (ngspice-45), one thread per run. The sizes and predictions are those of design/sizes.toml, the gm/ID tables those of build/lut, and the core is the grouped extracted netlist build/extracted-grouped/vco_core.spice (pair 80 µm a side, C_c 16 µm square), whose pair and coupling capacitors match the sizes file, as the bank's switches and bit capacitors in build/extracted-grouped/cap_bank.spice do. Every run at a corner sets .option seed=1, and the transients with trrandom noise set setseed 1 and reset before they start.

The tank sits on the regulator's VDDT, so every deck of the core and the bank takes its {vdd} as VDDT, held by a source at regulator.vddt_v of the sizes file (0.9625 V), as kick size predicts them: the centre tap, the bank's supply pin, the switch gates of its on bits and the KICK level. Only the regulator's own runs stand on each corner's VDD.

An error is the compared figure less the predicted one, over the predicted figure where the tolerance is relative. A check passes when the error lies within its tolerance on either side. A miss that design/verify_misses.toml lists with its reason is accepted, and any other miss, an entry that no longer misses, or a run that gave no figure makes the command fail.

====================================================  ======  ====  =============  ============  ======
Relation                                              Checks  Pass  Listed misses  Other misses  Failed
====================================================  ======  ====  =============  ============  ======
Capacitor-array Q                                     8       6     2              0             0
Class-C amplitude bound                               16      16    0              0             0
Negative conductance                                  20      20    0              0             0
Tuning range                                          3       3     0              0             0
Capacitor bank at every code                          96      96    0              0             0
Tuning bench with the bank                            15      15    0              0             0
Pushing                                               12      6     6              0             0
Tank supply regulator                                 45      45    0              0             0
Inductance of the drawn spiral                        3       3     0              0             0
Start-up at the hardest point                         6       6     0              0             0
Class-C swing, current and stress on the stated tank  8       6     2              0             0
Tables                                                3       3     0              0             0
All                                                   235     225   10             0             0
====================================================  ======  ====  =============  ============  ======

Every miss is listed in design/verify_misses.toml with its reason, and every run gave its figures, so ``kick verify`` exits with 0.

Capacitor-array Q
-----------------

The coarse bank is not drawn yet, so a deck of two switched bits stands for it, each bit two cap_cmim with an sg13_lv_nmos switch between their bottom plates, its gate at VDDT (the large bit two 14 µm cap_cmim with 64 switch fingers of 2 µm, the small bit two 10 µm cap_cmim with 24 switch fingers of 2 µm). The AC admittance between the two tank nodes at 4.4 GHz gives Q = Im(Y)/Re(Y) of the pair of bits and of each bit alone. The prediction takes R_on as 1/g_ds of the table at V_DS = 0 and V_GS = VDDT, at the switch's own V_SB from the run's operating point, and C as the series pair of the kit's cap_cmim (kick.design.cmim_f).

The paper's Eq. 1 adds the branches' 1/Q as losses in series, so it understates the Q of parallel branches (doc/relations.rst). The weighted form and the single-bit relation are the ones the tool should use.

Tolerances:

- 10 % on every Q. The bank's share of R_p is Q/(ωC), and the hardest swing keeps about 12 % of R_p in hand (640 Ω against the 570 Ω that 0.8 V needs, "Class-C VCO with automatic start-up on SG13G2", section Budgets), so Q must be known to 10 %.

======================  ======  =========  ========  ================  ========  =========  ============
Figure                  Point   Predicted  Compared  Source            Error     Tolerance  Result
======================  ======  =========  ========  ================  ========  =========  ============
Q by the paper's Eq. 1  tt      13.59      28.33     cap_array_tt      +108 %    10 %       miss, listed
Q by the weighted form  tt      28.61      28.33     cap_array_tt      -0.987 %  10 %       pass
Q of the large bit      tt      32.14      31.7      cap_array_tt      -1.37 %   10 %       pass
Q of the small bit      tt      23.56      23.45     cap_array_tt      -0.456 %  10 %       pass
Q by the paper's Eq. 1  ss_hot  9.684      20.23     cap_array_ss_hot  +109 %    10 %       miss, listed
Q by the weighted form  ss_hot  20.38      20.23     cap_array_ss_hot  -0.731 %  10 %       pass
Q of the large bit      ss_hot  22.9       22.66     cap_array_ss_hot  -1.04 %   10 %       pass
Q of the small bit      ss_hot  16.78      16.73     cap_array_ss_hot  -0.31 %   10 %       pass
======================  ======  =========  ========  ================  ========  =========  ============

Class-C amplitude bound
-----------------------

The extracted core runs on the stated tank (models/stated_tank.lib, nominal inductor) at tt. VCBS stays at VDDT for 15 ns and then steps down through 0.9, 0.8, 0.7, 0.6 V, 30 ns at each value, in one transient. Each step is measured over its last 10 ns and counts as settled when its largest differential peak moved less than 2 % from the 10 ns before.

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
differential swing (V)             vb_0.90  1.49       1.515     amplitude_tt  +1.7 %     15 %       pass
pair current (mA)                  vb_0.90  2.485      2.486     amplitude_tt  +0.0604 %  10 %       pass
saturation margin at the peak (V)  vb_0.90  -0.7107    -0.7387   amplitude_tt  -0.028 V   0.05 V     pass
amplitude bound per side (V)       vb_0.90  0.3282     0.3153    amplitude_tt  -3.93 %    10 %       pass
differential swing (V)             vb_0.80  1.616      1.647     amplitude_tt  +1.93 %    15 %       pass
pair current (mA)                  vb_0.80  2.391      2.367     amplitude_tt  -1 %       10 %       pass
saturation margin at the peak (V)  vb_0.80  -0.726     -0.7525   amplitude_tt  -0.0264 V  0.05 V     pass
amplitude bound per side (V)       vb_0.80  0.3849     0.3735    amplitude_tt  -2.95 %    10 %       pass
differential swing (V)             vb_0.70  1.731      1.771     amplitude_tt  +2.3 %     15 %       pass
pair current (mA)                  vb_0.70  2.27       2.233     amplitude_tt  -1.67 %    10 %       pass
saturation margin at the peak (V)  vb_0.70  -0.7342    -0.7605   amplitude_tt  -0.0262 V  0.05 V     pass
amplitude bound per side (V)       vb_0.70  0.4418     0.4309    amplitude_tt  -2.47 %    10 %       pass
differential swing (V)             vb_0.60  1.82       1.871     amplitude_tt  +2.77 %    15 %       pass
pair current (mA)                  vb_0.60  2.061      2.049     amplitude_tt  -0.569 %   10 %       pass
saturation margin at the peak (V)  vb_0.60  -0.7223    -0.7511   amplitude_tt  -0.0288 V  0.05 V     pass
amplitude bound per side (V)       vb_0.60  0.4992     0.4868    amplitude_tt  -2.47 %    10 %       pass
=================================  =======  =========  ========  ============  =========  =========  ======

The gate coupling and the tail node of the same steps are shown without a verdict. The predicted k is that of the KICK point, which the relations use, while the simulated k is the gate swing over the opposite drain's swing in class-C.

=======  =======  ==============  ==================  ==================
Point    k, KICK  k, class-C run  Tail predicted (V)  Tail simulated (V)
=======  =======  ==============  ==================  ==================
vb_0.90  0.657    0.670           0.289               0.299
vb_0.80  0.657    0.672           0.228               0.238
vb_0.70  0.657    0.673           0.171               0.180
vb_0.60  0.657    0.674           0.123               0.131
=======  =======  ==============  ==================  ==================

Negative conductance
--------------------

Each corner runs the extracted core at the KICK point (VCBS and the drains at VDDT) in AC, driven differentially, as benches/vco_core_loop.sp does. One copy has its tail at the clamp, the other its tail node held by a source at Core.kick()'s tail voltage. g_neg, k and -1/g_neg are taken from the held copy at the resonance of the free copy with the stated tank, and compared with Core.kick() and negative_resistance_ohm. The free copy's DC tail voltage is compared with the predicted one, because the held copy is only as good as that voltage.

Tolerances:

- 15 % on g_neg and -1/g_neg. The gneg_error row of signoff/vco.toml allows 15 %.
- 10 % on k. k enters g_neg in proportion, so 10 % leaves 5 % of the gneg_error row for g_m and g_ds.
- 0.02 V on the tail node. 20 mV at the tail moves the pair's g_m by about 13 % at the KICK point (tt), within the 15 % of gneg_error.

=====================  =======  =========  ========  ============  ===========  =========  ======
Figure                 Point    Predicted  Compared  Source        Error        Tolerance  Result
=====================  =======  =========  ========  ============  ===========  =========  ======
g_neg (mS)             tt       4.092      4.047     gneg_tt       -1.12 %      15 %       pass
k                      tt       0.6572     0.6539    gneg_tt       -0.5 %       10 %       pass
-1/g_neg (Ω)           tt       -244.4     -247.1    gneg_tt       -1.13 %      15 %       pass
tail node at KICK (V)  tt       0.3511     0.3506    gneg_tt       -0.000517 V  0.02 V     pass
g_neg (mS)             ss_hot   3.506      3.465     gneg_ss_hot   -1.16 %      15 %       pass
k                      ss_hot   0.6879     0.6847    gneg_ss_hot   -0.455 %     10 %       pass
-1/g_neg (Ω)           ss_hot   -285.2     -288.6    gneg_ss_hot   -1.17 %      15 %       pass
tail node at KICK (V)  ss_hot   0.3548     0.3542    gneg_ss_hot   -0.000595 V  0.02 V     pass
g_neg (mS)             ff_cold  4.518      4.468     gneg_ff_cold  -1.12 %      15 %       pass
k                      ff_cold  0.6216     0.6182    gneg_ff_cold  -0.546 %     10 %       pass
-1/g_neg (Ω)           ff_cold  -221.3     -223.8    gneg_ff_cold  -1.13 %      15 %       pass
tail node at KICK (V)  ff_cold  0.361      0.3605    gneg_ff_cold  -0.000454 V  0.02 V     pass
g_neg (mS)             sf       4.115      4.069     gneg_sf       -1.11 %      15 %       pass
k                      sf       0.6591     0.6558    gneg_sf       -0.501 %     10 %       pass
-1/g_neg (Ω)           sf       -243       -245.8    gneg_sf       -1.13 %      15 %       pass
tail node at KICK (V)  sf       0.3286     0.3281    gneg_sf       -0.00053 V   0.02 V     pass
g_neg (mS)             fs       4.145      4.099     gneg_fs       -1.12 %      15 %       pass
k                      fs       0.655      0.6517    gneg_fs       -0.499 %     10 %       pass
-1/g_neg (Ω)           fs       -241.2     -244      gneg_fs       -1.13 %      15 %       pass
tail node at KICK (V)  fs       0.3741     0.3736    gneg_fs       -0.000492 V  0.02 V     pass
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
frequency (GHz)   tt      5.213      5.205     stated_tuning_tt                 -0.153 %        2 %                     pass
frequency (GHz)   ss_hot  5.21       5.198     stated_tuning_ss_hot             -0.24 %         2 %                     pass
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
Q at B = 0000, VTUNE low        tt      62.53      65.85     bank_ac_tt      +5.32 %    10 %       pass
Q at B = 0000, VTUNE high       tt      76.36      78.82     bank_ac_tt      +3.21 %    10 %       pass
C at B = 0000, VTUNE high (fF)  tt      131.3      134.1     bank_ac_tt      +2.16 %    3 %        pass
Q at B = 0001, VTUNE low        tt      61.67      63.21     bank_ac_tt      +2.49 %    10 %       pass
Q at B = 0001, VTUNE high       tt      75.59      76.14     bank_ac_tt      +0.722 %   10 %       pass
C at B = 0001, VTUNE high (fF)  tt      139.1      141.8     bank_ac_tt      +1.88 %    3 %        pass
Q at B = 0010, VTUNE low        tt      54.76      56.24     bank_ac_tt      +2.71 %    10 %       pass
Q at B = 0010, VTUNE high       tt      66.59      67.44     bank_ac_tt      +1.27 %    10 %       pass
C at B = 0010, VTUNE high (fF)  tt      147        149.7     bank_ac_tt      +1.82 %    3 %        pass
Q at B = 0011, VTUNE low        tt      55.39      55.81     bank_ac_tt      +0.756 %   10 %       pass
Q at B = 0011, VTUNE high       tt      67.44      67.09     bank_ac_tt      -0.524 %   10 %       pass
C at B = 0011, VTUNE high (fF)  tt      154.9      157.3     bank_ac_tt      +1.55 %    3 %        pass
Q at B = 0100, VTUNE low        tt      46.26      47.38     bank_ac_tt      +2.42 %    10 %       pass
Q at B = 0100, VTUNE high       tt      55.39      56.16     bank_ac_tt      +1.39 %    10 %       pass
C at B = 0100, VTUNE high (fF)  tt      162.8      165.5     bank_ac_tt      +1.64 %    3 %        pass
Q at B = 0101, VTUNE low        tt      47.48      47.87     bank_ac_tt      +0.816 %   10 %       pass
Q at B = 0101, VTUNE high       tt      56.85      56.79     bank_ac_tt      -0.109 %   10 %       pass
C at B = 0101, VTUNE high (fF)  tt      170.7      173.2     bank_ac_tt      +1.43 %    3 %        pass
Q at B = 0110, VTUNE low        tt      45.11      45.64     bank_ac_tt      +1.18 %    10 %       pass
Q at B = 0110, VTUNE high       tt      53.63      53.84     bank_ac_tt      +0.4 %     10 %       pass
C at B = 0110, VTUNE high (fF)  tt      178.6      181.1     bank_ac_tt      +1.37 %    3 %        pass
Q at B = 0111, VTUNE low        tt      46.61      46.53     bank_ac_tt      -0.162 %   10 %       pass
Q at B = 0111, VTUNE high       tt      55.42      54.93     bank_ac_tt      -0.873 %   10 %       pass
C at B = 0111, VTUNE high (fF)  tt      186.5      188.7     bank_ac_tt      +1.17 %    3 %        pass
Q at B = 1000, VTUNE low        tt      38.53      39.25     bank_ac_tt      +1.87 %    10 %       pass
Q at B = 1000, VTUNE high       tt      44.97      45.55     bank_ac_tt      +1.29 %    10 %       pass
C at B = 1000, VTUNE high (fF)  tt      194.3      197       bank_ac_tt      +1.39 %    3 %        pass
Q at B = 1001, VTUNE low        tt      39.95      40.25     bank_ac_tt      +0.73 %    10 %       pass
Q at B = 1001, VTUNE high       tt      46.61      46.71     bank_ac_tt      +0.211 %   10 %       pass
C at B = 1001, VTUNE high (fF)  tt      202.2      204.7     bank_ac_tt      +1.23 %    3 %        pass
Q at B = 1010, VTUNE low        tt      39.03      39.4      bank_ac_tt      +0.937 %   10 %       pass
Q at B = 1010, VTUNE high       tt      45.31      45.54     bank_ac_tt      +0.503 %   10 %       pass
C at B = 1010, VTUNE high (fF)  tt      210.1      212.6     bank_ac_tt      +1.21 %    3 %        pass
Q at B = 1011, VTUNE low        tt      40.57      40.54     bank_ac_tt      -0.0812 %  10 %       pass
Q at B = 1011, VTUNE high       tt      47.09      46.87     bank_ac_tt      -0.474 %   10 %       pass
C at B = 1011, VTUNE high (fF)  tt      218        220.3     bank_ac_tt      +1.04 %    3 %        pass
Q at B = 1100, VTUNE low        tt      37.46      37.82     bank_ac_tt      +0.956 %   10 %       pass
Q at B = 1100, VTUNE high       tt      43.08      43.36     bank_ac_tt      +0.64 %    10 %       pass
C at B = 1100, VTUNE high (fF)  tt      225.9      228.4     bank_ac_tt      +1.1 %     3 %        pass
Q at B = 1101, VTUNE low        tt      38.98      38.98     bank_ac_tt      +0.0236 %  10 %       pass
Q at B = 1101, VTUNE high       tt      44.82      44.7      bank_ac_tt      -0.257 %   10 %       pass
C at B = 1101, VTUNE high (fF)  tt      233.8      236.1     bank_ac_tt      +0.973 %   3 %        pass
Q at B = 1110, VTUNE low        tt      38.46      38.56     bank_ac_tt      +0.269 %   10 %       pass
Q at B = 1110, VTUNE high       tt      44.04      44.06     bank_ac_tt      +0.0499 %  10 %       pass
C at B = 1110, VTUNE high (fF)  tt      241.7      244       bank_ac_tt      +0.94 %    3 %        pass
Q at B = 1111, VTUNE low        tt      40.06      39.82     bank_ac_tt      -0.605 %   10 %       pass
Q at B = 1111, VTUNE high       tt      45.89      45.52     bank_ac_tt      -0.8 %     10 %       pass
C at B = 1111, VTUNE high (fF)  tt      249.6      251.6     bank_ac_tt      +0.801 %   3 %        pass
Q at B = 0000, VTUNE low        ss_hot  69.64      74.44     bank_ac_ss_hot  +6.9 %     10 %       pass
Q at B = 0000, VTUNE high       ss_hot  81.02      85.12     bank_ac_ss_hot  +5.06 %    10 %       pass
C at B = 0000, VTUNE high (fF)  ss_hot  136        139.1     bank_ac_ss_hot  +2.26 %    3 %        pass
Q at B = 0001, VTUNE low        ss_hot  61.16      63.05     bank_ac_ss_hot  +3.1 %     10 %       pass
Q at B = 0001, VTUNE high       ss_hot  71.6       72.82     bank_ac_ss_hot  +1.7 %     10 %       pass
C at B = 0001, VTUNE high (fF)  ss_hot  144.9      147.7     bank_ac_ss_hot  +1.96 %    3 %        pass
Q at B = 0010, VTUNE low        ss_hot  51.08      52.59     bank_ac_ss_hot  +2.97 %    10 %       pass
Q at B = 0010, VTUNE high       ss_hot  59.54      60.64     bank_ac_ss_hot  +1.85 %    10 %       pass
C at B = 0010, VTUNE high (fF)  ss_hot  153.8      156.7     bank_ac_ss_hot  +1.89 %    3 %        pass
Q at B = 0011, VTUNE low        ss_hot  48.44      48.93     bank_ac_ss_hot  +0.998 %   10 %       pass
Q at B = 0011, VTUNE high       ss_hot  56.46      56.48     bank_ac_ss_hot  +0.0405 %  10 %       pass
C at B = 0011, VTUNE high (fF)  ss_hot  162.6      165.2     bank_ac_ss_hot  +1.6 %     3 %        pass
Q at B = 0100, VTUNE low        ss_hot  40.45      41.46     bank_ac_ss_hot  +2.49 %    10 %       pass
Q at B = 0100, VTUNE high       ss_hot  46.62      47.42     bank_ac_ss_hot  +1.7 %     10 %       pass
C at B = 0100, VTUNE high (fF)  ss_hot  171.5      174.4     bank_ac_ss_hot  +1.68 %    3 %        pass
Q at B = 0101, VTUNE low        ss_hot  39.79      40.15     bank_ac_ss_hot  +0.905 %   10 %       pass
Q at B = 0101, VTUNE high       ss_hot  45.8       45.9      bank_ac_ss_hot  +0.21 %    10 %       pass
C at B = 0101, VTUNE high (fF)  ss_hot  180.4      183       bank_ac_ss_hot  +1.47 %    3 %        pass
Q at B = 0110, VTUNE low        ss_hot  37.28      37.7      bank_ac_ss_hot  +1.15 %    10 %       pass
Q at B = 0110, VTUNE high       ss_hot  42.67      42.91     bank_ac_ss_hot  +0.556 %   10 %       pass
C at B = 0110, VTUNE high (fF)  ss_hot  189.3      191.9     bank_ac_ss_hot  +1.4 %     3 %        pass
Q at B = 0111, VTUNE low        ss_hot  37.23      37.22     bank_ac_ss_hot  -0.0374 %  10 %       pass
Q at B = 0111, VTUNE high       ss_hot  42.55      42.31     bank_ac_ss_hot  -0.569 %   10 %       pass
C at B = 0111, VTUNE high (fF)  ss_hot  198.2      200.5     bank_ac_ss_hot  +1.18 %    3 %        pass
Q at B = 1000, VTUNE low        ss_hot  32         32.58     bank_ac_ss_hot  +1.82 %    10 %       pass
Q at B = 1000, VTUNE high       ss_hot  36.14      36.64     bank_ac_ss_hot  +1.37 %    10 %       pass
C at B = 1000, VTUNE high (fF)  ss_hot  206.9      209.9     bank_ac_ss_hot  +1.43 %    3 %        pass
Q at B = 1001, VTUNE low        ss_hot  32.33      32.57     bank_ac_ss_hot  +0.749 %   10 %       pass
Q at B = 1001, VTUNE high       ss_hot  36.46      36.59     bank_ac_ss_hot  +0.355 %   10 %       pass
C at B = 1001, VTUNE high (fF)  ss_hot  215.8      218.5     bank_ac_ss_hot  +1.26 %    3 %        pass
Q at B = 1010, VTUNE low        ss_hot  31.4       31.66     bank_ac_ss_hot  +0.846 %   10 %       pass
Q at B = 1010, VTUNE high       ss_hot  35.27      35.45     bank_ac_ss_hot  +0.508 %   10 %       pass
C at B = 1010, VTUNE high (fF)  ss_hot  224.7      227.5     bank_ac_ss_hot  +1.24 %    3 %        pass
Q at B = 1011, VTUNE low        ss_hot  31.88      31.87     bank_ac_ss_hot  -0.0383 %  10 %       pass
Q at B = 1011, VTUNE high       ss_hot  35.76      35.64     bank_ac_ss_hot  -0.342 %   10 %       pass
C at B = 1011, VTUNE high (fF)  ss_hot  233.6      236.1     bank_ac_ss_hot  +1.06 %    3 %        pass
Q at B = 1100, VTUNE low        ss_hot  29.92      30.17     bank_ac_ss_hot  +0.844 %   10 %       pass
Q at B = 1100, VTUNE high       ss_hot  33.35      33.55     bank_ac_ss_hot  +0.589 %   10 %       pass
C at B = 1100, VTUNE high (fF)  ss_hot  242.5      245.2     bank_ac_ss_hot  +1.12 %    3 %        pass
Q at B = 1101, VTUNE low        ss_hot  30.49      30.49     bank_ac_ss_hot  +0.0101 %  10 %       pass
Q at B = 1101, VTUNE high       ss_hot  33.95      33.87     bank_ac_ss_hot  -0.217 %   10 %       pass
C at B = 1101, VTUNE high (fF)  ss_hot  251.4      253.9     bank_ac_ss_hot  +0.986 %   3 %        pass
Q at B = 1110, VTUNE low        ss_hot  30.01      30.06     bank_ac_ss_hot  +0.174 %   10 %       pass
Q at B = 1110, VTUNE high       ss_hot  33.3       33.3      bank_ac_ss_hot  -0.0138 %  10 %       pass
C at B = 1110, VTUNE high (fF)  ss_hot  260.3      262.8     bank_ac_ss_hot  +0.953 %   3 %        pass
Q at B = 1111, VTUNE low        ss_hot  30.66      30.49     bank_ac_ss_hot  -0.559 %   10 %       pass
Q at B = 1111, VTUNE high       ss_hot  33.99      33.74     bank_ac_ss_hot  -0.726 %   10 %       pass
C at B = 1111, VTUNE high (fF)  ss_hot  269.2      271.4     bank_ac_ss_hot  +0.809 %   3 %        pass
==============================  ======  =========  ========  ==============  =========  =========  ======

Tuning bench with the bank
--------------------------

The tuning bench (benches/tuning.sp) runs in the sign-off run at every corner on the extracted top cell vco (core, bank, regulator and the drawn spiral), and its f_low, f_high and band_overlap rows are read from build/signoff/vco/spec/values.csv. They are compared with the sizes file's [predicted_bank] tables, which take the varactor's describing-function capacitance at the differential swing of the bank's targets (2 V) and the top cell's tank wiring of the targets (5.65 fF across the tank).

Tolerances:

- 2 % on the frequency. A code of the bank moves the frequency by 1.24 % at the bottom of the band ("Class-C VCO with automatic start-up on SG13G2", section Tuning), so the prediction must hold to about one and a half codes.
- 10 percentage points on the band overlap. The overlap is a difference of two fine-tuning ranges, so 10 percentage points is about 2 % of the fine range at each end.

================  =======  =========  ========  ======================  =============  ====================  ======
Figure            Point    Predicted  Compared  Source                  Error          Tolerance             Result
================  =======  =========  ========  ======================  =============  ====================  ======
f_low (GHz)       tt       4.7        4.669     sign-off, tuning bench  -0.641 %       2 %                   pass
f_high (GHz)      tt       5.7        5.622     sign-off, tuning bench  -1.38 %        2 %                   pass
band overlap (%)  tt       37.8       36.95     sign-off, tuning bench  -0.846 points  10 percentage points  pass
f_low (GHz)       ss_hot   4.589      4.563     sign-off, tuning bench  -0.576 %       2 %                   pass
f_high (GHz)      ss_hot   5.645      5.567     sign-off, tuning bench  -1.39 %        2 %                   pass
band overlap (%)  ss_hot   27.78      28.44     sign-off, tuning bench  +0.657 points  10 percentage points  pass
f_low (GHz)       ff_cold  4.823      4.784     sign-off, tuning bench  -0.805 %       2 %                   pass
f_high (GHz)      ff_cold  5.756      5.681     sign-off, tuning bench  -1.3 %         2 %                   pass
band overlap (%)  ff_cold  44.12      42.85     sign-off, tuning bench  -1.27 points   10 percentage points  pass
f_low (GHz)       sf       4.705      4.676     sign-off, tuning bench  -0.624 %       2 %                   pass
f_high (GHz)      sf       5.71       5.63      sign-off, tuning bench  -1.39 %        2 %                   pass
band overlap (%)  sf       38.72      38.16     sign-off, tuning bench  -0.559 points  10 percentage points  pass
f_low (GHz)       fs       4.694      4.663     sign-off, tuning bench  -0.659 %       2 %                   pass
f_high (GHz)      fs       5.689      5.612     sign-off, tuning bench  -1.36 %        2 %                   pass
band overlap (%)  fs       36.81      35.62     sign-off, tuning bench  -1.2 points    10 percentage points  pass
================  =======  =========  ========  ======================  =============  ====================  ======

Pushing
-------

The tank sits on VDDT, so the tool predicts df/dVDDT from the capacitances that VDDT biases: the off switch nodes (through the bank's supply pin) and the pair's drains (C_db, and C_gd counted (1 + k)² because it moves k as well, through the centre tap), each as a central difference over 0.12 V either side of VDDT. An AC run of the extracted core, bank and spiral at tt with VDDT held by a source and stepped to 0.8425, 0.9625, 1.0825 V, the core's tail node held at its predicted class-C voltage and VCBS at VREF, finds the small-signal resonance at each VDDT. Its largest slope between neighbouring steps is compared with df/dVDDT at B = 0000 and at the middle code.

The pushing that the tool predicts is the larger df/dVDDT times the regulator's line sensitivity from kick.ldo. The pushing row of the sign-off run (benches/pushing.sp, three copies of the extracted vco, each on VDDT from its own regulator, on supplies of 1.08, 1.2 and 1.32 V at each corner's process and temperature) is compared with it, read from build/signoff/vco/spec/values.csv, and the bench's own df/dVDDT (the frequency over the whole span against the copies' VDDT in the same windows) with the larger df/dVDDT, read from the bench's log beside it.

Tolerances:

- 25 % on df/dVDDT. The junction and overlap slopes of the prediction come from central differences over 0.24 V, and the line sensitivity that carries them to the pushing row is 0.05 V/V at most, so 25 % of df/dVDDT is far inside the row's 50 MHz/V.
- 25 % on df/dVDD. The pushing is df/dVDDT times the line sensitivity, and the ldo checks hold that to 30 %; the bench's windows resolve about 0.3 MHz/V.

==========================================  =======  =========  ========  =======================  ========  =========  ============
Figure                                      Point    Predicted  Compared  Source                   Error     Tolerance  Result
==========================================  =======  =========  ========  =======================  ========  =========  ============
df/dVDDT at B = 0000, small-signal (MHz/V)  tt       104.3      98.4      pushing_ac_tt            -5.7 %    25 %       pass
df/dVDDT at B = 1000, small-signal (MHz/V)  tt       61.3       56.63     pushing_ac_tt            -7.61 %   25 %       pass
df/dVDD of the pushing bench (MHz/V)        tt       2.009      2.766     sign-off, pushing bench  +37.7 %   25 %       miss, listed
df/dVDDT of the pushing bench (MHz/V)       tt       104.3      107.8     sign-off, pushing bench  +3.32 %   25 %       pass
df/dVDD of the pushing bench (MHz/V)        ss_hot   2.776      4.668     sign-off, pushing bench  +68.1 %   25 %       miss, listed
df/dVDDT of the pushing bench (MHz/V)       ss_hot   99.03      127.9     sign-off, pushing bench  +29.1 %   25 %       miss, listed
df/dVDD of the pushing bench (MHz/V)        ff_cold  1.579      2.152     sign-off, pushing bench  +36.3 %   25 %       miss, listed
df/dVDDT of the pushing bench (MHz/V)       ff_cold  112.5      111.6     sign-off, pushing bench  -0.743 %  25 %       pass
df/dVDD of the pushing bench (MHz/V)        sf       1.953      2.733     sign-off, pushing bench  +39.9 %   25 %       miss, listed
df/dVDDT of the pushing bench (MHz/V)       sf       102.4      110.7     sign-off, pushing bench  +8.17 %   25 %       pass
df/dVDD of the pushing bench (MHz/V)        fs       2.075      3.089     sign-off, pushing bench  +48.9 %   25 %       miss, listed
df/dVDDT of the pushing bench (MHz/V)       fs       106.5      115.2     sign-off, pushing bench  +8.23 %   25 %       pass
==========================================  =======  =========  ========  =======================  ========  =========  ============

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
L by modified Wheeler (nH)  current_sheet  2.8        2.895     current-sheet expression  +3.41 %     10 %       pass
L by modified Wheeler (nH)  ngspice        2.8        2.8       inductor                  -0.00688 %  1 %        pass
L by current sheet (nH)     ngspice        2.895      2.8       inductor                  -3.31 %     10 %       pass
==========================  =============  =========  ========  ========================  ==========  =========  ======

Start-up at the hardest point
-----------------------------

The extracted core runs at ss_hot on the drawn spiral with its R raised by 1.3333, a capacitor of 312 fF (the tool's bank capacitance for 4.4 GHz with the pair) behind a series resistor for a Q of 30, and a 20 kΩ differential load. The predictions are those of the sizes file's [hardest] table.

An AC run as in benches/vco_core_loop.sp gives the loop gain, the tank's R_p and the resonance. A transient starts from the trrandom noise of the tank with VCBS at VDDT, ramps VCBS to VREF from 40 ns over 30 ns as the tuning bench does, and runs to 300 ns. τ is fitted to the half-cycle peaks of the differential voltage between 2 mV and 50 mV during KICK. The settled swing and pair current come from the last 30 ns, and the swing counts as settled when its peak moved less than 2 % from the 30 ns before, or when it has fallen below 10 mV (no oscillation).

Tolerances:

- 15 % on the loop gain. The tank's R_p comes from exact relations, so the loop gain carries the error of g_neg and takes the 15 % of gneg_error.
- 5 % on the tank's R_p. R_p comes from exact relations of the model's elements, and 5 % leaves room for the resonance lying off 4.4 GHz (the inductor's R_p goes with f²).
- 2 % on the frequency. A code of the bank moves the frequency by 1.24 % at the bottom of the band ("Class-C VCO with automatic start-up on SG13G2", section Tuning), so the prediction must hold to about one and a half codes.
- 26.3 % on τ. τ = 2 R_p C/(G - 1), so the loop gain's 15 % becomes 15 % × G/(G - 1), which is 26.3 % at the predicted G of 2.33.
- 15 % on the class-C swing. amp_control's target keeps 15 % above the swing row (0.95 V against 0.8 V), and a prediction outside that cannot choose VREF.
- 10 % on the class-C current. The clamp leaves 10 % to the core current row.

===========================  ======  =========  ========  ===================  ========  =========  ======
Figure                       Point   Predicted  Compared  Source               Error     Tolerance  Result
===========================  ======  =========  ========  ===================  ========  =========  ======
loop gain                    ss_hot  2.328      2.296     hardest_ac_ss_hot    -1.37 %   15 %       pass
tank R_p (Ω)                 ss_hot  664.2      659.1     hardest_ac_ss_hot    -0.764 %  5 %        pass
frequency (GHz)              ss_hot  4.4        4.37      hardest_ac_ss_hot    -0.673 %  2 %        pass
growth time constant τ (ns)  ss_hot  0.4672     0.4748    hardest_tran_ss_hot  +1.61 %   26.3 %     pass
differential swing (V)       ss_hot  1.051      1.027     hardest_tran_ss_hot  -2.26 %   15 %       pass
pair current (mA)            ss_hot  1.905      1.919     hardest_tran_ss_hot  +0.726 %  10 %       pass
===========================  ======  =========  ========  ===================  ========  =========  ======

Class-C swing, current and stress on the stated tank
----------------------------------------------------

The stated tuning deck (src/kick/decks/stated_tuning.sp) runs at tt and ss_hot on the extracted core with VREF 0.55 V from the sizes file, with setseed and reset added before its transient and a measurement of the nominal copy's gate-drain voltages added to it. Its swing (the smaller of the nominal and the low-Q copy) and core current (the larger) are compared with swing_stated_v and i_core_stated_ma, which Core.classc gives for the same two tanks.

The sizes file's stress figure assumes the regulated 0.95 V, which no bench reaches until amp_control exists, so it is not compared. We compare device_stress_v instead at the amplitude that the bench's nominal copy reaches, with the tool's k. Its gate-drain figure is compared with the largest drain less gate voltage of that copy, and its drain-bulk figure with the copy's highest drain voltage.

Tolerances:

- 15 % on the class-C swing. amp_control's target keeps 15 % above the swing row (0.95 V against 0.8 V), and a prediction outside that cannot choose VREF.
- 10 % on the class-C current. The clamp leaves 10 % to the core current row.
- 3 % on the stress figures. The stress figures are read against the kit's 1.6 V, where 3 % is 48 mV.

======================  ======  =========  ========  ====================  ========  =========  ============
Figure                  Point   Predicted  Compared  Source                Error     Tolerance  Result
======================  ======  =========  ========  ====================  ========  =========  ============
differential swing (V)  tt      1.795      1.841     stated_tuning_tt      +2.56 %   15 %       pass
core current (mA)       tt      2.027      1.979     stated_tuning_tt      -2.35 %   10 %       pass
gate-drain voltage (V)  tt      1.996      2.025     stated_tuning_tt      +1.43 %   3 %        pass
drain-bulk voltage (V)  tt      1.918      2.032     stated_tuning_tt      +5.94 %   3 %        miss, listed
differential swing (V)  ss_hot  1.629      1.625     stated_tuning_ss_hot  -0.225 %  15 %       pass
core current (mA)       ss_hot  1.926      1.899     stated_tuning_ss_hot  -1.38 %   10 %       pass
gate-drain voltage (V)  ss_hot  1.895      1.911     stated_tuning_ss_hot  +0.85 %   3 %        pass
drain-bulk voltage (V)  ss_hot  1.841      1.918     stated_tuning_ss_hot  +4.16 %   3 %        miss, listed
======================  ======  =========  ========  ====================  ========  =========  ============

Tables
------

One sg13_lv_nmos of the pair's width at the pair's KICK bias at tt (V_GS and V_DS 0.6114 V, V_SB 0.3511 V) runs in an operating point with copies whose gate or drain is stepped by ±5 mV. The table's I_D, g_m and g_ds are compared with the centre copy's current and the central differences.

Tolerances:

- 2 % on I_D and g_m. The tables' own tests hold I_D and g_m to 1.5 % between grid points, and the central difference adds a little.
- 5 % on g_ds. The tables' own tests hold g_ds to 5 % between grid points.

=========  =====  =========  ========  ========  ===========  =========  ======
Figure     Point  Predicted  Compared  Source    Error        Tolerance  Result
=========  =====  =========  ========  ========  ===========  =========  ======
I_D (mA)   tt     1.285      1.285     table_tt  -0.00168 %   2 %        pass
g_m (mS)   tt     13.78      13.78     table_tt  +0.00998 %   2 %        pass
g_ds (mS)  tt     0.8725     0.8725    table_tt  -0.000461 %  5 %        pass
=========  =====  =========  ========  ========  ===========  =========  ======

Misses
------

``capacitor_array/q_paper/tt``

   Predicted 13.59, compared 28.33 (cap_array_tt), error +108 % against 10 %.

   Eq. 1 of the reference paper (Section III-B) adds the branches' losses ω R C as for elements in series. For bits in parallel each branch's loss counts only with its share of the capacitance, so Eq. 1 gives about half the Q of these two bits. The weighted form holds the run within its tolerance, and the bank's Q is predicted with it or with parallel_branches_q.

``capacitor_array/q_paper/ss_hot``

   Predicted 9.684, compared 20.23 (cap_array_ss_hot), error +109 % against 10 %.

   Eq. 1 of the reference paper (Section III-B) adds the branches' losses ω R C as for elements in series. For bits in parallel each branch's loss counts only with its share of the capacitance, so Eq. 1 gives about half the Q of these two bits. The weighted form holds the run within its tolerance, and the bank's Q is predicted with it or with parallel_branches_q.

``pushing/bench/tt``

   Predicted 2.009 MHz/V, compared 2.766 MHz/V (sign-off, pushing bench), error +37.7 % against 25 %.

   The tool takes the regulator's line sensitivity from kick.ldo at the steady 2.2 mA, and the ldo bench reads 23 to 28 % above it (section Tank supply regulator). The pushing bench reads its line at the operating point, where each copy draws the KICK current, and there the step from 1.08 V is another 3 to 9 % above the ldo bench's at the steady current, because the copy sits deeper in dropout. Together the bench's line is about a third above the prediction, and its df/dVDDT from the windows lies within -1 to +29 % of the prediction. The bench's line errs on the high side, and the row holds with its figure at every corner.

``pushing/bench/ss_hot``

   Predicted 2.776 MHz/V, compared 4.668 MHz/V (sign-off, pushing bench), error +68.1 % against 25 %.

   The tool takes the regulator's line sensitivity from kick.ldo at the steady 2.2 mA, and the ldo bench reads 23 to 28 % above it (section Tank supply regulator). The pushing bench reads its line at the operating point, where each copy draws the KICK current, and there the step from 1.08 V is another 3 to 9 % above the ldo bench's at the steady current, because the copy sits deeper in dropout. Together the bench's line is about a third above the prediction, and its df/dVDDT from the windows lies within -1 to +29 % of the prediction. The bench's line errs on the high side, and the row holds with its figure at every corner.

``pushing/bench_vddt/ss_hot``

   Predicted 99.03 MHz/V, compared 127.9 MHz/V (sign-off, pushing bench), error +29.1 % against 25 %.

   The bench reads df/dVDDT in its windows at 70 to 82 ns and 102 to 114 ns, before the copies' VDDT have settled (the note "Tuning and pushing of the top cell", section Pushing). make study-pushing, run with the former 3-turn spiral, read the settled df/dVDDT at ss_hot as 103 to 114 MHz/V against 130 in the bench's window, so the window reads high there. The study has not been run again for the 2-turn spiral, whose window figure is 127.9 MHz/V.

``pushing/bench/ff_cold``

   Predicted 1.579 MHz/V, compared 2.152 MHz/V (sign-off, pushing bench), error +36.3 % against 25 %.

   The tool takes the regulator's line sensitivity from kick.ldo at the steady 2.2 mA, and the ldo bench reads 23 to 28 % above it (section Tank supply regulator). The pushing bench reads its line at the operating point, where each copy draws the KICK current, and there the step from 1.08 V is another 3 to 9 % above the ldo bench's at the steady current, because the copy sits deeper in dropout. Together the bench's line is about a third above the prediction, and its df/dVDDT from the windows lies within -1 to +29 % of the prediction. The bench's line errs on the high side, and the row holds with its figure at every corner.

``pushing/bench/sf``

   Predicted 1.953 MHz/V, compared 2.733 MHz/V (sign-off, pushing bench), error +39.9 % against 25 %.

   The tool takes the regulator's line sensitivity from kick.ldo at the steady 2.2 mA, and the ldo bench reads 23 to 28 % above it (section Tank supply regulator). The pushing bench reads its line at the operating point, where each copy draws the KICK current, and there the step from 1.08 V is another 3 to 9 % above the ldo bench's at the steady current, because the copy sits deeper in dropout. Together the bench's line is about a third above the prediction, and its df/dVDDT from the windows lies within -1 to +29 % of the prediction. The bench's line errs on the high side, and the row holds with its figure at every corner.

``pushing/bench/fs``

   Predicted 2.075 MHz/V, compared 3.089 MHz/V (sign-off, pushing bench), error +48.9 % against 25 %.

   The tool takes the regulator's line sensitivity from kick.ldo at the steady 2.2 mA, and the ldo bench reads 23 to 28 % above it (section Tank supply regulator). The pushing bench reads its line at the operating point, where each copy draws the KICK current, and there the step from 1.08 V is another 3 to 9 % above the ldo bench's at the steady current, because the copy sits deeper in dropout. Together the bench's line is about a third above the prediction, and its df/dVDDT from the windows lies within -1 to +29 % of the prediction. The bench's line errs on the high side, and the row holds with its figure at every corner.

``stated_tank/stress_drain_bulk/tt``

   Predicted 1.918 V, compared 2.032 V (stated_tuning_tt), error +5.94 % against 3 %.

   device_stress_v puts the drain's peak at VDD + A with A half the differential peak, which assumes a symmetric swing. On the stated tank the pair runs beyond its class-C bound, the drain's fall stops near the tail node and its rise is larger, so the drain peaks above VDD + A. The gate-drain figure stays within its tolerance. At the regulated 0.95 V the pair stays below its bound, where the symmetric swing is assumed, but no bench runs there until amp_control exists.

``stated_tank/stress_drain_bulk/ss_hot``

   Predicted 1.841 V, compared 1.918 V (stated_tuning_ss_hot), error +4.16 % against 3 %.

   device_stress_v puts the drain's peak at VDD + A with A half the differential peak, which assumes a symmetric swing. On the stated tank the pair runs beyond its class-C bound, the drain's fall stops near the tail node and its rise is larger, so the drain peaks above VDD + A. The gate-drain figure stays within its tolerance. At the regulated 0.95 V the pair stays below its bound, where the symmetric swing is assumed, but no bench runs there until amp_control exists.

Runs
----

The decks are in src/kick/decks. The tuning and pushing benches are not run again here: their rows come from the sign-off run, which make runs first. Each run leaves its deck, output and raw file in its own folder under the run folder. The CPU seconds are those of each ngspice process.

====================  =======================  =======  ==================================================  =====  ======
Run                   Deck                     Corner   Analysis                                            CPU s  Result
====================  =======================  =======  ==================================================  =====  ======
hardest_tran_ss_hot   hardest_tran.sp          ss_hot   transient 300 ns                                    50.8   done
hardest_ac_ss_hot     hardest_ac.sp            ss_hot   AC, 3 to 7 GHz                                      0.3    done
stated_tuning_tt      stated_tuning.sp         tt       transient 85 ns, two core copies                    28.2   done
stated_tuning_ss_hot  stated_tuning.sp         ss_hot   transient 85 ns, two core copies                    28.2   done
amplitude_tt          amplitude.sp             tt       transient 135 ns                                    24.3   done
bank_ac_tt            bank_ac.sp               tt       AC at each code's own frequency                     1.9    done
bank_ac_ss_hot        bank_ac.sp               ss_hot   AC at each code's own frequency                     1.9    done
pushing_ac_tt         pushing_ac.sp            tt       AC, resonance at three VDDT                         1.3    done
gneg_tt               negative_conductance.sp  tt       AC, 3 to 8 GHz                                      0.2    done
gneg_ss_hot           negative_conductance.sp  ss_hot   AC, 3 to 8 GHz                                      0.3    done
gneg_ff_cold          negative_conductance.sp  ff_cold  AC, 3 to 8 GHz                                      0.2    done
gneg_sf               negative_conductance.sp  sf       AC, 3 to 8 GHz                                      0.2    done
gneg_fs               negative_conductance.sp  fs       AC, 3 to 8 GHz                                      0.2    done
cap_array_tt          cap_array.sp             tt       AC at 4.4 GHz                                       0.2    done
cap_array_ss_hot      cap_array.sp             ss_hot   AC at 4.4 GHz                                       0.2    done
ldo_tt                benches/ldo.sp           tt       transient, operating point, noise, AC and DC sweep  7.5    done
ldo_ss_hot            benches/ldo.sp           ss_hot   transient, operating point, noise, AC and DC sweep  7.6    done
ldo_ff_cold           benches/ldo.sp           ff_cold  transient, operating point, noise, AC and DC sweep  7.8    done
ldo_sf                benches/ldo.sp           sf       transient, operating point, noise, AC and DC sweep  7.5    done
ldo_fs                benches/ldo.sp           fs       transient, operating point, noise, AC and DC sweep  7.6    done
inductor              inductor.sp              27 °C    AC at 100 MHz                                       0.0    done
table_tt              table_point.sp           tt       operating point                                     0.2    done
All                                                                                                         176.5
====================  =======================  =======  ==================================================  =====  ======

