* sizes, extracted by Magic
.subckt sizes D G S VSS
X1 D G S VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X2 D G S VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X3 D G S VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2.01u l=0.13u pre_layout=0
X4 D G S VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.14u pre_layout=0
X5 D G S VSS sg13_lv_nmos ad=0.39p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X6 D G S VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.39p ps=2.38u w=2u l=0.13u pre_layout=0
X7 D G S VSS sg13_lv_nmos ad=0.38p pd=2.39u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X8 D G S VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.39u w=2u l=0.13u pre_layout=0
X9 D G S VSS sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X10 D G S D sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X11 D S S VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X12 D G VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X13 D G S VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=1
X14 D G S VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
X15 D G S VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2e-6 l=130n pre_layout=0
.ends sizes
