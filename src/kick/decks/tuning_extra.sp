* GATE-DRAIN AND DRAIN VOLTAGES OF THE NOMINAL COPY
let vgd_p_wave = v(vp) - v(xdut.g1)
let vgd_n_wave = v(vn) - v(xdut.g2)
meas tran vgd_p max vgd_p_wave from=@from@ to=@to@
meas tran vgd_n max vgd_n_wave from=@from@ to=@to@
meas tran vp_max max v(vp) from=@from@ to=@to@
meas tran vn_max max v(vn) from=@from@ to=@to@
print vgd_p vgd_n vp_max vn_max
