import cmath
import math
from dataclasses import dataclass

import numpy as np

from kick.errors import KickError
from kick.spec import number, walk

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
BOLTZMANN = 1.380649e-23
CMIM_AREA_F_PER_UM2 = {"typ": 1.5e-15, "bcs": 0.9 * 1.5e-15, "wcs": 1.1 * 1.5e-15}
CMIM_PERIMETER_F_PER_UM = 40e-18
RPPD_SHEET_OHM = {"typ": 260.0, "bcs": 234.0, "wcs": 286.0}
RESISTOR_GRID_UM = 0.1
LINE_STEP_V = 0.12                              # the ldo bench's supply steps
NOISE_HZ = 1e6
FREQUENCIES = np.logspace(1, 10, 1801)          # the ldo bench's AC sweep, 200 points a decade
BISECTIONS = 60

# FIELDS OF design/targets.toml [ldo]
FIELDS = (
    "ldo.vdd_min_v", "ldo.dropout_min_v", "ldo.class_c_margin", "ldo.gate_min_v", "ldo.pass_l_um",
    "ldo.pass_finger_um", "ldo.pass_margin", "ldo.divider_current_a", "ldo.divider_w_um", "ldo.i_steady_a",
    "ldo.tail_current_a", "ldo.pair_w_um", "ldo.pair_l_um", "ldo.pair_fingers", "ldo.mirror_p_w_um",
    "ldo.mirror_p_fingers", "ldo.mirror_n_w_um", "ldo.mirror_n_fingers", "ldo.mirror_l_um",
    "ldo.degeneration_n_v", "ldo.degeneration_p_v", "ldo.resistor_w_um", "ldo.capacitor_side_um",
    "ldo.output_units", "ldo.feedforward_units", "ldo.separation", "ldo.zero_over_ugf",
    "ldo.enable_w_um", "ldo.pullup_w_um", "ldo.switch_l_um", "ldo.pair_vds_v", "ldo.corner", "ldo.pm_margin_deg",
)
RATIO_FIELD = "ldo.divider_units"               # candidates [upper, lower] of the divider, in units


def cmim_f(side_um, cap="typ"):
    return CMIM_AREA_F_PER_UM2[cap] * side_um ** 2 + CMIM_PERIMETER_F_PER_UM * 4 * side_um


def rppd_ohm(w_um, l_um, res="typ"):
    return round(RPPD_SHEET_OHM[res] * l_um / w_um, 6)


def resistor_l_um(r_ohm, w_um):
    """Length on the 0.1 um grid of an rppd of width w_um and resistance r_ohm at the typical sheet."""
    return round(round(r_ohm * w_um / RPPD_SHEET_OHM["typ"] / RESISTOR_GRID_UM) * RESISTOR_GRID_UM, 6)


# THE REGULATOR
@dataclass(frozen=True)
class Regulator:
    vref_v: float
    upper_units: int
    lower_units: int
    pass_w_um: float
    tail_ohm: float
    degeneration_n_ohm: float
    degeneration_p_ohm: float
    zero_ohm: float
    miller_units: int
    unit_ohm: float

    @property
    def ratio(self):
        return (self.upper_units + self.lower_units) / self.lower_units

    @property
    def vddt_v(self):
        return self.vref_v * self.ratio


def choose_vddt(targets, vref_v, class_c_floor_v, source):
    """The highest divider ratio whose VDDT leaves the dropout and clears the class-C floor at every corner."""
    t = targets
    candidates = sorted(t[RATIO_FIELD], key=lambda units: (units[0] + units[1]) / units[1], reverse=True)
    floor = max(class_c_floor_v.values())
    for upper, lower in candidates:
        vddt = vref_v * (upper + lower) / lower
        if t["ldo.vdd_min_v"] - vddt >= t["ldo.dropout_min_v"] and vddt >= floor:
            return upper, lower
    raise KickError(source, RATIO_FIELD, f"no ratio leaves {t['ldo.dropout_min_v']:g} V of dropout at "
                    f"{t['ldo.vdd_min_v']:g} V above the class-C floor of {floor:.4g} V")


def class_c_floor_v(vref_v, amplitude_side_v, k, vth_v, margin):
    """Lowest tank supply at which the regulated amplitude stays below the class-C bound (VDD - V_B + V_th)/(1 + k)."""
    return amplitude_side_v * (1 + k) * (1 + margin) + vref_v - vth_v


