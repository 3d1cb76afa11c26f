* tuning bench: the extracted vco with its drawn spiral, regulator and bank, stepped through its codes
.param vref=0.55
* Each corner of the sources sits half a step off the 10 ps grid of the tank's noise source: a corner
* within rounding of a noise step stopped the transient with a timestep of 1e-24 s.
.param skew=5p

* SUPPLIES AND BIAS
* Each copy's regulator makes its VDDT, which feeds the spiral's centre tap and the bank's supply
* inside vco and is the KICK level here. The copy's VDD pin current, through the meter Vcore, is its
* core current; its VDDA and PON sit on the shared supply.
Vsup vdd 0 {vdd}
Vref vref 0 {vref}
Vcore vdd vddc 0
Vcorel vdd vddcl 0
Xibias vdd ibias reference_current
Xibiasl vdd ibiasl reference_current
Vtoff toff 0 0
* the sequencer's ramp of VCBS from KICK (VDDT) to VREF, as a fraction of the way
Vramp ramp 0 pwl(0 0 {15n+skew} 0 {45n+skew} 1)
Bcbs vcbs 0 V = v(xdut.vddt) + (v(vref) - v(xdut.vddt)) * v(ramp)
Bcbsl vcbsl 0 V = v(xlowq.vddt) + (v(vref) - v(xlowq.vddt)) * v(ramp)

* OPERATING POINTS
* B3..B0 and VTUNE for each window, after the settling time before it:
*   b1111_vt10   60n to  72n
*   b0001_vt10   87n to  99n   15 ns for the nodes of bits 1 to 3 to reach VDDT
*   b0000_vt10  104n to 116n
*   b0000_vt02  146n to 158n   30 ns for the varactor gates (20.8 kOhm into about 300 fF)
*   b0001_vt02  163n to 175n
Vb0 b0 0 pwl(0 {vdd} {99n+skew} {vdd} {99.1n+skew} 0 {158n+skew} 0 {158.1n+skew} {vdd})
Vb1 b1 0 pwl(0 {vdd} {72n+skew} {vdd} {72.1n+skew} 0)
Vb2 b2 0 pwl(0 {vdd} {72n+skew} {vdd} {72.1n+skew} 0)
Vb3 b3 0 pwl(0 {vdd} {72n+skew} {vdd} {72.1n+skew} 0)
Vtune vtune 0 pwl(0 1.0 {116n+skew} 1.0 {116.1n+skew} 0.2)

* NOMINAL COPY
Xdut vddc vdd 0 vref vdd ibias vcbs ictl toff b0 b1 b2 b3 vtune vp vn vco
Xnoise vp vn tank_noise

* COPY WITH THE SPIRAL'S R RAISED BY A THIRD, AT B = 1111 AND VTUNE 1.0
Vtunel vtunel 0 1.0
Xlowq vddcl vdd 0 vref vdd ibiasl vcbsl ictll toff vdd vdd vdd vdd vtunel vpl vnl vco rscale=1.3333
Xnoisel vpl vnl tank_noise

* a start near the regulated point, so that the operating point needs no gmin stepping
.nodeset v(xdut.vddt)=0.96 v(xlowq.vddt)=0.96

