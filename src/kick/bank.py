import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from kick import tank
from kick.errors import KickError
from kick.simulate import corner_header, run

DECKS = Path(__file__).resolve().parent / "decks"
NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
BITS = 4
CODES = 2 ** BITS
CMIM_SERIES_OHM = 0.055                         # the kit's cap_cmim series resistor
CMIM_AREA_F_PER_UM2 = {"typ": 1.5e-15, "bcs": 0.9 * 1.5e-15, "wcs": 1.1 * 1.5e-15}
CMIM_PERIMETER_F_PER_UM = 40e-18
RPPD_SHEET_OHM = {"typ": 260.0, "bcs": 234.0, "wcs": 286.0}
GATE_STEP_V = 0.05
GATE_RANGE_V = (-1.5, 2.5)
SUPPLY_STEP_V = 0.12                            # the pushing bench's step, and that of VDDT in df/dVDDT
ANGLES = 64                                     # points of the describing function
SIDE_GRID_UM = 0.01
FREQUENCY_ITERATIONS = 30
SWING_ITERATIONS = 8


def cmim_f(side_um, cap="typ"):
    return CMIM_AREA_F_PER_UM2[cap] * side_um ** 2 + CMIM_PERIMETER_F_PER_UM * 4 * side_um


def cmim_side_um(c_f, cap="typ"):
    """Side of the square cap_cmim of capacitance c_f, on the 0.01 um grid."""
    area, perimeter = CMIM_AREA_F_PER_UM2[cap], 4 * CMIM_PERIMETER_F_PER_UM
    side = (-perimeter + math.sqrt(perimeter ** 2 + 4 * area * c_f)) / (2 * area)
    return round(side / SIDE_GRID_UM) * SIDE_GRID_UM


def rppd_ohm(w_um, l_um, res="typ"):
    return RPPD_SHEET_OHM[res] * l_um / w_um


# DEVICE CHARACTERISATION
@dataclass(frozen=True)
class Devices:
    """Switch and varactor of the bank at one corner, per um of width or um2 of gate."""
    corner: str
    ron_ohm_um: float                           # on resistance times width
    con_f_per_um: float                         # on switch, both nodes together
    coff_f_per_um: dict                         # off switch, both nodes together, at each node bias
    gate_v: np.ndarray                          # varactor gate voltages
    cvar_f_per_um2: np.ndarray                  # varactor capacitance per um2 of gate
    gvar_s_per_um2: np.ndarray                  # its conductance per um2

    def coff_node_f(self, width_um, bias_v):
        """Off capacitance of one switch node (half of both nodes together)."""
        return self.coff_f_per_um[_nearest(self.coff_f_per_um, bias_v)] * width_um / 2

    def coff_slope_f_per_v(self, width_um, bias_v):
        """d C_node / d V of one off switch node around bias_v, from the neighbouring biases."""
        biases = sorted(self.coff_f_per_um)
        middle = _nearest(self.coff_f_per_um, bias_v)
        index = biases.index(middle)
        if index == 0 or index == len(biases) - 1:
            raise KickError("relation coff_slope_f_per_v", "bias_v", f"{bias_v:g} V has no neighbour on each side")
        low, high = biases[index - 1], biases[index + 1]
        return (self.coff_f_per_um[high] - self.coff_f_per_um[low]) / (high - low) * width_um / 2

    def varactor(self, area_um2, vgate):
        """Small-signal C and G of the varactor at one gate voltage, held to the swept range."""
        vgate = np.clip(vgate, self.gate_v[0], self.gate_v[-1])
        return (np.interp(vgate, self.gate_v, self.cvar_f_per_um2) * area_um2,
                np.interp(vgate, self.gate_v, self.gvar_s_per_um2) * area_um2)

    def varactor_large(self, area_um2, vbias, amplitude_v):
        """Varactor C and G at the fundamental of a swing amplitude_v (peak) about vbias.

        For a charge q(v) driven by vbias + A cos θ, the fundamental current in quadrature gives
        C_eff = (1/π) ∫ C(vbias + A cos θ) sin²θ dθ over a cycle, and G_eff the same weight.
        """
        theta = (np.arange(ANGLES) + 0.5) * 2 * math.pi / ANGLES
        c, g = self.varactor(area_um2, vbias + amplitude_v * np.cos(theta))
        weight = 2 * np.sin(theta) ** 2
        return float((c * weight).mean()), float((g * weight).mean())


