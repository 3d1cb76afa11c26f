* WIRING STUDY STAND-IN, TRANSIENT
* Every cell of the transient deck. The bank stand-in drives the tank nodes about its supply with a sine:
*   B0 high:  fa, amplitude aa
*   B0 low:   fb + kf (1.0 - VTUNE), amplitude ab - ka (1.0 - VTUNE)
* The offset moves the differential wave, so that its peak and trough differ. The phase is frequency
* times time, so it jumps when a source moves and is clean inside every window.

* CELLS
.subckt ldo VDD VDDA VREF PON VDDT VSENSE VSS iq=1.5m
Vout VDDT VSS 0.96
Iq VDD VSS {iq}
.ends ldo

.subckt reference_current SUPPLY OUT
Rout SUPPLY OUT 10k
.ends reference_current

.subckt vco_core VCBS IBIAS ICTL TOFF VP VN VSS
Rbias IBIAS VSS 10k
Rctl ICTL VSS 10k
.ends vco_core

.subckt stated_inductor VP TAP VN VSS rscale=1
R1 VP TAP 1meg
R2 TAP VN 1meg
.ends stated_inductor

.subckt cap_bank VP VN VTUNE B0 B1 B2 B3 VDDA VDD VSS fa=4.6e9 fb=5.1e9 kf=0.625e9 aa=1.6 ab=1.4 ka=0.25 offset=0.05
Bwave wave VSS V = (v(B0) > 0.6) ? {aa}*sin(6.283185307179586*{fa}*time) : ({ab} - {ka}*(1.0 - v(VTUNE)))*sin(6.283185307179586*({fb} + {kf}*(1.0 - v(VTUNE)))*time)
Bp VP VSS V = v(VDDA) + 0.5*(v(wave) + {offset})
Bn VN VSS V = v(VDDA) - 0.5*(v(wave) + {offset})
.ends cap_bank

.subckt tank_noise VP VN
R1 VP VN 1meg
.ends tank_noise

* TOP CELL
* Its own VDDT, pin current, frequencies and swings, with the offset of the other sign.
.subckt vco VDD VDDA VSS VREF PON IBIAS VCBS ICTL TOFF B0 B1 B2 B3 VTUNE VP VN rscale=1 iq=1.7m
Vvddt vddt VSS 0.95
Iq VDD VSS {iq}
Rbias IBIAS VSS 10k
Rctl ICTL VSS 10k
Xbank VP VN VTUNE B0 B1 B2 B3 vddt VDD VSS cap_bank fa=4.55e9 fb=5.05e9 kf=0.6e9 aa=1.5 ab=1.3 ka=0.25 offset=-0.04
.ends vco