.control
save vp vn vpl vnl xdut.xcore_g1 xdut.xcore_g2 xdut.xcore_tail xlowq.xcore_g1 xlowq.xcore_g2 xlowq.xcore_tail
save ictl ictll ibias ibiasl toff vcore#branch vcorel#branch vdd xdut.vddt xlowq.vddt vtune vtunel b0 b1 b2 b3
save xdut.xbank_xp0 xdut.xbank_xn0 xdut.xbank_g0 xdut.xbank_h0 xdut.xbank_xp1 xdut.xbank_xn1 xdut.xbank_g1 xdut.xbank_h1
save xdut.xbank_xp2 xdut.xbank_xn2 xdut.xbank_g2 xdut.xbank_h2 xdut.xbank_xp3 xdut.xbank_xn3 xdut.xbank_g3 xdut.xbank_h3 xdut.xbank_va xdut.xbank_vb
save xlowq.xbank_xp0 xlowq.xbank_xn0 xlowq.xbank_g0 xlowq.xbank_h0 xlowq.xbank_xp1 xlowq.xbank_xn1 xlowq.xbank_g1 xlowq.xbank_h1
save xlowq.xbank_xp2 xlowq.xbank_xn2 xlowq.xbank_g2 xlowq.xbank_h2 xlowq.xbank_xp3 xlowq.xbank_xn3 xlowq.xbank_g3 xlowq.xbank_h3 xlowq.xbank_va xlowq.xbank_vb
* maximum step T/100 at 6 GHz; a probe at T/200 moved the frequencies by less than 0.02 %
tran 10p 175n 0 1.6p
let vd = v(vp) - v(vn)
let vdl = v(vpl) - v(vnl)

* FREQUENCY OVER 50 CYCLES IN EACH WINDOW
* Crossings at 0.1 V rather than 0 V, because the noise source alone makes a dead tank cross zero.
* Each measure stops at its window's end, so a slow tank fails rather than reading the next point.
meas tran t1_b1111_vt10 when vd=0.1 rise=1 from=60n to=72n
meas tran t2_b1111_vt10 when vd=0.1 rise=51 from=60n to=72n
meas tran t1_b0001_vt10 when vd=0.1 rise=1 from=87n to=99n
meas tran t2_b0001_vt10 when vd=0.1 rise=51 from=87n to=99n
meas tran t1_b0000_vt10 when vd=0.1 rise=1 from=104n to=116n
meas tran t2_b0000_vt10 when vd=0.1 rise=51 from=104n to=116n
meas tran t1_b0000_vt02 when vd=0.1 rise=1 from=146n to=158n
meas tran t2_b0000_vt02 when vd=0.1 rise=51 from=146n to=158n
meas tran t1_b0001_vt02 when vd=0.1 rise=1 from=163n to=175n
meas tran t2_b0001_vt02 when vd=0.1 rise=51 from=163n to=175n
let f_b1111_vt10_ghz = 50 / (t2_b1111_vt10 - t1_b1111_vt10) / 1e9
let f_b0001_vt10_ghz = 50 / (t2_b0001_vt10 - t1_b0001_vt10) / 1e9
let f_b0000_vt10_ghz = 50 / (t2_b0000_vt10 - t1_b0000_vt10) / 1e9
let f_b0000_vt02_ghz = 50 / (t2_b0000_vt02 - t1_b0000_vt02) / 1e9
let f_b0001_vt02_ghz = 50 / (t2_b0001_vt02 - t1_b0001_vt02) / 1e9

* SWING IN EACH WINDOW
meas tran vd_high_b1111_vt10 max vd from=60n to=72n
meas tran vd_low_b1111_vt10 min vd from=60n to=72n
meas tran vd_high_b0001_vt10 max vd from=87n to=99n
meas tran vd_low_b0001_vt10 min vd from=87n to=99n
meas tran vd_high_b0000_vt10 max vd from=104n to=116n
meas tran vd_low_b0000_vt10 min vd from=104n to=116n
meas tran vd_high_b0000_vt02 max vd from=146n to=158n
meas tran vd_low_b0000_vt02 min vd from=146n to=158n
meas tran vd_high_b0001_vt02 max vd from=163n to=175n
meas tran vd_low_b0001_vt02 min vd from=163n to=175n
* the low-Q copy settles slowest, so it is read in the last window
meas tran vdl_high max vdl from=163n to=175n
meas tran vdl_low min vdl from=163n to=175n
let swing_b1111_vt10_v = min(vd_high_b1111_vt10, 0 - vd_low_b1111_vt10)
let swing_b0001_vt10_v = min(vd_high_b0001_vt10, 0 - vd_low_b0001_vt10)
let swing_b0000_vt10_v = min(vd_high_b0000_vt10, 0 - vd_low_b0000_vt10)
let swing_b0000_vt02_v = min(vd_high_b0000_vt02, 0 - vd_low_b0000_vt02)
let swing_b0001_vt02_v = min(vd_high_b0001_vt02, 0 - vd_low_b0001_vt02)
let swing_lowq_v = min(vdl_high, 0 - vdl_low)

