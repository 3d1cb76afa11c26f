* hardest point, small signal: vco_core at the KICK point against the hardest tank
@header@
@includes@
.include @hardest_tank@
Vsup vdd 0 {vdd}
Xibias vdd ibias reference_current
Vtoff toff 0 0

* PAIR DRIVEN DIFFERENTIALLY AROUND VDD
Vp vp vdd dc 0 ac 0.5
Vn vn vdd dc 0 ac 0.5 180
Xdut vdd ibias ictl toff vp vn 0 vco_core

* TANK ALONE
Vpt vpt vdd dc 0 ac 0.5
Vnt vnt vdd dc 0 ac 0.5 180
Xtank vpt vdd vnt 0 hardest_tank @tank_params@

.control
ac lin 801 3g 7g
let y_core = (i(vn) - i(vp)) / 2
let y_tank = (i(vnt) - i(vpt)) / 2
let b_sum = imag(y_core + y_tank)
let g_core = real(y_core)
let g_tank = real(y_tank)
meas ac f_res when b_sum=0
meas ac g_pair find g_core at=f_res
meas ac g_load find g_tank at=f_res
let loop_gain = (0 - g_pair) / g_load
let r_p = 1 / g_load
print f_res loop_gain r_p
.endc
.end
