* made-up tuning bench without its VREF parameter
Vsup vdd 0 {vdd}
.control
tran 10p 85n 0 0.8p
meas tran i_nominal avg i(vtank) from=60n to=85n
.endc
.end