def _nearest(table, value):
    key = min(table, key=lambda bias: abs(bias - value))
    if abs(key - value) > 1e-6:
        raise KickError("bank devices", "bias_v", f"{value:g} V was not characterised (have {sorted(table)})")
    return key


def characterise(corner, targets, folder, f_hz=5.2e9):
    """Run the bank devices' deck at one corner and read it back.

    The off switch node is characterised at the corner's vdd, the bank's supply (VDDT), and 0.12 V
    either side of it, the step over which df/dVDDT is taken.
    """
    t = targets
    node_biases = sorted(round(corner.vdd + step, 4) for step in (-SUPPLY_STEP_V, 0.0, SUPPLY_STEP_V))
    gate_biases = np.round(np.arange(GATE_RANGE_V[0], GATE_RANGE_V[1] + GATE_STEP_V / 2, GATE_STEP_V), 4)
    values = dict(header=corner_header(corner), switch_fingers=5, finger_um=f"{t['bank.finger_um']:g}",
                  switch_l_um=f"{t['bank.switch_l_um']:g}", varactor_fingers=5,
                  varactor_l_um=f"{t['bank.varactor_l_um']:g}", f_hz=f"{f_hz:g}",
                  node_biases=" ".join(f"{v:g}" for v in node_biases),
                  gate_biases=" ".join(f"{v:g}" for v in gate_biases))
    text = (DECKS / "bank_devices.sp").read_text()
    for name, value in values.items():
        text = text.replace(f"@{name}@", str(value))
    if "@" in text:
        raise KickError(DECKS / "bank_devices.sp", "(template)", "a placeholder was left unfilled")
    folder = Path(folder) / f"bank_devices_{corner.name}"
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "bank_devices.sp"
    deck.write_text(text)
    output = run(deck, folder)
    return read_devices(output, corner.name, 5 * t["bank.finger_um"], 5 * t["bank.finger_um"] * t["bank.varactor_l_um"],
                        node_biases, gate_biases, deck)


def read_devices(output, corner_name, switch_w_um, varactor_area_um2, node_biases, gate_biases, source="bank devices"):
    """Parse the deck's printed lines in their order into a Devices record."""
    pairs = re.findall(r"^\s*([a-z_]+)\s*=\s*(\S+)\s*$", output, re.MULTILINE)
    found = {"ron_ohm": [], "con_node_f": [], "bias_v": [], "coff_node_f": [], "gate_v": [], "cvar_f": [], "gvar_s": []}
    for name, text in pairs:
        if name in found:
            try:
                found[name].append(float(text))
            except ValueError:
                raise KickError(source, name, f"not a number: {text!r}") from None
    for name, count in (("ron_ohm", 1), ("con_node_f", 1), ("bias_v", len(node_biases)),
                        ("coff_node_f", len(node_biases)), ("gate_v", len(gate_biases)), ("cvar_f", len(gate_biases)),
                        ("gvar_s", len(gate_biases))):
        if len(found[name]) != count:
            raise KickError(source, name, f"printed {len(found[name])} times, expected {count}")
    if not np.allclose(found["bias_v"], node_biases) or not np.allclose(found["gate_v"], gate_biases):
        raise KickError(source, "bias_v", "the printed biases are not the ones asked for")
    for name in ("ron_ohm", "con_node_f", "coff_node_f", "cvar_f"):
        if not all(value > 0 and math.isfinite(value) for value in found[name]):
            raise KickError(source, name, "not positive")
    return Devices(
        corner=corner_name,
        ron_ohm_um=found["ron_ohm"][0] * switch_w_um,
        con_f_per_um=found["con_node_f"][0] / switch_w_um,
        coff_f_per_um={bias: c / switch_w_um for bias, c in zip(node_biases, found["coff_node_f"])},
        gate_v=np.array(gate_biases, dtype=float),
        cvar_f_per_um2=np.array(found["cvar_f"]) / varactor_area_um2,
        gvar_s_per_um2=np.array(found["gvar_s"]) / varactor_area_um2,
    )


