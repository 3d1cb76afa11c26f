import math
import os
import tempfile
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from kick import bank as bank_model
from kick import classc, tank
from kick import ldo as ldo_model
from kick.errors import KickError
from kick.lut import load
from kick.project import project_file, project_root
from kick.spec import load_corners, number, read_toml, walk

FILES = {"SPEC": "signoff/vco.toml", "TARGETS": "design/targets.toml", "SIZES": "design/sizes.toml",
         "LUT": "build/lut"}                    # under the project root
NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"

# CAP_CMIM, AS THE KIT'S cornerCAP.lib AND capacitors_mod.lib
CMIM_AREA_F_PER_UM2 = {"typ": 1.5e-15, "bcs": 0.9 * 1.5e-15, "wcs": 1.1 * 1.5e-15}
CMIM_PERIMETER_F_PER_UM = 40e-18

# RPPD SHEET RESISTANCE, AS cornerRES.lib
RPPD_SHEET_OHM = {"typ": 260.0, "bcs": 234.0, "wcs": 286.0}

ANGLES = 96                                     # points of the class-C cycle
BISECTIONS = 48
AMPLITUDE_MAX_V = 2.0                           # per side, far above any class-C bound here
AMPLITUDE_STEPS = 40
VDDT_PASSES = 4                                 # of the core and regulator until VDDT holds


def __getattr__(name):
    # design.SIZES and the others name the files of the project of the moment, not of the installed copy
    if name in FILES:
        return project_file(FILES[name])
    raise AttributeError(f"module {__name__!r} has no attribute {name!r}")


# SPECIFICATION AND TARGETS
def load_spec(path=None):
    """Corners and rows of the signoff configuration with its included limits."""
    path = project_file(FILES["SPEC"], path)
    config = read_toml(path)
    include = config.get("include")
    if not isinstance(include, str):
        raise KickError(path, "include", "names no limits file")
    limits_path = project_root() / include if not Path(include).is_absolute() else Path(include)
    corners = load_corners(limits_path)
    rows = {}
    for source, data in ((limits_path, read_toml(limits_path)), (path, config)):
        for index, row in enumerate(data.get("spec", [])):
            name = row.get("name")
            if not isinstance(name, str):
                raise KickError(source, f"spec[{index}].name", "missing")
            bounds = {key: number(source, f"spec[{index}].{key}", row[key]) for key in ("min", "max") if key in row}
            rows[name] = dict(figure=row.get("figure"), source=str(source), at=row.get("at", {}), **bounds)
    return corners, rows


def row_bound(rows, name, key, source=None):
    row = rows.get(name)
    if row is None or key not in row:
        raise KickError(project_file(FILES["SPEC"], source), f"spec.{name}.{key}", "missing from the specification")
    return row[key]


def _field(data, path, dotted, positive=True, allow_zero=False):
    node = walk(data, path, dotted)
    if isinstance(node, list):
        if not node:
            raise KickError(path, dotted, "empty list")
        return [number(path, f"{dotted}[{i}]", value, positive=positive, allow_zero=allow_zero) for i, value in enumerate(node)]
    if isinstance(node, str):
        return node
    return number(path, dotted, node, positive=positive, allow_zero=allow_zero)


TARGET_FIELDS = [
    "hardest.corner", "hardest.f_hz", "hardest.rscale", "hardest.bank_q", "hardest.load_ohm", "hardest.margin",
    "regulated.amplitude_v",
    "tank.turns", "tank.widths_um", "tank.spacing_um", "tank.outer_max_um", "tank.l_budget_h", "tank.stated_cfix_f",
    "pair.l_um", "pair.finger_um", "pair.parts", "pair.widths_um", "pair.k_min", "pair.k_max",
    "coupling.sides_um",
    "layout.gate_vss_f_per_um", "layout.gate_tail_f_per_um", "layout.gate_gate_f_per_um", "layout.drain_ground_f_per_um",
    "layout.drain_drain_f_per_um", "layout.top_tank_wiring_f",
    "bias.vref_v", "bias.resistor_w_um", "bias.resistor_l_um", "bias.sheet_ohm",
    "tail.clamp_a", "tail.ibias_a", "tail.l_um", "tail.finger_um", "tail.mirror_fingers", "tail.capacitor_side_um",
    "tail.filter_l_um", "tail.switch_w_um", "tail.switch_l_um",
    "stress.limit_v",
    "bank.corner", "bank.f_low_hz", "bank.f_high_hz", "bank.vtune_min_v", "bank.vtune_max_v", "bank.fine_over_step",
    "bank.varactor_swing_v", "bank.q_margin", "bank.finger_um", "bank.switch_l_um", "bank.varactor_l_um",
    "bank.coupling_ratio", "bank.resistor_w_um", "bank.bias_resistor_l_um", "bank.gate_resistor_l_um",
    "bank.node_wiring_f", "bank.node_wiring_f_per_um", "bank.node_coupling_f", "bank.node_coupling_f_per_um",
    "bank.tank_wiring_f", "bank.gate_wiring_f", "bank.gate_tank_wiring_f", "bank.inverter_n_w_um",
    "bank.inverter_p_w_um",
]
# fields that may be zero
MAY_BE_ZERO = {"hardest.margin", "bank.q_margin", *bank_model.WIRING_FIELDS.values(),
               "layout.gate_vss_f_per_um", "layout.gate_tail_f_per_um", "layout.gate_gate_f_per_um",
               "layout.drain_ground_f_per_um", "layout.drain_drain_f_per_um", "layout.top_tank_wiring_f"}


