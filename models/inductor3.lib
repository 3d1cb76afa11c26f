* INDUCTOR3 TANK SPIRAL
* Lengths are in metres as the kit's symbol writes them. d is the inner diameter
* (flat to flat) and nr_r the number of turns, as in the kit's PCell and LVS.
* The symbol also writes m=1, which ngspice passes to every element inside. Only
* m=1 is valid, because ngspice divides L by m but builds K's mutual inductance
* from the undivided L.
* Substrate eddy loss is left out, so swing figures are run again with rscale=4/3.
.subckt inductor3 LA LC LB B w=10e-6 s=10e-6 d=222e-6 nr_r=2 rscale=1

* CONSTANTS
* numparam has no pi
.param pi_const = 3.14159265358979
.param mu0 = {4e-7*pi_const}

* OCTAGON GEOMETRY
.param dout = {d + 2*nr_r*w + 2*(nr_r - 1)*s}
.param davg = {(d + dout)/2}
.param fill = {(dout - d)/(dout + d)}
.param side = {sqrt(2) - 1}                  ; octagon side over flat-to-flat width
.param length = {8*side*(nr_r*(d + w) + nr_r*(nr_r - 1)*(w + s))}
.param outline = {8*side*(d + dout)}

* INDUCTANCE
* Modified Wheeler expression for an octagon (Mohan et al., K1 2.25, K2 3.55).
* k between the interleaved half windings comes from a filament calculation of
* the drawn octagon (0.672 at 2 turns, w 10 um, d 288.09 um). It follows the
* geometry (0.634 at 2 turns, w 8 um, d 150 um, and 0.78 at 4 turns), so the
* value holds for the drawn spiral only. The differential L does not depend on it.
.param ldiff = {2.25*mu0*nr_r*nr_r*davg/(1 + 3.55*fill)}
.param kcoup = 0.67
.param lhalf = {ldiff/(2*(1 + kcoup))}

* RESISTANCE
* TopMetal2 is 3 um thick at 11 mOhm/sq (parasitics/itf/sg13g2_typ.itf).
* The skin factor is evaluated once at 5.2 GHz and 27 C with current on both
* broad faces, so R is the same at every frequency and only tc1 moves it.
.param rsheet = 0.011
.param thick = 3e-6
.param skin = {sqrt(rsheet*thick/(pi_const*5.2e9*mu0))}
.param fskin = {thick/(2*skin*(1 - exp(-thick/(2*skin))))}
.param rhalf = {rscale*fskin*rsheet*length/(2*w)}

* CAPACITANCE TO SUBSTRATE
* TopMetal2 to substrate is 3.233 aF/um2 and 31.175 aF/um (magic/ihp-sg13g2-extract.tech).
* Fringe is counted on the inner and outer edge of the winding only, because the
* gaps between turns are small against the 11 um height over the substrate.
.param ctotal = {3.233e-6*length*w + 31.175e-12*outline}
.param cend = {ctotal/4}

* HALF FROM LA TO LC
L1 LA na {lhalf}
R1 na LC inductor3_tm2 r={rhalf}
C1 LA B {cend}
C2 LC B {cend}

* HALF FROM LC TO LB
R2 LC nb inductor3_tm2 r={rhalf}
L2 nb LB {lhalf}
C3 LC B {cend}
C4 LB B {cend}

K1 L1 L2 {kcoup}

.model inductor3_tm2 r tc1=3.8e-3 tnom=27
.ends inductor3