* VDD PIN CURRENT OF EACH COPY'S REGULATOR IN EACH WINDOW
meas tran i_nominal avg i(vcore) from=60n to=72n
meas tran i_b0001_vt10 avg i(vcore) from=87n to=99n
meas tran i_b0000_vt10 avg i(vcore) from=104n to=116n
meas tran i_b0000_vt02 avg i(vcore) from=146n to=158n
meas tran i_b0001_vt02 avg i(vcore) from=163n to=175n
meas tran i_lowq avg i(vcorel) from=163n to=175n

* DEVICE TERMINAL VOLTAGES
* core: pair, tail, mirror and the switch that turns the tail off
let vm = abs(v(vp) - v(xdut.xcore_g1))
let vm = max(vm, abs(v(vp) - v(xdut.xcore_tail)))
let vm = max(vm, abs(v(vp)))
let vm = max(vm, abs(v(xdut.xcore_g1) - v(xdut.xcore_tail)))
let vm = max(vm, abs(v(xdut.xcore_g1)))
let vm = max(vm, abs(v(vn) - v(xdut.xcore_g2)))
let vm = max(vm, abs(v(vn) - v(xdut.xcore_tail)))
let vm = max(vm, abs(v(vn)))
let vm = max(vm, abs(v(xdut.xcore_g2) - v(xdut.xcore_tail)))
let vm = max(vm, abs(v(xdut.xcore_g2)))
let vm = max(vm, abs(v(xdut.xcore_tail) - v(ictl)))
let vm = max(vm, abs(v(xdut.xcore_tail)))
let vm = max(vm, abs(v(ictl) - v(toff)))
let vm = max(vm, abs(v(ictl)))
let vm = max(vm, abs(v(ibias)))
let vm = max(vm, abs(v(vpl) - v(xlowq.xcore_g1)))
let vm = max(vm, abs(v(vpl) - v(xlowq.xcore_tail)))
let vm = max(vm, abs(v(vpl)))
let vm = max(vm, abs(v(xlowq.xcore_g1) - v(xlowq.xcore_tail)))
let vm = max(vm, abs(v(xlowq.xcore_g1)))
let vm = max(vm, abs(v(vnl) - v(xlowq.xcore_g2)))
let vm = max(vm, abs(v(vnl) - v(xlowq.xcore_tail)))
let vm = max(vm, abs(v(vnl)))
let vm = max(vm, abs(v(xlowq.xcore_g2) - v(xlowq.xcore_tail)))
let vm = max(vm, abs(v(xlowq.xcore_g2)))
let vm = max(vm, abs(v(xlowq.xcore_tail) - v(ictll)))
let vm = max(vm, abs(v(xlowq.xcore_tail)))
let vm = max(vm, abs(v(ictll) - v(toff)))
let vm = max(vm, abs(v(ictll)))
let vm = max(vm, abs(v(ibiasl)))
* bank: switches, bit inverters and varactors
let vm = max(vm, abs(v(xdut.xbank_xp0) - v(xdut.xbank_g0)))
let vm = max(vm, abs(v(xdut.xbank_xp0) - v(xdut.xbank_xn0)))
let vm = max(vm, abs(v(xdut.xbank_xp0)))
let vm = max(vm, abs(v(xdut.xbank_g0) - v(xdut.xbank_xn0)))
let vm = max(vm, abs(v(xdut.xbank_g0)))
let vm = max(vm, abs(v(xdut.xbank_xn0)))
let vm = max(vm, abs(v(xdut.xbank_g0) - v(xdut.vddt)))
let vm = max(vm, abs(v(xdut.xbank_h0) - v(xdut.vddt)))
let vm = max(vm, abs(v(xdut.xbank_h0)))
let vm = max(vm, abs(v(xdut.xbank_g0) - v(vdd)))
let vm = max(vm, abs(v(xdut.xbank_h0) - v(vdd)))
let vm = max(vm, abs(v(b0) - v(xdut.vddt)))
let vm = max(vm, abs(v(b0)))
let vm = max(vm, abs(v(xdut.xbank_xp1) - v(xdut.xbank_g1)))
let vm = max(vm, abs(v(xdut.xbank_xp1) - v(xdut.xbank_xn1)))
let vm = max(vm, abs(v(xdut.xbank_xp1)))
let vm = max(vm, abs(v(xdut.xbank_g1) - v(xdut.xbank_xn1)))
let vm = max(vm, abs(v(xdut.xbank_g1)))
let vm = max(vm, abs(v(xdut.xbank_xn1)))
let vm = max(vm, abs(v(xdut.xbank_g1) - v(xdut.vddt)))
let vm = max(vm, abs(v(xdut.xbank_h1) - v(xdut.vddt)))
let vm = max(vm, abs(v(xdut.xbank_h1)))
let vm = max(vm, abs(v(xdut.xbank_g1) - v(vdd)))
let vm = max(vm, abs(v(xdut.xbank_h1) - v(vdd)))
let vm = max(vm, abs(v(b1) - v(xdut.vddt)))
let vm = max(vm, abs(v(b1)))
let vm = max(vm, abs(v(xdut.xbank_xp2) - v(xdut.xbank_g2)))
let vm = max(vm, abs(v(xdut.xbank_xp2) - v(xdut.xbank_xn2)))
let vm = max(vm, abs(v(xdut.xbank_xp2)))
let vm = max(vm, abs(v(xdut.xbank_g2) - v(xdut.xbank_xn2)))
let vm = max(vm, abs(v(xdut.xbank_g2)))
let vm = max(vm, abs(v(xdut.xbank_xn2)))
let vm = max(vm, abs(v(xdut.xbank_g2) - v(xdut.vddt)))
let vm = max(vm, abs(v(xdut.xbank_h2) - v(xdut.vddt)))
let vm = max(vm, abs(v(xdut.xbank_h2)))
let vm = max(vm, abs(v(xdut.xbank_g2) - v(vdd)))
let vm = max(vm, abs(v(xdut.xbank_h2) - v(vdd)))
let vm = max(vm, abs(v(b2) - v(xdut.vddt)))
let vm = max(vm, abs(v(b2)))
let vm = max(vm, abs(v(xdut.xbank_xp3) - v(xdut.xbank_g3)))
let vm = max(vm, abs(v(xdut.xbank_xp3) - v(xdut.xbank_xn3)))
let vm = max(vm, abs(v(xdut.xbank_xp3)))
let vm = max(vm, abs(v(xdut.xbank_g3) - v(xdut.xbank_xn3)))
let vm = max(vm, abs(v(xdut.xbank_g3)))
let vm = max(vm, abs(v(xdut.xbank_xn3)))
let vm = max(vm, abs(v(xdut.xbank_g3) - v(xdut.vddt)))
let vm = max(vm, abs(v(xdut.xbank_h3) - v(xdut.vddt)))
let vm = max(vm, abs(v(xdut.xbank_h3)))
let vm = max(vm, abs(v(xdut.xbank_g3) - v(vdd)))
let vm = max(vm, abs(v(xdut.xbank_h3) - v(vdd)))
let vm = max(vm, abs(v(b3) - v(xdut.vddt)))
let vm = max(vm, abs(v(b3)))
let vm = max(vm, abs(v(vdd) - v(xdut.vddt)))
let vm = max(vm, abs(v(xdut.vddt)))
let vm = max(vm, abs(v(xdut.xbank_va)))
let vm = max(vm, abs(v(xdut.xbank_vb)))
let vm = max(vm, abs(v(xlowq.xbank_xp0) - v(xlowq.xbank_g0)))
let vm = max(vm, abs(v(xlowq.xbank_xp0) - v(xlowq.xbank_xn0)))
let vm = max(vm, abs(v(xlowq.xbank_xp0)))
let vm = max(vm, abs(v(xlowq.xbank_g0) - v(xlowq.xbank_xn0)))
let vm = max(vm, abs(v(xlowq.xbank_g0)))
let vm = max(vm, abs(v(xlowq.xbank_xn0)))
let vm = max(vm, abs(v(xlowq.xbank_g0) - v(xlowq.vddt)))
let vm = max(vm, abs(v(xlowq.xbank_h0) - v(xlowq.vddt)))
let vm = max(vm, abs(v(xlowq.xbank_h0)))
let vm = max(vm, abs(v(xlowq.xbank_g0) - v(vdd)))
let vm = max(vm, abs(v(xlowq.xbank_h0) - v(vdd)))
let vm = max(vm, abs(v(xlowq.xbank_xp1) - v(xlowq.xbank_g1)))
let vm = max(vm, abs(v(xlowq.xbank_xp1) - v(xlowq.xbank_xn1)))
let vm = max(vm, abs(v(xlowq.xbank_xp1)))
let vm = max(vm, abs(v(xlowq.xbank_g1) - v(xlowq.xbank_xn1)))
let vm = max(vm, abs(v(xlowq.xbank_g1)))
let vm = max(vm, abs(v(xlowq.xbank_xn1)))
let vm = max(vm, abs(v(xlowq.xbank_g1) - v(xlowq.vddt)))
let vm = max(vm, abs(v(xlowq.xbank_h1) - v(xlowq.vddt)))
let vm = max(vm, abs(v(xlowq.xbank_h1)))
let vm = max(vm, abs(v(xlowq.xbank_g1) - v(vdd)))
let vm = max(vm, abs(v(xlowq.xbank_h1) - v(vdd)))
let vm = max(vm, abs(v(xlowq.xbank_xp2) - v(xlowq.xbank_g2)))
let vm = max(vm, abs(v(xlowq.xbank_xp2) - v(xlowq.xbank_xn2)))
let vm = max(vm, abs(v(xlowq.xbank_xp2)))
let vm = max(vm, abs(v(xlowq.xbank_g2) - v(xlowq.xbank_xn2)))
let vm = max(vm, abs(v(xlowq.xbank_g2)))
let vm = max(vm, abs(v(xlowq.xbank_xn2)))
let vm = max(vm, abs(v(xlowq.xbank_g2) - v(xlowq.vddt)))
let vm = max(vm, abs(v(xlowq.xbank_h2) - v(xlowq.vddt)))
let vm = max(vm, abs(v(xlowq.xbank_h2)))
let vm = max(vm, abs(v(xlowq.xbank_g2) - v(vdd)))
let vm = max(vm, abs(v(xlowq.xbank_h2) - v(vdd)))
let vm = max(vm, abs(v(xlowq.xbank_xp3) - v(xlowq.xbank_g3)))
let vm = max(vm, abs(v(xlowq.xbank_xp3) - v(xlowq.xbank_xn3)))
let vm = max(vm, abs(v(xlowq.xbank_xp3)))
let vm = max(vm, abs(v(xlowq.xbank_g3) - v(xlowq.xbank_xn3)))
let vm = max(vm, abs(v(xlowq.xbank_g3)))
let vm = max(vm, abs(v(xlowq.xbank_xn3)))
let vm = max(vm, abs(v(xlowq.xbank_g3) - v(xlowq.vddt)))
let vm = max(vm, abs(v(xlowq.xbank_h3) - v(xlowq.vddt)))
let vm = max(vm, abs(v(xlowq.xbank_h3)))
let vm = max(vm, abs(v(xlowq.xbank_g3) - v(vdd)))
let vm = max(vm, abs(v(xlowq.xbank_h3) - v(vdd)))
let vm = max(vm, abs(v(vdd) - v(xlowq.vddt)))
let vm = max(vm, abs(v(xlowq.vddt)))
* regulators: every terminal lies between VSS and VDD
let vm = max(vm, abs(v(vdd)))
let vm = max(vm, abs(v(xlowq.xbank_va)))
let vm = max(vm, abs(v(xlowq.xbank_vb)))
meas tran vm_b1111_vt10 max vm from=60n to=72n
meas tran vm_b0001_vt10 max vm from=87n to=99n
meas tran vm_b0000_vt10 max vm from=104n to=116n
meas tran vm_b0000_vt02 max vm from=146n to=158n
meas tran vm_b0001_vt02 max vm from=163n to=175n