def load_targets(path=None, corners=None):
    path = project_file(FILES["TARGETS"], path)
    data = read_toml(path)
    targets = {}
    for dotted in TARGET_FIELDS:
        targets[dotted] = _field(data, path, dotted, allow_zero=dotted in MAY_BE_ZERO)
    for dotted in ("hardest.corner", "bank.corner"):
        if corners is not None and targets[dotted] not in corners:
            raise KickError(path, dotted, f"unknown corner {targets[dotted]!r}")
    if not targets["bank.vtune_min_v"] < targets["bank.vtune_max_v"]:
        raise KickError(path, "bank.vtune_max_v", "must lie above bank.vtune_min_v")
    if not targets["bank.f_low_hz"] < targets["bank.f_high_hz"]:
        raise KickError(path, "bank.f_high_hz", "must lie above bank.f_low_hz")

    if not targets["pair.k_min"] < targets["pair.k_max"] <= 1:
        raise KickError(path, "pair.k_max", "must lie above pair.k_min and at most 1")
    for dotted in ("pair.parts", "tail.mirror_fingers"):
        if targets[dotted] != int(targets[dotted]):
            raise KickError(path, dotted, "must be a whole number")
    for width in targets["pair.widths_um"]:
        fingers = width / targets["pair.finger_um"] / targets["pair.parts"]
        if abs(fingers - round(fingers)) > 1e-9:
            raise KickError(path, "pair.widths_um", f"{width:g} um is no whole number of fingers in each part")

    # The spiral is sized here, so that every reader of the targets takes the drawn geometry.
    targets.update(size_spiral(targets, path))
    return targets


Q_HZ, Q_C = 5.2e9, 27.0                         # where the spiral's Q is compared


def size_spiral(targets, path):
    """The drawn spiral: of the candidate turns and widths at the budget's L, the highest Q within the outer diameter.

    inductor3 carries LC on the lower edge of its outermost turn and draws each turn's top crossing
    toward a next turn, so only an even number of turns conducts in every turn.
    """
    turns = targets["tank.turns"] if isinstance(targets["tank.turns"], list) else [targets["tank.turns"]]
    widths = targets["tank.widths_um"] if isinstance(targets["tank.widths_um"], list) else [targets["tank.widths_um"]]
    for count in turns:
        if count != int(count):
            raise KickError(path, "tank.turns", f"{count:g} is not a whole number")
        if count % 2:
            raise KickError(path, "tank.turns", f"{count:g}: inductor3 leaves its outermost turn open at an odd "
                            "number of turns")
    spacing, budget, outer_max = targets["tank.spacing_um"] * 1e-6, targets["tank.l_budget_h"], targets["tank.outer_max_um"]
    best = None
    for count in turns:
        for width in widths:
            try:
                inner = tank.spiral_inner_diameter_for_inductance_m(int(count), width * 1e-6, spacing, budget)
            except KickError as error:
                if error.field != "l_h":
                    raise
                continue                        # the PCell's least diameter already gives more
            geometry = (int(count), width * 1e-6, spacing, inner)
            outer = tank.spiral_outer_diameter_m(*geometry) * 1e6
            if outer > outer_max:
                continue
            q = tank.spiral_q(*geometry, Q_HZ, Q_C)
            if best is None or (q, -outer) > (best[0], -best[1]):
                best = (q, outer, geometry)
    if best is None:
        raise KickError(path, "tank", f"no candidate of {turns} turns and {widths} um reaches "
                        f"{budget * 1e9:.4g} nH within {outer_max:g} um")
    count, width, _, inner = best[2]
    return {"tank.turns": count, "tank.width_um": round(width * 1e6, 6), "tank.inner_diameter_um": round(inner * 1e6, 6)}


# DEVICES
def cmim_f(side_um, cap="typ"):
    return CMIM_AREA_F_PER_UM2[cap] * side_um ** 2 + CMIM_PERIMETER_F_PER_UM * 4 * side_um


@dataclass(frozen=True)
class Candidate:
    pair_w_um: float
    coupling_side_um: float
    vref_v: float


