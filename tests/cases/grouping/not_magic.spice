* not_magic, written by another extractor
.subckt not_magic A G VSS
X1 A G VSS VSS sg13_lv_nmos w=2u l=0.13u
X2 A G VSS VSS sg13_lv_nmos w=2u l=0.13u
.ends not_magic
