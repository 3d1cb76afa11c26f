#!/usr/bin/env python3
import argparse
import math
import resource
import time
import tomllib
from pathlib import Path

from kick import design, simulate, sweep
from kick.lut import load

ROOT = Path(__file__).resolve().parents[1]

# Loop gain at the hardest point from an AC run: the pair, its fingers written as Magic extracts
# them, with the layout allowances of the targets against the
# hardest tank (spiral at rscale, the bank's capacitance with its Q as a series resistor, the load).
DECK = """* pair width search at the hardest point
{header}
.include {models}/inductor3.lib
.subckt pair VP VN VCBS TAIL VSS
XM1 VP G1 TAIL VSS sg13_lv_nmos w={finger}u l={l}u ng=1 m={ng} {extracted}
XM2 VN G2 TAIL VSS sg13_lv_nmos w={finger}u l={l}u ng=1 m={ng} {extracted}
XCC1 G1 VN cap_cmim w={side}e-6 l={side}e-6
XCC2 G2 VP cap_cmim w={side}e-6 l={side}e-6
RB1 VCBS G1 1e6
RB2 VCBS G2 1e6
Cg1 G1 VSS {gate_ground}
Cg2 G2 VSS {gate_ground}
Cgg G1 G2 {gate_gate}
Cd1 VP VSS {drain_ground}
Cd2 VN VSS {drain_ground}
Cdd VP VN {drain_drain}
.ends

Vdd vdd 0 {{vdd}}
Vtail tail 0 {vtail}
Vp vp vdd dc 0 ac 0.5
Vn vn vdd dc 0 ac 0.5 180
Xdut vp vn vdd tail 0 pair
Vpt vpt vdd dc 0 ac 0.5
Vnt vnt vdd dc 0 ac 0.5 180
Xspiral vpt vdd vnt 0 inductor3 w=10u s=2.1u d=288.09u nr_r=2 rscale={rscale}
Cbank vpt nb {c_bank}
Rbank nb vnt {r_bank}
Rload vpt vnt {r_load}

.control
ac lin 201 3.5g 5.5g
let y_pair = (i(vn) - i(vp)) / 2
let y_tank = (i(vnt) - i(vpt)) / 2
let b_sum = imag(y_pair + y_tank)
meas ac f_res when b_sum=0
let g_pair = real(y_pair)
let g_tank = real(y_tank)
meas ac g_neg find g_pair at=f_res
meas ac g_loss find g_tank at=f_res
let loop_gain = (0 - g_neg) / g_loss
print loop_gain f_res
.endc
.end
"""


def cpu_seconds():
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def ngspice_loop_gain(corner, targets, width, side, v_tail, c_bank, folder):
    omega = 2 * math.pi * targets["hardest.f_hz"]
    text = DECK.format(
        header=simulate.corner_header(corner), models=ROOT / "models", finger=targets["pair.finger_um"],
        extracted=sweep.finger(targets["pair.finger_um"]), l=targets["pair.l_um"],
        ng=int(round(width / targets["pair.finger_um"])), side=side,
        gate_ground=(targets["layout.gate_vss_f_per_um"] + targets["layout.gate_tail_f_per_um"]) * width,
        gate_gate=targets["layout.gate_gate_f_per_um"] * width, drain_ground=targets["layout.drain_ground_f_per_um"] * width,
        drain_drain=targets["layout.drain_drain_f_per_um"] * width, vtail=v_tail, rscale=targets["hardest.rscale"],
        c_bank=c_bank, r_bank=1 / (targets["hardest.bank_q"] * omega * c_bank), r_load=targets["hardest.load_ohm"])
    deck = folder / f"pair_{width:g}.sp"
    deck.write_text(text)
    return simulate.printed(simulate.run(deck, folder))["loop_gain"]


def main():
    parser = argparse.ArgumentParser(description="kick's table search for the pair width against an ngspice-in-the-loop search")
    parser.add_argument("--folder", default="build/bench_sizing")
    args = parser.parse_args()
    folder = Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)

    corners, rows = design.load_spec()
    targets = design.load_targets(corners=corners)
    corner = corners[targets["hardest.corner"]]
    sizes = tomllib.loads(design.SIZES.read_text())
    side = sizes["vco_core"]["coupling"]["w_um"]
    goal = design.row_bound(rows, "startup_margin", "min") * (1 + targets["hardest.margin"])
    table = load(design.NMOS, corner.name)

    # TABLES
    start_cpu, start_wall = cpu_seconds(), time.perf_counter()
    tool = {}
    for width in targets["pair.widths_um"]:
        tool[width], _, core = design.kick_screen(corner, targets, table, width, side)
        if tool[width] >= goal:
            break
    tool_cpu, tool_wall = cpu_seconds() - start_cpu, time.perf_counter() - start_wall

    # NGSPICE IN THE LOOP
    # The tail is held at the tool's KICK voltage of each width, so both searches see the same bias.
    start_cpu, start_wall = cpu_seconds(), time.perf_counter()
    spice = {}
    for width in targets["pair.widths_um"]:
        # the bank capacitance that brings this pair to 4.4 GHz, as the tool asks for it
        core = design.Core(corner, targets, design.Candidate(width, side, 0.6), table)
        kick = core.kick()
        c_bank = core.hardest_tank(kick)["c_bank_f"]
        spice[width] = ngspice_loop_gain(corner, targets, width, side, kick["vtail_v"], c_bank, folder)
        if spice[width] >= goal:
            break
    spice_cpu, spice_wall = cpu_seconds() - start_cpu, time.perf_counter() - start_wall

    print(f"goal: hardest loop gain at least {goal:.3f}, C_c {side:g} um")
    for width in targets["pair.widths_um"]:
        if width in tool or width in spice:
            print(f"  pair {width:g} um: tables {tool.get(width, float('nan')):.3f}, ngspice {spice.get(width, float('nan')):.3f}")
    print(f"answer: tables {max(tool):g} um, ngspice {max(spice):g} um, difference {max(spice) - max(tool):g} um")
    print(f"time: tables {tool_cpu:.2f} CPU s ({tool_wall:.2f} s wall), ngspice {spice_cpu:.2f} CPU s "
          f"({spice_wall:.2f} s wall), ratio {spice_cpu / tool_cpu:.1f} in CPU time")


if __name__ == "__main__":
    main()
