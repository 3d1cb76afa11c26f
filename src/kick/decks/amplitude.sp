* class-C amplitude: vco_core on the stated tank with VCBS stepped down from KICK
@header@
@includes@
Vsup vdd 0 {vdd}
Vtank vdd tap 0
Xibias vdd ibias reference_current
Vtoff toff 0 0
Vcbs vcbs 0 pwl(@vcbs_pwl@)
Xdut vcbs ibias ictl toff vp vn 0 vco_core
Xtank vp tap vn 0 stated_tank

.control
* the trrandom source repeats only after setseed and reset
setseed 1
reset
save vp vn xdut.g1 xdut.g2 xdut.tail vtank#branch
tran 10p @stop@ 0 0.8p
let vd = v(vp) - v(vn)
@measures@
.endc
.end
