* pass device of 37 grouped fingers and one written the other way round, with the pull-up beside it
.subckt ldo VDD VDDA VREF PON VDDT VSENSE VSS
X2 VDD g VDDT VDD sg13_lv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0 m=37
X5 VDDT g VDD VDD sg13_lv_pmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X1 g PON VDD VDD sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X14 VDDT VSS cap_cmim l=41u w=41u
.ends
