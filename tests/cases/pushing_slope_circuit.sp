* IDEAL TANK AT 5.2 GHZ
Lp vdd vp 1.45n
Ln vdd vn 1.45n
* 100 kOhm from each side to ground holds the common mode, which nothing else loads
Rcmp vp 0 100k
Rcmn vn 0 100k
Ctank vp vn 323f
Rtank vp vn 2k

* SUPPLY-INDEPENDENT NEGATIVE RESISTOR
Bneg vp vn I = -1m*v(vp,vn) + 0.6667m*v(vp,vn)*v(vp,vn)*v(vp,vn)
Inoise vp vn dc 0 trrandom(2 10p 0 0.64u 0)

* CAPACITANCE THAT THE SUPPLY AND CODE SWITCH
* For each code, clow is added above the middle of the lower supply step and
* chigh above the middle of the upper one. B3 high is code 1000.
Xstep vp vn vdd b3 supply_capacitor clow0=0 chigh0=0 clow8=0 chigh8=0
.subckt supply_capacitor P N SUPPLY CODE clow0=0 chigh0=0 clow8=0 chigh8=0
Bstep P N I = ddt(v(P,N)) * ((v(CODE) < {vdd/2}) * ({clow0}*(v(SUPPLY) > {vdd-0.06}) + {chigh0}*(v(SUPPLY) > {vdd+0.06}))
+ + (v(CODE) > {vdd/2}) * ({clow8}*(v(SUPPLY) > {vdd-0.06}) + {chigh8}*(v(SUPPLY) > {vdd+0.06})))
.ends supply_capacitor

* SUPPLY LOAD
Rsupply vdd 0 10k
