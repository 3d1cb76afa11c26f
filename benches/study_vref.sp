* study: lowest gate bias that keeps the class-C oscillation through the ramp, ss_hot, low-Q inductor
.lib cornerMOSlv.lib mos_ss
.lib cornerCAP.lib cap_wcs
.lib cornerRES.lib res_wcs
.include ../../../models/inductor3.lib
.include ../../../models/stated_tank.lib
.include ../../netlist/vco_core.spice
.temp 125
.param vdd=1.08 ibias_scale=0.9 vref=0.45

Vsup vdd 0 {vdd}
Vtank vdd tap 0
Xibias vdd ibias reference_current
Vtoff toff 0 0
Vcbs vcbs 0 pwl(0 {vdd} 20n {vdd} 80n {vref})
Xdut vcbs ibias ictl toff vp vn 0 vco_core
Xtank vp tap vn 0 stated_tank rscale=1.3333

.control
set num_threads=1
setseed 1
foreach vr 0.45 0.5 0.55 0.6 0.65
  alterparam vref = $vr
  reset
  tran 10p 120n 0 0.8p
  let vd = v(vp) - v(vn)
  meas tran swing max vd from=100n to=120n
  meas tran i_core avg i(vtank) from=100n to=120n
  meas tran v_tail avg v(xdut.tail) from=100n to=120n
  echo "vref = $vr V: swing $&swing V, core current $&i_core A, tail node $&v_tail V"
end
.endc
.end
