* vco, extracted by Magic, kit MOS fingers grouped by scripts/group_extracted.py
.subckt vco VDD VSS VP VN
X0 VP xcore_g1 xcore_tail VSS sg13_lv_nmos w=2u l=0.13u m=40
X1 VN xcore_g2 xcore_tail VSS sg13_lv_nmos w=2u l=0.13u m=40
C0 VP VSS 1.52e-14
C1 VN VSS 1.49e-14
C2 VP VN 8.1e-15
C3 vddt VSS 2.2e-15
XL1 VP VDDT VN VSS inductor3 w=6e-06 s=2.5e-06 d=0.00012 nr_r=2 rscale={rscale}
.ends vco