def clamp_a(targets, corner):
    return targets["tail.clamp_a"] * corner.ibias_scale


def pass_width_um(targets, corner, table, vddt_v):
    """Whole fingers of the pass device that carry the clamp and the divider at VDD_min with the gate at gate_min."""
    t = targets
    need = (clamp_a(t, corner) + t["ldo.divider_current_a"]) * (1 + t["ldo.pass_margin"])
    vsg = t["ldo.vdd_min_v"] - t["ldo.gate_min_v"]
    per_um = table.lookup("id", t["ldo.pass_l_um"], vsg, t["ldo.vdd_min_v"] - vddt_v, 0.0)
    fingers = math.ceil(need / per_um / t["ldo.pass_finger_um"] - 1e-9)
    return fingers * t["ldo.pass_finger_um"]


def tail_point(targets, table, vref_v, tail_ohm):
    """Tail node voltage and current of the input pair on its resistor: V_GS(I/2, V_SB = V_TS) + V_TS = VREF."""
    from scipy.optimize import brentq

    t = targets

    def excess(vts):
        current = vts / tail_ohm / 2
        vgs = table.vgs_for_current(current, t["ldo.pair_l_um"], t["ldo.pair_vds_v"], vts, t["ldo.pair_w_um"])
        return vgs + vts - vref_v

    vts = brentq(excess, 0.02, vref_v - 0.15, xtol=1e-7)
    return vts, vts / tail_ohm


def tail_resistance(targets, table, vref_v):
    """The tail resistor that gives the target tail current at the sizing corner."""
    t = targets
    vgs = table.vgs_for_current(t["ldo.tail_current_a"] / 2, t["ldo.pair_l_um"], t["ldo.pair_vds_v"], 0.2,
                                t["ldo.pair_w_um"])
    for _ in range(20):
        vts = vref_v - vgs
        vgs = table.vgs_for_current(t["ldo.tail_current_a"] / 2, t["ldo.pair_l_um"], t["ldo.pair_vds_v"], vts,
                                    t["ldo.pair_w_um"])
    return (vref_v - vgs) / t["ldo.tail_current_a"]


# SMALL-SIGNAL MODEL
@dataclass(frozen=True)
class Point:
    """Small-signal figures of the regulator at one corner, supply and load."""
    gm1: float                                  # input pair, each side
    sid1: float
    gm_p: float                                 # pass device
    gds_p: float
    cgg_p: float
    cgd_p: float
    cdb_p: float
    g_mirror_p: float                           # degenerated output conductance of M5
    g_mirror_n: float                           # of M8
    gm3_eff: float                              # degenerated diode of the PMOS mirror
    gm7_eff: float
    c_x: float                                  # PMOS mirror gate node
    c_y: float                                  # NMOS mirror gate node
    sid_mirror_p: float                         # noise current at the output of one degenerated mirror device
    sid_mirror_n: float
    gate_v: float                               # pass gate needed
    tail_a: float


def degenerated(gm, gds, r):
    return gm / (1 + gm * r), gds / (1 + (gm + gds) * r)


def degenerated_noise(sid, gm, r, temp_k):
    share = gm * r / (1 + gm * r)
    return sid / (1 + gm * r) ** 2 + 4 * BOLTZMANN * temp_k / r * share ** 2


