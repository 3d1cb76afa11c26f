* pushing bench: frequency against the tied supplies at B = 0000 and 1000, VTUNE 0.6 V
.param vref=0.55
.param vstep=0.12
.csparam vstep={vstep}
* Newton's tolerance grows with the node voltages, so at the default reltol of 1e-3 an oscillator
* of stand-ins without any pushing read 10 MHz/V. At 1e-4 it reads 0.2 MHz/V.
.options reltol=1e-4

* TIED SUPPLIES AND CODE
* B3 and the supply for each window, after the settling time before it:
*   b0000 at {vdd}           60n to  82n
*   b0000 at {vdd} - vstep   98n to 120n   15 ns for the off bits' nodes to follow VDDA
*   b1000 at {vdd} - vstep  140n to 162n   20 ns for the nodes of bit 3 to reach VSS
*   b1000 at {vdd}          178n to 200n
*   b1000 at {vdd} + vstep  216n to 238n
*   b0000 at {vdd} + vstep  258n to 280n
Vsup vdd 0 pwl(0 {vdd} 82n {vdd} 83n {vdd-vstep} 162n {vdd-vstep} 163n {vdd} 200n {vdd} 201n {vdd+vstep})
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 pwl(0 0 120n 0 120.1n {vdd} 238n {vdd} 238.1n 0)
Vtune vtune 0 0.6

* CIRCUIT
Vtank vdd tap 0
Vbank vdd vdda 0
Xibias vdd ibias reference_current
Vtoff toff 0 0
* the sequencer's ramp from KICK to VREF
Vcbs vcbs 0 pwl(0 {vdd} 15n {vdd} 45n {vref})
Xdut vcbs ibias ictl toff vp vn 0 vco_core
Xind vp tap vn 0 stated_inductor
Xbank vp vn vtune b0 b1 b2 b3 vdda 0 cap_bank
* END CIRCUIT

.control
save vp vn vdd b3
* maximum step T/200 at 6 GHz, and one transient for every supply
tran 10p 280n 0 0.8p
let vd = v(vp) - v(vn)

* FREQUENCY OVER 100 CYCLES IN EACH WINDOW
* Crossings at 0.1 V rather than 0 V, because the noise source alone makes a dead tank cross zero.
meas tran t1_b0000_v120 when vd=0.1 rise=1 from=60n to=82n
meas tran t2_b0000_v120 when vd=0.1 rise=101 from=60n to=82n
meas tran t1_b0000_v108 when vd=0.1 rise=1 from=98n to=120n
meas tran t2_b0000_v108 when vd=0.1 rise=101 from=98n to=120n
meas tran t1_b1000_v108 when vd=0.1 rise=1 from=140n to=162n
meas tran t2_b1000_v108 when vd=0.1 rise=101 from=140n to=162n
meas tran t1_b1000_v120 when vd=0.1 rise=1 from=178n to=200n
meas tran t2_b1000_v120 when vd=0.1 rise=101 from=178n to=200n
meas tran t1_b1000_v132 when vd=0.1 rise=1 from=216n to=238n
meas tran t2_b1000_v132 when vd=0.1 rise=101 from=216n to=238n
meas tran t1_b0000_v132 when vd=0.1 rise=1 from=258n to=280n
meas tran t2_b0000_v132 when vd=0.1 rise=101 from=258n to=280n
let f_b0000_v108_ghz = 100 / (t2_b0000_v108 - t1_b0000_v108) / 1e9
let f_b0000_v120_ghz = 100 / (t2_b0000_v120 - t1_b0000_v120) / 1e9
let f_b0000_v132_ghz = 100 / (t2_b0000_v132 - t1_b0000_v132) / 1e9
let f_b1000_v108_ghz = 100 / (t2_b1000_v108 - t1_b1000_v108) / 1e9
let f_b1000_v120_ghz = 100 / (t2_b1000_v120 - t1_b1000_v120) / 1e9
let f_b1000_v132_ghz = 100 / (t2_b1000_v132 - t1_b1000_v132) / 1e9

* SLOPES BETWEEN NEIGHBOURING SUPPLIES
let slope_b0000_low = (f_b0000_v120_ghz - f_b0000_v108_ghz) * 1e3 / vstep
let slope_b0000_high = (f_b0000_v132_ghz - f_b0000_v120_ghz) * 1e3 / vstep
let slope_b1000_low = (f_b1000_v120_ghz - f_b1000_v108_ghz) * 1e3 / vstep
let slope_b1000_high = (f_b1000_v132_ghz - f_b1000_v120_ghz) * 1e3 / vstep
let mhz_per_v = max(max(abs(slope_b0000_low), abs(slope_b0000_high)), max(abs(slope_b1000_low), abs(slope_b1000_high)))

print mhz_per_v slope_b0000_low slope_b0000_high slope_b1000_low slope_b1000_high
print f_b0000_v108_ghz f_b0000_v120_ghz f_b0000_v132_ghz f_b1000_v108_ghz f_b1000_v120_ghz f_b1000_v132_ghz
.endc
.end
