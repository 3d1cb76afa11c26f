.subckt cap_bank VP VN VTUNE B0 B1 B2 B3 VDDA VDD VSS cd=250f c0=10f c1=20f c2=40f c3=80f cvar=30f cvar0=0 flip0=0
+ von=-1 voff_p0=1 voff_n0=1 voff_p1=1 voff_n1=1 voff_p2=1 voff_n2=1 voff_p3=1 voff_n3=1
+ g0=0 g1=0 g2=0 g3=0 h=0 va=0 vb=0 iload=0 kvdda=0 kvdd=0

* DIRECT CAPACITOR
Cd VP VN {cd}

* BITS
* Each bit's capacitor is switched across the tank while its B is high, or
* while it is low for bit 0 with flip0=1, which makes 0001 the higher code.
* Each switch is a conductance of 1 kS or 1 nS that its control node sets, because
* ngspice's sw switch is open in an AC analysis whatever its state.
Bon0 ON0 VSS V = {flip0} + (1 - 2*{flip0})*(v(B0) > 0.6)
Bon1 ON1 VSS V = v(B1) > 0.6
Bon2 ON2 VSS V = v(B2) > 0.6
Bon3 ON3 VSS V = v(B3) > 0.6
C0 VP S0 {c0}
C1 VP S1 {c1}
C2 VP S2 {c2}
C3 VP S3 {c3}
Bbit0 S0 VN I = v(S0,VN)*(1k*v(ON0) + 1n)
Bbit1 S1 VN I = v(S1,VN)*(1k*v(ON1) + 1n)
Bbit2 S2 VN I = v(S2,VN)*(1k*v(ON2) + 1n)
Bbit3 S3 VN I = v(S3,VN)*(1k*v(ON3) + 1n)

* FINE TUNING
* cvar is across the tank while VTUNE is above 0.5 V, and cvar0 more while bit 0 is on too.
Bvar VAR VSS V = v(VTUNE) > 0.5
Bvar0 VAR0 VSS V = (v(VTUNE) > 0.5) * v(ON0)
Cvar VP SV {cvar}
Cvar0 VP SV0 {cvar0}
Bsvar SV VN I = v(SV,VN)*(1k*v(VAR) + 1n)
Bsvar0 SV0 VN I = v(SV0,VN)*(1k*v(VAR0) + 1n)

* SWITCH NODES
* von while the bit is on, each node's own voff while it is off
Bxp0 XP0 VSS V = {von}*v(ON0) + {voff_p0}*(1 - v(ON0))
Bxn0 XN0 VSS V = {von}*v(ON0) + {voff_n0}*(1 - v(ON0))
Bxp1 XP1 VSS V = {von}*v(ON1) + {voff_p1}*(1 - v(ON1))
Bxn1 XN1 VSS V = {von}*v(ON1) + {voff_n1}*(1 - v(ON1))
Bxp2 XP2 VSS V = {von}*v(ON2) + {voff_p2}*(1 - v(ON2))
Bxn2 XN2 VSS V = {von}*v(ON2) + {voff_n2}*(1 - v(ON2))
Bxp3 XP3 VSS V = {von}*v(ON3) + {voff_p3}*(1 - v(ON3))
Bxn3 XN3 VSS V = {von}*v(ON3) + {voff_n3}*(1 - v(ON3))

* SWITCH GATES, INVERTER NODES AND VARACTOR GATES AT FIXED LEVELS
Vg0 G0 VSS {g0}
Vg1 G1 VSS {g1}
Vg2 G2 VSS {g2}
Vg3 G3 VSS {g3}
Vh0 H0 VSS {h}
Vh1 H1 VSS {h}
Vh2 H2 VSS {h}
Vh3 H3 VSS {h}
Vva VA VSS {va}
Vvb VB VSS {vb}

* LOAD ON THE TANK WHILE VTUNE IS LOW
Bload1 VP VSS I = {iload}*(v(VTUNE) < 0.5)
Bload2 VN VSS I = {iload}*(v(VTUNE) < 0.5)
Rdda VDDA VSS 10k
* CAPACITANCE THAT THE SUPPLY PIN SETS
* kvdda farads across the tank for each volt on VDDA, as the off switches' junctions give
Bsupply VP VN I = ddt(v(VP,VN)) * {kvdda} * v(VDDA)
* kvdd farads across the tank for each volt on the well pin VDD
Bwell VP VN I = ddt(v(VP,VN)) * {kvdd} * v(VDD)
.ends cap_bank