# THE BANK
@dataclass(frozen=True)
class Wiring:
    """Layout allowances of the bank, from an extraction of the cell."""
    node_f: float = 0.0                         # each switch node to ground, fixed part
    node_f_per_um: float = 0.0                  # and per um of its switch
    coupling_f: float = 0.0                     # between a bit's two switch nodes, fixed part
    coupling_f_per_um: float = 0.0              # and per um of its switch
    tank_f: float = 0.0                         # across VP and VN, differential
    gate_f: float = 0.0                         # each varactor gate to ground
    gate_tank_f: float = 0.0                    # each varactor gate to its tank node, beside C_M

    def node(self, width_um):
        """What a switch node sees to the differential ground: its own wiring and twice the coupling."""
        return (self.node_f + self.node_f_per_um * width_um
                + 2 * (self.coupling_f + self.coupling_f_per_um * width_um))


WIRING_FIELDS = {"node_f": "bank.node_wiring_f", "node_f_per_um": "bank.node_wiring_f_per_um",
                 "coupling_f": "bank.node_coupling_f", "coupling_f_per_um": "bank.node_coupling_f_per_um",
                 "tank_f": "bank.tank_wiring_f", "gate_f": "bank.gate_wiring_f",
                 "gate_tank_f": "bank.gate_tank_wiring_f"}


def wiring_of(targets):
    return Wiring(**{name: targets[key] for name, key in WIRING_FIELDS.items()})


@dataclass(frozen=True)
class Bank:
    """Sizes of cap_bank. Capacitances are per side as drawn (one cap_cmim), sides in um."""
    bit_sides_um: tuple                         # cap_cmim side of each bit, LSB first
    switch_fingers: tuple                       # switch fingers of each bit
    direct_side_um: float                       # each of the two anti-parallel halves of C_D
    coupling_side_um: float                     # C_M of the varactor
    varactor_fingers: int
    finger_um: float
    switch_l_um: float
    varactor_l_um: float
    bias_l_um: float                            # rppd of the switch nodes
    gate_l_um: float                            # rppd of the varactor gates
    resistor_w_um: float
    wiring: Wiring = Wiring()

    def node_wiring_f(self, bit):
        return self.wiring.node(self.switch_w_um(bit))

    def switch_w_um(self, bit):
        return self.switch_fingers[bit] * self.finger_um

    @property
    def varactor_area_um2(self):
        return self.varactor_fingers * self.finger_um * self.varactor_l_um


@dataclass(frozen=True)
class State:
    code: int                                   # B3..B0 as a number; bit i on adds capacitance
    vtune_v: float


def bits_of(code):
    if not 0 <= code < CODES or code != int(code):
        raise KickError("bank", "code", f"{code!r} is no {BITS}-bit code")
    return [(int(code) >> bit) & 1 for bit in range(BITS)]


