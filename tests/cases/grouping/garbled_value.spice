* garbled_value, extracted by Magic
.subckt garbled_value A G VSS
X1 A G VSS VSS sg13_lv_nmos w=2u l=0.13u
X2 A G VSS VSS sg13_lv_nmos w=2u l=0.1.3u
.ends garbled_value
