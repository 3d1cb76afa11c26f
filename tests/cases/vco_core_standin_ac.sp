.subckt vco_core VCBS IBIAS ICTL TOFF VP VN VSS rneg=500 kc=0.37 cpair=0 gslope=0

* PAIR
Gpair VP VN VP VN {-1/rneg}
* a part that grows with the tail voltage, as a pair whose tail is held
Bslope VP VN I = -gslope*V(TAIL)*V(VP,VN)
Cpair VP VN {cpair}

* GATES FROM THE OPPOSITE DRAIN
Egate1 G1 VSS VN VSS {kc}
Egate2 G2 VSS VP VSS {kc}

* BIAS NODES
Rtail TAIL VSS 1k
Rctl ICTL VSS 10k
Rbias IBIAS VSS 10k
.ends vco_core