def operating_point(regulator, targets, corner, tables, vdd_v, load_a):
    """The regulator's small-signal figures at one supply and load, from the gm/ID tables."""
    t = targets
    nmos, pmos = tables[NMOS], tables[PMOS]
    res = corner.res
    scale = RPPD_SHEET_OHM[res] / RPPD_SHEET_OHM["typ"]
    temp_k = corner.temp + 273.15
    vddt = regulator.vddt_v
    current = load_a + vddt / (regulator.unit_ohm * scale * (regulator.upper_units + regulator.lower_units))

    # PASS DEVICE
    vsd = vdd_v - vddt
    vsg = pmos.vgs_for_current(current, t["ldo.pass_l_um"], vsd, 0.0, regulator.pass_w_um)
    p = pmos.point(t["ldo.pass_l_um"], vsg, vsd, 0.0, regulator.pass_w_um)
    gate = vdd_v - vsg

    # INPUT PAIR ON ITS TAIL RESISTOR
    vts, tail = tail_point(t, nmos, regulator.vref_v, regulator.tail_ohm * scale)
    half = tail / 2
    vgs1 = regulator.vref_v - vts
    pair = nmos.point(t["ldo.pair_l_um"], vgs1, t["ldo.pair_vds_v"], vts, t["ldo.pair_w_um"])

    # MIRRORS, EACH WITH ITS DEGENERATION
    rp = regulator.degeneration_p_ohm * scale
    rn = regulator.degeneration_n_ohm * scale
    l_m = t["ldo.mirror_l_um"]
    vsg3 = pmos.vgs_for_current(half, l_m, 0.5, 0.0, t["ldo.mirror_p_w_um"])
    diode_p = pmos.point(l_m, vsg3, vsg3, 0.0, t["ldo.mirror_p_w_um"])
    vsd5 = max(vdd_v - half * rp - gate, 0.05)
    out_p = pmos.point(l_m, vsg3, vsd5, 0.0, t["ldo.mirror_p_w_um"])
    vgs7 = nmos.vgs_for_current(half, l_m, 0.4, 0.0, t["ldo.mirror_n_w_um"])
    diode_n = nmos.point(l_m, vgs7, vgs7, 0.0, t["ldo.mirror_n_w_um"])
    vds8 = max(gate - half * rn, 0.05)
    out_n = nmos.point(l_m, vgs7, vds8, 0.0, t["ldo.mirror_n_w_um"])

    gm3, _ = degenerated(diode_p["gm"], diode_p["gds"], rp)
    gm7, _ = degenerated(diode_n["gm"], diode_n["gds"], rn)
    _, g5 = degenerated(out_p["gm"], out_p["gds"], rp)
    _, g8 = degenerated(out_n["gm"], out_n["gds"], rn)
    return Point(
        gm1=pair["gm"], sid1=pair["sid"], gm_p=p["gm"], gds_p=p["gds"], cgg_p=p["cgg"], cgd_p=p["cgd"],
        cdb_p=p["cdb"], g_mirror_p=g5, g_mirror_n=g8, gm3_eff=gm3, gm7_eff=gm7,
        c_x=2 * diode_p["cgg"] + diode_p["cdb"] + pair["cgd"], c_y=2 * diode_n["cgg"] + diode_n["cdb"] + out_p["cdb"],
        sid_mirror_p=degenerated_noise(diode_p["sid"], diode_p["gm"], rp, temp_k),
        sid_mirror_n=degenerated_noise(diode_n["sid"], diode_n["gm"], rn, temp_k),
        gate_v=gate, tail_a=tail,
    )


def capacitances(regulator, targets, corner):
    side = targets["ldo.capacitor_side_um"]
    unit = cmim_f(side, corner.cap)
    return dict(miller=regulator.miller_units * unit, output=targets["ldo.output_units"] * unit,
                feedforward=targets["ldo.feedforward_units"] * unit)


def divider_impedances(regulator, corner, frequency, feedforward_f):
    scale = RPPD_SHEET_OHM[corner.res] / RPPD_SHEET_OHM["typ"]
    upper = regulator.upper_units * regulator.unit_ohm * scale
    lower = regulator.lower_units * regulator.unit_ohm * scale
    s = 2j * math.pi * frequency
    z_upper = upper / (1 + s * upper * feedforward_f)
    return z_upper, lower


def forward(regulator, targets, corner, point, frequency):
    """v(VDDT) over v(FB) with the loop open at FB, and the feedback factor, at one frequency."""
    caps = capacitances(regulator, targets, corner)
    s = 2j * math.pi * frequency
    z_upper, lower = divider_impedances(regulator, corner, frequency, caps["feedforward"])
    beta = lower / (lower + z_upper)

    # OTA: half the signal through one mirror, half through two
    pole_x = point.gm3_eff / point.c_x
    pole_y = point.gm7_eff / point.c_y
    gm = point.gm1 / 2 / (1 + s / pole_x) * (1 + 1 / (1 + s / pole_y))

    # TWO NODES: THE PASS GATE AND VDDT, WITH THE MILLER BRANCH BETWEEN THEM
    g_gate = point.g_mirror_p + point.g_mirror_n
    c_gate = point.cgg_p - point.cgd_p
    y_miller = 1 / (regulator.zero_ohm + 1 / (s * caps["miller"])) + s * point.cgd_p
    y_out = point.gds_p + 1 / (z_upper + lower) + s * (caps["output"] + point.cdb_p)
    a = np.array([[g_gate + s * c_gate + y_miller, -y_miller],
                  [point.gm_p - y_miller, y_out + y_miller]])
    v_gate, v_out = np.linalg.solve(a, np.array([gm, 0.0]))
    return v_out, beta


