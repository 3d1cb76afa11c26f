* made-up grouped vco_core without its coupling capacitors
.subckt vco_core VCBS IBIAS ICTL TOFF VP VN VSS
X0 VSS ICTL tail VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.5u pre_layout=0 m=54
X1 tail g2 VN VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0 m=8
X9 VP g1 tail VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0 m=8
X10 VP g1 tail VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0 m=16
X14 tail g2 VN VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0 m=16
X75 g1 VCBS VSS rppd l=28u w=0.5u b=0
X82 g2 VCBS VSS rppd l=28u w=0.5u b=0
.ends vco_core
