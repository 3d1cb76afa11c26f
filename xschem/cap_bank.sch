v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 -30 0 -70 {lab=VP}
C {lab_pin.sym} 0 -70 1 0 {name=l1 sig_type=std_logic lab=VP}
N 0 30 0 70 {lab=XP0}
C {lab_pin.sym} 0 70 3 0 {name=l2 sig_type=std_logic lab=XP0}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CB0P model=cap_cmim w=3.97e-6 l=3.97e-6 m=1 spiceprefix=X}
N 200 -30 200 -70 {lab=VN}
C {lab_pin.sym} 200 -70 1 0 {name=l3 sig_type=std_logic lab=VN}
N 200 30 200 70 {lab=XN0}
C {lab_pin.sym} 200 70 3 0 {name=l4 sig_type=std_logic lab=XN0}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=CB0N model=cap_cmim w=3.97e-6 l=3.97e-6 m=1 spiceprefix=X}
N 400 -30 400 -70 {lab=XP0}
C {lab_pin.sym} 400 -70 1 0 {name=l5 sig_type=std_logic lab=XP0}
N 360 0 320 0 {lab=G0}
C {lab_pin.sym} 320 0 0 0 {name=l6 sig_type=std_logic lab=G0}
N 400 30 400 70 {lab=XN0}
C {lab_pin.sym} 400 70 3 0 {name=l7 sig_type=std_logic lab=XN0}
N 400 0 440 0 {lab=VSS}
C {lab_pin.sym} 440 0 2 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 0 0 0 {name=MS0 l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
N 600 -30 600 -70 {lab=XP0}
C {lab_pin.sym} 600 -70 1 0 {name=l9 sig_type=std_logic lab=XP0}
N 600 30 600 70 {lab=H0}
C {lab_pin.sym} 600 70 3 0 {name=l10 sig_type=std_logic lab=H0}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=RP0 w=0.5e-6 l=38e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 800 -30 800 -70 {lab=XN0}
C {lab_pin.sym} 800 -70 1 0 {name=l11 sig_type=std_logic lab=XN0}
N 800 30 800 70 {lab=H0}
C {lab_pin.sym} 800 70 3 0 {name=l12 sig_type=std_logic lab=H0}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=RN0 w=0.5e-6 l=38e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1000 -30 1000 -70 {lab=VDDA}
C {lab_pin.sym} 1000 -70 1 0 {name=l13 sig_type=std_logic lab=VDDA}
N 960 0 920 0 {lab=B0}
C {lab_pin.sym} 920 0 0 0 {name=l14 sig_type=std_logic lab=B0}
N 1000 30 1000 70 {lab=H0}
C {lab_pin.sym} 1000 70 3 0 {name=l15 sig_type=std_logic lab=H0}
N 1000 0 1040 0 {lab=VDD}
C {lab_pin.sym} 1040 0 2 0 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 0 0 0 {name=MPA0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1200 -30 1200 -70 {lab=H0}
C {lab_pin.sym} 1200 -70 1 0 {name=l17 sig_type=std_logic lab=H0}
N 1160 0 1120 0 {lab=B0}
C {lab_pin.sym} 1120 0 0 0 {name=l18 sig_type=std_logic lab=B0}
N 1200 30 1200 70 {lab=VSS}
C {lab_pin.sym} 1200 70 3 0 {name=l19 sig_type=std_logic lab=VSS}
N 1200 0 1240 0 {lab=VSS}
C {lab_pin.sym} 1240 0 2 0 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 0 0 0 {name=MNA0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1400 -30 1400 -70 {lab=VDDA}
C {lab_pin.sym} 1400 -70 1 0 {name=l21 sig_type=std_logic lab=VDDA}
N 1360 0 1320 0 {lab=H0}
C {lab_pin.sym} 1320 0 0 0 {name=l22 sig_type=std_logic lab=H0}
N 1400 30 1400 70 {lab=G0}
C {lab_pin.sym} 1400 70 3 0 {name=l23 sig_type=std_logic lab=G0}
N 1400 0 1440 0 {lab=VDD}
C {lab_pin.sym} 1440 0 2 0 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 0 0 0 {name=MPB0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1600 -30 1600 -70 {lab=G0}
C {lab_pin.sym} 1600 -70 1 0 {name=l25 sig_type=std_logic lab=G0}
N 1560 0 1520 0 {lab=H0}
C {lab_pin.sym} 1520 0 0 0 {name=l26 sig_type=std_logic lab=H0}
N 1600 30 1600 70 {lab=VSS}
C {lab_pin.sym} 1600 70 3 0 {name=l27 sig_type=std_logic lab=VSS}
N 1600 0 1640 0 {lab=VSS}
C {lab_pin.sym} 1640 0 2 0 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 0 0 0 {name=MNB0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 0 370 0 330 {lab=VP}
C {lab_pin.sym} 0 330 1 0 {name=l29 sig_type=std_logic lab=VP}
N 0 430 0 470 {lab=XP1}
C {lab_pin.sym} 0 470 3 0 {name=l30 sig_type=std_logic lab=XP1}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=CB1P model=cap_cmim w=5.57e-6 l=5.57e-6 m=1 spiceprefix=X}
N 200 370 200 330 {lab=VN}
C {lab_pin.sym} 200 330 1 0 {name=l31 sig_type=std_logic lab=VN}
N 200 430 200 470 {lab=XN1}
C {lab_pin.sym} 200 470 3 0 {name=l32 sig_type=std_logic lab=XN1}
C {sg13g2_pr/cap_cmim.sym} 200 400 0 0 {name=CB1N model=cap_cmim w=5.57e-6 l=5.57e-6 m=1 spiceprefix=X}
N 400 370 400 330 {lab=XP1}
C {lab_pin.sym} 400 330 1 0 {name=l33 sig_type=std_logic lab=XP1}
N 360 400 320 400 {lab=G1}
C {lab_pin.sym} 320 400 0 0 {name=l34 sig_type=std_logic lab=G1}
N 400 430 400 470 {lab=XN1}
C {lab_pin.sym} 400 470 3 0 {name=l35 sig_type=std_logic lab=XN1}
N 400 400 440 400 {lab=VSS}
C {lab_pin.sym} 440 400 2 0 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 400 0 0 {name=MS1 l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
N 600 370 600 330 {lab=XP1}
C {lab_pin.sym} 600 330 1 0 {name=l37 sig_type=std_logic lab=XP1}
N 600 430 600 470 {lab=H1}
C {lab_pin.sym} 600 470 3 0 {name=l38 sig_type=std_logic lab=H1}
C {sg13g2_pr/rppd.sym} 600 400 0 0 {name=RP1 w=0.5e-6 l=38e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 800 370 800 330 {lab=XN1}
C {lab_pin.sym} 800 330 1 0 {name=l39 sig_type=std_logic lab=XN1}
N 800 430 800 470 {lab=H1}
C {lab_pin.sym} 800 470 3 0 {name=l40 sig_type=std_logic lab=H1}
C {sg13g2_pr/rppd.sym} 800 400 0 0 {name=RN1 w=0.5e-6 l=38e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1000 370 1000 330 {lab=VDDA}
C {lab_pin.sym} 1000 330 1 0 {name=l41 sig_type=std_logic lab=VDDA}
N 960 400 920 400 {lab=B1}
C {lab_pin.sym} 920 400 0 0 {name=l42 sig_type=std_logic lab=B1}
N 1000 430 1000 470 {lab=H1}
C {lab_pin.sym} 1000 470 3 0 {name=l43 sig_type=std_logic lab=H1}
N 1000 400 1040 400 {lab=VDD}
C {lab_pin.sym} 1040 400 2 0 {name=l44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 400 0 0 {name=MPA1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1200 370 1200 330 {lab=H1}
C {lab_pin.sym} 1200 330 1 0 {name=l45 sig_type=std_logic lab=H1}
N 1160 400 1120 400 {lab=B1}
C {lab_pin.sym} 1120 400 0 0 {name=l46 sig_type=std_logic lab=B1}
N 1200 430 1200 470 {lab=VSS}
C {lab_pin.sym} 1200 470 3 0 {name=l47 sig_type=std_logic lab=VSS}
N 1200 400 1240 400 {lab=VSS}
C {lab_pin.sym} 1240 400 2 0 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 400 0 0 {name=MNA1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1400 370 1400 330 {lab=VDDA}
C {lab_pin.sym} 1400 330 1 0 {name=l49 sig_type=std_logic lab=VDDA}
N 1360 400 1320 400 {lab=H1}
C {lab_pin.sym} 1320 400 0 0 {name=l50 sig_type=std_logic lab=H1}
N 1400 430 1400 470 {lab=G1}
C {lab_pin.sym} 1400 470 3 0 {name=l51 sig_type=std_logic lab=G1}
N 1400 400 1440 400 {lab=VDD}
C {lab_pin.sym} 1440 400 2 0 {name=l52 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 400 0 0 {name=MPB1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1600 370 1600 330 {lab=G1}
C {lab_pin.sym} 1600 330 1 0 {name=l53 sig_type=std_logic lab=G1}
N 1560 400 1520 400 {lab=H1}
C {lab_pin.sym} 1520 400 0 0 {name=l54 sig_type=std_logic lab=H1}
N 1600 430 1600 470 {lab=VSS}
C {lab_pin.sym} 1600 470 3 0 {name=l55 sig_type=std_logic lab=VSS}
N 1600 400 1640 400 {lab=VSS}
C {lab_pin.sym} 1640 400 2 0 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 400 0 0 {name=MNB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 0 770 0 730 {lab=VP}
C {lab_pin.sym} 0 730 1 0 {name=l57 sig_type=std_logic lab=VP}
N 0 830 0 870 {lab=XP2}
C {lab_pin.sym} 0 870 3 0 {name=l58 sig_type=std_logic lab=XP2}
C {sg13g2_pr/cap_cmim.sym} 0 800 0 0 {name=CB2P model=cap_cmim w=7.85e-6 l=7.85e-6 m=1 spiceprefix=X}
N 200 770 200 730 {lab=VN}
C {lab_pin.sym} 200 730 1 0 {name=l59 sig_type=std_logic lab=VN}
N 200 830 200 870 {lab=XN2}
C {lab_pin.sym} 200 870 3 0 {name=l60 sig_type=std_logic lab=XN2}
C {sg13g2_pr/cap_cmim.sym} 200 800 0 0 {name=CB2N model=cap_cmim w=7.85e-6 l=7.85e-6 m=1 spiceprefix=X}
N 400 770 400 730 {lab=XP2}
C {lab_pin.sym} 400 730 1 0 {name=l61 sig_type=std_logic lab=XP2}
N 360 800 320 800 {lab=G2}
C {lab_pin.sym} 320 800 0 0 {name=l62 sig_type=std_logic lab=G2}
N 400 830 400 870 {lab=XN2}
C {lab_pin.sym} 400 870 3 0 {name=l63 sig_type=std_logic lab=XN2}
N 400 800 440 800 {lab=VSS}
C {lab_pin.sym} 440 800 2 0 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 800 0 0 {name=MS2 l=0.13u w=48u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
N 600 770 600 730 {lab=XP2}
C {lab_pin.sym} 600 730 1 0 {name=l65 sig_type=std_logic lab=XP2}
N 600 830 600 870 {lab=H2}
C {lab_pin.sym} 600 870 3 0 {name=l66 sig_type=std_logic lab=H2}
C {sg13g2_pr/rppd.sym} 600 800 0 0 {name=RP2 w=0.5e-6 l=38e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 800 770 800 730 {lab=XN2}
C {lab_pin.sym} 800 730 1 0 {name=l67 sig_type=std_logic lab=XN2}
N 800 830 800 870 {lab=H2}
C {lab_pin.sym} 800 870 3 0 {name=l68 sig_type=std_logic lab=H2}
C {sg13g2_pr/rppd.sym} 800 800 0 0 {name=RN2 w=0.5e-6 l=38e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1000 770 1000 730 {lab=VDDA}
C {lab_pin.sym} 1000 730 1 0 {name=l69 sig_type=std_logic lab=VDDA}
N 960 800 920 800 {lab=B2}
C {lab_pin.sym} 920 800 0 0 {name=l70 sig_type=std_logic lab=B2}
N 1000 830 1000 870 {lab=H2}
C {lab_pin.sym} 1000 870 3 0 {name=l71 sig_type=std_logic lab=H2}
N 1000 800 1040 800 {lab=VDD}
C {lab_pin.sym} 1040 800 2 0 {name=l72 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 800 0 0 {name=MPA2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1200 770 1200 730 {lab=H2}
C {lab_pin.sym} 1200 730 1 0 {name=l73 sig_type=std_logic lab=H2}
N 1160 800 1120 800 {lab=B2}
C {lab_pin.sym} 1120 800 0 0 {name=l74 sig_type=std_logic lab=B2}
N 1200 830 1200 870 {lab=VSS}
C {lab_pin.sym} 1200 870 3 0 {name=l75 sig_type=std_logic lab=VSS}
N 1200 800 1240 800 {lab=VSS}
C {lab_pin.sym} 1240 800 2 0 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 800 0 0 {name=MNA2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1400 770 1400 730 {lab=VDDA}
C {lab_pin.sym} 1400 730 1 0 {name=l77 sig_type=std_logic lab=VDDA}
N 1360 800 1320 800 {lab=H2}
C {lab_pin.sym} 1320 800 0 0 {name=l78 sig_type=std_logic lab=H2}
N 1400 830 1400 870 {lab=G2}
C {lab_pin.sym} 1400 870 3 0 {name=l79 sig_type=std_logic lab=G2}
N 1400 800 1440 800 {lab=VDD}
C {lab_pin.sym} 1440 800 2 0 {name=l80 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 800 0 0 {name=MPB2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1600 770 1600 730 {lab=G2}
C {lab_pin.sym} 1600 730 1 0 {name=l81 sig_type=std_logic lab=G2}
N 1560 800 1520 800 {lab=H2}
C {lab_pin.sym} 1520 800 0 0 {name=l82 sig_type=std_logic lab=H2}
N 1600 830 1600 870 {lab=VSS}
C {lab_pin.sym} 1600 870 3 0 {name=l83 sig_type=std_logic lab=VSS}
N 1600 800 1640 800 {lab=VSS}
C {lab_pin.sym} 1640 800 2 0 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 800 0 0 {name=MNB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 0 1170 0 1130 {lab=VP}
C {lab_pin.sym} 0 1130 1 0 {name=l85 sig_type=std_logic lab=VP}
N 0 1230 0 1270 {lab=XP3}
C {lab_pin.sym} 0 1270 3 0 {name=l86 sig_type=std_logic lab=XP3}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=CB3P model=cap_cmim w=11.08e-6 l=11.08e-6 m=1 spiceprefix=X}
N 200 1170 200 1130 {lab=VN}
C {lab_pin.sym} 200 1130 1 0 {name=l87 sig_type=std_logic lab=VN}
N 200 1230 200 1270 {lab=XN3}
C {lab_pin.sym} 200 1270 3 0 {name=l88 sig_type=std_logic lab=XN3}
C {sg13g2_pr/cap_cmim.sym} 200 1200 0 0 {name=CB3N model=cap_cmim w=11.08e-6 l=11.08e-6 m=1 spiceprefix=X}
N 400 1170 400 1130 {lab=XP3}
C {lab_pin.sym} 400 1130 1 0 {name=l89 sig_type=std_logic lab=XP3}
N 360 1200 320 1200 {lab=G3}
C {lab_pin.sym} 320 1200 0 0 {name=l90 sig_type=std_logic lab=G3}
N 400 1230 400 1270 {lab=XN3}
C {lab_pin.sym} 400 1270 3 0 {name=l91 sig_type=std_logic lab=XN3}
N 400 1200 440 1200 {lab=VSS}
C {lab_pin.sym} 440 1200 2 0 {name=l92 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 1200 0 0 {name=MS3 l=0.13u w=96u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
N 600 1170 600 1130 {lab=XP3}
C {lab_pin.sym} 600 1130 1 0 {name=l93 sig_type=std_logic lab=XP3}
N 600 1230 600 1270 {lab=H3}
C {lab_pin.sym} 600 1270 3 0 {name=l94 sig_type=std_logic lab=H3}
C {sg13g2_pr/rppd.sym} 600 1200 0 0 {name=RP3 w=0.5e-6 l=38e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 800 1170 800 1130 {lab=XN3}
C {lab_pin.sym} 800 1130 1 0 {name=l95 sig_type=std_logic lab=XN3}
N 800 1230 800 1270 {lab=H3}
C {lab_pin.sym} 800 1270 3 0 {name=l96 sig_type=std_logic lab=H3}
C {sg13g2_pr/rppd.sym} 800 1200 0 0 {name=RN3 w=0.5e-6 l=38e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1000 1170 1000 1130 {lab=VDDA}
C {lab_pin.sym} 1000 1130 1 0 {name=l97 sig_type=std_logic lab=VDDA}
N 960 1200 920 1200 {lab=B3}
C {lab_pin.sym} 920 1200 0 0 {name=l98 sig_type=std_logic lab=B3}
N 1000 1230 1000 1270 {lab=H3}
C {lab_pin.sym} 1000 1270 3 0 {name=l99 sig_type=std_logic lab=H3}
N 1000 1200 1040 1200 {lab=VDD}
C {lab_pin.sym} 1040 1200 2 0 {name=l100 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 1200 0 0 {name=MPA3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1200 1170 1200 1130 {lab=H3}
C {lab_pin.sym} 1200 1130 1 0 {name=l101 sig_type=std_logic lab=H3}
N 1160 1200 1120 1200 {lab=B3}
C {lab_pin.sym} 1120 1200 0 0 {name=l102 sig_type=std_logic lab=B3}
N 1200 1230 1200 1270 {lab=VSS}
C {lab_pin.sym} 1200 1270 3 0 {name=l103 sig_type=std_logic lab=VSS}
N 1200 1200 1240 1200 {lab=VSS}
C {lab_pin.sym} 1240 1200 2 0 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 1200 0 0 {name=MNA3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1400 1170 1400 1130 {lab=VDDA}
C {lab_pin.sym} 1400 1130 1 0 {name=l105 sig_type=std_logic lab=VDDA}
N 1360 1200 1320 1200 {lab=H3}
C {lab_pin.sym} 1320 1200 0 0 {name=l106 sig_type=std_logic lab=H3}
N 1400 1230 1400 1270 {lab=G3}
C {lab_pin.sym} 1400 1270 3 0 {name=l107 sig_type=std_logic lab=G3}
N 1400 1200 1440 1200 {lab=VDD}
C {lab_pin.sym} 1440 1200 2 0 {name=l108 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 1200 0 0 {name=MPB3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1600 1170 1600 1130 {lab=G3}
C {lab_pin.sym} 1600 1130 1 0 {name=l109 sig_type=std_logic lab=G3}
N 1560 1200 1520 1200 {lab=H3}
C {lab_pin.sym} 1520 1200 0 0 {name=l110 sig_type=std_logic lab=H3}
N 1600 1230 1600 1270 {lab=VSS}
C {lab_pin.sym} 1600 1270 3 0 {name=l111 sig_type=std_logic lab=VSS}
N 1600 1200 1640 1200 {lab=VSS}
C {lab_pin.sym} 1640 1200 2 0 {name=l112 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 1200 0 0 {name=MNB3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 0 1570 0 1530 {lab=VP}
C {lab_pin.sym} 0 1530 1 0 {name=l113 sig_type=std_logic lab=VP}
N 0 1630 0 1670 {lab=VN}
C {lab_pin.sym} 0 1670 3 0 {name=l114 sig_type=std_logic lab=VN}
C {sg13g2_pr/cap_cmim.sym} 0 1600 0 0 {name=CD1 model=cap_cmim w=2.97e-6 l=2.97e-6 m=1 spiceprefix=X}
N 200 1570 200 1530 {lab=VN}
C {lab_pin.sym} 200 1530 1 0 {name=l115 sig_type=std_logic lab=VN}
N 200 1630 200 1670 {lab=VP}
C {lab_pin.sym} 200 1670 3 0 {name=l116 sig_type=std_logic lab=VP}
C {sg13g2_pr/cap_cmim.sym} 200 1600 0 0 {name=CD2 model=cap_cmim w=2.97e-6 l=2.97e-6 m=1 spiceprefix=X}
N 400 1570 400 1530 {lab=VP}
C {lab_pin.sym} 400 1530 1 0 {name=l117 sig_type=std_logic lab=VP}
N 400 1630 400 1670 {lab=VA}
C {lab_pin.sym} 400 1670 3 0 {name=l118 sig_type=std_logic lab=VA}
C {sg13g2_pr/cap_cmim.sym} 400 1600 0 0 {name=CM1 model=cap_cmim w=12.2e-6 l=12.2e-6 m=1 spiceprefix=X}
N 600 1570 600 1530 {lab=VN}
C {lab_pin.sym} 600 1530 1 0 {name=l119 sig_type=std_logic lab=VN}
N 600 1630 600 1670 {lab=VB}
C {lab_pin.sym} 600 1670 3 0 {name=l120 sig_type=std_logic lab=VB}
C {sg13g2_pr/cap_cmim.sym} 600 1600 0 0 {name=CM2 model=cap_cmim w=12.2e-6 l=12.2e-6 m=1 spiceprefix=X}
N 800 1570 800 1530 {lab=VSS}
C {lab_pin.sym} 800 1530 1 0 {name=l121 sig_type=std_logic lab=VSS}
N 760 1600 720 1600 {lab=VA}
C {lab_pin.sym} 720 1600 0 0 {name=l122 sig_type=std_logic lab=VA}
N 800 1630 800 1670 {lab=VSS}
C {lab_pin.sym} 800 1670 3 0 {name=l123 sig_type=std_logic lab=VSS}
N 800 1600 840 1600 {lab=VSS}
C {lab_pin.sym} 840 1600 2 0 {name=l124 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1600 0 0 {name=MV1 l=0.5u w=18u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1000 1570 1000 1530 {lab=VSS}
C {lab_pin.sym} 1000 1530 1 0 {name=l125 sig_type=std_logic lab=VSS}
N 960 1600 920 1600 {lab=VB}
C {lab_pin.sym} 920 1600 0 0 {name=l126 sig_type=std_logic lab=VB}
N 1000 1630 1000 1670 {lab=VSS}
C {lab_pin.sym} 1000 1670 3 0 {name=l127 sig_type=std_logic lab=VSS}
N 1000 1600 1040 1600 {lab=VSS}
C {lab_pin.sym} 1040 1600 2 0 {name=l128 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 1600 0 0 {name=MV2 l=0.5u w=18u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1200 1570 1200 1530 {lab=VA}
C {lab_pin.sym} 1200 1530 1 0 {name=l129 sig_type=std_logic lab=VA}
N 1200 1630 1200 1670 {lab=VTUNE}
C {lab_pin.sym} 1200 1670 3 0 {name=l130 sig_type=std_logic lab=VTUNE}
C {sg13g2_pr/rppd.sym} 1200 1600 0 0 {name=RG1 w=0.5e-6 l=40e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1400 1570 1400 1530 {lab=VB}
C {lab_pin.sym} 1400 1530 1 0 {name=l131 sig_type=std_logic lab=VB}
N 1400 1630 1400 1670 {lab=VTUNE}
C {lab_pin.sym} 1400 1670 3 0 {name=l132 sig_type=std_logic lab=VTUNE}
C {sg13g2_pr/rppd.sym} 1400 1600 0 0 {name=RG2 w=0.5e-6 l=40e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {iopin.sym} -400 -100 0 0 {name=p1 lab=VP}
C {iopin.sym} -400 -60 0 0 {name=p2 lab=VN}
C {ipin.sym} -400 -20 0 0 {name=p3 lab=VTUNE}
C {ipin.sym} -400 20 0 0 {name=p4 lab=B0}
C {ipin.sym} -400 60 0 0 {name=p5 lab=B1}
C {ipin.sym} -400 100 0 0 {name=p6 lab=B2}
C {ipin.sym} -400 140 0 0 {name=p7 lab=B3}
C {iopin.sym} -400 180 0 0 {name=p8 lab=VDDA}
C {iopin.sym} -400 200 0 0 {name=p10 lab=VDD}
C {iopin.sym} -400 220 0 0 {name=p9 lab=VSS}