def loop_gain(regulator, targets, corner, point, frequency):
    h, beta = forward(regulator, targets, corner, point, frequency)
    return -beta * h


def phase_margin(regulator, targets, corner, point):
    """Unity-gain frequency and phase margin of the loop, from the model on the bench's frequency grid."""
    gains = np.array([loop_gain(regulator, targets, corner, point, f) for f in FREQUENCIES])
    below = np.nonzero(np.abs(gains) < 1)[0]
    if below.size == 0 or below[0] == 0:
        raise KickError("kick.ldo", "loop gain", f"no unity crossing at {corner.name}")
    k = below[0]
    low, high = FREQUENCIES[k - 1], FREQUENCIES[k]
    for _ in range(BISECTIONS):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(loop_gain(regulator, targets, corner, point, middle)) > 1 else (low, middle)
    unwrapped = np.unwrap(np.angle(gains[:k]))[-1]
    step = cmath.phase(loop_gain(regulator, targets, corner, point, low)) - np.angle(gains[k - 1])
    step = (step + math.pi) % (2 * math.pi) - math.pi
    return low, 180 + math.degrees(unwrapped + step)


def line_sensitivity(regulator, point):
    """dVDDT/dVDD = (g_m (1 - k_a) + g_ds) / (g_m A beta + g_ds) of the pass device, with the OTA's gain A
    and the share k_a of the supply that its output follows."""
    g = point.g_mirror_p + point.g_mirror_n
    gain = point.gm1 / g
    follows = point.g_mirror_p / g
    beta = regulator.lower_units / (regulator.upper_units + regulator.lower_units)
    return (point.gm_p * (1 - follows) + point.gds_p) / (point.gm_p * gain * beta + point.gds_p)


def noise_nv(regulator, targets, corner, point, frequency=NOISE_HZ):
    """White noise of VDDT: the OTA's devices and the divider, referred to FB and carried by the closed loop."""
    temp_k = corner.temp + 273.15
    caps = capacitances(regulator, targets, corner)
    z_upper, lower = divider_impedances(regulator, corner, frequency, caps["feedforward"])
    tap = 1 / (1 / z_upper + 1 / lower)
    divider = 4 * BOLTZMANN * temp_k * tap.real
    # both input devices, and three mirror devices of each kind between them and the output
    ota = (2 * point.sid1 + 3 * point.sid_mirror_p + 3 * point.sid_mirror_n) / point.gm1 ** 2
    h, beta = forward(regulator, targets, corner, point, frequency)
    return math.sqrt(ota + divider) * abs(h / (1 - beta * h)) * 1e9


