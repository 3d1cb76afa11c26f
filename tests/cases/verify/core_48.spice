* made-up grouped vco_core: pair of 24 fingers of 2 um a side, C_c 10 um
.subckt vco_core VCBS IBIAS ICTL TOFF VP VN VSS
X0 VSS ICTL tail VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.5u pre_layout=0 m=54
X1 tail g2 VN VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0 m=8
X9 VP g1 tail VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0 m=8
X10 VP g1 tail VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0 m=16
X14 tail g2 VN VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0 m=16
X19 tail VSS cap_cmim l=44u w=44u
X61 g1 VN cap_cmim l=10u w=10u
X72 VP g2 cap_cmim l=10u w=10u
X75 g1 VCBS VSS rppd l=28u w=0.5u b=0
X82 g2 VCBS VSS rppd l=28u w=0.5u b=0
.ends vco_core
