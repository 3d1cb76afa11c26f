v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {vco_core.sym} 0 0 0 0 {name=xcore}
C {lab_pin.sym} -140 -80 0 0 {name=l1 sig_type=std_logic lab=VCBS}
C {lab_pin.sym} -140 -40 0 0 {name=l2 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} -140 0 0 0 {name=l3 sig_type=std_logic lab=ICTL}
C {lab_pin.sym} -140 40 0 0 {name=l4 sig_type=std_logic lab=TOFF}
C {lab_pin.sym} 140 -80 0 0 {name=l5 sig_type=std_logic lab=VP}
C {lab_pin.sym} 140 -40 0 0 {name=l6 sig_type=std_logic lab=VN}
C {lab_pin.sym} 140 80 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {cap_bank.sym} 600 0 0 0 {name=xbank}
C {lab_pin.sym} 740 -120 0 0 {name=l8 sig_type=std_logic lab=VP}
C {lab_pin.sym} 740 -80 0 0 {name=l9 sig_type=std_logic lab=VN}
C {lab_pin.sym} 460 -120 0 0 {name=l10 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 460 -80 0 0 {name=l11 sig_type=std_logic lab=B0}
C {lab_pin.sym} 460 -40 0 0 {name=l12 sig_type=std_logic lab=B1}
C {lab_pin.sym} 460 0 0 0 {name=l13 sig_type=std_logic lab=B2}
C {lab_pin.sym} 460 40 0 0 {name=l14 sig_type=std_logic lab=B3}
C {lab_pin.sym} 740 80 0 0 {name=l15 sig_type=std_logic lab=VDDT}
C {lab_pin.sym} 740 40 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 740 120 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {ldo.sym} 1200 0 0 0 {name=xldo}
C {lab_pin.sym} 1060 -80 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 -40 0 0 {name=l18 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1060 0 0 0 {name=l19 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1060 40 0 0 {name=l20 sig_type=std_logic lab=PON}
C {lab_pin.sym} 1340 -80 0 0 {name=l21 sig_type=std_logic lab=VDDT}
C {lab_pin.sym} 1340 -40 0 0 {name=l22 sig_type=std_logic lab=VDDT}
C {lab_pin.sym} 1340 80 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {sg13g2_pr/inductor3.sym} 1700 0 0 0 {name=L1 model=inductor3 w=10e-6 s=2.1e-6 d=288.09e-6 nr_r=2 m=1 spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 0 {name=l24 sig_type=std_logic lab=VP}
C {lab_pin.sym} 1660 0 0 0 {name=l25 sig_type=std_logic lab=VDDT}
C {lab_pin.sym} 1700 30 0 0 {name=l26 sig_type=std_logic lab=VN}
C {lab_pin.sym} 1730 30 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {iopin.sym} -600 -260 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -220 0 0 {name=p2 lab=VDDA}
C {iopin.sym} -600 -180 0 0 {name=p3 lab=VSS}
C {ipin.sym} -600 -140 0 0 {name=p4 lab=VREF}
C {ipin.sym} -600 -100 0 0 {name=p5 lab=PON}
C {ipin.sym} -600 -60 0 0 {name=p6 lab=IBIAS}
C {ipin.sym} -600 -20 0 0 {name=p7 lab=VCBS}
C {iopin.sym} -600 20 0 0 {name=p8 lab=ICTL}
C {ipin.sym} -600 60 0 0 {name=p9 lab=TOFF}
C {ipin.sym} -600 100 0 0 {name=p10 lab=B0}
C {ipin.sym} -600 140 0 0 {name=p11 lab=B1}
C {ipin.sym} -600 180 0 0 {name=p12 lab=B2}
C {ipin.sym} -600 220 0 0 {name=p13 lab=B3}
C {ipin.sym} -600 260 0 0 {name=p14 lab=VTUNE}
C {iopin.sym} -600 300 0 0 {name=p15 lab=VP}
C {iopin.sym} -600 340 0 0 {name=p16 lab=VN}
