* negative conductance: vco_core at the KICK point, free and with its tail node held
@header@
@includes@
Vsup vdd 0 {vdd}

* PAIR DRIVEN DIFFERENTIALLY AROUND VDD, TAIL AT ITS CLAMP
Xibias vdd ibias reference_current
Vtoff toff 0 0
Vp vp vdd dc 0 ac 0.5
Vn vn vdd dc 0 ac 0.5 180
Xdut vdd ibias ictl toff vp vn 0 vco_core

* PAIR WITH ITS TAIL NODE HELD AT THE PREDICTED VOLTAGE
Vph vph vdd dc 0 ac 0.5
Vnh vnh vdd dc 0 ac 0.5 180
Xibiash vdd ibiash reference_current
Xhold vdd ibiash ictlh toff vph vnh 0 vco_core
Vhold xhold.tail 0 @vtail_hold@

* STATED TANK FOR THE RESONANCE
Vpt vpt vdd dc 0 ac 0.5
Vnt vnt vdd dc 0 ac 0.5 180
Xtank vpt vdd vnt 0 stated_tank

.control
op
let vtail_free = v(xdut.tail)
print vtail_free

ac lin 501 3g 8g
let y_core = (i(vn) - i(vp)) / 2
let y_tank = (i(vnt) - i(vpt)) / 2
let y_hold = (i(vnh) - i(vph)) / 2
let b_sum = imag(y_core + y_tank)
let g_hold = real(y_hold)
let k_gate = mag(v(xhold.g1)) / mag(v(vnh) - v(vdd))
meas ac f_res when b_sum=0
meas ac g_held find g_hold at=f_res
meas ac k_held find k_gate at=f_res
print f_res g_held k_held
.endc
.end