# SIZING
def size_regulator(targets, corners, tables, vref_v, core_predicted, pm_row_deg, source, echo=print):
    """The regulator for the specification's corners; tables[corner][device] are the gm/ID tables."""
    t = targets
    sizing = corners[t["ldo.corner"]]
    hardest = corners[t["hardest.corner"]]

    # VDDT
    amplitude = t["regulated.amplitude_v"] / 2
    floors = {}
    for name in corners:
        vtail = core_predicted[name]["vtail_classc_v"]
        # The core's pair conducts with its drain at the trough of the swing, below the highest VDDT allowed.
        trough = max(t["ldo.vdd_min_v"] - t["ldo.dropout_min_v"] - amplitude - vtail, 0.05)
        vth = tables[name][NMOS].lookup("vth", t["pair.l_um"], vref_v, trough, vtail)
        floors[name] = class_c_floor_v(vref_v, amplitude, core_predicted[name]["k"], vth, t["ldo.class_c_margin"])
    upper, lower = choose_vddt(t, vref_v, floors, source)
    vddt = vref_v * (upper + lower) / lower

    # DIVIDER, PASS DEVICE AND AMPLIFIER
    units = upper + lower
    unit_l = resistor_l_um(vddt / t["ldo.divider_current_a"] / units, t["ldo.divider_w_um"])
    unit_ohm = rppd_ohm(t["ldo.divider_w_um"], unit_l)
    pass_w = pass_width_um(t, hardest, tables[hardest.name][PMOS], vddt)
    tail_ohm = tail_resistance(t, tables[sizing.name][NMOS], vref_v)
    tail_l = resistor_l_um(tail_ohm, t["ldo.resistor_w_um"])
    half = t["ldo.tail_current_a"] / 2
    rn_l = resistor_l_um(t["ldo.degeneration_n_v"] / half, t["ldo.resistor_w_um"])
    rp_l = resistor_l_um(t["ldo.degeneration_p_v"] / half, t["ldo.resistor_w_um"])
    w = t["ldo.resistor_w_um"]

    def regulator(miller_units, zero_ohm):
        return Regulator(vref_v=vref_v, upper_units=upper, lower_units=lower, pass_w_um=pass_w,
                         tail_ohm=rppd_ohm(w, tail_l), degeneration_n_ohm=rppd_ohm(w, rn_l),
                         degeneration_p_ohm=rppd_ohm(w, rp_l), zero_ohm=zero_ohm, miller_units=miller_units,
                         unit_ohm=unit_ohm)

    # COMPENSATION
    # The zero resistor puts the Miller zero at zero_over_ugf times g_m1/(2 pi C_c), which is about the
    # unity-gain frequency, so it is 1/(zero_over_ugf g_m1) whatever C_c is.
    first = operating_point(regulator(1, 1.0), t, sizing, tables[sizing.name], sizing.vdd, 0.0)
    zero_l = resistor_l_um(1 / (t["ldo.zero_over_ugf"] * first.gm1), w)
    zero_ohm = rppd_ohm(w, zero_l)
    # the smallest C_c that holds the second pole and the phase margin at both loads and every corner
    pm_min = pm_row_deg + t["ldo.pm_margin_deg"]
    chosen = None
    for miller_units in range(1, 4 * t["ldo.output_units"] + 1):
        candidate = regulator(miller_units, zero_ohm)
        separation, margin = math.inf, math.inf
        for name, corner in corners.items():
            for load in (0.0, clamp_a(t, corner)):
                point = operating_point(candidate, t, corner, tables[name], corner.vdd, load)
                ugf, pm = phase_margin(candidate, t, corner, point)
                margin = min(margin, pm)
                if load == 0.0:
                    caps = capacitances(candidate, t, corner)
                    second = point.gm_p / (2 * math.pi * (caps["output"] + point.cdb_p))
                    separation = min(separation, second / ugf)
        echo(f"  ldo: C_c of {miller_units} units: second pole {separation:.3g} times the unity gain, "
             f"phase margin {margin:.1f} deg")
        if separation >= t["ldo.separation"] and margin >= pm_min:
            chosen = candidate
            break
    if chosen is None:
        raise KickError(source, "ldo.separation", "no Miller capacitor up to four times the output one holds "
                        f"a separation of {t['ldo.separation']:g} and {pm_min:g} deg")
    return chosen, dict(unit_l_um=unit_l, tail_l_um=tail_l, rn_l_um=rn_l, rp_l_um=rp_l, zero_l_um=zero_l,
                        floors=floors)


def predict(regulator, targets, corners, tables):
    """The figures of the ldo bench at each corner, as the model gives them."""
    t = targets
    predicted = {}
    for name, corner in corners.items():
        clamp = clamp_a(t, corner)
        light = operating_point(regulator, t, corner, tables[name], corner.vdd, 0.0)
        heavy = operating_point(regulator, t, corner, tables[name], corner.vdd, clamp)
        ugf_light, pm_light = phase_margin(regulator, t, corner, light)
        ugf_clamp, pm_clamp = phase_margin(regulator, t, corner, heavy)
        dropout = operating_point(regulator, t, corner, tables[name], t["ldo.vdd_min_v"], clamp)
        step = operating_point(regulator, t, corner, tables[name], t["ldo.vdd_min_v"] + LINE_STEP_V / 2,
                               t["ldo.i_steady_a"])
        steady = operating_point(regulator, t, corner, tables[name], corner.vdd, t["ldo.i_steady_a"])
        predicted[name] = dict(
            gate_1v08_v=dropout.gate_v,
            line_v_per_v=line_sensitivity(regulator, step),
            pm_light_deg=pm_light, pm_clamp_deg=pm_clamp, phase_margin_deg=min(pm_light, pm_clamp),
            ugf_light_mhz=ugf_light / 1e6, ugf_clamp_mhz=ugf_clamp / 1e6,
            noise_nv_1mhz=noise_nv(regulator, t, corner, steady),
            i_vdda_ua=2 * steady.tail_a * 1e6,
        )
    return predicted


