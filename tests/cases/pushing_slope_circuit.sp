* IDEAL TANK AT 5.2 GHZ ON VDDT
* Placed as Xvco, so that the bench reads its VDDT as xvco.vddt.
Xvco VDD B3 VP VN ideal_oscillator
.subckt ideal_oscillator VDD B3 VP VN
Lp vddt vp 1.45n
Ln vddt vn 1.45n
* 100 kOhm from each side to ground holds the common mode, which nothing else loads
Rcmp vp 0 100k
Rcmn vn 0 100k
Ctank vp vn 323f
Rtank vp vn 2k

* SUPPLY-INDEPENDENT NEGATIVE RESISTOR
Bneg vp vn I = -1m*v(vp,vn) + 0.6667m*v(vp,vn)*v(vp,vn)*v(vp,vn)
Inoise vp vn dc 0 trrandom(2 10p 0 0.64u 0)

* VDDT FROM THE SUPPLY
* 0.96 V at the supply {vdd}, with a line sensitivity of kl + 2 kq (V - {vdd}), so that the two steps
* of the supply move VDDT by kl vstep -/+ kq vstep^2.
Xline vdd vddt regulator_line kl=0.5 kq=0

* CAPACITANCE THAT VDDT AND THE CODE SET
* k0 farads for each volt of VDDT above 0.96 V at code 0000, k8 at code 1000; B3 high is code 1000.
Xstep vp vn vddt b3 vddt_capacitor k0=0 k8=0

* SUPPLY LOAD
Rsupply vdd 0 10k
.ends ideal_oscillator

.subckt regulator_line SUPPLY OUT kl=0.5 kq=0
Bout OUT 0 V = 0.96 + {kl}*(v(SUPPLY) - {vdd}) + {kq}*(v(SUPPLY) - {vdd})*(v(SUPPLY) - {vdd})
.ends regulator_line

.subckt vddt_capacitor P N SUPPLY CODE k0=0 k8=0
* The current of 1 fF driven by v(P,N), through Vsense, scaled to the capacitance: a real capacitor
* takes the derivative, which ddt() in the source took badly at the sources' breakpoints.
Ecopy D 0 P N 1
Vsense D D1 0
Cref D1 0 1f
Bstep P N I = i(Vsense) / 1f * ((v(CODE) < {vdd/2}) * {k0} + (v(CODE) > {vdd/2}) * {k8}) * (v(SUPPLY) - 0.96)
.ends vddt_capacitor
