Sensitivities of one sg13_lv_nmos finger's drain current to its mismatch parameters, tt

.lib cornerMOSlv.lib mos_tt_mismatch
.temp 27

* BIAS
* The point at which the fingers are sampled, V_GS 0.7 V and V_DS 0.6 V
Vg g 0 0.7
.param vds=0.6

* STEPS
.param step_l=1n step_w=10n step_vto=1m step_uo=0.01
.csparam step_l={step_l}
.csparam step_w={step_w}
.csparam step_vto={step_vto}
.csparam step_uo={step_uo}

* FINGER WITH ITS OFFSETS AS ARGUMENTS
* This copies the kit's sg13_lv_nmos subcircuit for given ad, as, pd and ps, with the mismatch draws
* replaced by arguments. The offsets go to the model instance only, as the kit's draws do, while the
* model card keeps the drawn w and l.
.subckt finger d g s b w=2u l=0.13u ng=1 m=1 rfmode=0 pre_layout=0 dl=0 dw=0 shift=0 factor=1
.include sg13g2_moslv_parm.lib
N1 d g s b sg13g2_lv_nmos_psp w='w+dw' l='l+dl' as=0.38p ad=0.38p ps=2.38u pd=2.38u
+ nf='ng' mult='m' dta=0 ngcon=2 delvto='shift' factuo='factor'
.ends

* KIT LINE WITHOUT MISMATCH
Vkit dkit 0 {vds}
Xkit dkit g 0 0 sg13_lv_nmos w=2u l=0.13u ad=0.38p pd=2.38u as=0.38p ps=2.38u pre_layout=0 mm_ok=0

* NOMINAL AND STEPPED
Vnom dnom 0 {vds}
Xnom dnom g 0 0 finger
Vlp dlp 0 {vds}
Xlp dlp g 0 0 finger dl={step_l}
Vlm dlm 0 {vds}
Xlm dlm g 0 0 finger dl={-step_l}
Vwp dwp 0 {vds}
Xwp dwp g 0 0 finger dw={step_w}
Vwm dwm 0 {vds}
Xwm dwm g 0 0 finger dw={-step_w}
Vvp dvp 0 {vds}
Xvp dvp g 0 0 finger shift={step_vto}
Vvm dvm 0 {vds}
Xvm dvm g 0 0 finger shift={-step_vto}
Vup dup 0 {vds}
Xup dup g 0 0 finger factor={1+step_uo}
Vum dum 0 {vds}
Xum dum g 0 0 finger factor={1-step_uo}

.control
set num_threads=1
op

* CENTRAL DIFFERENCES OF LN(I_D)
let i_nominal = -i(vnom)
let kit_difference = i(vkit)/i(vnom) - 1
let s_l = (i(vlp) - i(vlm))/i(vnom)/(2*step_l)
let s_w = (i(vwp) - i(vwm))/i(vnom)/(2*step_w)
let s_vto = (i(vvp) - i(vvm))/i(vnom)/(2*step_vto)
let s_uo = (i(vup) - i(vum))/i(vnom)/(2*step_uo)
print i_nominal kit_difference s_l s_w s_vto s_uo
.endc

.end