def sizes_of(regulator, details, targets):
    t = targets
    side = t["ldo.capacitor_side_um"]
    w = t["ldo.resistor_w_um"]

    def mos(instances, model, w_um, l_um, fingers):
        return dict(instances=instances, model=model, w_um=w_um, l_um=l_um, fingers=int(fingers))

    def resistor(instances, width, length):
        return dict(instances=instances, model="rppd", w_um=width, l_um=length, r_ohm=rppd_ohm(width, length))

    def capacitors(prefix, count):
        return dict(instances=" ".join(f"{prefix}{k}" for k in range(1, count + 1)), model="cap_cmim",
                    w_um=side, l_um=side, c_f=cmim_f(side) * count)

    units = regulator.upper_units + regulator.lower_units
    return {
        "pass": mos("MP", PMOS, regulator.pass_w_um, t["ldo.pass_l_um"],
                    round(regulator.pass_w_um / t["ldo.pass_finger_um"])),
        "pullup": mos("MPU", PMOS, t["ldo.pullup_w_um"], t["ldo.switch_l_um"], 1),
        "input_pair": mos("M1 M2", NMOS, t["ldo.pair_w_um"], t["ldo.pair_l_um"], t["ldo.pair_fingers"]),
        "mirror_p": mos("M3 M4 M5 M6", PMOS, t["ldo.mirror_p_w_um"], t["ldo.mirror_l_um"], t["ldo.mirror_p_fingers"]),
        "mirror_n": mos("M7 M8", NMOS, t["ldo.mirror_n_w_um"], t["ldo.mirror_l_um"], t["ldo.mirror_n_fingers"]),
        "enable": mos("MEN", NMOS, t["ldo.enable_w_um"], t["ldo.switch_l_um"], 1),
        "tail_resistor": resistor("RT", w, details["tail_l_um"]),
        "degeneration_n": resistor("RS7 RS8", w, details["rn_l_um"]),
        "degeneration_p": resistor("RP3 RP4 RP5 RP6", w, details["rp_l_um"]),
        "zero_resistor": resistor("RZ", w, details["zero_l_um"]),
        "divider": resistor(" ".join(f"R{k}" for k in range(1, units + 1)), t["ldo.divider_w_um"],
                            details["unit_l_um"]),
        "miller": capacitors("CC", regulator.miller_units),
        "output_capacitor": capacitors("CO", t["ldo.output_units"]),
        "feedforward": capacitors("CF", t["ldo.feedforward_units"]),
    }


def summary_of(regulator, details, targets):
    return dict(vddt_v=regulator.vddt_v, i_steady_ma=targets["ldo.i_steady_a"] * 1e3,
                divider_upper_units=regulator.upper_units, divider_lower_units=regulator.lower_units,
                class_c_floor_v=max(details["floors"].values()), dropout_v=targets["ldo.vdd_min_v"] - regulator.vddt_v)


# TARGETS
def read_targets(data, path):
    """The [ldo] fields of design/targets.toml, each checked; divider_units as pairs of whole numbers."""
    targets = {}
    for dotted in FIELDS:
        node = walk(data, path, dotted)
        targets[dotted] = node if dotted == "ldo.corner" else number(path, dotted, node, positive=True,
                                                                       allow_zero=False)
    units = walk(data, path, RATIO_FIELD)
    if not isinstance(units, list) or not units:
        raise KickError(path, RATIO_FIELD, "must be a list of [upper, lower] pairs")
    pairs = []
    for index, pair in enumerate(units):
        if (not isinstance(pair, list) or len(pair) != 2
                or not all(isinstance(n, int) and not isinstance(n, bool) and n > 0 for n in pair)):
            raise KickError(path, f"{RATIO_FIELD}[{index}]", f"not a pair of positive whole numbers: {pair!r}")
        pairs.append(tuple(pair))
    targets[RATIO_FIELD] = pairs
    for dotted in ("ldo.pair_fingers", "ldo.mirror_p_fingers", "ldo.mirror_n_fingers", "ldo.output_units",
                   "ldo.feedforward_units"):
        if targets[dotted] != int(targets[dotted]):
            raise KickError(path, dotted, "must be a whole number")
        targets[dotted] = int(targets[dotted])
    return targets