def admittance(bank, devices, corner, state, omega, amplitude_v=0.0, vdda_v=None, varactor=True):
    """Differential admittance of cap_bank from VP to VN.

    amplitude_v is the differential peak across the tank. The varactor takes its describing-function
    capacitance at its gate's share of it; every other element is small-signal. vdda_v is the bias
    of the off switch nodes (VDDA, which the benches tie to the supply).
    """
    cap, res = corner.cap, corner.res
    vdda = corner.vdd if vdda_v is None else vdda_v
    r_bias = rppd_ohm(bank.resistor_w_um, bank.bias_l_um, res)
    r_gate = rppd_ohm(bank.resistor_w_um, bank.gate_l_um, res)
    total = 0j

    def series(*impedances):
        return 1 / sum(impedances)

    def mim(side):
        return CMIM_SERIES_OHM + 1 / (1j * omega * cmim_f(side, cap))

    # SWITCHED BITS
    for bit, on in enumerate(bits_of(state.code)):
        width = bank.switch_w_um(bit)
        if on:
            c_node = devices.con_f_per_um * width / 2 + bank.node_wiring_f(bit)
            node = 1j * omega * c_node + 1 / r_bias + 2 * width / devices.ron_ohm_um
        else:
            node = 1j * omega * (devices.coff_node_f(width, vdda) + bank.node_wiring_f(bit)) + 1 / r_bias
        total += series(mim(bank.bit_sides_um[bit]), 1 / node) / 2

    # DIRECT CAPACITOR, TWO HALVES ACROSS THE TANK
    if bank.direct_side_um > 0:
        total += 2 / mim(bank.direct_side_um)
    total += 1j * omega * bank.wiring.tank_f

    # VARACTOR THROUGH C_M, AT ITS GATE'S SHARE OF THE SWING
    if not varactor:
        return total
    side_amplitude = amplitude_v / 2
    coupling = 1 / (1 / mim(bank.coupling_side_um) + 1j * omega * bank.wiring.gate_tank_f)
    gate_amplitude = side_amplitude
    for _ in range(SWING_ITERATIONS):
        c_var, g_var = devices.varactor_large(bank.varactor_area_um2, state.vtune_v, gate_amplitude)
        gate = 1j * omega * (c_var + bank.wiring.gate_f) + g_var + 1 / r_gate
        gate_amplitude = side_amplitude * abs((1 / gate) / (coupling + 1 / gate))
    total += series(coupling, 1 / gate) / 2
    return total


def branches(bank, devices, corner, state, omega, amplitude_v=0.0):
    """Series R and C of the varactor branch and of the switched branch (bits, C_D and wiring).

    These are the R_S,VAR, C_VAR, R_S,SC and C_SC of the capacitor-array relation, each read from
    its branch's differential impedance.
    """
    total = admittance(bank, devices, corner, state, omega, amplitude_v)
    without = admittance(bank, devices, corner, state, omega, amplitude_v, varactor=False)
    result = []
    for y in (total - without, without):
        z = 1 / y
        result += [z.real, -1 / (omega * z.imag)]
    return tuple(result)


def capacitance_q(bank, devices, corner, state, f_hz, amplitude_v=0.0, vdda_v=None):
    omega = 2 * math.pi * f_hz
    y = admittance(bank, devices, corner, state, omega, amplitude_v, vdda_v)
    return y.imag / omega, (y.imag / y.real if y.real > 0 else math.inf)


def frequency_hz(bank, devices, corner, state, l_h, c_fixed_f, amplitude_v=0.0, vdda_v=None, f_start_hz=5.2e9):
    """Resonance of L with the fixed capacitance and the bank, which itself moves slightly with f."""
    f = f_start_hz
    for _ in range(FREQUENCY_ITERATIONS):
        c_bank, _ = capacitance_q(bank, devices, corner, state, f, amplitude_v, vdda_v)
        f_new = tank.resonance_hz(l_h, c_fixed_f + c_bank)
        if abs(f_new - f) < 1.0:
            return f_new
        f = f_new
    raise KickError("relation frequency_hz", "f_hz", f"no convergence at code {state.code}")


def fine_range(bank, devices, corner, code, vtune, l_h, c_fixed_f, amplitude_v):
    low = frequency_hz(bank, devices, corner, State(code, max(vtune)), l_h, c_fixed_f, amplitude_v)
    high = frequency_hz(bank, devices, corner, State(code, min(vtune)), l_h, c_fixed_f, amplitude_v)
    return low, high


