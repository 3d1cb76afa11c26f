* STATED TANK
* The fixed capacitor stands for the coarse bank. The oscillation starts from
* the trrandom current alone, sized to 4kT/R_p over the bandwidth of its step
* (1/(2 tstep_noise)). Its DC value is 0, so the AC bench places it too.
.subckt stated_tank VP TAP VN VSS rscale=1 cfix=178f rp_tank=1.4k tstep_noise=10p
Xspiral VP TAP VN VSS inductor3 w=10u s=2.1u d=288.09u nr_r=2 rscale={rscale}
Cbank VP VN {cfix}
Xnoise VP VN tank_noise rp_tank={rp_tank} tstep_noise={tstep_noise}
.ends stated_tank

* TANK NOISE
* The differential start-up noise of every bench's tank, also placed alone across the drawn
* spiral of the extracted vco.
.subckt tank_noise VP VN rp_tank=1.4k tstep_noise=10p
.param sigma_noise = {sqrt(4*1.380649e-23*300/rp_tank/(2*tstep_noise))}
Inoise VP VN dc 0 trrandom(2 {tstep_noise} 0 {sigma_noise} 0)
.ends tank_noise

* REFERENCE CURRENT
* ibias_scale is the global parameter that each corner sets.
.subckt reference_current SUPPLY OUT nominal=50u
Iref SUPPLY OUT {nominal*ibias_scale}
.ends reference_current

* STATED INDUCTOR
* The stated tank without its fixed capacitor, for benches that place the
* capacitor bank.
.subckt stated_inductor VP TAP VN VSS rscale=1 rp_tank=1.4k tstep_noise=10p
Xspiral VP TAP VN VSS inductor3 w=10u s=2.1u d=288.09u nr_r=2 rscale={rscale}
Xnoise VP VN tank_noise rp_tank={rp_tank} tstep_noise={tstep_noise}
.ends stated_inductor
