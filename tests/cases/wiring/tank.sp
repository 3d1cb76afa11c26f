* WIRING STUDY STAND-IN, AC
* Every cell of the AC deck. Each copy is a parallel R L C tank with a linear negative conductance
* gneg across it, a VCCS whose gain is gneg while TOFF is low and 0 while it is high:
*   f_res = 1 / (2 pi sqrt(L C)), R_p = R, loop gain = gneg R
* The inductor is split at its tap, which sits on VDDT.

* CELLS
.subckt ldo VDD VDDA VREF PON VDDT VSENSE VSS
Vout VDDT VSS 0.96
.ends ldo

.subckt reference_current SUPPLY OUT
Rout SUPPLY OUT 10k
.ends reference_current

.subckt vco_core VCBS IBIAS ICTL TOFF VP VN VSS gneg=10m
Bneg VP VN I = ((v(TOFF) < 0.6) ? -{gneg} : 0) * v(VP, VN)
Rbias IBIAS VSS 10k
Rctl ICTL VSS 10k
.ends vco_core

.subckt stated_inductor VP TAP VN VSS rscale=1 l=1n
L1 VP TAP {l/2}
L2 TAP VN {l/2}
.ends stated_inductor

.subckt cap_bank VP VN VTUNE B0 B1 B2 B3 VDDA VDD VSS c=1p r=400
Cbank VP VN {c}
Rbank VP VN {r}
.ends cap_bank

* TOP CELL
.subckt vco VDD VDDA VSS VREF PON IBIAS VCBS ICTL TOFF B0 B1 B2 B3 VTUNE VP VN rscale=1
Vvddt vddt VSS 0.95
Xcore VCBS IBIAS ICTL TOFF VP VN VSS vco_core gneg=12m
Xind VP vddt VN VSS stated_inductor l=1n
Xbank VP VN VTUNE B0 B1 B2 B3 vddt VDD VSS cap_bank c=1.02p r=350
.ends vco
