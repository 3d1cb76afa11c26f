inductor3 model, impedance between LA and LB with LC and B at ground

.include @MODEL@

* NOMINAL AND RAISED R
* The instance lines take the form that xschem writes for the kit symbol.
XL1 LA1 0 LB1 0 inductor3 w=@WIDTH@ s=@SPACING@ d=@DIAMETER@ nr_r=@TURNS@ m=1
I1 LB1 LA1 dc 0 ac 1
XL2 LA2 0 LB2 0 inductor3 w=@WIDTH@ s=@SPACING@ d=@DIAMETER@ nr_r=@TURNS@ rscale={4/3} m=1
I2 LB2 LA2 dc 0 ac 1

.control
* LOW FREQUENCY AT 27 C
ac lin 1 100e6 100e6
let l_diff = imag(v(la1) - v(lb1))/(2*pi*100e6)
let r_27 = real(v(la1) - v(lb1))
let r_scaled = real(v(la2) - v(lb2))
print l_diff r_27 r_scaled

* HALF WINDING AND COUPLING
let l_half = @l.xl1.l1[inductance]
let k = l_diff/(2*l_half) - 1
let c_end = @c.xl1.c1[capacitance]
print l_half k c_end

* TANK FREQUENCY AT 27 C
ac lin 1 5.2e9 5.2e9
let q = imag(v(la1) - v(lb1))/real(v(la1) - v(lb1))
let q_scaled = imag(v(la2) - v(lb2))/real(v(la2) - v(lb2))
print q q_scaled

* 125 C
option temp=125
ac lin 1 100e6 100e6
let r_125 = real(v(la1) - v(lb1))
print r_125
ac lin 1 5.2e9 5.2e9
let q_125 = imag(v(la1) - v(lb1))/real(v(la1) - v(lb1))
print q_125
.endc

.end
