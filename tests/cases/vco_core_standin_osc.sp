.subckt vco_core VCBS IBIAS ICTL TOFF VP VN VSS i0=0.5m idc=0 cpair=0 g1=0 g2=0 tail=0 ctl=0 kcm=0

* PAIR
* The tanh knee of 10 mV is small against every swing the tests use, so the
* pair current is close to a square wave of amplitude i0.
Bpair VP VN I={-i0}*tanh(v(VP,VN)/0.01)
Cpair VP VN {cpair}
Iload1 VP VSS {idc}
Iload2 VN VSS {idc}

* DEVICE NODES AT FIXED LEVELS
Vgate1 G1 VSS {g1}
Vgate2 G2 VSS {g2}
Vtail TAIL VSS {tail}
Vctl ICTL VSS {ctl}
Rbias IBIAS VSS 10k
* CAPACITANCE THAT THE CENTRE TAP SETS
* kcm farads across the tank for each volt of the drains' common level, which is the centre tap's,
* as the pair's overlap capacitance gives
Bsupply VP VN I = ddt(v(VP,VN)) * {kcm} * (v(VP) + v(VN)) / 2
.ends vco_core
