* orientation, extracted by Magic
.subckt orientation A B G VSS
X1 A G B VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X2 B G A VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X3 B G A VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X4 A G B VSS sg13_lv_nmos ad=0.68p pd=4.68u
+ as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
Cw0 A B 1.5e-15
.ends orientation
