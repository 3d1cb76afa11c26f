* pushing bench: three copies of the extracted vco, one supply each, B = 0000 and 1000
.param vref=0.55
.param vstep=0.12
.csparam vstep={vstep}
* Newton's tolerance grows with the node voltages, so at the default reltol of 1e-3 an oscillator
* of stand-ins without any pushing read 10 MHz/V. At 1e-4 it reads 0.2 MHz/V.
.options reltol=1e-4

* SUPPLIES
* Each copy has its own supply, {vdd} - vstep, {vdd} and {vdd} + vstep. A supply stepped in time
* would ring each regulator's loop into the next window, and an alter of the supply between runs
* moves the operating point of the whole deck; three copies in one transient share every step.
Vlow vlow 0 {vdd-vstep}
Vnom vnom 0 {vdd}
Vhigh vhigh 0 {vdd+vstep}
Vref vref 0 {vref}

* CODE AND TIMING
* Each corner of the sources sits half a step off the 10 ps grid of the tank's noise source: a corner
* within rounding of a noise step stopped the transient with a timestep of 1e-24 s.
.param skew=5p
* B3 for each window, after the settling time before it:
*   b0000   70n to  82n   35 ns after the ramp, for the copies' transients to part
*   b1000  102n to 114n   20 ns for the nodes of bit 3 to reach VSS
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 pwl(0 0 {82n+skew} 0 {82.1n+skew} {vdd})
Vtune vtune 0 0.6
Vtoff toff 0 0
* the sequencer's ramp of VCBS from KICK (VDDT) to VREF, as a fraction of the way
Vramp ramp 0 pwl(0 0 {15n+skew} 0 {35n+skew} 1)

* ONE COPY
* vco's regulator makes VDDT from the copy's VDD, with its VDDA and PON on the same supply. VDDT
* feeds the spiral's centre tap and the bank's supply inside vco and is the KICK level here.
.subckt oscillator VDD VREF RAMP TOFF VTUNE B0 B1 B2 B3 VP VN VSS
* CIRCUIT
Xibias VDD ibias reference_current
Bcbs vcbs VSS V = v(xvco.vddt) + (v(VREF) - v(xvco.vddt)) * v(RAMP)
Xvco VDD VDD VSS VREF VDD ibias vcbs ictl TOFF B0 B1 B2 B3 VTUNE VP VN vco
Xnoise VP VN tank_noise
* END CIRCUIT
.ends oscillator

Xlow vlow vref ramp toff vtune b0 b1 b2 b3 vpl vnl 0 oscillator
Xnom vnom vref ramp toff vtune b0 b1 b2 b3 vpn vnn 0 oscillator
Xhigh vhigh vref ramp toff vtune b0 b1 b2 b3 vph vnh 0 oscillator
* a start near the regulated point, so that the operating point needs no gmin stepping
.nodeset v(xlow.xvco.vddt)=0.96 v(xnom.xvco.vddt)=0.96 v(xhigh.xvco.vddt)=0.96

.control
save vpl vnl vpn vnn vph vnh xlow.xvco.vddt xnom.xvco.vddt xhigh.xvco.vddt b3
* maximum step T/100 at 6 GHz; a probe at T/200 moved the slopes between copies by up to 0.3 MHz/V
tran 10p 114n 0 1.6p
let vdl = v(vpl) - v(vnl)
let vdn = v(vpn) - v(vnn)
let vdh = v(vph) - v(vnh)

* FREQUENCY OVER 50 CYCLES IN EACH WINDOW
* Crossings at 0.1 V rather than 0 V, because the noise source alone makes a dead tank cross zero.
meas tran t1_b0000_v108 when vdl=0.1 rise=1 from=70n to=82n
meas tran t2_b0000_v108 when vdl=0.1 rise=51 from=70n to=82n
meas tran t1_b0000_v120 when vdn=0.1 rise=1 from=70n to=82n
meas tran t2_b0000_v120 when vdn=0.1 rise=51 from=70n to=82n
meas tran t1_b0000_v132 when vdh=0.1 rise=1 from=70n to=82n
meas tran t2_b0000_v132 when vdh=0.1 rise=51 from=70n to=82n
meas tran t1_b1000_v108 when vdl=0.1 rise=1 from=102n to=114n
meas tran t2_b1000_v108 when vdl=0.1 rise=51 from=102n to=114n
meas tran t1_b1000_v120 when vdn=0.1 rise=1 from=102n to=114n
meas tran t2_b1000_v120 when vdn=0.1 rise=51 from=102n to=114n
meas tran t1_b1000_v132 when vdh=0.1 rise=1 from=102n to=114n
meas tran t2_b1000_v132 when vdh=0.1 rise=51 from=102n to=114n
let f_b0000_v108_ghz = 50 / (t2_b0000_v108 - t1_b0000_v108) / 1e9
let f_b0000_v120_ghz = 50 / (t2_b0000_v120 - t1_b0000_v120) / 1e9
let f_b0000_v132_ghz = 50 / (t2_b0000_v132 - t1_b0000_v132) / 1e9
let f_b1000_v108_ghz = 50 / (t2_b1000_v108 - t1_b1000_v108) / 1e9
let f_b1000_v120_ghz = 50 / (t2_b1000_v120 - t1_b1000_v120) / 1e9
let f_b1000_v132_ghz = 50 / (t2_b1000_v132 - t1_b1000_v132) / 1e9

