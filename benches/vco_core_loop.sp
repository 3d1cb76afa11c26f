* vco_core_loop bench: small-signal loop gain of vco_core with VCBS and the drains at VDDT from the ldo (KICK)
.param vref=0.55

* SUPPLIES AND BIAS
* Each core copy has its own regulator, whose VDDT is the KICK level and the drains' bias; the tanks
* alone draw no DC current and sit on the first copy's VDDT.
Vsup vdd 0 {vdd}
Vref vref 0 {vref}
Xldo vdd vdd vref vdd vddt vddt 0 ldo
Xibias vdd ibias reference_current
Vtoff toff 0 0

* PAIR DRIVEN DIFFERENTIALLY AROUND VDDT
Vp vp vddt dc 0 ac 0.5
Vn vn vddt dc 0 ac 0.5 180
Xdut vddt ibias ictl toff vp vn 0 vco_core

* PAIR WITH ITS TAIL NODE HELD AT THE SIZING TOOL'S PREDICTED KICK VOLTAGE
* With the tail held, the pair's current follows its width ("Design review of the plan", R15).
* vtail_hold and gneg_predicted_ms come from design/sizes.toml for the corner.
Xldoh vdd vdd vref vdd vddth vddth 0 ldo
Vph vph vddth dc 0 ac 0.5
Vnh vnh vddth dc 0 ac 0.5 180
Xibiash vdd ibiash reference_current
Xhold vddth ibiash ictlh toff vph vnh 0 vco_core
Vhold xhold.tail 0 {vtail_hold}
.csparam gneg_predicted_ms={gneg_predicted_ms}

* TANKS ALONE, NOMINAL AND WITH THE INDUCTOR R RAISED BY A THIRD
* The bank sits at B = 1111 and VTUNE 1.0 V, its lowest frequency, where R_p is least.
Vtune vtune 0 1.0
Vpt vpt vddt dc 0 ac 0.5
Vnt vnt vddt dc 0 ac 0.5 180
Xtank vpt vddt vnt 0 stated_inductor
Xbank vpt vnt vtune vdd vdd vdd vdd vddt vdd 0 cap_bank
Vpl vpl vddt dc 0 ac 0.5
Vnl vnl vddt dc 0 ac 0.5 180
Xtankl vpl vddt vnl 0 stated_inductor rscale=1.3333
Xbankl vpl vnl vtune vdd vdd vdd vdd vddt vdd 0 cap_bank

* a start near the regulated point, so that the operating point needs no gmin stepping
.nodeset v(vddt)=0.96 v(vddth)=0.96

.control
ac lin 501 3g 8g

* DIFFERENTIAL ADMITTANCES
let y_core = (i(vn) - i(vp)) / 2
let y_tank = (i(vnt) - i(vpt)) / 2
let y_lowq = (i(vnl) - i(vpl)) / 2
let b_sum = imag(y_core + y_tank)
let g_core = real(y_core)
let g_tank = real(y_tank)
let g_lowq = real(y_lowq)
let y_hold = (i(vnh) - i(vph)) / 2
let g_hold = real(y_hold)
let k_gate = mag(v(xdut.g1)) / mag(v(vn) - v(vddt))

* AT THE RESONANCE OF PAIR AND TANK
meas ac f_res when b_sum=0
meas ac g_pair find g_core at=f_res
meas ac g_nominal find g_tank at=f_res
meas ac g_low find g_lowq at=f_res
meas ac k_coupling find k_gate at=f_res
meas ac g_held find g_hold at=f_res
let loop_gain_nominal = (0 - g_pair) / g_nominal
let loop_gain_lowq = (0 - g_pair) / g_low
let loop_gain = min(loop_gain_nominal, loop_gain_lowq)
let gneg_ms = (0 - g_pair) * 1e3
let f_res_ghz = f_res / 1e9

* HELD TAIL AGAINST THE PREDICTION
let gneg_held_ms = (0 - g_held) * 1e3
let gneg_error_pct = 100 * abs(gneg_held_ms - gneg_predicted_ms) / gneg_predicted_ms
print loop_gain loop_gain_nominal loop_gain_lowq gneg_ms k_coupling f_res_ghz
print gneg_held_ms gneg_error_pct
.endc
.end
