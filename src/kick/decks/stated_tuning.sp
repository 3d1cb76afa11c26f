* stated tuning: vco_core with the stated tank, VCBS at VREF, tail at its clamp
.param vref=0.55

* SUPPLIES AND BIAS
Vsup vdd 0 {vdd}
Vtank vdd tap 0
Vtankl vdd tapl 0
Xibias vdd ibias reference_current
Xibiasl vdd ibiasl reference_current
Vtoff toff 0 0
* the sequencer's ramp from KICK to VREF
Vcbs vcbs 0 pwl(0 {vdd} 15n {vdd} 45n {vref})

* NOMINAL TANK
Xdut vcbs ibias ictl toff vp vn 0 vco_core
Xtank vp tap vn 0 stated_tank

* TANK WITH THE INDUCTOR R RAISED BY A THIRD
Xlowq vcbs ibiasl ictll toff vpl vnl 0 vco_core
Xtankl vpl tapl vnl 0 stated_tank rscale=1.3333

.control
save vp vn vpl vnl xdut.g1 xdut.g2 xdut.tail xlowq.g1 xlowq.g2 xlowq.tail
save ictl ictll ibias ibiasl toff vtank#branch vtankl#branch
* maximum step T/200 at 6 GHz
tran 10p 85n 0 0.8p
let vd = v(vp) - v(vn)
let vdl = v(vpl) - v(vnl)

* FREQUENCY OVER 100 CYCLES
* Crossings at 0.1 V rather than 0 V, because the noise source alone makes a dead tank cross zero.
meas tran t_first when vd=0.1 rise=1 td=60n
meas tran t_last when vd=0.1 rise=101 td=60n
let f_ghz = 100 / (t_last - t_first) / 1e9

* SWING AND CURRENT
meas tran vd_high max vd from=60n to=85n
meas tran vd_low min vd from=60n to=85n
meas tran vdl_high max vdl from=60n to=85n
meas tran vdl_low min vdl from=60n to=85n
meas tran i_nominal avg i(vtank) from=60n to=85n
meas tran i_lowq avg i(vtankl) from=60n to=85n
let swing_nominal_v = min(vd_high, 0 - vd_low)
let swing_lowq_v = min(vdl_high, 0 - vdl_low)

* DEVICE TERMINAL VOLTAGES
let vm = abs(v(vp) - v(xdut.g1))
let vm = max(vm, abs(v(vp) - v(xdut.tail)))
let vm = max(vm, abs(v(vp)))
let vm = max(vm, abs(v(xdut.g1) - v(xdut.tail)))
let vm = max(vm, abs(v(xdut.g1)))
let vm = max(vm, abs(v(vn) - v(xdut.g2)))
let vm = max(vm, abs(v(vn) - v(xdut.tail)))
let vm = max(vm, abs(v(vn)))
let vm = max(vm, abs(v(xdut.g2) - v(xdut.tail)))
let vm = max(vm, abs(v(xdut.g2)))
let vm = max(vm, abs(v(xdut.tail) - v(ictl)))
let vm = max(vm, abs(v(xdut.tail)))
let vm = max(vm, abs(v(ictl) - v(toff)))
let vm = max(vm, abs(v(ictl)))
let vm = max(vm, abs(v(ibias)))
let vm = max(vm, abs(v(vpl) - v(xlowq.g1)))
let vm = max(vm, abs(v(vpl) - v(xlowq.tail)))
let vm = max(vm, abs(v(vpl)))
let vm = max(vm, abs(v(xlowq.g1) - v(xlowq.tail)))
let vm = max(vm, abs(v(xlowq.g1)))
let vm = max(vm, abs(v(vnl) - v(xlowq.g2)))
let vm = max(vm, abs(v(vnl) - v(xlowq.tail)))
let vm = max(vm, abs(v(vnl)))
let vm = max(vm, abs(v(xlowq.g2) - v(xlowq.tail)))
let vm = max(vm, abs(v(xlowq.g2)))
let vm = max(vm, abs(v(xlowq.tail) - v(ictll)))
let vm = max(vm, abs(v(xlowq.tail)))
let vm = max(vm, abs(v(ictll) - v(toff)))
let vm = max(vm, abs(v(ictll)))
let vm = max(vm, abs(v(ibiasl)))
meas tran v_device_v max vm from=60n to=85n

* FIGURES
let i_core_ma = max(i_nominal, i_lowq) * 1e3
let swing_min_v = min(swing_nominal_v, swing_lowq_v)
let f_low_ghz = f_ghz
let f_high_ghz = f_ghz
let range_pct = 0
print i_core_ma swing_min_v swing_nominal_v swing_lowq_v v_device_v f_low_ghz f_high_ghz range_pct
.endc
.end
