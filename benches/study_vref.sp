* study: lowest gate bias that keeps the class-C oscillation through the ramp, ss_hot, low-Q inductor
.lib cornerMOSlv.lib mos_ss
.lib cornerCAP.lib cap_wcs
.lib cornerRES.lib res_wcs
.include ../../../models/inductor3.lib
.include ../../netlist/vco_core.spice
.temp 125
.param vdd=1.08 ibias_scale=0.9 vref=0.45 cfix=228f

Vsup vdd 0 {vdd}
Vtank vdd tap 0
Ibias vdd ibias {50u*ibias_scale}
Vtoff toff 0 0
Vcbs vcbs 0 pwl(0 {vdd} 20n {vdd} 80n {vref})
Xdut vcbs ibias ictl toff vp vn 0 vco_core
Xtank vp tap vn 0 inductor3 w=8u s=2.1u d=150u nr_r=3 rscale=1.3333
Cbank vp vn {cfix}
Inoise vp vn dc 0 trrandom(2 10p 0 0.77u 0)

.control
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
