* counted, extracted by Magic
.subckt counted A G VSS
X1 A G VSS VSS sg13_lv_nmos w=2u l=0.13u m=2
X2 VSS G A VSS sg13_lv_nmos w=2u l=0.13u
.ends counted