* VDDT OF EACH COPY IN EACH WINDOW
meas tran vddt_b0000_v108 avg v(xlow.xvco.vddt) from=70n to=82n
meas tran vddt_b0000_v120 avg v(xnom.xvco.vddt) from=70n to=82n
meas tran vddt_b0000_v132 avg v(xhigh.xvco.vddt) from=70n to=82n
meas tran vddt_b1000_v108 avg v(xlow.xvco.vddt) from=102n to=114n
meas tran vddt_b1000_v120 avg v(xnom.xvco.vddt) from=102n to=114n
meas tran vddt_b1000_v132 avg v(xhigh.xvco.vddt) from=102n to=114n

* VDDT OF EACH COPY AT ITS OPERATING POINT
* Each copy reaches its supply only through its regulator, so df/dVDD is df/dVDDT times dVDDT/dVDD.
* The frequency follows VDDT at once, but near dropout the regulator settles over microseconds, so
* the copies' VDDT in the windows have not yet spread by their line sensitivity (make study-pushing
* reads the step at 1.08 V still growing at 300 ns). dVDDT/dVDD is therefore read at the operating
* point, where each copy draws the KICK current, more than in class-C, which gives the larger line
* sensitivity.
meas tran vddt0_v108 find v(xlow.xvco.vddt) at=0
meas tran vddt0_v120 find v(xnom.xvco.vddt) at=0
meas tran vddt0_v132 find v(xhigh.xvco.vddt) at=0
let line_low_v_per_v = (vddt0_v120 - vddt0_v108) / vstep
let line_high_v_per_v = (vddt0_v132 - vddt0_v120) / vstep

* df/dVDDT OF EACH CODE OVER THE WHOLE SPAN, WHERE VDDT MOVES MOST
let dfdvddt_b0000 = (f_b0000_v132_ghz - f_b0000_v108_ghz) * 1e3 / (vddt_b0000_v132 - vddt_b0000_v108)
let dfdvddt_b1000 = (f_b1000_v132_ghz - f_b1000_v108_ghz) * 1e3 / (vddt_b1000_v132 - vddt_b1000_v108)
let dfdvddt_mhz_per_v = max(abs(dfdvddt_b0000), abs(dfdvddt_b1000))

* SLOPES BETWEEN NEIGHBOURING SUPPLIES
let slope_b0000_low = dfdvddt_b0000 * line_low_v_per_v
let slope_b0000_high = dfdvddt_b0000 * line_high_v_per_v
let slope_b1000_low = dfdvddt_b1000 * line_low_v_per_v
let slope_b1000_high = dfdvddt_b1000 * line_high_v_per_v
let mhz_per_v = max(max(abs(slope_b0000_low), abs(slope_b0000_high)), max(abs(slope_b1000_low), abs(slope_b1000_high)))

* the windows' own slopes, with VDDT not yet settled, for comparison
let window_b0000_low = (f_b0000_v120_ghz - f_b0000_v108_ghz) * 1e3 / vstep
let window_b0000_high = (f_b0000_v132_ghz - f_b0000_v120_ghz) * 1e3 / vstep
let window_b1000_low = (f_b1000_v120_ghz - f_b1000_v108_ghz) * 1e3 / vstep
let window_b1000_high = (f_b1000_v132_ghz - f_b1000_v120_ghz) * 1e3 / vstep

print mhz_per_v slope_b0000_low slope_b0000_high slope_b1000_low slope_b1000_high
print f_b0000_v108_ghz f_b0000_v120_ghz f_b0000_v132_ghz f_b1000_v108_ghz f_b1000_v120_ghz f_b1000_v132_ghz
print dfdvddt_mhz_per_v dfdvddt_b0000 dfdvddt_b1000 line_low_v_per_v line_high_v_per_v
print window_b0000_low window_b0000_high window_b1000_low window_b1000_high
.endc
.end
