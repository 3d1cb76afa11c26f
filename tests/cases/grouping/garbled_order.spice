* garbled_order, extracted by Magic
.subckt garbled_order A G VSS
X1 A G VSS VSS sg13_lv_nmos w=2u l=0.13u
X2 A G VSS VSS sg13_lv_nmos w=2u VSS l=0.13u
.ends garbled_order