class Core:
    """Predicted figures of vco_core at one corner, from the gm/ID tables.

    The corner's vdd is the tank's supply: the centre tap, the bank's supply pin and the KICK level,
    which the regulator holds at VDDT (tank_corners).
    """

    def __init__(self, corner, targets, candidate, table=None, lut=None):
        self.corner = corner
        self.t = targets
        self.c = candidate
        self.table = table or load(NMOS, corner.name, folder=project_file(FILES["LUT"], lut))
        self.vdd = corner.vdd
        self.ibias = targets["tail.ibias_a"] * corner.ibias_scale
        self.tail_w = tail_width_um(targets)
        self.mirror_w = targets["tail.finger_um"] * targets["tail.mirror_fingers"]
        self.c_c = cmim_f(candidate.coupling_side_um, corner.cap)
        self._mirror_vgs = None

    def wiring(self, name):
        """Layout wiring capacitance of one gate or drain, which grows with the pair row."""
        return self.t[f"layout.{name}_f_per_um"] * self.c.pair_w_um

    # TAIL
    def mirror_vgs(self):
        """V_GS of the diode MR carrying IBIAS (V_DS = V_GS)."""
        if self._mirror_vgs is None:
            low, high = 0.05, 1.5
            for _ in range(BISECTIONS):
                middle = (low + high) / 2
                current = self.table.lookup("id", self.t["tail.l_um"], middle, middle, 0.0, self.mirror_w)
                low, high = (middle, high) if current < self.ibias else (low, middle)
            self._mirror_vgs = (low + high) / 2
        return self._mirror_vgs

    def tail_current(self, v_tail):
        return self.table.lookup("id", self.t["tail.l_um"], self.mirror_vgs(), v_tail, 0.0, self.tail_w)

    def tail_saturation_v(self):
        """Saturation voltage of the tail, 2 I_D / g_m at V_DS = V_GS."""
        bias = (self.t["tail.l_um"], self.mirror_vgs(), self.mirror_vgs(), 0.0, self.tail_w)
        return 2 * self.table.lookup("id", *bias) / self.table.lookup("gm", *bias)

    # KICK POINT
    def pair_current(self, vgs, vds, vsb):
        # Below V_GS 0 the current is negligible, and a drain above the grid only occurs while the
        # gate is low. The gate passes the grid's top only at amplitudes far above any solution.
        vgs = np.clip(vgs, 0.0, self.table.axes["vgs"][-1])
        vds = np.clip(vds, 0.0, self.table.axes["vds"][-1])
        return self.table.lookup("id", self.t["pair.l_um"], vgs, vds, vsb, self.c.pair_w_um)

    def kick_tail_v(self, gate_v=None):
        """Tail node at the KICK point: gates at VDD (or gate_v), drains at VDD, tail at its clamp."""
        gate = self.vdd if gate_v is None else gate_v
        low, high = 0.0, min(gate, self.vdd, self.table.axes["vsb"][-1])
        for _ in range(BISECTIONS):
            middle = (low + high) / 2
            pair = 2 * self.pair_current(gate - middle, self.vdd - middle, middle)
            low, high = (middle, high) if pair > self.tail_current(middle) else (low, middle)
        if high >= self.table.axes["vsb"][-1] - 1e-6:
            raise KickError(self.table.path, "vsb", f"the KICK tail node at {self.corner.name} lies above the "
                            f"table's V_SB range (to {self.table.axes['vsb'][-1]:g} V)")
        return (low + high) / 2

    def kick(self):
        v_tail = self.kick_tail_v()
        bias = (self.t["pair.l_um"], self.vdd - v_tail, self.vdd - v_tail, v_tail, self.c.pair_w_um)
        point = {name: self.table.lookup(name, *bias) for name in ("id", "gm", "gds", "cgs", "cgd", "cgg", "cdb")}
        c_gb = max(point["cgg"] - point["cgs"] - point["cgd"], 0.0)
        c_par = self.wiring("gate_vss") + self.wiring("gate_tail")
        k = classc.coupling_factor(self.c_c, point["cgs"], point["cgd"], c_gb, c_par, self.wiring("gate_gate"))
        gneg = classc.negative_conductance_s(point["gm"], k, point["gds"])
        return dict(vtail_v=v_tail, i_pair_a=2 * point["id"], gm_s=point["gm"], gds_s=point["gds"],
                    cgs_f=point["cgs"], cgd_f=point["cgd"], cgb_f=c_gb, cdb_f=point["cdb"], k=k, gneg_s=gneg)

    # TANK
    def spiral(self):
        t = self.t
        return (int(t["tank.turns"]), t["tank.width_um"] * 1e-6, t["tank.spacing_um"] * 1e-6, t["tank.inner_diameter_um"] * 1e-6)

    def pair_capacitance_diff_f(self, kick):
        """Differential capacitance the pair and C_c add across the tank."""
        k = kick["k"]
        side = kick["cdb_f"] + kick["cgd_f"] * (1 + k) + self.c_c * (1 - k) + self.wiring("drain_ground")
        return side / 2 + self.wiring("drain_drain")

    def stated_tank(self, kick, rscale=1.0):
        """Frequency and R_p of the stated tank (cfix, no bank loss) with this pair."""
        geometry = self.spiral()
        inductance = tank.spiral_inductance_wheeler_h(*geometry)
        c_spiral = tank.spiral_capacitance_f(*geometry) / 8
        c_total = self.t["tank.stated_cfix_f"] + self.pair_capacitance_diff_f(kick) + c_spiral
        f = tank.resonance_hz(inductance, c_total)
        r_p = tank.spiral_parallel_resistance_ohm(*geometry, f, self.corner.temp, rscale)
        return dict(f_hz=f, r_p_ohm=r_p, c_diff_f=c_total)

    def hardest_tank(self, kick):
        """R_p at the lowest code: the spiral at rscale, the bank at its required Q, the load."""
        geometry = self.spiral()
        f = self.t["hardest.f_hz"]
        omega = 2 * math.pi * f
        inductance = tank.spiral_inductance_wheeler_h(*geometry)
        c_total = tank.capacitance_for_f(inductance, f)
        c_bank = c_total - self.pair_capacitance_diff_f(kick) - tank.spiral_capacitance_f(*geometry) / 8
        r_inductor = tank.spiral_parallel_resistance_ohm(*geometry, f, self.corner.temp, self.t["hardest.rscale"])
        r_p = tank.tank_parallel_resistance_ohm(r_inductor, self.t["hardest.bank_q"], omega, c_bank, self.t["hardest.load_ohm"])
        return dict(f_hz=f, r_p_ohm=r_p, c_diff_f=c_total, c_bank_f=c_bank)

    def fixed_capacitance_diff_f(self, kick):
        """Everything across the tank but the bank: the pair, C_c, the wiring, the top cell's tank wiring and the spiral."""
        return (self.pair_capacitance_diff_f(kick) + self.t["layout.top_tank_wiring_f"]
                + tank.spiral_capacitance_f(*self.spiral()) / 8)

    def drain_slope_f_per_v(self, vref, k, v_tail):
        """d C / d VDD of the differential capacitance from the pair's drains at the class-C tail node.

        Each side holds C_db + C_gd (1 + k) + C_c (1 - k), and C_gd moves k as well, so a change of
        C_gd counts (1 + k)² times (k = (C_c - C_gd)/C_gate, d k/d C_gd = -(1 + k)/C_gate). The
        supply moves only V_DS, and both slopes are central differences of the tables 0.12 V either
        side of VDD.
        """
        def slopes(name):
            step = bank_model.SUPPLY_STEP_V
            values = [self.table.lookup(name, self.t["pair.l_um"], vref - v_tail, self.vdd + sign * step - v_tail,
                                        v_tail, self.c.pair_w_um) for sign in (1, -1)]
            return (values[0] - values[1]) / (2 * step)

        return (slopes("cdb") + (1 + k) ** 2 * slopes("cgd")) / 2

    # CLASS-C STEADY STATE
    def cycle(self, vref, k, a, v_tail):
        """One device's current over a cycle of its own drain, peak a per side."""
        theta = (np.arange(ANGLES) + 0.5) * 2 * math.pi / ANGLES
        drain = self.vdd + a * np.cos(theta)
        gate = vref - k * a * np.cos(theta)
        forward = self.pair_current(gate - v_tail, drain - v_tail, np.full_like(theta, v_tail))
        # Beyond the class-C bound the drain falls below the tail node, and the device conducts
        # backwards with its drain as the source.
        low = np.minimum(drain, v_tail)         # only where the drain is below the tail
        backward = -self.pair_current(gate - low, v_tail - low, np.clip(low, 0.0, None))
        return theta, np.where(drain >= v_tail, forward, backward)

    def classc_tail(self, vref, k, a):
        """Tail node where the pair's average current equals the tail's."""
        def excess(v_tail):
            _, current = self.cycle(vref, k, a, v_tail)
            return 2 * current.mean() - self.tail_current(v_tail)

        high = min(max(vref + k * a, 0.02), self.vdd, self.table.axes["vsb"][-1])
        if excess(high) > 0:
            raise KickError(self.table.path, "vsb", f"the class-C tail node at {self.corner.name} lies above the "
                            f"table's V_SB range (to {self.table.axes['vsb'][-1]:g} V)")
        if excess(0.0) <= 0:
            return 0.0
        return brentq(excess, 0.0, high, xtol=1e-6)

    def classc(self, vref, k, r_p):
        """Differential amplitude where the pair's fundamental current times R_p gives it back."""
        def solve(a):
            v_tail = self.classc_tail(vref, k, a)
            theta, current = self.cycle(vref, k, a, v_tail)
            fundamental = -2 * (current * np.cos(theta)).mean()
            return fundamental * r_p - 2 * a, v_tail, current

        # Class-C bias can hold a large oscillation that a small one could not start, so the
        # steady state is the largest amplitude where the pair's drive falls to the tank's loss.
        grid = np.linspace(AMPLITUDE_MAX_V / AMPLITUDE_STEPS, AMPLITUDE_MAX_V, AMPLITUDE_STEPS)
        drive = [solve(a)[0] for a in grid]
        if drive[-1] > 0:
            raise KickError("relation classc", "amplitude", f"above {2 * grid[-1]:g} V differential at {self.corner.name}")
        above = [i for i, value in enumerate(drive) if value > 0]
        if not above:
            return dict(amplitude_v=0.0, vtail_v=self.classc_tail(vref, k, grid[0]), i_pair_a=0.0, peak_a=0.0)
        a = brentq(lambda a: solve(a)[0], grid[above[-1]], grid[above[-1] + 1], xtol=1e-5)
        _, v_tail, current = solve(a)
        return dict(amplitude_v=2 * a, vtail_v=v_tail, i_pair_a=2 * current.mean(), peak_a=float(current.max()))

    def balance(self, vref, k, amplitude_v):
        """The class-C balance at a differential amplitude, from the tables."""
        a = amplitude_v / 2
        v_sat = self.tail_saturation_v()
        clamp = self.tail_current(self.mirror_vgs())
        # peak of a cosine pulse of the clamp's average, at the conduction angle of the gate swing
        angle = classc.conduction_angle_rad(vref, self.table.lookup("vth", self.t["pair.l_um"], 0.5, self.vdd - v_sat, v_sat),
                                            k, a, v_sat)
        peak = classc.peak_pulse_current_a(clamp / 2, angle)
        vgs_peak = self.table.vgs_for_current(peak, self.t["pair.l_um"], self.vdd - a - v_sat, v_sat, self.c.pair_w_um)
        return dict(margin_v=classc.classc_balance_v(vref, k, a, vgs_peak, v_sat), vgs_peak_v=vgs_peak,
                    vdsat_tail_v=v_sat, conduction_angle_rad=angle)


