* the pull-up alone, no pass device
.subckt ldo VDD VDDA VREF PON VDDT VSENSE VSS
X1 g PON VDD VDD sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X14 VDDT VSS cap_cmim l=41u w=41u
.ends
