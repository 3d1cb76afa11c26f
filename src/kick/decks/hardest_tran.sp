* hardest point, transient: growth from noise in KICK, then the ramp to VREF and the settled swing
@header@
@includes@
.include @hardest_tank@
.param vref=@vref@
Vsup vdd 0 {vdd}
Vtank vdd tap 0
Xibias vdd ibias reference_current
Vtoff toff 0 0
Vcbs vcbs 0 pwl(0 {vdd} @ramp_start@ {vdd} @ramp_end@ {vref})
Xdut vcbs ibias ictl toff vp vn 0 vco_core
Xtank vp tap vn 0 hardest_tank @tank_params@

.control
* the trrandom source repeats only after setseed and reset
setseed 1
reset
save vp vn vtank#branch
tran 10p @stop@ 0 0.8p
let vd = v(vp) - v(vn)
meas tran vd_high max vd from=@late_from@ to=@stop@
meas tran vd_low min vd from=@late_from@ to=@stop@
meas tran vd_high_early max vd from=@early_from@ to=@late_from@
meas tran vd_low_early min vd from=@early_from@ to=@late_from@
meas tran i_pair avg i(vtank) from=@late_from@ to=@stop@
print vd_high vd_low vd_high_early vd_low_early i_pair
write @raw@ vd
.endc
.end