def tail_width_um(targets):
    ratio = targets["tail.clamp_a"] / targets["tail.ibias_a"]
    fingers = round(ratio * targets["tail.mirror_fingers"])
    return fingers * targets["tail.finger_um"]


# EVALUATION
def evaluate(candidate, corners, targets, tables, rows):
    """Every predicted figure of a candidate at every corner and at the hardest point."""
    result = {"corners": {}}
    for name, corner in corners.items():
        core = Core(corner, targets, candidate, tables[name])
        kick = core.kick()
        nominal, lowq = core.stated_tank(kick), core.stated_tank(kick, targets["hardest.rscale"])
        run_nominal = core.classc(candidate.vref_v, kick["k"], nominal["r_p_ohm"])
        run_lowq = core.classc(candidate.vref_v, kick["k"], lowq["r_p_ohm"])
        regulated = targets["regulated.amplitude_v"]
        balance = core.balance(candidate.vref_v, kick["k"], regulated)
        stress = classc.device_stress_v(corner.vdd, candidate.vref_v, regulated / 2, kick["k"])
        result["corners"][name] = dict(
            vtail_kick_v=kick["vtail_v"], gneg_kick_ms=kick["gneg_s"] * 1e3, gm_kick_ms=kick["gm_s"] * 1e3,
            gds_kick_ms=kick["gds_s"] * 1e3, k=kick["k"], i_kick_ma=kick["i_pair_a"] * 1e3,
            f_stated_ghz=nominal["f_hz"] / 1e9, r_p_stated_ohm=nominal["r_p_ohm"], r_p_stated_lowq_ohm=lowq["r_p_ohm"],
            loop_gain_stated=classc.startup_loop_gain(kick["gneg_s"], lowq["r_p_ohm"]),
            swing_stated_v=min(run_nominal["amplitude_v"], run_lowq["amplitude_v"]),
            i_core_stated_ma=max(run_nominal["i_pair_a"], run_lowq["i_pair_a"]) * 1e3,
            vtail_classc_v=run_lowq["vtail_v"],
            balance_margin_v=balance["margin_v"], vgs_peak_v=balance["vgs_peak_v"], vdsat_tail_v=balance["vdsat_tail_v"],
            stress_gate_drain_v=stress.gate_drain_v,
        )
        if name == targets["hardest.corner"]:
            hardest = core.hardest_tank(kick)
            run = core.classc(candidate.vref_v, kick["k"], hardest["r_p_ohm"])
            result["hardest"] = dict(
                corner=name, f_ghz=hardest["f_hz"] / 1e9, r_p_ohm=hardest["r_p_ohm"], c_bank_f=hardest["c_bank_f"],
                loop_gain=classc.startup_loop_gain(kick["gneg_s"], hardest["r_p_ohm"]),
                swing_v=run["amplitude_v"], i_pair_ma=run["i_pair_a"] * 1e3, vtail_classc_v=run["vtail_v"],
                tau_ns=classc.growth_time_constant_s(kick["gneg_s"], hardest["r_p_ohm"], hardest["c_diff_f"]) * 1e9
                if classc.startup_loop_gain(kick["gneg_s"], hardest["r_p_ohm"]) > 1 else math.inf,
            )
    return result


