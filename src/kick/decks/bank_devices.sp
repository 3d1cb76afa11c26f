* bank devices: switch and varactor of cap_bank at one corner
@header@
.param vnode={vdd}

* SWITCH ON, DRAIN TO SOURCE
Vgon gon 0 {vdd}
Vdon don 0 dc 0 ac 1
Xon don gon 0 0 sg13_lv_nmos w={@switch_fingers@*@finger_um@*1e-6} l=@switch_l_um@u ng=@switch_fingers@

* SWITCH ON, BOTH NODES TOGETHER
Vnon non 0 dc 0 ac 1
Xnodeon non gon non 0 sg13_lv_nmos w={@switch_fingers@*@finger_um@*1e-6} l=@switch_l_um@u ng=@switch_fingers@

* SWITCH OFF, BOTH NODES TOGETHER AT THE BIAS
Vnoff noff 0 dc {vnode} ac 1
Xnodeoff noff 0 noff 0 sg13_lv_nmos w={@switch_fingers@*@finger_um@*1e-6} l=@switch_l_um@u ng=@switch_fingers@

* VARACTOR, GATE AGAINST SOURCE, DRAIN AND BULK
.param vgate=0
Vvar var 0 dc {vgate} ac 1
Xvar 0 var 0 0 sg13_lv_nmos w={@varactor_fingers@*@finger_um@*1e-6} l=@varactor_l_um@u ng=@varactor_fingers@

.control
let omega = 2 * 3.14159265358979 * @f_hz@
ac lin 1 @f_hz@ @f_hz@
let ron_ohm = 1 / real(0 - i(vdon))
let con_node_f = imag(0 - i(vnon)) / omega
print ron_ohm con_node_f

* OFF NODE AT THREE BIASES
foreach v @node_biases@
  alterparam vnode = $v
  reset
  ac lin 1 @f_hz@ @f_hz@
  let coff_node_f = imag(0 - i(vnoff)) / omega
  echo "bias_v = $v"
  print coff_node_f
end

* VARACTOR SWEEP
foreach v @gate_biases@
  alterparam vgate = $v
  reset
  ac lin 1 @f_hz@ @f_hz@
  let cvar_f = imag(0 - i(vvar)) / omega
  let gvar_s = real(0 - i(vvar))
  echo "gate_v = $v"
  print cvar_f gvar_s
end
.endc
.end
