* garbled_nodes, extracted by Magic
.subckt garbled_nodes A G VSS
X1 A G VSS VSS sg13_lv_nmos w=2u l=0.13u
X2 A G VSS sg13_lv_nmos w=2u l=0.13u
.ends garbled_nodes
