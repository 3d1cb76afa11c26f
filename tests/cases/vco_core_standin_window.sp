.subckt vco_core VCBS IBIAS ICTL TOFF VP VN VSS i0=0.5m idc=0 early=1.5 cearly=20f tswitch=50n ioffset=0

* LEVELS BEFORE THE SWITCH
* Until tswitch the pair current and both loads are scaled by early, and the
* pair carries cearly more capacitance, so a figure that reads that time differs.
Vearly SCALE VSS pwl(0 {early} {tswitch} {early} {tswitch+1n} 1)
Vswitch SWITCH VSS pwl(0 1 {tswitch} 1 {tswitch+1n} 0)
Searly VP EXTRA SWITCH VSS early_switch
Cearly EXTRA VN {cearly}
.model early_switch sw vt=0.5 ron=1m roff=1e12

* PAIR
* The pair senses the tank through a high-pass of 1 us, so that the DC offset
* across the spiral does not hold it in its limit at the start.
Esense DIFF VSS VP VN 1
Csense DIFF SENSE 10p
Rsense SENSE VSS 100k
Bpair VP VN I={-i0}*v(SCALE,VSS)*tanh(v(SENSE,VSS)/0.01)
Iload1 VP VSS pwl(0 {idc*early} {tswitch} {idc*early} {tswitch+1n} {idc})
Iload2 VN VSS pwl(0 {idc*early} {tswitch} {idc*early} {tswitch+1n} {idc})

* DC CURRENT THROUGH THE SPIRAL
* It returns through the spiral from VN to VP, so VP sits ioffset R below VN.
Ioffset VP VN {ioffset}

* DEVICE NODES
Vgate1 G1 VSS 0
Vgate2 G2 VSS 0
Vtail TAIL VSS 0
Vctl ICTL VSS 0
Rbias IBIAS VSS 10k
.ends vco_core
