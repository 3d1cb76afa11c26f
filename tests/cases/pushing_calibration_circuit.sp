* IDEAL TANK AT 5.2 GHZ
* Placed as Xvco, so that the bench reads its VDDT as xvco.vddt. Two uncoupled halves from the supply,
* so that the supply moves only the common mode.
Xvco VDD VP VN ideal_tank
.subckt ideal_tank VDD VP VN
Lp vdd vp 1.45n
Ln vdd vn 1.45n
* 100 kOhm from each side to ground holds the common mode, which nothing else loads
Rcmp vp 0 100k
Rcmn vn 0 100k
Ctank vp vn 323f
Rtank vp vn 2k

* SUPPLY-INDEPENDENT NEGATIVE RESISTOR
* -1 mS against the tank's 0.5 mS, limited by the cubic term to 1 V differential peak
Bneg vp vn I = -1m*v(vp,vn) + 0.6667m*v(vp,vn)*v(vp,vn)*v(vp,vn)
Inoise vp vn dc 0 trrandom(2 10p 0 0.64u 0)

* SUPPLY LOAD
Rsupply vdd 0 10k
* the ideal tank's own supply is its VDDT
Vvddt vdd vddt 0
.ends ideal_tank