def tank_corners(corners, vddt_v):
    """The corners with the tank's supply in place of VDD: the centre tap, the bank and KICK sit on VDDT."""
    return {name: replace(corner, vdd=vddt_v) for name, corner in corners.items()}


# BANK
def pushing_supply(rows, source=None):
    """The supply at which the pushing row is judged, from its `at`."""
    row = rows.get("pushing")
    at = row.get("at") if row else None
    vdd = at.get("vdd") if isinstance(at, dict) else None
    if isinstance(vdd, bool) or not isinstance(vdd, (int, float)) or not vdd > 0:
        raise KickError(project_file(FILES["SPEC"], source), "spec.pushing.at.vdd",
                        f"not one positive supply: {vdd!r}")
    return float(vdd)


def characterise_bank(tank_at, targets, folder):
    """The bank's devices at each corner, with the off switches' nodes about the tank's supply."""
    return {name: bank_model.characterise(corner, targets, folder) for name, corner in tank_at.items()}


def fixed_capacitances(candidate, corners, targets, tables):
    return {name: Core(corner, targets, candidate, tables[name]).fixed_capacitance_diff_f(
        Core(corner, targets, candidate, tables[name]).kick()) for name, corner in corners.items()}


def evaluate_bank(the_bank, candidate, tank_at, targets, tables, devices, predicted, line_v_per_v):
    """The bank's band, overlap, Q, loop gain at B = 1111, df/dVDDT and pushing at every corner.

    tank_at holds the corners with the tank's supply VDDT as vdd. Pushing is df/dVDDT times the
    regulator's line sensitivity dVDDT/dVDD of line_v_per_v.
    """
    t = targets
    vtune = (t["bank.vtune_min_v"], t["bank.vtune_max_v"])
    middle = (vtune[0] + vtune[1]) / 2
    swing = t["bank.varactor_swing_v"]
    top = bank_model.CODES - 1
    result = {}
    for name, corner in tank_at.items():
        core = Core(corner, t, candidate, tables[name])
        kick = core.kick()
        fixed = core.fixed_capacitance_diff_f(kick)
        geometry = core.spiral()
        inductance = tank.spiral_inductance_wheeler_h(*geometry)
        devices_here = devices[name]

        def f_of(code, vt, amplitude=swing):
            return bank_model.frequency_hz(the_bank, devices_here, corner, bank_model.State(code, vt), inductance,
                                           fixed, amplitude)

        f_low, f_high = f_of(top, vtune[1]), f_of(0, vtune[0])
        ranges = [(f_of(code, vtune[1]), f_of(code, vtune[0])) for code in (0, 1)]

        # LOOP GAIN AT B = 1111 WITH THE BANK'S LOSS, SMALL-SIGNAL AS THE CORE BENCH
        state = bank_model.State(top, vtune[1])
        f_small = f_of(top, vtune[1], 0.0)
        c_bank, q_bank = bank_model.capacitance_q(the_bank, devices_here, corner, state, f_small)
        r_bank = tank.capacitor_parallel_resistance_ohm(2 * math.pi * f_small, c_bank, q_bank)
        gains = {}
        for label, rscale in (("nominal", 1.0), ("lowq", t["hardest.rscale"])):
            r_inductor = tank.spiral_parallel_resistance_ohm(*geometry, f_small, corner.temp, rscale)
            gains[label] = classc.startup_loop_gain(kick["gneg_s"], tank.parallel_resistance_ohm(r_inductor, r_bank))

        # df/dVDDT FROM THE DRAINS AND THE OFF SWITCHES' NODES, AND PUSHING THROUGH THE REGULATOR
        slope = core.drain_slope_f_per_v(candidate.vref_v, kick["k"], predicted["corners"][name]["vtail_classc_v"])
        sensitivity = {code: bank_model.pushing_mhz_per_v(the_bank, devices_here, corner, bank_model.State(code, middle),
                                                          inductance, fixed, slope)
                       for code in (0, bank_model.CODES // 2)}
        f_p = bank_model.frequency_hz(the_bank, devices_here, corner, bank_model.State(0, middle), inductance, fixed)
        largest = max(abs(value) for value in sensitivity.values())
        result[name] = dict(
            f_low_ghz=f_low / 1e9, f_high_ghz=f_high / 1e9, range_pct=tank.tuning_range_pct(f_low, f_high),
            overlap_pct=bank_model.overlap_pct(*ranges),
            q_b1111=bank_model.hardest_q(the_bank, devices_here, corner, t, inductance, fixed),
            f_b1111_small_ghz=f_small / 1e9, c_b1111_f=c_bank, q_b1111_small=q_bank,
            loop_gain_b1111=min(gains.values()), loop_gain_b1111_nominal=gains["nominal"],
            loop_gain_b1111_lowq=gains["lowq"],
            df_dvddt_b0000_mhz_per_v=sensitivity[0], df_dvddt_b1000_mhz_per_v=sensitivity[bank_model.CODES // 2],
            df_dvddt_drain_mhz_per_v=-f_p / (2 * tank.capacitance_for_f(inductance, f_p)) * slope / 1e6,
            df_dvddt_mhz_per_v=largest, line_v_per_v=line_v_per_v[name],
            pushing_mhz_per_v=largest * line_v_per_v[name],
        )
    return result


# SEARCH
def kick_screen(corner, targets, table, pair_w_um, coupling_side_um):
    """Loop gain and k at the hardest point at the KICK bias, without the class-C solve."""
    core = Core(corner, targets, Candidate(pair_w_um, coupling_side_um, targets["bias.vref_v"][0]), table)
    kick = core.kick()
    hardest = core.hardest_tank(kick)
    return classc.startup_loop_gain(kick["gneg_s"], hardest["r_p_ohm"]), kick["k"], core


def choose(corners, targets, tables, rows, echo=print):
    """Smallest pair and coupling capacitor for the hardest loop gain, then the lowest VREF for its swing."""
    margin = 1 + targets["hardest.margin"]
    loop_gain_min = row_bound(rows, "startup_margin", "min") * margin
    swing_min = row_bound(rows, "swing", "min") * margin
    hardest_corner = corners[targets["hardest.corner"]]
    table = tables[hardest_corner.name]

    pair = None
    for width in targets["pair.widths_um"]:
        for side in targets["coupling.sides_um"]:
            loop_gain, k, _ = kick_screen(hardest_corner, targets, table, width, side)
            fits = targets["pair.k_min"] <= k <= targets["pair.k_max"]
            echo(f"kick size: pair {width:g} um, C_c {side:g} um: hardest loop gain {loop_gain:.3f}, k {k:.3f}"
                 + ("" if fits else " (k outside the target range)"))
            if fits and loop_gain >= loop_gain_min:
                pair = (width, side)
                break
        if pair:
            break
    if pair is None:
        raise KickError(project_file(FILES["TARGETS"]), "pair.widths_um",
                        f"no candidate reaches a hardest loop gain of {loop_gain_min:.3f} "
                        f"with k inside {targets['pair.k_min']:g} to {targets['pair.k_max']:g}")

    for vref in targets["bias.vref_v"]:
        candidate = Candidate(pair[0], pair[1], vref)
        core = Core(hardest_corner, targets, candidate, table)
        kick = core.kick()
        swing = core.classc(vref, kick["k"], core.hardest_tank(kick)["r_p_ohm"])["amplitude_v"]
        echo(f"kick size: VREF {vref:g} V: hardest swing {swing:.3f} V")
        if swing >= swing_min:
            return candidate, dict(loop_gain_min=loop_gain_min, swing_min_v=swing_min)
    raise KickError(project_file(FILES["TARGETS"]), "bias.vref_v",
                    f"no VREF reaches a hardest swing of {swing_min:.3f} V")


# SIZES FILE
def sizes_of(candidate, targets):
    t = targets
    pair_fingers = int(round(candidate.pair_w_um / t["pair.finger_um"]))
    tail_w = tail_width_um(t)
    side = candidate.coupling_side_um
    resistor_r = t["bias.sheet_ohm"] * t["bias.resistor_l_um"] / t["bias.resistor_w_um"]
    return {
        "pair": dict(instances="M1 M2", model=NMOS, w_um=candidate.pair_w_um, l_um=t["pair.l_um"],
                     fingers=pair_fingers, parts=int(t["pair.parts"])),
        "coupling": dict(instances="CC1 CC2", model="cap_cmim", w_um=side, l_um=side, c_f=cmim_f(side)),
        "bias_resistor": dict(instances="RB1 RB2", model="rppd", w_um=t["bias.resistor_w_um"],
                              l_um=t["bias.resistor_l_um"], r_ohm=resistor_r),
        "tail_capacitor": dict(instances="CT", model="cap_cmim", w_um=t["tail.capacitor_side_um"],
                               l_um=t["tail.capacitor_side_um"], c_f=cmim_f(t["tail.capacitor_side_um"])),
        "tail": dict(instances="MT", model=NMOS, w_um=tail_w, l_um=t["tail.l_um"],
                     fingers=int(round(tail_w / t["tail.finger_um"]))),
        "mirror": dict(instances="MR", model=NMOS, w_um=t["tail.finger_um"] * t["tail.mirror_fingers"],
                       l_um=t["tail.l_um"], fingers=int(t["tail.mirror_fingers"])),
        "filter": dict(instances="RF", model="rppd", w_um=t["bias.resistor_w_um"], l_um=t["tail.filter_l_um"],
                       r_ohm=t["bias.sheet_ohm"] * t["tail.filter_l_um"] / t["bias.resistor_w_um"]),
        "switch": dict(instances="MOFF", model=NMOS, w_um=t["tail.switch_w_um"], l_um=t["tail.switch_l_um"], fingers=1),
    }


def tank_of(targets):
    t = targets
    geometry = (int(t["tank.turns"]), t["tank.width_um"] * 1e-6, t["tank.spacing_um"] * 1e-6, t["tank.inner_diameter_um"] * 1e-6)
    wheeler = tank.spiral_inductance_wheeler_h(*geometry)
    sheet = tank.spiral_inductance_current_sheet_h(*geometry)
    return dict(turns=int(t["tank.turns"]), width_um=t["tank.width_um"], spacing_um=t["tank.spacing_um"],
                inner_diameter_um=t["tank.inner_diameter_um"], l_wheeler_h=wheeler, l_current_sheet_h=sheet,
                q_5g2_27c=tank.spiral_q(*geometry, Q_HZ, Q_C))


def toml_value(value):
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    value = float(value)
    if not math.isfinite(value):
        return "inf" if value > 0 else "-inf"
    return f"{value:.6g}" if "e" in f"{value:.6g}" or "." in f"{value:.6g}" else f"{value:.6g}.0"


def render(sizes, tank_sizes, candidate, predicted, bounds, targets, command, bank_sizes=None, bank_summary=None,
           bank_predicted=None, ldo_sizes=None, ldo_summary=None, ldo_predicted=None):
    lines = [f"# Written by `{command}` (src/kick/design.py) from signoff/vco.toml and design/targets.toml.",
             "# Change the targets and run it again. The schematic (kick apply) and the layout generator read it.", ""]

    def table(name, values, comment=None):
        lines.append(f"[{name}]" + (f"  # {comment}" if comment else ""))
        for key, value in values.items():
            lines.append(f"{key} = {toml_value(value)}")
        lines.append("")

    table("command", dict(line=command, tables="build/lut"))
    for name, values in sizes.items():
        table(f"vco_core.{name}", values)
    table("vco_core.bias", dict(vref_v=candidate.vref_v), "VREF, the class-C gate bias")
    for name, values in (bank_sizes or {}).items():
        table(f"cap_bank.{name}", values)
    table("tank", tank_sizes, "the drawn spiral")
    table("bank", dict(q_min_b1111=targets["hardest.bank_q"], **(bank_summary or {})),
          "the bank's Q that B = 1111 needs at ss_hot, and what the sized bank gives")
    table("hardest", {**predicted["hardest"], **bounds}, "ss_hot, B = 1111, inductor R raised by a third")
    for name, values in predicted["corners"].items():
        table(f"predicted.{name}", values, "the KICK point, and class-C on the stated tank of the benches")
    for name, values in (bank_predicted or {}).items():
        table(f"predicted_bank.{name}", values, "the band on vco, the loop gain on vco_core with cap_bank and the stated inductor")
    for name, values in (ldo_sizes or {}).items():
        table(f"ldo.{name}", values)
    if ldo_summary:
        table("regulator", ldo_summary, "the tank supply VDDT and the currents of the ldo bench")
    for name, values in (ldo_predicted or {}).items():
        table(f"predicted_ldo.{name}", values, "the ldo bench's figures at the corner's supply")
    return "\n".join(lines)


def write_atomic(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=path.name, suffix=".part")
    with os.fdopen(handle, "w") as stream:
        stream.write(text)
    os.replace(temporary, path)


def size(spec=None, targets_path=None, out=None, lut=None, command="kick size", echo=print):
    spec = project_file(FILES["SPEC"], spec)
    out = project_file(FILES["SIZES"], out)
    lut = project_file(FILES["LUT"], lut)
    targets_path = project_file(FILES["TARGETS"], targets_path)
    corners, rows = load_spec(spec)
    targets = load_targets(targets_path, corners)
    tables = {name: load(NMOS, name, folder=lut) for name in corners}
    tank_sizes = tank_of(targets)
    t = {**targets, **ldo_model.read_targets(read_toml(targets_path), targets_path)}
    ldo_tables = {name: {NMOS: tables[name], PMOS: load(PMOS, name, folder=lut)} for name in corners}
    pushing_vdd = pushing_supply(rows, spec)
    if abs(pushing_vdd - bank_model.SUPPLY_STEP_V - t["ldo.vdd_min_v"]) > 1e-9:
        raise KickError(targets_path, "ldo.vdd_min_v", f"{t['ldo.vdd_min_v']:g} V, but the pushing row's lowest "
                        f"supply is {pushing_vdd - bank_model.SUPPLY_STEP_V:g} V; the line sensitivity that "
                        "carries the pushing is taken from there")

    # CORE AND REGULATOR ON THE TANK'S SUPPLY
    # VDDT follows from the class-C floor of the core's prediction, which is made on VDDT: the first
    # pass stands on the corner's VDD, and each next on the VDDT that the one before chose.
    tank_at = corners
    for _ in range(VDDT_PASSES):
        candidate, bounds = choose(tank_at, targets, tables, rows, echo)
        predicted = evaluate(candidate, tank_at, targets, tables, rows)
        regulator, details = ldo_model.size_regulator(t, corners, ldo_tables, candidate.vref_v, predicted["corners"],
                                                      row_bound(rows, "ldo_phase_margin", "min", spec),
                                                      targets_path, echo)
        if all(corner.vdd == regulator.vddt_v for corner in tank_at.values()):
            break
        echo(f"kick size: VDDT {regulator.vddt_v:.4g} V; the core again on it")
        tank_at = tank_corners(corners, regulator.vddt_v)
    else:
        raise KickError(targets_path, ldo_model.RATIO_FIELD, f"VDDT did not settle in {VDDT_PASSES} passes")
    ldo_predicted = ldo_model.predict(regulator, t, corners, ldo_tables)
    echo(f"kick size: VDDT {regulator.vddt_v:.4g} V, pass device {regulator.pass_w_um:g} um, "
         f"C_c of {regulator.miller_units} units")

    # BANK ON VDDT
    devices = characterise_bank(tank_at, targets, Path(lut).parent / "size")
    fixed = fixed_capacitances(candidate, tank_at, targets, tables)
    inductance = tank.spiral_inductance_wheeler_h(*Core(tank_at[targets["bank.corner"]], targets, candidate,
                                                         tables[targets["bank.corner"]]).spiral())
    q_min = targets["hardest.bank_q"] * (1 + targets["bank.q_margin"])
    the_bank = bank_model.size_bank(targets, tank_at, devices, inductance, fixed, q_min, echo)
    line = {name: values["line_v_per_v"] for name, values in ldo_predicted.items()}
    bank_predicted = evaluate_bank(the_bank, candidate, tank_at, targets, tables, devices, predicted, line)
    hardest = tank_at[targets["hardest.corner"]]
    summary = dict(q_b1111=bank_predicted[hardest.name]["q_b1111"],
                   on_off_ratio=bank_model.on_off_ratio(the_bank, devices[targets["bank.corner"]],
                                                        tank_at[targets["bank.corner"]]))

    text = render(sizes_of(candidate, targets), tank_sizes, candidate, predicted, bounds, targets, command,
                  bank_model.sizes_of(the_bank, targets), summary, bank_predicted,
                  ldo_model.sizes_of(regulator, details, t), ldo_model.summary_of(regulator, details, t),
                  ldo_predicted)
    write_atomic(out, text)
    echo(f"kick size: wrote {out}")
    return predicted


# COMMAND
def add_arguments(parser):
    parser.add_argument("--spec", help=f"signoff configuration with the limits (default {FILES['SPEC']})")
    parser.add_argument("--targets", help=f"design targets (default {FILES['TARGETS']})")
    parser.add_argument("--out", help=f"sizes file to write (default {FILES['SIZES']})")
    parser.add_argument("--lut", help=f"folder of the gm/ID tables (default {FILES['LUT']})")


def run(args):
    project_root()                              # outside a project nothing is read or written
    size(args.spec, args.targets, args.out, args.lut)
