* pushing AC: small-signal resonance of vco_core, cap_bank and the spiral at three supplies
@header@
@includes@
.param vs={vdd} b0=0 b1=0 b2=0 b3=0

* SUPPLIES, ALL TIED
Vsup vdd 0 {vs}
Xibias vdd ibias reference_current
Vtoff toff 0 0
Vcbs vcbs 0 @vref@
Vtune vtune 0 @vtune@
Vb0 b0 0 {b0*vs}
Vb1 b1 0 {b1*vs}
Vb2 b2 0 {b2*vs}
Vb3 b3 0 {b3*vs}

* CORE WITH ITS TAIL NODE HELD AT THE CLASS-C VOLTAGE, BANK AND SPIRAL ACROSS VP AND VN
Vp vp vdd dc 0 ac 0.5
Vn vn vdd dc 0 ac 0.5 180
Xdut vcbs ibias ictl toff vp vn 0 vco_core
Vhold xdut.tail 0 @vtail@
Xbank vp vn vtune b0 b1 b2 b3 vdd vdd 0 cap_bank
Xspiral vp vdd vn 0 inductor3 w=@w@ s=@s@ d=@d@ nr_r=@nr_r@

.control
@points@
.endc
.end