def overlap_pct(range_a, range_b):
    """Overlap of two fine-tuning ranges (low, high) over the wider one, in percent (negative: a gap)."""
    for low, high in (range_a, range_b):
        if not high > low:
            raise KickError("relation overlap_pct", "range", f"({low!r}, {high!r}) is not a range")
    common = min(range_a[1], range_b[1]) - max(range_a[0], range_b[0])
    return 100 * common / max(range_a[1] - range_a[0], range_b[1] - range_b[0])


# PUSHING
def pushing_mhz_per_v(bank, devices, corner, state, l_h, c_fixed_f, drain_slope_f_per_v):
    """df/dVDDT from the junctions that the tank's supply biases, in MHz/V, with corner.vdd at VDDT.

    The tank's supply moves the off switch nodes (through the bank's supply pin) and the pair's
    drains (through the centre tap). drain_slope_f_per_v is the differential capacitance's slope
    from the drains. Each side's slope is taken from the neighbouring biases of the
    characterisation, 0.12 V either side.
    """
    f = frequency_hz(bank, devices, corner, state, l_h, c_fixed_f)
    slope = drain_slope_f_per_v
    for bit, on in enumerate(bits_of(state.code)):
        if on:
            continue
        width = bank.switch_w_um(bit)
        c_unit = cmim_f(bank.bit_sides_um[bit], corner.cap)
        c_node = devices.coff_node_f(width, corner.vdd) + bank.node_wiring_f(bit)
        # d/dCn of the series Cu, Cn is (Cu / (Cu + Cn))²; the differential value is half a side's
        slope += (c_unit / (c_unit + c_node)) ** 2 * devices.coff_slope_f_per_v(width, corner.vdd) / 2
    c_total = tank.capacitance_for_f(l_h, f)
    return -f / (2 * c_total) * slope / 1e6


# SIZING
def place_band(targets, corner, devices, l_h, c_fixed_f, switch_fingers0):
    """Bit capacitors, C_D and the varactor that put the band on its targets at one corner.

    The LSB switch has switch_fingers0 fingers and bit i 2^i times as many. Each bit adds
    Cu²/(2 (Cu + Cn)) differentially when it turns on, with Cn its off switch node. The varactor
    spans fine_over_step LSB steps at the top code, C_D places B = 0000 at VTUNE low on f_high, and
    the LSB step is solved so that B = 1111 at VTUNE high lands on f_low.
    """
    t = targets
    vtune = (t["bank.vtune_min_v"], t["bank.vtune_max_v"])
    swing = t["bank.varactor_swing_v"]
    finger = t["bank.finger_um"]
    c_low = tank.capacitance_for_f(l_h, t["bank.f_low_hz"]) - c_fixed_f
    c_high = tank.capacitance_for_f(l_h, t["bank.f_high_hz"]) - c_fixed_f
    if not c_high > 0:
        raise KickError("design/targets.toml", "bank.f_high_hz", "the fixed capacitance alone lies above the band")
    width0 = switch_fingers0 * finger
    wiring = wiring_of(t)

    def coupling_side(varactor_fingers):
        area = varactor_fingers * finger * t["bank.varactor_l_um"]
        return cmim_side_um(t["bank.coupling_ratio"] * devices.varactor(area, vtune[1])[0], corner.cap)

    def make(lsb_f, varactor_fingers, direct_side):
        sides = []
        for bit in range(BITS):
            width = switch_fingers0 * 2 ** bit * finger
            step, c_node = lsb_f * 2 ** bit, devices.coff_node_f(width, corner.vdd) + wiring.node(width)
            sides.append(cmim_side_um(step + math.sqrt(step ** 2 + 2 * step * c_node), corner.cap))
        return Bank(
            bit_sides_um=tuple(sides), switch_fingers=tuple(switch_fingers0 * 2 ** bit for bit in range(BITS)),
            direct_side_um=direct_side, coupling_side_um=coupling_side(varactor_fingers),
            varactor_fingers=varactor_fingers, finger_um=finger, switch_l_um=t["bank.switch_l_um"],
            varactor_l_um=t["bank.varactor_l_um"], bias_l_um=t["bank.bias_resistor_l_um"],
            gate_l_um=t["bank.gate_resistor_l_um"], resistor_w_um=t["bank.resistor_w_um"],
            wiring=wiring)

    def bank_c(bank, code, vt):
        return capacitance_q(bank, devices, corner, State(code, vt), 5.2e9, swing)[0]

    def fine_fingers(lsb_f):
        wanted = t["bank.fine_over_step"] * lsb_f
        for fingers in range(1, 200):
            bank = make(lsb_f, fingers, 0.0)
            if bank_c(bank, 0, vtune[1]) - bank_c(bank, 0, vtune[0]) >= wanted:
                return fingers
        raise KickError("design/targets.toml", "bank.fine_over_step", "no varactor of up to 200 fingers reaches it")

    def candidate(lsb_f):
        fingers = fine_fingers(lsb_f)
        short = c_high - bank_c(make(lsb_f, fingers, 0.0), 0, vtune[0])
        if short <= 0:
            return None
        return make(lsb_f, fingers, cmim_side_um(short / 2, corner.cap))

    def residual(lsb_f):
        bank = candidate(lsb_f)
        return -c_low if bank is None else bank_c(bank, CODES - 1, vtune[1]) - c_low

    low, high = (c_low - c_high) / 60, (c_low - c_high) / 10
    if not residual(low) < 0 < residual(high):
        return None
    lsb = brentq(residual, low, high, xtol=1e-18)
    return candidate(lsb)


