.subckt vco_core VCBS IBIAS ICTL TOFF VP VN VSS

* PAIR WITH LOSS ONLY
Rpair VP VN 10k

* DEVICE NODES
Vgate1 G1 VSS 0.6
Vgate2 G2 VSS 0.6
Vtail TAIL VSS 0.1
Rctl ICTL VSS 10k
Rbias IBIAS VSS 10k
.ends vco_core
