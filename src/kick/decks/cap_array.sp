* capacitor array: two switched cap_cmim bits of the coarse bank at one frequency
@header@
* ONE BIT
* cap_cmim top plates on the tank, bottom plates on the switch, as the bank draws a bit.
* The bias resistors stand for the bank's pull-downs. Without them the switch nodes
* float up on the gate leakage and the switch is no longer fully on.
.subckt bank_bit P N GATE VSS side=10 fingers=1
XCP P a cap_cmim w={side*1e-6} l={side*1e-6}
XS a GATE b VSS sg13_lv_nmos w=2u l=0.13u pre_layout=0 m={fingers}
XCN N b cap_cmim w={side*1e-6} l={side*1e-6}
Ra a VSS 100k
Rb b VSS 100k
.ends bank_bit

* SWITCHES ON
Vgate gate 0 {vdd}

* BOTH BITS IN PARALLEL
Vpa pa 0 dc 0 ac 0.5
Vna na 0 dc 0 ac 0.5 180
Xlarge pa na gate 0 bank_bit side=@large_side_um@ fingers=@large_fingers@
Xsmall pa na gate 0 bank_bit side=@small_side_um@ fingers=@small_fingers@

* EACH BIT ALONE
Vpl pl 0 dc 0 ac 0.5
Vnl nl 0 dc 0 ac 0.5 180
Xlarge1 pl nl gate 0 bank_bit side=@large_side_um@ fingers=@large_fingers@
Vps ps 0 dc 0 ac 0.5
Vns ns 0 dc 0 ac 0.5 180
Xsmall1 ps ns gate 0 bank_bit side=@small_side_um@ fingers=@small_fingers@

.control
op
let v_large = v(xlarge.a)
let v_small = v(xsmall.a)
print v_large v_small

ac lin 1 @freq_hz@ @freq_hz@
let y_array = (i(vna) - i(vpa)) / 2
let y_large = (i(vnl) - i(vpl)) / 2
let y_small = (i(vns) - i(vps)) / 2
let q_array = imag(y_array) / real(y_array)
let q_large = imag(y_large) / real(y_large)
let q_small = imag(y_small) / real(y_small)
print q_array q_large q_small
.endc
.end