def on_off_ratio(bank, devices, corner, bit=0):
    """C_on/C_off of one bit, both differential."""
    c_unit = cmim_f(bank.bit_sides_um[bit], corner.cap)
    c_node = devices.coff_node_f(bank.switch_w_um(bit), corner.vdd) + bank.node_wiring_f(bit)
    return (c_unit + c_node) / c_node


def hardest_q(bank, devices, corner, targets, l_h, c_fixed_f):
    """The bank's Q at B = 1111 at its own frequency, the lower of the two VTUNE ends."""
    swing = targets["bank.varactor_swing_v"]
    qs = []
    for vtune in (targets["bank.vtune_min_v"], targets["bank.vtune_max_v"]):
        state = State(CODES - 1, vtune)
        f = frequency_hz(bank, devices, corner, state, l_h, c_fixed_f, swing)
        qs.append(capacitance_q(bank, devices, corner, state, f, swing)[1])
    return min(qs)


def size_bank(targets, corners, devices, l_h, c_fixed, q_min, echo=print):
    """The smallest switches whose bank holds q_min at B = 1111 at the hardest corner, with the band placed."""
    t = targets
    design, hardest = corners[t["bank.corner"]], corners[t["hardest.corner"]]
    for fingers0 in range(1, 65):
        bank = place_band(t, design, devices[design.name], l_h, c_fixed[design.name], fingers0)
        if bank is None:
            break
        q = hardest_q(bank, devices[hardest.name], hardest, t, l_h, c_fixed[hardest.name])
        ratio = on_off_ratio(bank, devices[design.name], design)
        echo(f"kick size: bank switch of {fingers0} LSB fingers: Q {q:.1f} at B = 1111 at {hardest.name}, "
             f"C_on/C_off {ratio:.2f}")
        if q >= q_min:
            echo(f"kick size: bank bits {', '.join(f'{side:g}' for side in bank.bit_sides_um)} um, C_D "
                 f"{bank.direct_side_um:g} um, varactor {bank.varactor_fingers} fingers behind C_M "
                 f"{bank.coupling_side_um:g} um")
            return bank
    raise KickError("design/targets.toml", "hardest.bank_q", f"no bank switch reaches Q {q_min:.1f} at B = 1111 "
                    "with the band placed")


