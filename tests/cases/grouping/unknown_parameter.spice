* unknown_parameter, extracted by Magic
.subckt unknown_parameter A G VSS
X1 A G VSS VSS sg13_lv_nmos w=2u l=0.13u
X2 A G VSS VSS sg13_lv_nmos w=2u l=0.13u nrd=0.2
.ends unknown_parameter
