* cap_bank of the sizes, in the grouped extracted form, for the netlist check
.subckt cap_bank VP VN VTUNE B0 B1 B2 B3 VDDA VSS
X0 VP XP0 cap_cmim l=3.91u w=3.91u
X1 VN XN0 cap_cmim l=3.91u w=3.91u
X2 XP0 G0 XN0 VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0 m=5
X3 VP XP1 cap_cmim l=5.48u w=5.48u
X4 VN XN1 cap_cmim l=5.48u w=5.48u
X5 XN1 G1 XP1 VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0 m=10
X6 VP XP2 cap_cmim l=7.72u w=7.72u
X7 VN XN2 cap_cmim l=7.72u w=7.72u
X8 XP2 G2 XN2 VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0 m=18
X9 XP2 G2 XN2 VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0 m=2
X10 VP XP3 cap_cmim l=10.9u w=10.9u
X11 VN XN3 cap_cmim l=10.9u w=10.9u
X12 XP3 G3 XN3 VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0 m=40
.ends cap_bank
