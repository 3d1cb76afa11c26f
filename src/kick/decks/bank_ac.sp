* bank AC: differential admittance of cap_bank at each code and both ends of VTUNE
@header@
.include @bank_netlist@
.param vt=1.0 b0=0 b1=0 b2=0 b3=0

* SUPPLIES
Vdda vdda 0 {vdd}
Vtune vtune 0 {vt}
Vb0 b0 0 {b0*vdd}
Vb1 b1 0 {b1*vdd}
Vb2 b2 0 {b2*vdd}
Vb3 b3 0 {b3*vdd}

* TANK NODES DRIVEN DIFFERENTIALLY AROUND VDD
Vp vp vdda dc 0 ac 0.5
Vn vn vdda dc 0 ac 0.5 180
Xbank vp vn vtune b0 b1 b2 b3 vdda vdda 0 cap_bank

.control
@points@
.endc
.end
