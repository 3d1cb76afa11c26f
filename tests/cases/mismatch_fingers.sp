One sg13_lv_nmos as 16 separate finger lines and as one line with m=16, mismatch sampling at tt

.lib cornerMOSlv.lib mos_tt_mismatch
* The kit's agauss offsets are drawn while the deck is read. Two runs with .options seed at one value
* gave identical currents on ngspice 45 here, while set rndseed in .spiceinit did not.
.options seed=@SEED@
.temp 27

* BIAS
* At the top of its current pulse a pair device has its gate near VREF + k A (0.85 V) and its drain
* near VDD - A (0.73 V) over a tail node of about 0.15 V (Class-C VCO with automatic start-up on
* SG13G2, section Core). We therefore hold V_GS at 0.7 V and V_DS at 0.6 V, in saturation.
Vg g 0 0.7
.param vds=0.6

* ONE DEVICE TWO WAYS
* The finger line is an inner finger of Magic's extraction of vco_core.
.subckt flat d g s b
X1 d g s b sg13_lv_nmos w=2u l=0.13u ad=0.38p pd=2.38u as=0.38p ps=2.38u pre_layout=0
X2 d g s b sg13_lv_nmos w=2u l=0.13u ad=0.38p pd=2.38u as=0.38p ps=2.38u pre_layout=0
X3 d g s b sg13_lv_nmos w=2u l=0.13u ad=0.38p pd=2.38u as=0.38p ps=2.38u pre_layout=0
X4 d g s b sg13_lv_nmos w=2u l=0.13u ad=0.38p pd=2.38u as=0.38p ps=2.38u pre_layout=0
X5 d g s b sg13_lv_nmos w=2u l=0.13u ad=0.38p pd=2.38u as=0.38p ps=2.38u pre_layout=0
X6 d g s b sg13_lv_nmos w=2u l=0.13u ad=0.38p pd=2.38u as=0.38p ps=2.38u pre_layout=0
X7 d g s b sg13_lv_nmos w=2u l=0.13u ad=0.38p pd=2.38u as=0.38p ps=2.38u pre_layout=0
X8 d g s b sg13_lv_nmos w=2u l=0.13u ad=0.38p pd=2.38u as=0.38p ps=2.38u pre_layout=0
X9 d g s b sg13_lv_nmos w=2u l=0.13u ad=0.38p pd=2.38u as=0.38p ps=2.38u pre_layout=0
X10 d g s b sg13_lv_nmos w=2u l=0.13u ad=0.38p pd=2.38u as=0.38p ps=2.38u pre_layout=0
X11 d g s b sg13_lv_nmos w=2u l=0.13u ad=0.38p pd=2.38u as=0.38p ps=2.38u pre_layout=0
X12 d g s b sg13_lv_nmos w=2u l=0.13u ad=0.38p pd=2.38u as=0.38p ps=2.38u pre_layout=0
X13 d g s b sg13_lv_nmos w=2u l=0.13u ad=0.38p pd=2.38u as=0.38p ps=2.38u pre_layout=0
X14 d g s b sg13_lv_nmos w=2u l=0.13u ad=0.38p pd=2.38u as=0.38p ps=2.38u pre_layout=0
X15 d g s b sg13_lv_nmos w=2u l=0.13u ad=0.38p pd=2.38u as=0.38p ps=2.38u pre_layout=0
X16 d g s b sg13_lv_nmos w=2u l=0.13u ad=0.38p pd=2.38u as=0.38p ps=2.38u pre_layout=0
.ends

.subckt grouped d g s b
X1 d g s b sg13_lv_nmos w=2u l=0.13u ad=0.38p pd=2.38u as=0.38p ps=2.38u pre_layout=0 m=16
.ends

* SAMPLES
@SAMPLES@

.control
set num_threads=1
op
@PRINTS@
.endc

.end