* OFF BITS' SWITCH NODES
* Only the nodes of a bit that is off in the window are read: an on bit's nodes sit at VSS and swing below it.
let plate1 = min(v(xdut.xbank_xp1), v(xdut.xbank_xn1))
let plate2 = min(v(xdut.xbank_xp2), v(xdut.xbank_xn2))
let plate3 = min(v(xdut.xbank_xp3), v(xdut.xbank_xn3))
let plate0 = min(v(xdut.xbank_xp0), v(xdut.xbank_xn0))
let plate123 = min(plate1, min(plate2, plate3))
let plate0123 = min(plate0, plate123)
meas tran plate_b0001_vt10 min plate123 from=87n to=99n
meas tran plate_b0000_vt10 min plate0123 from=104n to=116n
meas tran plate_b0000_vt02 min plate0123 from=146n to=158n
meas tran plate_b0001_vt02 min plate123 from=163n to=175n

* FIGURES
let f_low_ghz = f_b1111_vt10_ghz
let f_high_ghz = f_b0000_vt02_ghz
let range_pct = 200 * (f_high_ghz - f_low_ghz) / (f_high_ghz + f_low_ghz)
let swing_nominal_v = min(swing_b1111_vt10_v, min(swing_b0001_vt10_v, min(swing_b0000_vt10_v, min(swing_b0000_vt02_v, swing_b0001_vt02_v))))
let swing_min_v = min(swing_nominal_v, swing_lowq_v)
let i_core = max(i_nominal, max(i_b0001_vt10, max(i_b0000_vt10, max(i_b0000_vt02, max(i_b0001_vt02, i_lowq)))))
let i_core_ma = i_core * 1e3
let v_device_v = max(vm_b1111_vt10, max(vm_b0001_vt10, max(vm_b0000_vt10, max(vm_b0000_vt02, vm_b0001_vt02))))
let v_plate_min_v = min(plate_b0001_vt10, min(plate_b0000_vt10, min(plate_b0000_vt02, plate_b0001_vt02)))

* fine-tuning ranges of the two top codes, VTUNE 0.2 V at the top and 1.0 V at the bottom of each
let high0 = f_b0000_vt02_ghz
let low0 = f_b0000_vt10_ghz
let high1 = f_b0001_vt02_ghz
let low1 = f_b0001_vt10_ghz
let overlap_pct = 100 * (min(high0, high1) - max(low0, low1)) / max(high0 - low0, high1 - low1)

print f_low_ghz f_high_ghz range_pct swing_min_v swing_nominal_v swing_lowq_v i_core_ma v_device_v v_plate_min_v overlap_pct
print f_b1111_vt10_ghz f_b0001_vt10_ghz f_b0000_vt10_ghz f_b0000_vt02_ghz f_b0001_vt02_ghz
print swing_b1111_vt10_v swing_b0001_vt10_v swing_b0000_vt10_v swing_b0000_vt02_v swing_b0001_vt02_v
.endc
.end
