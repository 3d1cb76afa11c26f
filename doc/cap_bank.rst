Capacitor bank (cap_bank)
=========================

The cell holds every capacitance of the tank apart from the core's: a coarse
bank of four binary switched cap_cmim bits, the direct capacitor C_D and the
fine-tuning varactor with its coupling capacitors. It follows the capacitor
array of "A Low-Power Class-C Voltage-Controlled Oscillator with Robust
Start-Up and Compact High-Q Capacitor Array" (Section III-B), with cap_cmim
in place of the paper's MoM capacitors, scaled to 5.2 GHz. The sizes come
from ``kick size`` (doc/sizing.rst, section The capacitor bank).

Circuit
-------

Each bit is a pair of cap_cmim, top plates on VP and VN, with an
sg13_lv_nmos switch between the two bottom plates (the switch nodes XPi and
XNi). Two inverters on VDDA drive the bit from its input Bi: the first
gives Hi (the inverse of Bi), the second the switch gate Gi. Their pmos
devices sit in an n-well on the VDD pin. The switch nodes are tied to Hi
through rppd resistors. An on bit therefore has its
gate at VDDA and its nodes at VSS, and an off bit has its gate at VSS and
its nodes at VDDA, so that the plates' swing can neither turn an off switch
on nor forward-bias its junctions ("Design review of the plan", R4).

C_D is two cap_cmim in anti-parallel between VP and VN, so that each tank
node sees one top and one bottom plate. It carries no switch and lowers the
array's series resistance (the reference paper, Section III-B).

The fine tuning is an inversion-mode varactor on each side: an
sg13_lv_nmos whose source, drain and bulk are on VSS and whose gate is
coupled to the tank through a cap_cmim (C_M) and biased from VTUNE through
rppd. Both the gate bias and the channel's reference are ground-referenced,
so VDD does not move them. Raising VTUNE from 0.2 V to 1.0 V takes the
gate from depletion into inversion and lowers the frequency.

.. code-block:: text

   CBiP  VP to XPi        CBiN  VN to XNi        MSi   XPi to XNi, gate Gi
   RPi   XPi to Hi        RNi   XNi to Hi        Hi = not Bi, Gi = Bi, both on VDDA, n-well on VDD
   CD1   VP to VN         CD2   VN to VP
   CM1   VP to VA         CM2   VN to VB         MV1, MV2  gate VA or VB, the rest on VSS
   RG1   VA to VTUNE      RG2   VB to VTUNE

Ports
-----

==========  =========  =====================================================
Pin         Direction  Function
==========  =========  =====================================================
VP, VN      inout      tank nodes
B0 to B3    input      coarse code, B3 the largest bit; high adds capacitance
VTUNE       input      fine tuning, 0.2 to 1.0 V; higher lowers the frequency
VDDA        supply     bit inverters and the off switch nodes, fed from VDDT
VDD         supply     n-well of the bit inverters, the block's VDD pin
VSS         ground     ground and the only substrate tap
==========  =========  =====================================================

Design choices
--------------

- The switches are sized for the bank's Q at B = 1111 at ss_hot, where the
  swing rests on R_p (design review R14), and not for the largest on/off
  ratio. The bank's supply pin sits on VDDT, so the bit inverters drive the
  switches' gates to 0.96 V at every corner. The tool takes the smallest LSB
  switch whose bank reaches Q 31.5 (30 and 5 %) there, which is 6 fingers.
  Seven fingers cannot place the band, so the margin above 30 is 5 % rather
  than the 10 % that the bank had on the shared supply (design review P2).
  The top cell's wiring adds 5.65 fF across the tank, and with it the band
  is placed from 4.70 GHz rather than 4.65 GHz at tt (design review P3), so
  that the 6-finger bank reaches a predicted Q of 31.7 with the drawn 2-turn
  spiral (bits of 3.97, 5.57, 7.85 and 11.08 µm, C_D of 2.97 µm, a varactor
  of 9 fingers behind C_M of 12.2 µm). The bank's C_on/C_off of 2.87 lies below the 5.6 of the architecture's
  budget. The band still fits, because C_D and the varactor take up what the
  off bits do not.
- The inverters' n-well is tapped from VDD and not from their sources on
  VDDA. In the top cell VDDA is VDDT, the spiral's centre tap, which
  reaches VP and VN through the spiral's windings, so a well on it would
  join both tank ports to one n-well. VDDT comes from VDD through the
  regulator's pass device and stays below it, so the sources sit 0.12 to
  0.36 V below their well and the junctions stay reverse biased. The
  inverters carry no static current, and the higher threshold of their
  pmos only slows a code change.
- The bias resistors of the switch nodes (19.8 kΩ) and of the varactor gates
  (20.8 kΩ) load an off node and a varactor gate. Their share of R_p is
  in the tool's admittance of the bank, and they set how fast a bench can
  step the code and VTUNE (a few nanoseconds for the largest bit).
- The varactor is sized for its describing-function capacitance at 2.0 V of
  differential swing, the class-C swing of the unregulated core. Under the
  regulated 0.95 V its range only grows.

Layout
------

``layout/cap_bank.py`` draws the cell with the kit's PCells (114.0 µm by
75.0 µm). ``draw(canvas)`` draws it and returns its size and port boxes, so
that the top cell can call it, and the script lines sit behind the
module's entry point. The two sides mirror each other about a vertical
centre line: the C_D pair at the top, then C_M, the varactor and its
resistor of each side, then the bits from 3 down to 0, each a row of CBiP,
MSi and CBiN. VP and VN run as TopMetal1 spines over the top plates to
their pins at the top edge. The inverters sit in one NWell at the bottom,
with an ntap strip on VDD along its upper side and the pmos sources on a
Metal1 rail on VDDA between the pmos and the ntap. B0 to B3, VTUNE, VDDA,
VDD and VSS are pinned on Metal2 at the bottom edge. A ptap ring and a ptap strip in every row tie the substrate to VSS,
the cell's only substrate net. Each switch strip takes its via only at the
end where its strap leaves, which brought the coupling between XP3 and XN3
from 24 fF to 10 fF.

drc, lvs and pex pass (sign-off run of doc/tuning.rst). The figures of
wiring capacitance below come from the extraction of the bank with the
5-finger LSB switch, and the 6-finger bank was not analysed again. That
extraction held 306 fF of wiring capacitance. Per switch node it has 2.2
to 7.5 fF to ground and 1.6 to 10.1 fF between the two nodes of a bit
(bits 0 to 3), about 12 fF from VP and from VN to VSS and 7.3 fF from each
varactor gate to VSS. ``design/targets.toml`` carries these as the bank's
layout allowances, whose parts per µm of switch follow the wider switches.
The grouped netlist of the 6-finger bank holds 29 MOS lines for 126 fingers,
because the end fingers of each switch have other diffusion areas than the
inner ones.

Results
-------

``kick verify`` compares Q and C at every code, at both ends of VTUNE, at tt
and ss_hot with the AC admittance of the extracted cell
(doc/predicted_vs_ngspice.rst, section Capacitor bank at every code). At
ss_hot and B = 1111 the extracted bank on VDDT has Q 30.5 at VTUNE 0.2 V and
33.7 at 1.0 V, each at its own frequency near 4.6 GHz, so it meets the 30 of
design review R14 with little to spare (design review P2).
