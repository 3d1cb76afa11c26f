* table point: one sg13_lv_nmos at one bias, with copies stepped for central differences of I_D
@header@
.param vgs=@vgs@ vds=@vds@ vsb=@vsb@ step=@step@
Vb b 0 {-vsb}

* CENTRE AND STEPPED COPIES
Vgc gc 0 {vgs}
Vdc dc 0 {vds}
Xc dc gc 0 b sg13_lv_nmos w=2u l=@l_um@u pre_layout=0 m=@fingers@
Vggp ggp 0 {vgs + step}
Vdgp dgp 0 {vds}
Xgp dgp ggp 0 b sg13_lv_nmos w=2u l=@l_um@u pre_layout=0 m=@fingers@
Vggn ggn 0 {vgs - step}
Vdgn dgn 0 {vds}
Xgn dgn ggn 0 b sg13_lv_nmos w=2u l=@l_um@u pre_layout=0 m=@fingers@
Vgdp gdp 0 {vgs}
Vddp ddp 0 {vds + step}
Xdp ddp gdp 0 b sg13_lv_nmos w=2u l=@l_um@u pre_layout=0 m=@fingers@
Vgdn gdn 0 {vgs}
Vddn ddn 0 {vds - step}
Xdn ddn gdn 0 b sg13_lv_nmos w=2u l=@l_um@u pre_layout=0 m=@fingers@

.control
op
* drain currents into the drains
let i_c = -i(vdc)
let i_gp = -i(vdgp)
let i_gn = -i(vdgn)
let i_dp = -i(vddp)
let i_dn = -i(vddn)
print i_c i_gp i_gn i_dp i_dn
.endc
.end
