* ldo bench: regulation, line sensitivity, loop gain and noise of the tank supply regulator
.param vref=0.55
.param vddt_target=0.9625
.param i_steady=2.2m
.param i_clamp={2.7m*ibias_scale}
.param vdd_min=1.08
.csparam vddt_target={vddt_target}

* SUPPLIES
* Each copy's VDDA and PON are tied to the shared supply through its own meter; PON stays high
* until the supervisor exists.
Vsup vdd 0 {vdd}
Vref vref 0 {vref}

* STEADY CURRENT: NOISE AND LINE SENSITIVITY
Vdda_s vdd vdda_s 0
Xsteady vdd vdda_s vref vdda_s vddt_s vddt_s 0 ldo
Isteady vddt_s 0 {i_steady}

* CLAMP CURRENT: DROPOUT AT 1.08 V AND LOOP GAIN
* The divider's sense pin is fed from VDDT through a zero-volt probe, so that the loop is broken
* without moving its operating point (Middlebrook's double injection).
Vdda_c vdd vdda_c 0
Xclamp vdd vdda_c vref vdda_c vddt_c vsense_c 0 ldo
Vprobe_c vsense_c vddt_c dc 0 ac 0
Iprobe_c 0 vsense_c dc 0 ac 0
Iclamp vddt_c 0 {i_clamp}

* LIGHTEST LOAD: THE DIVIDER ALONE
Vdda_l vdd vdda_l 0
Xlight vdd vdda_l vref vdda_l vddt_l vsense_l 0 ldo
Vprobe_l vsense_l vddt_l dc 0 ac 0
Iprobe_l 0 vsense_l dc 0 ac 0

* POWER-UP AND LOAD STEP AT THE LOWEST SUPPLY
* The supply rises from zero, so that a loop that holds only at an unstable balance runs away to a rail
* here; the operating points below could settle on that balance. The load steps from nothing to the
* clamp within 20 ns.
Vstart vdd_t 0 pwl(0 0 1u {vdd_min})
Xstart vdd_t vdd_t vref vdd_t vddt_t vddt_t 0 ldo
Istart vddt_t 0 pwl(0 0 3u 0 3.02u {i_clamp})

* a start near the regulated point, so that the operating points need no gmin stepping
.nodeset v(vddt_s)={vddt_target} v(vddt_c)={vddt_target} v(vddt_l)={vddt_target}

* input of the noise analysis, apart from the circuit
Vnoise nin 0 dc 0 ac 1
Rnoise nin 0 1k

.control
save all
tran 1n 6u
meas tran vddt_light find v(vddt_t) at=2.9u
meas tran vddt_settled find v(vddt_t) at=6u
meas tran vddt_low min v(vddt_t) from=3u to=6u
let vddt_error_mv = abs(vddt_settled - vddt_target) * 1e3
let dip_mv = (vddt_light - vddt_low) * 1e3
print vddt_error_mv dip_mv

op
let i_vdda_ua = abs(i(vdda_s)) * 1e6
let i_divider_ua = abs(i(vprobe_l)) * 1e6
print i_vdda_ua i_divider_ua

* NOISE AT 1 MHZ, STEADY CURRENT
noise v(vddt_s) vnoise lin 1 1meg 1meg
setplot noise1
let noise_nv_1mhz = onoise_spectrum * 1e9
print noise_nv_1mhz

* LOOP GAIN
* T = (Tv Ti - 1) / (Tv + Ti + 2) from a voltage and a current injection at the sense pin, where
* Tv = -v(VDDT) / v(VSENSE) and Ti = -i(from VDDT) / i(into VSENSE).
alter @vprobe_c[acmag] = 1
alter @vprobe_l[acmag] = 1
ac dec 40 10 10g
let tv_c = -v(vddt_c) / v(vsense_c)
let tv_l = -v(vddt_l) / v(vsense_l)
alter @vprobe_c[acmag] = 0
alter @vprobe_l[acmag] = 0
alter @iprobe_c[acmag] = 1
alter @iprobe_l[acmag] = 1
ac dec 40 10 10g
let ti_c = i(vprobe_c) / (1 - i(vprobe_c))
let ti_l = i(vprobe_l) / (1 - i(vprobe_l))
let t_c = (ac1.tv_c * ti_c - 1) / (ac1.tv_c + ti_c + 2)
let t_l = (ac1.tv_l * ti_l - 1) / (ac1.tv_l + ti_l + 2)
let db_c = db(t_c)
let db_l = db(t_l)
let phase_c = 180 / pi * cph(t_c)
let phase_l = 180 / pi * cph(t_l)
meas ac loop_gain_clamp_db find db_c at=10
meas ac loop_gain_light_db find db_l at=10
meas ac ugf_clamp when db_c=0 fall=1
meas ac ugf_light when db_l=0 fall=1
meas ac phase_clamp find phase_c when db_c=0 fall=1
meas ac phase_light find phase_l when db_l=0 fall=1
* The phase is continuous from 10 Hz, where it starts at its principal value. A turn is taken off so
* that the phase at 10 Hz lies in (-270, 90] degrees: a loop whose feedback has the wrong sign then
* starts at -180 degrees and shows a negative margin whichever way its first point rounds.
meas ac phase_dc_clamp find phase_c at=10
meas ac phase_dc_light find phase_l at=10
let pm_clamp_deg = 180 + phase_clamp - 360 * floor((phase_dc_clamp + 270) / 360)
let pm_light_deg = 180 + phase_light - 360 * floor((phase_dc_light + 270) / 360)
let ugf_clamp_mhz = ugf_clamp / 1e6
let ugf_light_mhz = ugf_light / 1e6
let phase_margin_deg = min(pm_clamp_deg, pm_light_deg)
print phase_margin_deg pm_light_deg pm_clamp_deg ugf_light_mhz ugf_clamp_mhz

* REGULATION AND LINE SENSITIVITY
dc vsup 1.08 1.32 0.12
let vddt_1v08_v = v(vddt_c)[0]
let gate_1v08_v = v(xclamp.g)[0]
let vddt_dc_error_mv = abs(vddt_1v08_v - vddt_target) * 1e3
let vs = v(vddt_s)
let line_low = (vs[1] - vs[0]) / 0.12
let line_high = (vs[2] - vs[1]) / 0.12
let line_v_per_v = max(abs(line_low), abs(line_high))

print vddt_dc_error_mv line_v_per_v vddt_1v08_v gate_1v08_v line_low line_high
.endc
.end
