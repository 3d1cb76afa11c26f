v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -30 20 -70 {lab=VP}
C {lab_pin.sym} 20 -70 1 0 {name=l7 sig_type=std_logic lab=VP}
N -20 0 -60 0 {lab=G1}
C {lab_pin.sym} -60 0 0 0 {name=l9 sig_type=std_logic lab=G1}
N 20 30 20 70 {lab=TAIL}
C {lab_pin.sym} 20 70 3 0 {name=l11 sig_type=std_logic lab=TAIL}
N 20 0 60 0 {lab=VSS}
C {lab_pin.sym} 60 0 2 0 {name=l13 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=80u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
N 320 -30 320 -70 {lab=VN}
C {lab_pin.sym} 320 -70 1 0 {name=l16 sig_type=std_logic lab=VN}
N 280 0 240 0 {lab=G2}
C {lab_pin.sym} 240 0 0 0 {name=l18 sig_type=std_logic lab=G2}
N 320 30 320 70 {lab=TAIL}
C {lab_pin.sym} 320 70 3 0 {name=l20 sig_type=std_logic lab=TAIL}
N 320 0 360 0 {lab=VSS}
C {lab_pin.sym} 360 0 2 0 {name=l22 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M2 l=0.13u w=80u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
N 600 -30 600 -70 {lab=G1}
C {lab_pin.sym} 600 -70 1 0 {name=l25 sig_type=std_logic lab=G1}
N 600 30 600 70 {lab=VN}
C {lab_pin.sym} 600 70 3 0 {name=l27 sig_type=std_logic lab=VN}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=CC1 model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
N 800 -30 800 -70 {lab=G2}
C {lab_pin.sym} 800 -70 1 0 {name=l30 sig_type=std_logic lab=G2}
N 800 30 800 70 {lab=VP}
C {lab_pin.sym} 800 70 3 0 {name=l32 sig_type=std_logic lab=VP}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=CC2 model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
N 1000 -30 1000 -70 {lab=VCBS}
C {lab_pin.sym} 1000 -70 1 0 {name=l35 sig_type=std_logic lab=VCBS}
N 1000 30 1000 70 {lab=G1}
C {lab_pin.sym} 1000 70 3 0 {name=l37 sig_type=std_logic lab=G1}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=RB1 w=0.5e-6 l=28e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1200 -30 1200 -70 {lab=VCBS}
C {lab_pin.sym} 1200 -70 1 0 {name=l40 sig_type=std_logic lab=VCBS}
N 1200 30 1200 70 {lab=G2}
C {lab_pin.sym} 1200 70 3 0 {name=l42 sig_type=std_logic lab=G2}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=RB2 w=0.5e-6 l=28e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1400 -30 1400 -70 {lab=TAIL}
C {lab_pin.sym} 1400 -70 1 0 {name=l45 sig_type=std_logic lab=TAIL}
N 1400 30 1400 70 {lab=VSS}
C {lab_pin.sym} 1400 70 3 0 {name=l47 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1400 0 0 0 {name=CT model=cap_cmim w=44e-6 l=44e-6 m=1 spiceprefix=X}
N 20 370 20 330 {lab=TAIL}
C {lab_pin.sym} 20 330 1 0 {name=l50 sig_type=std_logic lab=TAIL}
N -20 400 -60 400 {lab=ICTL}
C {lab_pin.sym} -60 400 0 0 {name=l52 sig_type=std_logic lab=ICTL}
N 20 430 20 470 {lab=VSS}
C {lab_pin.sym} 20 470 3 0 {name=l54 sig_type=std_logic lab=VSS}
N 20 400 60 400 {lab=VSS}
C {lab_pin.sym} 60 400 2 0 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MT l=0.5u w=270u ng=54 m=1 model=sg13_lv_nmos spiceprefix=X}
N 320 370 320 330 {lab=IBIAS}
C {lab_pin.sym} 320 330 1 0 {name=l59 sig_type=std_logic lab=IBIAS}
N 280 400 240 400 {lab=IBIAS}
C {lab_pin.sym} 240 400 0 0 {name=l61 sig_type=std_logic lab=IBIAS}
N 320 430 320 470 {lab=VSS}
C {lab_pin.sym} 320 470 3 0 {name=l63 sig_type=std_logic lab=VSS}
N 320 400 360 400 {lab=VSS}
C {lab_pin.sym} 360 400 2 0 {name=l65 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=MR l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 600 370 600 330 {lab=IBIAS}
C {lab_pin.sym} 600 330 1 0 {name=l68 sig_type=std_logic lab=IBIAS}
N 600 430 600 470 {lab=ICTL}
C {lab_pin.sym} 600 470 3 0 {name=l70 sig_type=std_logic lab=ICTL}
C {sg13g2_pr/rppd.sym} 600 400 0 0 {name=RF w=0.5e-6 l=19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 920 370 920 330 {lab=ICTL}
C {lab_pin.sym} 920 330 1 0 {name=l73 sig_type=std_logic lab=ICTL}
N 880 400 840 400 {lab=TOFF}
C {lab_pin.sym} 840 400 0 0 {name=l75 sig_type=std_logic lab=TOFF}
N 920 430 920 470 {lab=VSS}
C {lab_pin.sym} 920 470 3 0 {name=l77 sig_type=std_logic lab=VSS}
N 920 400 960 400 {lab=VSS}
C {lab_pin.sym} 960 400 2 0 {name=l79 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 400 0 0 {name=MOFF l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {iopin.sym} -400 -100 0 0 {name=p1 lab=VP}
C {iopin.sym} -400 -60 0 0 {name=p2 lab=VN}
C {ipin.sym} -400 -20 0 0 {name=p3 lab=VCBS}
C {ipin.sym} -400 20 0 0 {name=p4 lab=IBIAS}
C {iopin.sym} -400 60 0 0 {name=p5 lab=ICTL}
C {ipin.sym} -400 100 0 0 {name=p6 lab=TOFF}
C {iopin.sym} -400 140 0 0 {name=p7 lab=VSS}
