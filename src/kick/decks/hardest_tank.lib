* HARDEST TANK
* The drawn spiral at its raised R, a capacitor with a series resistor standing for the
* bank at B = 1111, and the differential load allowance for the buffers. The trrandom
* current is sized to 4kT/R_p over the bandwidth of its step, as in the stated tank.
.subckt hardest_tank VP TAP VN VSS w=10u s=2.1u d=288.09u nr_r=2 rscale=1 cbank=300f rbank=1 rload=20k
+ rp_tank=1k tstep_noise=10p
.param sigma_noise = {sqrt(4*1.380649e-23*300/rp_tank/(2*tstep_noise))}
Xspiral VP TAP VN VSS inductor3 w={w} s={s} d={d} nr_r={nr_r} rscale={rscale}
Cbank VP nbank {cbank}
Rbank nbank VN {rbank}
Rload VP VN {rload}
Inoise VP VN dc 0 trrandom(2 {tstep_noise} 0 {sigma_noise} 0)
.ends hardest_tank
