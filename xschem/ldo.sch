v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -30 20 -70 {lab=VDD}
C {lab_pin.sym} 20 -70 1 0 {name=l1 sig_type=std_logic lab=VDD}
N -20 0 -60 0 {lab=G}
C {lab_pin.sym} -60 0 0 0 {name=l2 sig_type=std_logic lab=G}
N 20 30 20 70 {lab=VDDT}
C {lab_pin.sym} 20 70 3 0 {name=l3 sig_type=std_logic lab=VDDT}
N 20 0 60 0 {lab=VDD}
C {lab_pin.sym} 60 0 2 0 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP l=0.13u w=195u ng=39 m=1 model=sg13_lv_pmos spiceprefix=X}
N 320 -30 320 -70 {lab=VDD}
C {lab_pin.sym} 320 -70 1 0 {name=l5 sig_type=std_logic lab=VDD}
N 280 0 240 0 {lab=PON}
C {lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=PON}
N 320 30 320 70 {lab=G}
C {lab_pin.sym} 320 70 3 0 {name=l7 sig_type=std_logic lab=G}
N 320 0 360 0 {lab=VDD}
C {lab_pin.sym} 360 0 2 0 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MPU l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 620 -30 620 -70 {lab=X1}
C {lab_pin.sym} 620 -70 1 0 {name=l9 sig_type=std_logic lab=X1}
N 580 0 540 0 {lab=VREF}
C {lab_pin.sym} 540 0 0 0 {name=l10 sig_type=std_logic lab=VREF}
N 620 30 620 70 {lab=TS}
C {lab_pin.sym} 620 70 3 0 {name=l11 sig_type=std_logic lab=TS}
N 620 0 660 0 {lab=VSS}
C {lab_pin.sym} 660 0 2 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M1 l=2u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
N 920 -30 920 -70 {lab=X2}
C {lab_pin.sym} 920 -70 1 0 {name=l13 sig_type=std_logic lab=X2}
N 880 0 840 0 {lab=FB}
C {lab_pin.sym} 840 0 0 0 {name=l14 sig_type=std_logic lab=FB}
N 920 30 920 70 {lab=TS}
C {lab_pin.sym} 920 70 3 0 {name=l15 sig_type=std_logic lab=TS}
N 920 0 960 0 {lab=VSS}
C {lab_pin.sym} 960 0 2 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M2 l=2u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1220 -30 1220 -70 {lab=P3}
C {lab_pin.sym} 1220 -70 1 0 {name=l17 sig_type=std_logic lab=P3}
N 1180 0 1140 0 {lab=X1}
C {lab_pin.sym} 1140 0 0 0 {name=l18 sig_type=std_logic lab=X1}
N 1220 30 1220 70 {lab=X1}
C {lab_pin.sym} 1220 70 3 0 {name=l19 sig_type=std_logic lab=X1}
N 1220 0 1260 0 {lab=VDDA}
C {lab_pin.sym} 1260 0 2 0 {name=l20 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M3 l=2u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1520 -30 1520 -70 {lab=P4}
C {lab_pin.sym} 1520 -70 1 0 {name=l21 sig_type=std_logic lab=P4}
N 1480 0 1440 0 {lab=X2}
C {lab_pin.sym} 1440 0 0 0 {name=l22 sig_type=std_logic lab=X2}
N 1520 30 1520 70 {lab=X2}
C {lab_pin.sym} 1520 70 3 0 {name=l23 sig_type=std_logic lab=X2}
N 1520 0 1560 0 {lab=VDDA}
C {lab_pin.sym} 1560 0 2 0 {name=l24 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=M4 l=2u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 370 20 330 {lab=P5}
C {lab_pin.sym} 20 330 1 0 {name=l25 sig_type=std_logic lab=P5}
N -20 400 -60 400 {lab=X2}
C {lab_pin.sym} -60 400 0 0 {name=l26 sig_type=std_logic lab=X2}
N 20 430 20 470 {lab=G}
C {lab_pin.sym} 20 470 3 0 {name=l27 sig_type=std_logic lab=G}
N 20 400 60 400 {lab=VDDA}
C {lab_pin.sym} 60 400 2 0 {name=l28 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M5 l=2u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
N 320 370 320 330 {lab=P6}
C {lab_pin.sym} 320 330 1 0 {name=l29 sig_type=std_logic lab=P6}
N 280 400 240 400 {lab=X1}
C {lab_pin.sym} 240 400 0 0 {name=l30 sig_type=std_logic lab=X1}
N 320 430 320 470 {lab=Y}
C {lab_pin.sym} 320 470 3 0 {name=l31 sig_type=std_logic lab=Y}
N 320 400 360 400 {lab=VDDA}
C {lab_pin.sym} 360 400 2 0 {name=l32 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 400 0 0 {name=M6 l=2u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
N 620 370 620 330 {lab=Y}
C {lab_pin.sym} 620 330 1 0 {name=l33 sig_type=std_logic lab=Y}
N 580 400 540 400 {lab=Y}
C {lab_pin.sym} 540 400 0 0 {name=l34 sig_type=std_logic lab=Y}
N 620 430 620 470 {lab=S7}
C {lab_pin.sym} 620 470 3 0 {name=l35 sig_type=std_logic lab=S7}
N 620 400 660 400 {lab=VSS}
C {lab_pin.sym} 660 400 2 0 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=M7 l=2u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
N 920 370 920 330 {lab=G}
C {lab_pin.sym} 920 330 1 0 {name=l37 sig_type=std_logic lab=G}
N 880 400 840 400 {lab=Y}
C {lab_pin.sym} 840 400 0 0 {name=l38 sig_type=std_logic lab=Y}
N 920 430 920 470 {lab=S8}
C {lab_pin.sym} 920 470 3 0 {name=l39 sig_type=std_logic lab=S8}
N 920 400 960 400 {lab=VSS}
C {lab_pin.sym} 960 400 2 0 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 400 0 0 {name=M8 l=2u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1220 370 1220 330 {lab=TE}
C {lab_pin.sym} 1220 330 1 0 {name=l41 sig_type=std_logic lab=TE}
N 1180 400 1140 400 {lab=PON}
C {lab_pin.sym} 1140 400 0 0 {name=l42 sig_type=std_logic lab=PON}
N 1220 430 1220 470 {lab=VSS}
C {lab_pin.sym} 1220 470 3 0 {name=l43 sig_type=std_logic lab=VSS}
N 1220 400 1260 400 {lab=VSS}
C {lab_pin.sym} 1260 400 2 0 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MEN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 0 970 0 930 {lab=TS}
C {lab_pin.sym} 0 930 1 0 {name=l45 sig_type=std_logic lab=TS}
N 0 1030 0 1070 {lab=TE}
C {lab_pin.sym} 0 1070 3 0 {name=l46 sig_type=std_logic lab=TE}
C {sg13g2_pr/rppd.sym} 0 1000 0 0 {name=RT w=1e-6 l=8.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 200 970 200 930 {lab=S7}
C {lab_pin.sym} 200 930 1 0 {name=l47 sig_type=std_logic lab=S7}
N 200 1030 200 1070 {lab=VSS}
C {lab_pin.sym} 200 1070 3 0 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 200 1000 0 0 {name=RS7 w=1e-6 l=10.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 400 970 400 930 {lab=S8}
C {lab_pin.sym} 400 930 1 0 {name=l49 sig_type=std_logic lab=S8}
N 400 1030 400 1070 {lab=VSS}
C {lab_pin.sym} 400 1070 3 0 {name=l50 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 400 1000 0 0 {name=RS8 w=1e-6 l=10.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 600 970 600 930 {lab=VDDA}
C {lab_pin.sym} 600 930 1 0 {name=l51 sig_type=std_logic lab=VDDA}
N 600 1030 600 1070 {lab=P3}
C {lab_pin.sym} 600 1070 3 0 {name=l52 sig_type=std_logic lab=P3}
C {sg13g2_pr/rppd.sym} 600 1000 0 0 {name=RP3 w=1e-6 l=5.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 800 970 800 930 {lab=VDDA}
C {lab_pin.sym} 800 930 1 0 {name=l53 sig_type=std_logic lab=VDDA}
N 800 1030 800 1070 {lab=P4}
C {lab_pin.sym} 800 1070 3 0 {name=l54 sig_type=std_logic lab=P4}
C {sg13g2_pr/rppd.sym} 800 1000 0 0 {name=RP4 w=1e-6 l=5.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1000 970 1000 930 {lab=VDDA}
C {lab_pin.sym} 1000 930 1 0 {name=l55 sig_type=std_logic lab=VDDA}
N 1000 1030 1000 1070 {lab=P5}
C {lab_pin.sym} 1000 1070 3 0 {name=l56 sig_type=std_logic lab=P5}
C {sg13g2_pr/rppd.sym} 1000 1000 0 0 {name=RP5 w=1e-6 l=5.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1200 970 1200 930 {lab=VDDA}
C {lab_pin.sym} 1200 930 1 0 {name=l57 sig_type=std_logic lab=VDDA}
N 1200 1030 1200 1070 {lab=P6}
C {lab_pin.sym} 1200 1070 3 0 {name=l58 sig_type=std_logic lab=P6}
C {sg13g2_pr/rppd.sym} 1200 1000 0 0 {name=RP6 w=1e-6 l=5.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1400 970 1400 930 {lab=Z}
C {lab_pin.sym} 1400 930 1 0 {name=l59 sig_type=std_logic lab=Z}
N 1400 1030 1400 1070 {lab=VDDT}
C {lab_pin.sym} 1400 1070 3 0 {name=l60 sig_type=std_logic lab=VDDT}
C {sg13g2_pr/rppd.sym} 1400 1000 0 0 {name=RZ w=1e-6 l=4.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 0 1270 0 1230 {lab=VSENSE}
C {lab_pin.sym} 0 1230 1 0 {name=l61 sig_type=std_logic lab=VSENSE}
N 0 1330 0 1370 {lab=N1}
C {lab_pin.sym} 0 1370 3 0 {name=l62 sig_type=std_logic lab=N1}
C {sg13g2_pr/rppd.sym} 0 1300 0 0 {name=R1 w=1e-6 l=5.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 200 1270 200 1230 {lab=N1}
C {lab_pin.sym} 200 1230 1 0 {name=l63 sig_type=std_logic lab=N1}
N 200 1330 200 1370 {lab=N2}
C {lab_pin.sym} 200 1370 3 0 {name=l64 sig_type=std_logic lab=N2}
C {sg13g2_pr/rppd.sym} 200 1300 0 0 {name=R2 w=1e-6 l=5.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 400 1270 400 1230 {lab=N2}
C {lab_pin.sym} 400 1230 1 0 {name=l65 sig_type=std_logic lab=N2}
N 400 1330 400 1370 {lab=FB}
C {lab_pin.sym} 400 1370 3 0 {name=l66 sig_type=std_logic lab=FB}
C {sg13g2_pr/rppd.sym} 400 1300 0 0 {name=R3 w=1e-6 l=5.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 600 1270 600 1230 {lab=FB}
C {lab_pin.sym} 600 1230 1 0 {name=l67 sig_type=std_logic lab=FB}
N 600 1330 600 1370 {lab=N4}
C {lab_pin.sym} 600 1370 3 0 {name=l68 sig_type=std_logic lab=N4}
C {sg13g2_pr/rppd.sym} 600 1300 0 0 {name=R4 w=1e-6 l=5.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 800 1270 800 1230 {lab=N4}
C {lab_pin.sym} 800 1230 1 0 {name=l69 sig_type=std_logic lab=N4}
N 800 1330 800 1370 {lab=N5}
C {lab_pin.sym} 800 1370 3 0 {name=l70 sig_type=std_logic lab=N5}
C {sg13g2_pr/rppd.sym} 800 1300 0 0 {name=R5 w=1e-6 l=5.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1000 1270 1000 1230 {lab=N5}
C {lab_pin.sym} 1000 1230 1 0 {name=l71 sig_type=std_logic lab=N5}
N 1000 1330 1000 1370 {lab=N6}
C {lab_pin.sym} 1000 1370 3 0 {name=l72 sig_type=std_logic lab=N6}
C {sg13g2_pr/rppd.sym} 1000 1300 0 0 {name=R6 w=1e-6 l=5.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1200 1270 1200 1230 {lab=N6}
C {lab_pin.sym} 1200 1230 1 0 {name=l73 sig_type=std_logic lab=N6}
N 1200 1330 1200 1370 {lab=VSS}
C {lab_pin.sym} 1200 1370 3 0 {name=l74 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1200 1300 0 0 {name=R7 w=1e-6 l=5.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 0 1870 0 1830 {lab=G}
C {lab_pin.sym} 0 1830 1 0 {name=l75 sig_type=std_logic lab=G}
N 0 1930 0 1970 {lab=Z}
C {lab_pin.sym} 0 1970 3 0 {name=l76 sig_type=std_logic lab=Z}
C {sg13g2_pr/cap_cmim.sym} 0 1900 0 0 {name=CC1 model=cap_cmim w=41e-6 l=41e-6 m=1 spiceprefix=X}
N 200 1870 200 1830 {lab=G}
C {lab_pin.sym} 200 1830 1 0 {name=l77 sig_type=std_logic lab=G}
N 200 1930 200 1970 {lab=Z}
C {lab_pin.sym} 200 1970 3 0 {name=l78 sig_type=std_logic lab=Z}
C {sg13g2_pr/cap_cmim.sym} 200 1900 0 0 {name=CC2 model=cap_cmim w=41e-6 l=41e-6 m=1 spiceprefix=X}
N 400 1870 400 1830 {lab=G}
C {lab_pin.sym} 400 1830 1 0 {name=l79 sig_type=std_logic lab=G}
N 400 1930 400 1970 {lab=Z}
C {lab_pin.sym} 400 1970 3 0 {name=l80 sig_type=std_logic lab=Z}
C {sg13g2_pr/cap_cmim.sym} 400 1900 0 0 {name=CC3 model=cap_cmim w=41e-6 l=41e-6 m=1 spiceprefix=X}
N 600 1870 600 1830 {lab=G}
C {lab_pin.sym} 600 1830 1 0 {name=l81 sig_type=std_logic lab=G}
N 600 1930 600 1970 {lab=Z}
C {lab_pin.sym} 600 1970 3 0 {name=l82 sig_type=std_logic lab=Z}
C {sg13g2_pr/cap_cmim.sym} 600 1900 0 0 {name=CC4 model=cap_cmim w=41e-6 l=41e-6 m=1 spiceprefix=X}
N 800 1870 800 1830 {lab=VDDT}
C {lab_pin.sym} 800 1830 1 0 {name=l83 sig_type=std_logic lab=VDDT}
N 800 1930 800 1970 {lab=VSS}
C {lab_pin.sym} 800 1970 3 0 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 800 1900 0 0 {name=CO1 model=cap_cmim w=41e-6 l=41e-6 m=1 spiceprefix=X}
N 1000 1870 1000 1830 {lab=VDDT}
C {lab_pin.sym} 1000 1830 1 0 {name=l85 sig_type=std_logic lab=VDDT}
N 1000 1930 1000 1970 {lab=VSS}
C {lab_pin.sym} 1000 1970 3 0 {name=l86 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1000 1900 0 0 {name=CO2 model=cap_cmim w=41e-6 l=41e-6 m=1 spiceprefix=X}
N 1200 1870 1200 1830 {lab=VDDT}
C {lab_pin.sym} 1200 1830 1 0 {name=l87 sig_type=std_logic lab=VDDT}
N 1200 1930 1200 1970 {lab=VSS}
C {lab_pin.sym} 1200 1970 3 0 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 1900 0 0 {name=CO3 model=cap_cmim w=41e-6 l=41e-6 m=1 spiceprefix=X}
N 1400 1870 1400 1830 {lab=VDDT}
C {lab_pin.sym} 1400 1830 1 0 {name=l89 sig_type=std_logic lab=VDDT}
N 1400 1930 1400 1970 {lab=VSS}
C {lab_pin.sym} 1400 1970 3 0 {name=l90 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1400 1900 0 0 {name=CO4 model=cap_cmim w=41e-6 l=41e-6 m=1 spiceprefix=X}
N 0 2170 0 2130 {lab=VSENSE}
C {lab_pin.sym} 0 2130 1 0 {name=l91 sig_type=std_logic lab=VSENSE}
N 0 2230 0 2270 {lab=FB}
C {lab_pin.sym} 0 2270 3 0 {name=l92 sig_type=std_logic lab=FB}
C {sg13g2_pr/cap_cmim.sym} 0 2200 0 0 {name=CF1 model=cap_cmim w=41e-6 l=41e-6 m=1 spiceprefix=X}
N 200 2170 200 2130 {lab=VSENSE}
C {lab_pin.sym} 200 2130 1 0 {name=l93 sig_type=std_logic lab=VSENSE}
N 200 2230 200 2270 {lab=FB}
C {lab_pin.sym} 200 2270 3 0 {name=l94 sig_type=std_logic lab=FB}
C {sg13g2_pr/cap_cmim.sym} 200 2200 0 0 {name=CF2 model=cap_cmim w=41e-6 l=41e-6 m=1 spiceprefix=X}
N 400 2170 400 2130 {lab=VSENSE}
C {lab_pin.sym} 400 2130 1 0 {name=l95 sig_type=std_logic lab=VSENSE}
N 400 2230 400 2270 {lab=FB}
C {lab_pin.sym} 400 2270 3 0 {name=l96 sig_type=std_logic lab=FB}
C {sg13g2_pr/cap_cmim.sym} 400 2200 0 0 {name=CF3 model=cap_cmim w=41e-6 l=41e-6 m=1 spiceprefix=X}
N 600 2170 600 2130 {lab=VSENSE}
C {lab_pin.sym} 600 2130 1 0 {name=l97 sig_type=std_logic lab=VSENSE}
N 600 2230 600 2270 {lab=FB}
C {lab_pin.sym} 600 2270 3 0 {name=l98 sig_type=std_logic lab=FB}
C {sg13g2_pr/cap_cmim.sym} 600 2200 0 0 {name=CF4 model=cap_cmim w=41e-6 l=41e-6 m=1 spiceprefix=X}
N 800 2170 800 2130 {lab=VSENSE}
C {lab_pin.sym} 800 2130 1 0 {name=l99 sig_type=std_logic lab=VSENSE}
N 800 2230 800 2270 {lab=FB}
C {lab_pin.sym} 800 2270 3 0 {name=l100 sig_type=std_logic lab=FB}
C {sg13g2_pr/cap_cmim.sym} 800 2200 0 0 {name=CF5 model=cap_cmim w=41e-6 l=41e-6 m=1 spiceprefix=X}
N 1000 2170 1000 2130 {lab=VSENSE}
C {lab_pin.sym} 1000 2130 1 0 {name=l101 sig_type=std_logic lab=VSENSE}
N 1000 2230 1000 2270 {lab=FB}
C {lab_pin.sym} 1000 2270 3 0 {name=l102 sig_type=std_logic lab=FB}
C {sg13g2_pr/cap_cmim.sym} 1000 2200 0 0 {name=CF6 model=cap_cmim w=41e-6 l=41e-6 m=1 spiceprefix=X}
N 1200 2170 1200 2130 {lab=VSENSE}
C {lab_pin.sym} 1200 2130 1 0 {name=l103 sig_type=std_logic lab=VSENSE}
N 1200 2230 1200 2270 {lab=FB}
C {lab_pin.sym} 1200 2270 3 0 {name=l104 sig_type=std_logic lab=FB}
C {sg13g2_pr/cap_cmim.sym} 1200 2200 0 0 {name=CF7 model=cap_cmim w=41e-6 l=41e-6 m=1 spiceprefix=X}
N 1400 2170 1400 2130 {lab=VSENSE}
C {lab_pin.sym} 1400 2130 1 0 {name=l105 sig_type=std_logic lab=VSENSE}
N 1400 2230 1400 2270 {lab=FB}
C {lab_pin.sym} 1400 2270 3 0 {name=l106 sig_type=std_logic lab=FB}
C {sg13g2_pr/cap_cmim.sym} 1400 2200 0 0 {name=CF8 model=cap_cmim w=41e-6 l=41e-6 m=1 spiceprefix=X}
C {iopin.sym} -400 -100 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -60 0 0 {name=p2 lab=VDDA}
C {ipin.sym} -400 -20 0 0 {name=p3 lab=VREF}
C {ipin.sym} -400 20 0 0 {name=p4 lab=PON}
C {iopin.sym} -400 60 0 0 {name=p5 lab=VDDT}
C {ipin.sym} -400 100 0 0 {name=p6 lab=VSENSE}
C {iopin.sym} -400 140 0 0 {name=p7 lab=VSS}