def sizes_of(bank, targets):
    t = targets
    groups = {}
    for bit in range(BITS):
        side = bank.bit_sides_um[bit]
        groups[f"bit{bit}_capacitor"] = dict(instances=f"CB{bit}P CB{bit}N", model="cap_cmim", w_um=side, l_um=side,
                                             c_f=cmim_f(side))
    for bit in range(BITS):
        groups[f"bit{bit}_switch"] = dict(instances=f"MS{bit}", model=NMOS, w_um=bank.switch_w_um(bit),
                                          l_um=bank.switch_l_um, fingers=bank.switch_fingers[bit])
    groups["bias_resistor"] = dict(instances=" ".join(f"RP{bit} RN{bit}" for bit in range(BITS)), model="rppd",
                                   w_um=bank.resistor_w_um, l_um=bank.bias_l_um,
                                   r_ohm=rppd_ohm(bank.resistor_w_um, bank.bias_l_um))
    groups["direct"] = dict(instances="CD1 CD2", model="cap_cmim", w_um=bank.direct_side_um, l_um=bank.direct_side_um,
                            c_f=cmim_f(bank.direct_side_um))
    groups["coupling"] = dict(instances="CM1 CM2", model="cap_cmim", w_um=bank.coupling_side_um,
                              l_um=bank.coupling_side_um, c_f=cmim_f(bank.coupling_side_um))
    groups["varactor"] = dict(instances="MV1 MV2", model=NMOS, w_um=bank.varactor_fingers * bank.finger_um,
                              l_um=bank.varactor_l_um, fingers=bank.varactor_fingers)
    groups["varactor_resistor"] = dict(instances="RG1 RG2", model="rppd", w_um=bank.resistor_w_um,
                                       l_um=bank.gate_l_um, r_ohm=rppd_ohm(bank.resistor_w_um, bank.gate_l_um))
    groups["inverter_n"] = dict(instances=" ".join(f"MNA{bit} MNB{bit}" for bit in range(BITS)), model=NMOS,
                                w_um=t["bank.inverter_n_w_um"], l_um=t["bank.switch_l_um"], fingers=1)
    groups["inverter_p"] = dict(instances=" ".join(f"MPA{bit} MPB{bit}" for bit in range(BITS)), model=PMOS,
                                w_um=t["bank.inverter_p_w_um"], l_um=t["bank.switch_l_um"], fingers=1)
    return groups


def bank_from_sizes(groups, wiring=Wiring(), source="design/sizes.toml"):
    """A Bank from the [cap_bank.*] tables of a sizes file."""
    def get(group, key):
        table = groups.get(group)
        if not isinstance(table, dict):
            raise KickError(source, f"cap_bank.{group}", "missing")
        value = table.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise KickError(source, f"cap_bank.{group}.{key}", f"not a positive number: {value!r}")
        return value

    finger = get("bit0_switch", "w_um") / get("bit0_switch", "fingers")
    return Bank(
        bit_sides_um=tuple(get(f"bit{bit}_capacitor", "w_um") for bit in range(BITS)),
        switch_fingers=tuple(int(get(f"bit{bit}_switch", "fingers")) for bit in range(BITS)),
        direct_side_um=get("direct", "w_um"), coupling_side_um=get("coupling", "w_um"),
        varactor_fingers=int(get("varactor", "fingers")), finger_um=finger,
        switch_l_um=get("bit0_switch", "l_um"), varactor_l_um=get("varactor", "l_um"),
        bias_l_um=get("bias_resistor", "l_um"), gate_l_um=get("varactor_resistor", "l_um"),
        resistor_w_um=get("bias_resistor", "w_um"), wiring=wiring)
