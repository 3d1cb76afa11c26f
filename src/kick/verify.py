import csv
import math
import re
import resource
import shutil
import time
import tomllib
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from kick import bank as bank_model
from kick import classc, design, simulate, tank
from kick.errors import KickError
from kick.lut import load
from kick.project import project_file, project_root
from kick.spec import number, read_toml, walk

DECKS = Path(__file__).resolve().parent / "decks"
STATED_TUNING = DECKS / "stated_tuning.sp"
FILES = {                                       # under the project root
    "SIZES": "design/sizes.toml",
    "MISSES": "design/verify_misses.toml",
    "OUT": "doc/predicted_vs_ngspice.rst",
    "FOLDER": "build/verify",
    "LUT": "build/lut",
    "NETLIST": "build/extracted-grouped/vco_core.spice",
    "INDUCTOR": "models/inductor3.lib",
    "STATED_TANK": "models/stated_tank.lib",
    "SIGNOFF_VALUES": "build/signoff/vco/spec/values.csv",
    "BANK_NETLIST": "build/extracted-grouped/cap_bank.spice",
    "LDO_NETLIST": "build/extracted-grouped/ldo.spice",
    "LDO_BENCH": "benches/ldo.sp",
}
NMOS = design.NMOS
FINGER_UM = 2.0                                 # the kit finger of the pair, the bank switch and the tables

PASS, MISS, FAILED = "pass", "miss", "failed"
PLACEHOLDER = re.compile(r"@([A-Za-z_]\w*)@")
KEY = re.compile(r"^[a-z][a-z0-9_]*/[a-z][a-z0-9_]*/[a-z0-9_.]+$")
REASON_WORDS = 5


def __getattr__(name):
    # verify.SIZES and the others name the files of the project of the moment, not of the installed copy
    if name in FILES:
        return project_file(FILES[name])
    raise AttributeError(f"module {__name__!r} has no attribute {name!r}")


# CAPACITOR ARRAY
ARRAY_HZ = 4.4e9
ARRAY_CORNERS = ("tt", "ss_hot")
# cap_cmim side (um) and switch fingers of two bits of unequal Q, about the size of a bank's upper bits
ARRAY_BITS = {"large": (14.0, 64), "small": (10.0, 24)}
SWITCH_L_UM = 0.13

# CLASS-C AMPLITUDE
AMPLITUDE_CORNER = "tt"
VB_STEPS_V = (0.9, 0.8, 0.7, 0.6)               # downwards from KICK, so each step inherits the oscillation
KICK_NS = 15.0
STEP_NS = 30.0
EDGE_NS = 2.0
WINDOW_NS = 10.0
SETTLED = 0.02                                  # largest change of the swing between the last two windows

# TUNING
PAPER_BAND_HZ = (19.3e9, 22.0e9)
PAPER_RANGE_PCT = 13.1
TUNING_CORNERS = ("tt", "ss_hot")
BANK_CORNERS = ("tt", "ss_hot")                 # the bank's Q and C at every code
PUSHING_CORNER = "tt"
PUSHING_SPAN_HZ = (4.0e9, 6.5e9)
PUSHING_POINTS = 2501

# INDUCTANCE
INDUCTOR_HZ = 100e6

# HARDEST POINT
RAMP_START_NS = 40.0
RAMP_NS = 30.0                                  # the tuning bench's ramp
HARDEST_STOP_NS = 300.0
HARDEST_WINDOW_NS = 30.0
GROWTH_LEVELS_V = (2e-3, 50e-3)                 # differential envelope between which tau is fitted
GROWTH_PEAKS_MIN = 6
HARDEST_RAW = "hardest.raw"
DEAD_V = 0.01                                   # a settled swing below this is no oscillation

# TABLES
TABLE_CORNER = "tt"
DIFFERENCE_V = 0.005


# TOLERANCES
@dataclass(frozen=True)
class Tolerance:
    limit: float                                # a fraction when relative, else in the check's unit
    relative: bool
    applies: str                                # the figures it holds, as a phrase
    reason: str

    def text(self, unit):
        if self.relative:
            return f"{100 * self.limit:.3g} %"
        return f"{self.limit:g} percentage points" if unit == "%" else f"{self.limit:g} {unit}".rstrip()


Q_ARRAY = Tolerance(0.10, True, "on every Q", "The bank's share of R_p is Q/(ωC), and the hardest swing keeps "
                    "about 12 % of R_p in hand (640 Ω against the 570 Ω that 0.8 V needs, \"Class-C VCO with automatic start-up on SG13G2\", section Budgets), so "
                    "Q must be known to 10 %.")
AMPLITUDE = Tolerance(0.15, True, "on the class-C swing", "amp_control's target keeps 15 % above the swing row "
                      "(0.95 V against 0.8 V), and a prediction outside that cannot choose VREF.")
CURRENT = Tolerance(0.10, True, "on the class-C current", "The clamp leaves 10 % to the core current row.")
MARGIN = Tolerance(0.05, False, "on the saturation margin", "50 mV of margin moves the bound by 50 mV/(1 + k), "
                   "about 5 % of the bounds here.")
BOUND = Tolerance(0.10, True, "on the amplitude bound", "The bound is exact once k and V_th are known, and both "
                  "come from the tables, so it is held to the tighter end of the 10 to 20 % that a class-C "
                  "amplitude needs.")
GNEG = Tolerance(0.15, True, "on g_neg and -1/g_neg", "The gneg_error row of signoff/vco.toml allows 15 %.")
K_GATE = Tolerance(0.10, True, "on k", "k enters g_neg in proportion, so 10 % leaves 5 % of the gneg_error row "
                   "for g_m and g_ds.")
TAIL = Tolerance(0.02, False, "on the tail node", "20 mV at the tail moves the pair's g_m by about 13 % at the "
                 "KICK point (tt), within the 15 % of gneg_error.")
FREQUENCY = Tolerance(0.02, True, "on the frequency", "A code of the bank moves the frequency by 1.24 % at the "
                      "bottom of the band (\"Class-C VCO with automatic start-up on SG13G2\", section Tuning), so the prediction must hold to about one and a "
                      "half codes.")
CAPACITANCE = Tolerance(0.03, True, "on the bank's capacitance", "A code of the bank is 3 to 4 % of its "
                        "capacitance at the top of the band, so the prediction must hold to less than a code.")
OVERLAP = Tolerance(10.0, False, "on the band overlap", "The overlap is a difference of two fine-tuning ranges, "
                    "so 10 percentage points is about 2 % of the fine range at each end.")
DF_DVDDT = Tolerance(0.25, True, "on df/dVDDT", "The junction and overlap slopes of the prediction come from "
                     "central differences over 0.24 V, and the line sensitivity that carries them to the pushing "
                     "row is 0.05 V/V at most, so 25 % of df/dVDDT is far inside the row's 50 MHz/V.")
PUSHING = Tolerance(0.25, True, "on df/dVDD", "The pushing is df/dVDDT times the line sensitivity, and the ldo "
                    "checks hold that to 30 %; the bench's windows resolve about 0.3 MHz/V.")
PAPER_RANGE = Tolerance(0.05, False, "on the paper's range", "The paper gives the range to one decimal.")
METHODS = Tolerance(0.10, True, "between two methods", "\"Class-C VCO with automatic start-up on SG13G2\", section Sizing tool, holds a second "
                    "inductance method to 10 %.")
SAME_EXPRESSION = Tolerance(0.01, True, "between the Wheeler figure and the model's AC run", "The model computes "
                            "the same expression, and only its shunt capacitance (far below 0.1 % at 100 MHz) "
                            "separates them. 1 % catches a wrong geometry or coupling factor.")
LOOP_GAIN = Tolerance(0.15, True, "on the loop gain", "The tank's R_p comes from exact relations, so the loop gain "
                      "carries the error of g_neg and takes the 15 % of gneg_error.")
TANK_RP = Tolerance(0.05, True, "on the tank's R_p", "R_p comes from exact relations of the model's elements, and "
                    "5 % leaves room for the resonance lying off 4.4 GHz (the inductor's R_p goes with f²).")
STRESS = Tolerance(0.03, True, "on the stress figures", "The stress figures are read against the kit's 1.6 V, "
                   "where 3 % is 48 mV.")
TABLE_ID = Tolerance(0.02, True, "on I_D and g_m", "The tables' own tests hold I_D and g_m to 1.5 % between grid "
                     "points, and the central difference adds a little.")
TABLE_GDS = Tolerance(0.05, True, "on g_ds", "The tables' own tests hold g_ds to 5 % between grid points.")
VDDT = Tolerance(0.02, False, "on VDDT", "The vddt_error row allows 20 mV.")
GATE = Tolerance(0.03, False, "on the pass gate", "The pass device is sized for its gate at 0.3 V, and the "
                 "lowest predicted gate stands about 50 mV above that, so the prediction must hold to 30 mV.")
LINE = Tolerance(0.30, True, "on the line sensitivity", "The highest prediction (about 0.03 V/V) stays under the "
                 "ldo_line row's 0.05 V/V with 30 % added, so the tool can still tell a met row from a missed one.")
PHASE = Tolerance(15.0, False, "on the phase margin", "The tool keeps its predicted margin 15 degrees above the "
                  "ldo_phase_margin row for the model's error (pm_margin_deg of design/targets.toml).")
UGF = Tolerance(0.20, True, "on the unity-gain frequency", "The tool holds the second pole at twice the "
                "unity-gain frequency or more, and 20 % keeps that separation above 1.6.")
LDO_NOISE = Tolerance(0.20, True, "on the noise", "The input pair and the mirrors carry about two thirds of the "
                      "model's noise power at tt, so a factor of 2 in their share moves the noise by about 28 %.")
LDO_CURRENT = Tolerance(0.10, True, "on the amplifier's current", "The tail resistor sets the current, and the "
                        "rppd corner alone moves it by 10 %.")


def growth_tolerance(loop_gain):
    """Tolerance of tau: the loop gain's 15 % seen through tau = 2 R_p C / (G - 1)."""
    limit = LOOP_GAIN.limit * loop_gain / (loop_gain - 1) if loop_gain > 1 else math.inf
    return Tolerance(limit, True, "on τ", f"τ = 2 R_p C/(G - 1), so the loop gain's 15 % becomes "
                     f"15 % × G/(G - 1), which is {100 * limit:.3g} % at the predicted G of {loop_gain:.3g}.")


# CHECKS
class Unmeasured(Exception):
    """A figure that a run or a prediction could not give."""


@dataclass
class Check:
    relation: str
    figure: str
    point: str
    unit: str
    tolerance: Tolerance
    source: str                                 # the run or method of the compared figure
    predicted: float | None = None
    compared: float | None = None
    failure: str | None = None

    @property
    def key(self):
        return f"{self.relation}/{self.figure}/{self.point}"

    @property
    def error(self):
        """Compared less predicted, over the predicted magnitude when relative; None without both figures."""
        if self.failure is not None:
            return None
        figures = (self.predicted, self.compared)
        if any(value is None or not isinstance(value, (int, float)) or math.isnan(value) for value in figures):
            return None
        if self.predicted == self.compared:
            return 0.0
        difference = self.compared - self.predicted
        if not math.isfinite(difference):
            return math.inf
        if not self.tolerance.relative:
            return difference
        if self.predicted == 0 or not math.isfinite(self.predicted):
            return math.copysign(math.inf, difference)
        return difference / abs(self.predicted)

    @property
    def status(self):
        error = self.error
        if error is None:
            return FAILED
        return PASS if abs(error) <= self.tolerance.limit else MISS


def check(relation, figure, point, unit, tolerance, source, predicted, compared):
    """A check whose figures come from two callables; either may raise to mark it failed."""
    item = Check(relation, figure, point, unit, tolerance, source)
    for name, function in (("prediction", predicted), ("run", compared)):
        try:
            value = float(function())
        except (Unmeasured, KickError, KeyError, ValueError, ZeroDivisionError) as error:
            item.failure = f"{name}: {error}"
            return item
        setattr(item, "predicted" if name == "prediction" else "compared", value)
    if math.isnan(item.predicted) or math.isnan(item.compared):
        item.failure = "a figure is NaN"
    return item


# KNOWN MISSES
def load_misses(path):
    """Listed misses by key, each with its written reason."""
    path = Path(path)
    if not path.is_file():
        raise KickError(path, "(file)", "missing; it lists the known misses of kick verify, and may list none")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise KickError(path, "(file)", f"not TOML: {error}") from None
    unknown = sorted(set(data) - {"miss"})
    if unknown:
        raise KickError(path, unknown[0], "unknown field; the file holds [[miss]] entries only")
    entries = data.get("miss", [])
    if not isinstance(entries, list):
        raise KickError(path, "miss", "not an array of [[miss]] tables")
    listed = {}
    for index, entry in enumerate(entries):
        where = f"miss[{index}]"
        if not isinstance(entry, dict):
            raise KickError(path, where, "not a table")
        extra = sorted(set(entry) - {"key", "reason"})
        if extra:
            raise KickError(path, f"{where}.{extra[0]}", "unknown field; an entry holds key and reason")
        key = entry.get("key")
        if not isinstance(key, str) or not KEY.match(key):
            raise KickError(path, f"{where}.key", f"not a relation/figure/point key: {key!r}")
        reason = entry.get("reason")
        if not isinstance(reason, str) or len(reason.split()) < REASON_WORDS:
            raise KickError(path, f"{where}.reason", f"missing or shorter than {REASON_WORDS} words")
        if key in listed:
            raise KickError(path, f"{where}.key", f"{key} is listed twice")
        listed[key] = " ".join(reason.split())
    return listed


@dataclass
class Verdict:
    listed: list = field(default_factory=list)      # checks that miss, with the list's reason
    unlisted: list = field(default_factory=list)    # checks that miss without an entry
    stale: list = field(default_factory=list)       # (key, reason, why) of entries that no longer miss
    failed: list = field(default_factory=list)      # checks without a figure

    @property
    def ok(self):
        return not (self.unlisted or self.stale or self.failed)


def reconcile(checks, listed):
    """Sort the checks against the list of known misses."""
    by_key = {}
    for item in checks:
        if item.key in by_key:
            raise KickError("kick verify", item.key, "two checks share this key")
        by_key[item.key] = item
    verdict = Verdict()
    for item in checks:
        if item.status == FAILED:
            verdict.failed.append(item)
        elif item.status == MISS:
            (verdict.listed if item.key in listed else verdict.unlisted).append(item)
    for key, reason in listed.items():
        if key not in by_key:
            verdict.stale.append((key, reason, "names no check of this run"))
        elif by_key[key].status == PASS:
            verdict.stale.append((key, reason, "passes now"))
    return verdict


# INPUTS
def size_field(sizes, path, dotted, positive=False):
    node = walk(sizes, path, dotted, "missing; kick size writes it")
    if isinstance(node, str):
        return node
    if isinstance(node, float) and math.isinf(node):
        return node
    return number(path, dotted, node, positive=positive, allow_zero=not positive)


SPICE_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text, source, field_name):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise KickError(source, field_name, f"not a number: {text!r}")
    return float(match.group(1)) * SPICE_SCALE.get(match.group(2) or "", 1.0)


def device_lines(path):
    """(line number, words, parameters by lower-case name) of each device line of a netlist."""
    for number_, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0][0] in "*.+":
            continue
        params = {}
        for word in words:
            if "=" in word:
                name, value = word.split("=", 1)
                params[name.lower()] = value
        yield number_, words, params


def line_width_um(path, number_, params):
    """Width of one device line in um, its m= fingers included."""
    width = spice_number(params.get("w", ""), path, f"line {number_} w")
    return width * spice_number(params.get("m", "1"), path, f"line {number_} m") * 1e6


def netlist_core(path):
    """Pair width of each side (um) and the coupling capacitors' sides (um) of a vco_core netlist."""
    path = Path(path)
    if not path.is_file():
        raise KickError(path, "(file)", "missing; the flow writes the grouped extracted netlist")
    widths = {"g1": 0.0, "g2": 0.0}
    couplings = []
    for number_, words, params in device_lines(path):
        if len(words) > 5 and words[5] == NMOS and words[2].lower() in widths:
            widths[words[2].lower()] += line_width_um(path, number_, params)
        plates = {word.lower() for word in words[1:3]}
        if len(words) > 3 and words[3] == "cap_cmim" and plates in ({"g1", "vn"}, {"g2", "vp"}):
            couplings.append((spice_number(params.get("w", ""), path, f"line {number_} w") * 1e6,
                              spice_number(params.get("l", ""), path, f"line {number_} l") * 1e6))
    if not all(widths.values()) or len(couplings) != 2:
        raise KickError(path, "vco_core", "no pair on g1 and g2 with two coupling capacitors to VN and VP")
    return widths, couplings


def netlist_bank(path, the_bank):
    """Check the switch width and capacitor side of each bit of a cap_bank netlist against the sizes."""
    path = Path(path)
    if not path.is_file():
        raise KickError(path, "(file)", "missing; the flow writes the grouped extracted netlist")
    switch = {bit: 0.0 for bit in range(bank_model.BITS)}
    sides = {bit: [] for bit in range(bank_model.BITS)}
    for number_, words, params in device_lines(path):
        nets = [word.lower() for word in words[1:5]]
        for bit in range(bank_model.BITS):
            nodes = {f"xp{bit}", f"xn{bit}"}
            if len(words) > 5 and words[5] == NMOS and {nets[0], nets[2]} == nodes:
                switch[bit] += line_width_um(path, number_, params)
            if len(words) > 3 and words[3] == "cap_cmim" and {nets[0], nets[1]} in ({"vp", f"xp{bit}"}, {"vn", f"xn{bit}"}):
                sides[bit].append(spice_number(params.get("w", ""), path, f"line {number_} w") * 1e6)
    for bit in range(bank_model.BITS):
        if abs(switch[bit] - the_bank.switch_w_um(bit)) > 1e-6:
            raise KickError(path, f"switch of bit {bit}", f"{switch[bit]:g} um wide, but the sizes give "
                            f"{the_bank.switch_w_um(bit):g} um; rebuild the extracted netlist")
        if len(sides[bit]) != 2 or any(abs(side - the_bank.bit_sides_um[bit]) > 1e-6 for side in sides[bit]):
            raise KickError(path, f"capacitors of bit {bit}", f"{sides[bit]} um, but the sizes give two of "
                            f"{the_bank.bit_sides_um[bit]:g} um; rebuild the extracted netlist")


def netlist_pass_um(path):
    """Total width (um) of the regulator's pass device: the sg13_lv_pmos lines between VDD and VDDT."""
    path = Path(path)
    if not path.is_file():
        raise KickError(path, "(file)", "missing; the flow writes the grouped extracted netlist")
    total = 0.0
    for number_, words, params in device_lines(path):
        if len(words) > 5 and words[5] == "sg13_lv_pmos" and {words[1].upper(), words[3].upper()} == {"VDD", "VDDT"}:
            total += line_width_um(path, number_, params)
    if total == 0:
        raise KickError(path, "pass device", "no sg13_lv_pmos between VDD and VDDT")
    return total


@dataclass
class Context:
    sizes_path: Path
    lut: Path
    netlist: Path
    corners: dict
    targets: dict
    sizes: dict
    candidate: design.Candidate
    tables: dict
    cores: dict
    kicks: dict
    bank: bank_model.Bank | None = None
    supplies: dict = field(default_factory=dict)   # the corners at their own VDD, for the regulator
    bank_netlist: Path = field(default_factory=lambda: project_file(FILES["BANK_NETLIST"]))
    folder: Path = field(default_factory=lambda: project_file(FILES["FOLDER"]))
    ldo_netlist: Path = field(default_factory=lambda: project_file(FILES["LDO_NETLIST"]))
    _devices: dict = field(default_factory=dict)

    def devices(self, corner):
        """The bank's devices at one corner, characterised once per context."""
        if corner not in self._devices:
            self._devices[corner] = bank_model.characterise(self.corners[corner], self.targets, self.folder)
        return self._devices[corner]

    def fixed(self, corner):
        return self.cores[corner].fixed_capacitance_diff_f(self.kicks[corner])

    def inductance(self):
        return tank.spiral_inductance_wheeler_h(*self.geometry())

    def size(self, dotted, positive=False):
        return size_field(self.sizes, self.sizes_path, dotted, positive)

    def predicted(self, corner, name):
        return self.size(f"predicted.{corner}.{name}")

    def predicted_ldo(self, corner, name):
        return self.size(f"predicted_ldo.{corner}.{name}")

    def geometry(self):
        return (int(self.size("tank.turns", True)), self.size("tank.width_um", True) * 1e-6,
                self.size("tank.spacing_um", True) * 1e-6, self.size("tank.inner_diameter_um", True) * 1e-6)


def context(sizes_path=None, lut=None, netlist=None, bank_netlist=None, folder=None, ldo_netlist=None):
    """Sizes, targets, tables and the tool's core at every corner, checked against each other."""
    sizes_path = project_file(FILES["SIZES"], sizes_path)
    ldo_netlist = project_file(FILES["LDO_NETLIST"], ldo_netlist)
    lut = project_file(FILES["LUT"], lut)
    netlist = project_file(FILES["NETLIST"], netlist)
    bank_netlist = project_file(FILES["BANK_NETLIST"], bank_netlist)
    folder = project_file(FILES["FOLDER"], folder)
    supplies, _ = design.load_spec()
    targets = design.load_targets(corners=supplies)
    sizes = read_toml(sizes_path)
    candidate = design.Candidate(size_field(sizes, sizes_path, "vco_core.pair.w_um", True),
                                 size_field(sizes, sizes_path, "vco_core.coupling.w_um", True),
                                 size_field(sizes, sizes_path, "vco_core.bias.vref_v", True))

    # NETLIST AGAINST SIZES
    widths, couplings = netlist_core(netlist)
    for gate, width in widths.items():
        if abs(width - candidate.pair_w_um) > 1e-6:
            raise KickError(netlist, f"pair on {gate}", f"{width:g} um wide, but {sizes_path} gives "
                            f"vco_core.pair.w_um {candidate.pair_w_um:g} um; rebuild the extracted netlist")
    for side in (value for pair in couplings for value in pair):
        if abs(side - candidate.coupling_side_um) > 1e-6:
            raise KickError(netlist, "coupling cap_cmim", f"{side:g} um, but {sizes_path} gives "
                            f"vco_core.coupling.w_um {candidate.coupling_side_um:g} um; rebuild the extracted netlist")

    # SIZES AGAINST THE TABLES
    # the core and the bank sit on the regulator's VDDT, as kick size predicts them
    corners = design.tank_corners(supplies, size_field(sizes, sizes_path, "regulator.vddt_v", True))
    tables, cores, kicks = {}, {}, {}
    for name, corner in corners.items():
        tables[name] = load(NMOS, name, folder=lut)
        cores[name] = design.Core(corner, targets, candidate, tables[name])
        kicks[name] = cores[name].kick()
        written = size_field(sizes, sizes_path, f"predicted.{name}.gneg_kick_ms")
        if abs(kicks[name]["gneg_s"] * 1e3 - written) > 1e-3 * abs(written):
            raise KickError(sizes_path, f"predicted.{name}.gneg_kick_ms",
                            f"{written:g} mS, but the tables in {lut} give {kicks[name]['gneg_s'] * 1e3:.6g} mS; "
                            "run kick size again, or name its tables with --lut")

    # BANK AGAINST SIZES
    groups = sizes.get("cap_bank")
    if not isinstance(groups, dict):
        raise KickError(sizes_path, "cap_bank", "missing; run kick size")
    the_bank = bank_model.bank_from_sizes(groups, bank_model.wiring_of(targets), sizes_path)
    netlist_bank(bank_netlist, the_bank)

    # REGULATOR AGAINST SIZES
    pass_w = netlist_pass_um(ldo_netlist)
    written = size_field(sizes, sizes_path, "ldo.pass.w_um", True)
    if abs(pass_w - written) > 1e-6:
        raise KickError(ldo_netlist, "pass device", f"{pass_w:g} um wide, but {sizes_path} gives ldo.pass.w_um "
                        f"{written:g} um; rebuild the extracted netlist")
    return Context(sizes_path, Path(lut), Path(netlist), corners, targets, sizes, candidate, tables, cores, kicks,
                   the_bank, supplies, Path(bank_netlist), Path(folder), Path(ldo_netlist))


# DECKS
def template(name, **values):
    """A deck of src/kick/decks with every @placeholder@ filled."""
    path = DECKS / name
    if not path.is_file():
        raise KickError(path, "(file)", "missing from the package")
    text = path.read_text()
    for key, value in values.items():
        marker = f"@{key}@"
        if marker not in text:
            raise KickError(path, key, "no such placeholder")
        text = text.replace(marker, str(value))
    left = PLACEHOLDER.search(text)
    if left:
        raise KickError(path, left.group(1), "left unfilled")
    return text


def tank_models():
    return project_file(FILES["INDUCTOR"]), project_file(FILES["STATED_TANK"])


def includes(ctx):
    return "\n".join(f".include {path}" for path in (*tank_models(), ctx.netlist))


def g(value):
    return f"{value:.6g}"


@dataclass
class Run:
    name: str
    deck: str
    corner: str
    analysis: str
    template: str


def array_run(ctx, corner):
    bits = {f"{name}_{part}": value for name, (side, fingers) in ARRAY_BITS.items()
            for part, value in (("side_um", g(side)), ("fingers", fingers))}
    deck = template("cap_array.sp", header=simulate.corner_header(ctx.corners[corner]).rstrip(),
                    freq_hz=g(ARRAY_HZ), **bits)
    return Run(f"cap_array_{corner}", deck, corner, f"AC at {ARRAY_HZ / 1e9:g} GHz", "cap_array.sp")


def amplitude_schedule():
    """VCBS corner points and the settled and earlier window of each V_B step, in ns."""
    points = [(0.0, "{vdd}"), (KICK_NS, "{vdd}")]
    windows = []
    start = KICK_NS
    for vb in VB_STEPS_V:
        end = start + STEP_NS
        points += [(start + EDGE_NS, g(vb)), (end, g(vb))]
        windows.append((vb, end - WINDOW_NS, end, end - 2 * WINDOW_NS))
        start = end
    return points, windows, start


AMPLITUDE_MEASURES = (("vd_high", "max", "vd"), ("vd_low", "min", "vd"), ("vp_min", "min", "v(vp)"),
                      ("vp_max", "max", "v(vp)"), ("vn_min", "min", "v(vn)"), ("vn_max", "max", "v(vn)"),
                      ("g1_min", "min", "v(xdut.g1)"), ("g1_max", "max", "v(xdut.g1)"),
                      ("g2_min", "min", "v(xdut.g2)"), ("g2_max", "max", "v(xdut.g2)"),
                      ("tail", "avg", "v(xdut.tail)"), ("i_pair", "avg", "i(vtank)"))


def amplitude_run(ctx):
    corner = ctx.corners[AMPLITUDE_CORNER]
    points, windows, stop = amplitude_schedule()
    lines = []
    for index, (_, start, end, early) in enumerate(windows):
        names = []
        for name, kind, wave in AMPLITUDE_MEASURES:
            lines.append(f"meas tran s{index}_{name} {kind} {wave} from={g(start)}n to={g(end)}n")
            names.append(f"s{index}_{name}")
        lines.append(f"meas tran s{index}_vd_early max vd from={g(early)}n to={g(start)}n")
        names.append(f"s{index}_vd_early")
        lines.append("print " + " ".join(names))
    deck = template("amplitude.sp", header=simulate.corner_header(corner).rstrip(), includes=includes(ctx),
                    vcbs_pwl=" ".join(f"{g(t)}n {v}" for t, v in points), stop=f"{g(stop)}n",
                    measures="\n".join(lines))
    return Run(f"amplitude_{AMPLITUDE_CORNER}", deck, AMPLITUDE_CORNER, f"transient {g(stop)} ns", "amplitude.sp")


def gneg_run(ctx, corner):
    deck = template("negative_conductance.sp", header=simulate.corner_header(ctx.corners[corner]).rstrip(),
                    includes=includes(ctx), vtail_hold=g(ctx.kicks[corner]["vtail_v"]))
    return Run(f"gneg_{corner}", deck, corner, "AC, 3 to 8 GHz", "negative_conductance.sp")


def inductor_run(ctx):
    turns, width, spacing, inner = ctx.geometry()
    deck = template("inductor.sp", inductor=project_file(FILES["INDUCTOR"]), width_m=g(width),
                    spacing_m=g(spacing), inner_diameter_m=g(inner), turns=turns, freq_hz=g(INDUCTOR_HZ))
    return Run("inductor", deck, "27 °C", f"AC at {INDUCTOR_HZ / 1e6:g} MHz", "inductor.sp")


def hardest_tank_params(ctx):
    turns, width, spacing, inner = ctx.geometry()
    c_bank = ctx.size("hardest.c_bank_f", True)
    omega = 2 * math.pi * ctx.size("hardest.f_ghz", True) * 1e9
    r_bank = 1 / (omega * c_bank * ctx.targets["hardest.bank_q"])
    params = dict(w=width, s=spacing, d=inner, nr_r=turns, rscale=ctx.targets["hardest.rscale"], cbank=c_bank,
                  rbank=r_bank, rload=ctx.targets["hardest.load_ohm"], rp_tank=ctx.size("hardest.r_p_ohm", True))
    return " ".join(f"{name}={g(value)}" for name, value in params.items())


def hardest_runs(ctx):
    corner = ctx.size("hardest.corner")
    if corner not in ctx.corners:
        raise KickError(ctx.sizes_path, "hardest.corner", f"unknown corner {corner!r}")
    header = simulate.corner_header(ctx.corners[corner]).rstrip()
    common = dict(header=header, includes=includes(ctx), hardest_tank=DECKS / "hardest_tank.lib",
                  tank_params=hardest_tank_params(ctx))
    ac = template("hardest_ac.sp", **common)
    late = HARDEST_STOP_NS - HARDEST_WINDOW_NS
    tran = template("hardest_tran.sp", vref=g(ctx.candidate.vref_v), ramp_start=f"{g(RAMP_START_NS)}n",
                    ramp_end=f"{g(RAMP_START_NS + RAMP_NS)}n", stop=f"{g(HARDEST_STOP_NS)}n",
                    late_from=f"{g(late)}n", early_from=f"{g(late - HARDEST_WINDOW_NS)}n", raw=HARDEST_RAW,
                    **common)
    return [Run(f"hardest_ac_{corner}", ac, corner, "AC, 3 to 7 GHz", "hardest_ac.sp"),
            Run(f"hardest_tran_{corner}", tran, corner, f"transient {g(HARDEST_STOP_NS)} ns", "hardest_tran.sp")]


def bench_window(body, source=STATED_TUNING):
    match = re.search(r"^meas tran i_nominal avg i\(vtank\) from=(\S+) to=(\S+)\s*$", body, re.MULTILINE)
    if not match:
        raise KickError(source, "meas i_nominal", "not found; the extra measurements take its window")
    return match.group(1), match.group(2)


def deck_body(path, vref):
    """A bench's deck without its title line, with VREF from the sizes and a fixed noise seed."""
    path = Path(path)
    if not path.is_file():
        raise KickError(path, "(file)", "missing")
    body = path.read_text().split("\n", 1)[1]
    body, count = re.subn(r"^\.param vref=\S+\s*$", f".param vref={g(vref)}", body, flags=re.MULTILINE)
    if count != 1:
        raise KickError(path, ".param vref", f"found {count} times, not once")
    if body.count(".control\n") != 1:
        raise KickError(path, ".control", "not found once")
    return body.replace(".control\n", ".control\nsetseed 1\nreset\n")


def tuning_run(ctx, corner):
    """The stated-tank tuning deck behind the corner's models, with extra measurements."""
    body = deck_body(STATED_TUNING, ctx.candidate.vref_v)
    start, end = bench_window(body)
    extra = template("tuning_extra.sp", **{"from": start, "to": end})
    if body.count(".endc\n") != 1:
        raise KickError(STATED_TUNING, ".endc", "not found once")
    body = body.replace(".endc\n", extra + ".endc\n")
    deck = "\n".join([f"* stated tuning at {corner}, VREF from {ctx.sizes_path.name}",
                      simulate.corner_header(ctx.corners[corner]).rstrip(), includes(ctx), body])
    return Run(f"stated_tuning_{corner}", deck, corner, "transient 85 ns, two core copies", "stated_tuning.sp")


def bank_includes(ctx):
    return "\n".join(f".include {path}" for path in (*tank_models(), ctx.netlist, ctx.bank_netlist))


def signoff_values(path):
    """Row figures of the last sign-off run by (row, corner), from its spec/values.csv."""
    path = Path(path)
    if not path.is_file():
        raise Unmeasured(f"{path} is missing; make signoff runs before kick verify")
    values = {}
    with open(path, newline="") as handle:
        for number_, row in enumerate(csv.DictReader(handle), 2):
            try:
                corner = row["where"].split()[0]
                values[(row["row"], corner)] = float(row["value"])
            except (KeyError, IndexError, TypeError, ValueError):
                raise Unmeasured(f"{path}: line {number_} is not a row, a corner and a number") from None
    return values


class SignoffFigures:
    """Row figures of the sign-off run; a missing file or row raises Unmeasured when asked for."""

    def __init__(self, path):
        self.path = Path(path)
        try:
            self.values, self.failure = signoff_values(path), None
        except Unmeasured as error:
            self.values, self.failure = {}, str(error)

    def get(self, row, corner):
        if self.failure:
            raise Unmeasured(self.failure)
        if (row, corner) not in self.values:
            raise Unmeasured(f"{self.path} holds no {row} at {corner}")
        return self.values[(row, corner)]

    def printed(self, bench, corner, name):
        """A figure that a bench printed at a corner, from the log of its one run there."""
        folder = self.path.parent / bench
        runs = sorted(path for path in folder.glob(f"{corner}*/run.log")
                      if path.parent.name == corner or path.parent.name.startswith(f"{corner}_"))
        if len(runs) != 1:
            raise Unmeasured(f"{folder} holds {len(runs)} runs at {corner}, not one")
        values = simulate.printed(runs[0].read_text(), runs[0])
        if name.lower() not in values:
            raise Unmeasured(f"{runs[0]} prints no {name} as a number")
        return values[name.lower()]


def code_name(code):
    return f"b{code:0{bank_model.BITS}b}"


def vtune_ends(ctx):
    return (("vtlow", ctx.targets["bank.vtune_min_v"]), ("vthigh", ctx.targets["bank.vtune_max_v"]))


def bank_frequency(ctx, corner, code, vtune):
    """The small-signal resonance that the tool predicts for one state, where the bank's Q is compared."""
    return bank_model.frequency_hz(ctx.bank, ctx.devices(corner), ctx.corners[corner], bank_model.State(code, vtune),
                                   ctx.inductance(), ctx.fixed(corner))


def alter_lines(params):
    return [f"alterparam {name}={g(value)}" for name, value in params.items()] + ["reset"]


def bank_ac_run(ctx, corner):
    lines = []
    for code in range(bank_model.CODES):
        bits = bank_model.bits_of(code)
        for label, vtune in vtune_ends(ctx):
            f = bank_frequency(ctx, corner, code, vtune)
            name = f"{code_name(code)}_{label}"
            lines += alter_lines({**{f"b{bit}": bits[bit] for bit in range(bank_model.BITS)}, "vt": vtune})
            lines += [f"ac lin 1 {g(f)} {g(f)}", "let y = (i(vn) - i(vp)) / 2",
                      f"let c_{name} = imag(y) / (2 * 3.14159265358979 * {g(f)})", f"let q_{name} = imag(y) / real(y)",
                      f"print c_{name} q_{name}"]
    deck = template("bank_ac.sp", header=simulate.corner_header(ctx.corners[corner]).rstrip(),
                    bank_netlist=ctx.bank_netlist, points="\n".join(lines))
    return Run(f"bank_ac_{corner}", deck, corner, "AC at each code's own frequency", "bank_ac.sp")


def pushing_states(ctx):
    middle = (ctx.targets["bank.vtune_min_v"] + ctx.targets["bank.vtune_max_v"]) / 2
    return [0, bank_model.CODES // 2], middle


def pushing_supplies(ctx):
    """VDDT and 0.12 V either side, where the AC run finds the resonance."""
    step, vddt = bank_model.SUPPLY_STEP_V, ctx.corners[PUSHING_CORNER].vdd
    return [vddt - step, vddt, vddt + step]


def pushing_ac_run(ctx):
    corner = ctx.corners[PUSHING_CORNER]
    codes, middle = pushing_states(ctx)
    turns, width, spacing, inner = ctx.geometry()
    lines = []
    for code in codes:
        bits = bank_model.bits_of(code)
        for index, supply in enumerate(pushing_supplies(ctx)):
            lines += alter_lines({**{f"b{bit}": bits[bit] for bit in range(bank_model.BITS)}, "vs": supply})
            lines += [f"ac lin {PUSHING_POINTS} {g(PUSHING_SPAN_HZ[0])} {g(PUSHING_SPAN_HZ[1])}",
                      "let y = (i(vn) - i(vp)) / 2", "let b_total = imag(y)",
                      f"meas ac f_{code_name(code)}_s{index} when b_total=0", f"print f_{code_name(code)}_s{index}"]
    deck = template("pushing_ac.sp", header=simulate.corner_header(corner).rstrip(), includes=bank_includes(ctx),
                    vref=g(ctx.candidate.vref_v), vtune=g(middle),
                    vtail=g(ctx.predicted(PUSHING_CORNER, "vtail_classc_v")), w=g(width), s=g(spacing), d=g(inner),
                    nr_r=turns, points="\n".join(lines))
    return Run(f"pushing_ac_{PUSHING_CORNER}", deck, PUSHING_CORNER, "AC, resonance at three VDDT", "pushing_ac.sp")


def table_bias(ctx):
    corner = ctx.corners[TABLE_CORNER]
    v_tail = ctx.kicks[TABLE_CORNER]["vtail_v"]
    return dict(vgs=corner.vdd - v_tail, vds=corner.vdd - v_tail, vsb=v_tail)


def table_run(ctx):
    bias = table_bias(ctx)
    fingers = round(ctx.candidate.pair_w_um / FINGER_UM)
    deck = template("table_point.sp", header=simulate.corner_header(ctx.corners[TABLE_CORNER]).rstrip(),
                    step=g(DIFFERENCE_V), l_um=g(ctx.targets["pair.l_um"]), fingers=fingers,
                    **{name: g(value) for name, value in bias.items()})
    return Run(f"table_{TABLE_CORNER}", deck, TABLE_CORNER, "operating point", "table_point.sp")


def ldo_run(ctx, corner):
    """The ldo bench on the grouped extracted regulator, behind the corner's models."""
    bench = project_file(FILES["LDO_BENCH"])
    if not bench.is_file():
        raise KickError(bench, "(file)", "missing")
    body = bench.read_text().split("\n", 1)[1]
    deck = "\n".join([f"* ldo bench at {corner} on {relative(ctx.ldo_netlist)}",
                      simulate.corner_header(ctx.supplies[corner]).rstrip(), f".include {ctx.ldo_netlist}", body])
    return Run(f"ldo_{corner}", deck, corner, "transient, operating point, noise, AC and DC sweep", "benches/ldo.sp")


def plan(ctx):
    """Every run, the long ones first so that the jobs finish together."""
    runs = hardest_runs(ctx)[::-1] + [tuning_run(ctx, corner) for corner in TUNING_CORNERS] + [amplitude_run(ctx)]
    runs += [bank_ac_run(ctx, corner) for corner in BANK_CORNERS] + [pushing_ac_run(ctx)]
    runs += [gneg_run(ctx, corner) for corner in ctx.corners] + [array_run(ctx, corner) for corner in ARRAY_CORNERS]
    runs += [ldo_run(ctx, corner) for corner in ctx.corners]
    runs += [inductor_run(ctx), table_run(ctx)]
    return runs


# RUNNING
def run_deck(name, text, folder):
    """One deck in its own folder, with the CPU seconds of its ngspice process."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    started = time.monotonic()
    output, failure = None, None
    try:
        output = simulate.run(deck, folder)
    except KickError as error:
        failure = error.message
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return dict(output=output, failure=failure, cpu=cpu, wall=time.monotonic() - started)


def run_all(runs, folder, jobs, echo=print):
    if jobs < 1:
        raise KickError("command line", "--jobs", f"must be at least 1, not {jobs}")
    results = {}
    with ProcessPoolExecutor(max_workers=min(jobs, len(runs))) as pool:
        futures = {pool.submit(run_deck, run.name, run.deck, Path(folder) / run.name): run for run in runs}
        for future in as_completed(futures):
            run = futures[future]
            try:
                result = future.result()
            except Exception as error:                  # a crashed worker is a failed run
                result = dict(output=None, failure=f"worker stopped: {error!r}", cpu=math.nan, wall=math.nan)
            results[run.name] = result
            state = f"failed: {result['failure']}" if result["failure"] else "done"
            echo(f"  {run.name}: {result['cpu']:.1f} CPU s, {result['wall']:.1f} s wall, {state}")
    return results


class Figures:
    """The printed figures of one run; asking for one that is not there raises Unmeasured."""

    def __init__(self, name, result):
        self.name = name
        if result is None:
            self.failure, self.values = "did not run", {}
        elif result["failure"]:
            self.failure, self.values = result["failure"], {}
        else:
            self.failure = None
            try:
                self.values = simulate.printed(result["output"], name)
            except KickError as error:
                self.failure, self.values = error.message, {}

    def __getitem__(self, name):
        if self.failure:
            raise Unmeasured(f"{self.name} failed: {self.failure}")
        if name.lower() not in self.values:
            raise Unmeasured(f"{self.name} printed no {name}")
        return self.values[name.lower()]


# ENVELOPE
def envelope(time_s, wave):
    """Time and magnitude of the peak of each complete half cycle between sign changes."""
    time_s, wave = np.asarray(time_s, dtype=float), np.asarray(wave, dtype=float)
    if time_s.shape != wave.shape or time_s.ndim != 1:
        raise Unmeasured("time and wave differ in shape")
    negative = np.signbit(wave)
    edges = np.flatnonzero(negative[1:] != negative[:-1]) + 1
    if len(edges) < 3:
        raise Unmeasured("fewer than two half cycles")
    magnitude = np.abs(wave)
    times, peaks = [], []
    for start, end in zip(edges[:-1], edges[1:]):
        index = start + int(np.argmax(magnitude[start:end]))
        times.append(time_s[index])
        peaks.append(magnitude[index])
    return np.array(times), np.array(peaks)


def growth_time_constant(time_s, wave, low_v, high_v):
    """tau of exp(t/tau) fitted to the half-cycle peaks from the first above low_v to the first above high_v."""
    times, peaks = envelope(time_s, wave)
    above_low = np.flatnonzero(peaks >= low_v)
    above_high = np.flatnonzero(peaks >= high_v)
    if not above_low.size or not above_high.size:
        raise Unmeasured(f"the envelope never reached {high_v:g} V (largest {peaks.max():.3g} V)")
    first, last = above_low[0], above_high[0]
    if last - first + 1 < GROWTH_PEAKS_MIN:
        raise Unmeasured(f"only {last - first + 1} half cycles between {low_v:g} and {high_v:g} V")
    slope, _ = np.polyfit(times[first:last + 1], np.log(peaks[first:last + 1]), 1)
    if slope <= 0:
        raise Unmeasured("the envelope does not grow between the levels")
    return 1 / slope


def read_raw(path, trace):
    from spicelib import RawRead

    path = Path(path)
    if not path.is_file():
        raise Unmeasured(f"ngspice wrote no {path.name}")
    try:
        raw = RawRead(str(path), verbose=False)
        time_s = np.abs(np.asarray(raw.get_trace("time").get_wave(), dtype=float))
        wave = np.asarray(raw.get_wave(trace), dtype=float)
    except Exception as error:
        raise Unmeasured(f"{path.name} is not readable: {error}") from None
    return time_s, wave


def settled_swing(high, low, high_early):
    """Settled differential swing, or Unmeasured while it still moves."""
    swing = min(high, -low)
    if swing >= DEAD_V and abs(high - high_early) > SETTLED * high:
        raise Unmeasured(f"not settled: peaks of {high_early:.4g} V then {high:.4g} V")
    return swing


# COMPARISONS
def array_checks(ctx, results):
    checks = []
    omega = 2 * math.pi * ARRAY_HZ
    for corner_name in ARRAY_CORNERS:
        corner = ctx.corners[corner_name]
        run = f"cap_array_{corner_name}"
        figures = Figures(run, results.get(run))

        def branch(name, figures=figures, corner=corner, corner_name=corner_name):
            side, fingers = ARRAY_BITS[name]
            v_node = figures[f"v_{name}"]
            r_on = 1 / ctx.tables[corner_name].lookup("gds", SWITCH_L_UM, corner.vdd - v_node, 0.0, v_node,
                                                      fingers * FINGER_UM)
            return r_on, tank.differential_capacitance_f(design.cmim_f(side, corner.cap))

        def array_q(weighted, branch=branch):
            (r_large, c_large), (r_small, c_small) = branch("large"), branch("small")
            return tank.capacitor_array_q(omega, r_large, c_large, r_small, c_small, weighted=weighted)

        checks += [
            check("capacitor_array", "q_paper", corner_name, "", Q_ARRAY, run,
                  lambda array_q=array_q: array_q(False), lambda figures=figures: figures["q_array"]),
            check("capacitor_array", "q_weighted", corner_name, "", Q_ARRAY, run,
                  lambda array_q=array_q: array_q(True), lambda figures=figures: figures["q_array"]),
        ]
        for name in ARRAY_BITS:
            checks.append(check("capacitor_array", f"q_{name}_bit", corner_name, "", Q_ARRAY, run,
                                lambda name=name, branch=branch: tank.branch_q(omega, *branch(name)),
                                lambda name=name, figures=figures: figures[f"q_{name}"]))
    return checks


def amplitude_step(ctx, figures, index, vb):
    """Simulated and predicted figures of one V_B step."""
    corner = ctx.corners[AMPLITUDE_CORNER]
    table, core, k = ctx.tables[AMPLITUDE_CORNER], ctx.cores[AMPLITUDE_CORNER], ctx.kicks[AMPLITUDE_CORNER]["k"]
    l_um, vdd = ctx.targets["pair.l_um"], corner.vdd
    value = {name: figures[f"s{index}_{name}"] for name, _, _ in AMPLITUDE_MEASURES + (("vd_early", "", ""),)}
    swing = settled_swing(value["vd_high"], value["vd_low"], value["vd_early"])
    a_sim = swing / 2
    tail = value["tail"]
    k_sim = ((value["g1_max"] - value["g1_min"]) / (value["vn_max"] - value["vn_min"])
             + (value["g2_max"] - value["g2_min"]) / (value["vp_max"] - value["vp_min"])) / 2

    # saturation margin at the peak, drain minimum against gate maximum less V_th
    margins = []
    for drain, gate in (("vp_min", "g1_max"), ("vn_min", "g2_max")):
        vth = table.lookup("vth", l_um, value[gate] - tail, max(value[drain] - tail, 0.0), tail)
        margins.append((value[drain] - (value[gate] - vth), vth))
    margin_sim, vth_sim = min(margins)

    run = core.classc(vb, k, core.stated_tank(ctx.kicks[AMPLITUDE_CORNER])["r_p_ohm"])
    a_pred = run["amplitude_v"] / 2
    vth_pred = table.lookup("vth", l_um, vb + k * a_pred - run["vtail_v"], max(vdd - a_pred - run["vtail_v"], 0.0),
                            run["vtail_v"])
    return dict(
        swing_sim=swing, swing_pred=run["amplitude_v"], i_sim=value["i_pair"] * 1e3, i_pred=run["i_pair_a"] * 1e3,
        margin_sim=margin_sim, margin_pred=classc.saturation_margin_v(vdd, vb, vth_sim, k, a_sim),
        bound_sim=a_sim + margin_sim / (1 + k_sim), bound_pred=classc.amplitude_bound_v(vdd, vb, vth_pred, k),
        k_sim=k_sim, k_pred=k, tail_sim=tail, tail_pred=run["vtail_v"])


AMPLITUDE_FIGURES = (("amplitude", "swing", "V", AMPLITUDE), ("pair_current", "i", "mA", CURRENT),
                     ("saturation_margin", "margin", "V", MARGIN), ("bound", "bound", "V", BOUND))


def amplitude_checks(ctx, results):
    run = f"amplitude_{AMPLITUDE_CORNER}"
    figures = Figures(run, results.get(run))
    checks, extra = [], []
    for index, vb in enumerate(VB_STEPS_V):
        point = f"vb_{vb:.2f}"
        try:
            found = amplitude_step(ctx, figures, index, vb)
        except (Unmeasured, KickError) as error:
            found = error

        def step(name, found=found):
            if isinstance(found, Exception):
                raise found
            return found[name]

        for label, name, unit, tolerance in AMPLITUDE_FIGURES:
            checks.append(check("amplitude_bound", label, point, unit, tolerance, run,
                                lambda name=name, step=step: step(f"{name}_pred"),
                                lambda name=name, step=step: step(f"{name}_sim")))
        extra.append((point, step))
    return checks, extra


def gneg_checks(ctx, results):
    checks = []
    for corner in ctx.corners:
        run = f"gneg_{corner}"
        figures = Figures(run, results.get(run))
        kick = ctx.kicks[corner]
        checks += [
            check("negative_conductance", "gneg", corner, "mS", GNEG, run,
                  lambda kick=kick: kick["gneg_s"] * 1e3, lambda figures=figures: -figures["g_held"] * 1e3),
            check("negative_conductance", "k", corner, "", K_GATE, run,
                  lambda kick=kick: kick["k"], lambda figures=figures: figures["k_held"]),
            check("negative_conductance", "r_neg", corner, "Ω", GNEG, run,
                  lambda kick=kick: classc.negative_resistance_ohm(kick["gm_s"], kick["k"], kick["gds_s"]),
                  lambda figures=figures: 1 / figures["g_held"]),
            check("negative_conductance", "vtail", corner, "V", TAIL, run,
                  lambda kick=kick: kick["vtail_v"], lambda figures=figures: figures["vtail_free"]),
        ]
    return checks


def tuning_checks(ctx, results):
    checks = [check("tuning_range", "range", "paper", "%", PAPER_RANGE, "the reference paper, Section IV",
                    lambda: tank.tuning_range_pct(*PAPER_BAND_HZ), lambda: PAPER_RANGE_PCT)]
    for corner in TUNING_CORNERS:
        run = f"stated_tuning_{corner}"
        figures = Figures(run, results.get(run))
        checks.append(check("tuning_range", "frequency", corner, "GHz", FREQUENCY, run,
                            lambda corner=corner: ctx.predicted(corner, "f_stated_ghz"),
                            lambda figures=figures: figures["f_low_ghz"]))
    return checks


def bank_checks(ctx, results):
    """The bank's C and its Q from the capacitor-array relation at every code, against the AC run."""
    checks = []
    for corner_name in BANK_CORNERS:
        corner = ctx.corners[corner_name]
        run = f"bank_ac_{corner_name}"
        figures = Figures(run, results.get(run))
        for code in range(bank_model.CODES):
            for label, vtune in vtune_ends(ctx):
                name = f"{code_name(code)}_{label}"
                state = bank_model.State(code, vtune)

                def relation(state=state):
                    f = bank_frequency(ctx, corner_name, state.code, state.vtune_v)
                    omega = 2 * math.pi * f
                    branches = bank_model.branches(ctx.bank, ctx.devices(corner_name), corner, state, omega)
                    return tank.capacitor_array_q(omega, *branches, weighted=True)

                def capacitance(state=state):
                    f = bank_frequency(ctx, corner_name, state.code, state.vtune_v)
                    return bank_model.capacitance_q(ctx.bank, ctx.devices(corner_name), corner, state, f)[0] * 1e15

                checks.append(check("bank", f"q_{name}", corner_name, "", Q_ARRAY, run, relation,
                                    lambda name=name, figures=figures: figures[f"q_{name}"]))
                if label == "vthigh":
                    checks.append(check("bank", f"c_{name}", corner_name, "fF", CAPACITANCE, run, capacitance,
                                        lambda name=name, figures=figures: figures[f"c_{name}"] * 1e15))
    return checks


def bank_tuning_checks(ctx, figures):
    checks = []
    for corner in ctx.corners:
        for row, figure, unit, tolerance in (("f_low", "f_low_ghz", "GHz", FREQUENCY),
                                             ("f_high", "f_high_ghz", "GHz", FREQUENCY),
                                             ("band_overlap", "overlap_pct", "%", OVERLAP)):
            checks.append(check("bank_tuning", figure.rsplit("_", 1)[0], corner, unit, tolerance,
                                "sign-off, tuning bench", lambda corner=corner, figure=figure:
                                ctx.size(f"predicted_bank.{corner}.{figure}"),
                                lambda corner=corner, row=row: figures.get(row, corner)))
    return checks


def slope_mhz_per_v(frequencies_hz, supplies_v):
    """Largest magnitude of df/dV between neighbouring supplies, in MHz/V, with its sign."""
    if len(frequencies_hz) != len(supplies_v) or len(supplies_v) < 2:
        raise Unmeasured("needs a frequency at each of at least two supplies")
    slopes = [(frequencies_hz[i + 1] - frequencies_hz[i]) / (supplies_v[i + 1] - supplies_v[i]) / 1e6
              for i in range(len(supplies_v) - 1)]
    return max(slopes, key=abs)


def pushing_checks(ctx, results, figures):
    checks = []
    codes, _ = pushing_states(ctx)
    supplies = pushing_supplies(ctx)
    run = f"pushing_ac_{PUSHING_CORNER}"
    ac = Figures(run, results.get(run))
    for code in codes:
        name = code_name(code)
        checks.append(check("pushing", f"junctions_{name}", PUSHING_CORNER, "MHz/V", DF_DVDDT, run,
                            lambda name=name: ctx.size(f"predicted_bank.{PUSHING_CORNER}.df_dvddt_{name}_mhz_per_v"),
                            lambda name=name: slope_mhz_per_v([ac[f"f_{name}_s{index}"] for index in
                                                               range(len(supplies))], supplies)))
    for corner in ctx.corners:
        checks.append(check("pushing", "bench", corner, "MHz/V", PUSHING, "sign-off, pushing bench",
                            lambda corner=corner: ctx.size(f"predicted_bank.{corner}.pushing_mhz_per_v"),
                            lambda corner=corner: figures.get("pushing", corner)))
        checks.append(check("pushing", "bench_vddt", corner, "MHz/V", DF_DVDDT, "sign-off, pushing bench",
                            lambda corner=corner: ctx.size(f"predicted_bank.{corner}.df_dvddt_mhz_per_v"),
                            lambda corner=corner: figures.printed("pushing", corner, "dfdvddt_mhz_per_v")))
    return checks


LDO_FIGURES = (("gate", "gate_1v08_v", "V", GATE), ("line", "line_v_per_v", "V/V", LINE),
               ("pm_light", "pm_light_deg", "deg", PHASE), ("pm_clamp", "pm_clamp_deg", "deg", PHASE),
               ("ugf_light", "ugf_light_mhz", "MHz", UGF), ("ugf_clamp", "ugf_clamp_mhz", "MHz", UGF),
               ("noise", "noise_nv_1mhz", "nV/√Hz", LDO_NOISE), ("i_vdda", "i_vdda_ua", "µA", LDO_CURRENT))


def ldo_checks(ctx, results):
    """Each figure of the ldo bench against kick.ldo's prediction at every corner."""
    checks = []
    for corner in ctx.corners:
        run = f"ldo_{corner}"
        figures = Figures(run, results.get(run))
        checks.append(check("ldo", "vddt", corner, "V", VDDT, run, lambda: ctx.size("regulator.vddt_v", True),
                            lambda figures=figures: figures["vddt_1v08_v"]))
        for figure, name, unit, tolerance in LDO_FIGURES:
            checks.append(check("ldo", figure, corner, unit, tolerance, run,
                                lambda corner=corner, name=name: ctx.predicted_ldo(corner, name),
                                lambda figures=figures, name=name: figures[name]))
    return checks


def inductance_checks(ctx, results):
    geometry = ctx.geometry()
    figures = Figures("inductor", results.get("inductor"))

    def wheeler():
        return tank.spiral_inductance_wheeler_h(*geometry) * 1e9

    def sheet():
        return tank.spiral_inductance_current_sheet_h(*geometry) * 1e9

    def ac():
        return figures["l_diff"] * 1e9

    return [check("inductance", "wheeler", "current_sheet", "nH", METHODS, "current-sheet expression", wheeler, sheet),
            check("inductance", "wheeler", "ngspice", "nH", SAME_EXPRESSION, "inductor", wheeler, ac),
            check("inductance", "current_sheet", "ngspice", "nH", METHODS, "inductor", sheet, ac)]


def hardest_checks(ctx, results, folder):
    corner = ctx.size("hardest.corner")
    ac_run, tran_run = f"hardest_ac_{corner}", f"hardest_tran_{corner}"
    ac = Figures(ac_run, results.get(ac_run))
    tran = Figures(tran_run, results.get(tran_run))
    loop_gain = ctx.size("hardest.loop_gain")

    def tau():
        time_s, wave = read_raw(Path(folder) / tran_run / HARDEST_RAW, "vd")
        kick = time_s <= RAMP_START_NS * 1e-9
        return growth_time_constant(time_s[kick], wave[kick], *GROWTH_LEVELS_V) * 1e9

    def swing():
        return settled_swing(tran["vd_high"], tran["vd_low"], tran["vd_high_early"])

    return [
        check("hardest_point", "loop_gain", corner, "", LOOP_GAIN, ac_run,
              lambda: loop_gain, lambda: ac["loop_gain"]),
        check("hardest_point", "r_p", corner, "Ω", TANK_RP, ac_run,
              lambda: ctx.size("hardest.r_p_ohm"), lambda: ac["r_p"]),
        check("hardest_point", "frequency", corner, "GHz", FREQUENCY, ac_run,
              lambda: ctx.size("hardest.f_ghz"), lambda: ac["f_res"] / 1e9),
        check("hardest_point", "tau", corner, "ns", growth_tolerance(loop_gain), tran_run,
              lambda: ctx.size("hardest.tau_ns"), tau),
        check("hardest_point", "swing", corner, "V", AMPLITUDE, tran_run, lambda: ctx.size("hardest.swing_v"), swing),
        check("hardest_point", "pair_current", corner, "mA", CURRENT, tran_run,
              lambda: ctx.size("hardest.i_pair_ma"), lambda: tran["i_pair"] * 1e3),
    ]


def stated_checks(ctx, results):
    checks = []
    for corner in TUNING_CORNERS:
        run = f"stated_tuning_{corner}"
        figures = Figures(run, results.get(run))
        vdd = ctx.corners[corner].vdd

        def stress(figures=figures, corner=corner, vdd=vdd):
            k = ctx.predicted(corner, "k")
            return classc.device_stress_v(vdd, ctx.candidate.vref_v, figures["swing_nominal_v"] / 2, k)

        checks += [
            check("stated_tank", "swing", corner, "V", AMPLITUDE, run,
                  lambda corner=corner: ctx.predicted(corner, "swing_stated_v"),
                  lambda figures=figures: figures["swing_min_v"]),
            check("stated_tank", "core_current", corner, "mA", CURRENT, run,
                  lambda corner=corner: ctx.predicted(corner, "i_core_stated_ma"),
                  lambda figures=figures: figures["i_core_ma"]),
            check("stated_tank", "stress_gate_drain", corner, "V", STRESS, run,
                  lambda stress=stress: stress().gate_drain_v,
                  lambda figures=figures: max(figures["vgd_p"], figures["vgd_n"])),
            check("stated_tank", "stress_drain_bulk", corner, "V", STRESS, run,
                  lambda stress=stress: stress().drain_bulk_v,
                  lambda figures=figures: max(figures["vp_max"], figures["vn_max"])),
        ]
    return checks


def table_checks(ctx, results):
    run = f"table_{TABLE_CORNER}"
    figures = Figures(run, results.get(run))
    bias = table_bias(ctx)
    table = ctx.tables[TABLE_CORNER]
    point = (ctx.targets["pair.l_um"], bias["vgs"], bias["vds"], bias["vsb"], ctx.candidate.pair_w_um)

    def difference(plus, minus):
        return (figures[plus] - figures[minus]) / (2 * DIFFERENCE_V) * 1e3

    return [check("tables", "id", TABLE_CORNER, "mA", TABLE_ID, run,
                  lambda: table.lookup("id", *point) * 1e3, lambda: figures["i_c"] * 1e3),
            check("tables", "gm", TABLE_CORNER, "mS", TABLE_ID, run,
                  lambda: table.lookup("gm", *point) * 1e3, lambda: difference("i_gp", "i_gn")),
            check("tables", "gds", TABLE_CORNER, "mS", TABLE_GDS, run,
                  lambda: table.lookup("gds", *point) * 1e3, lambda: difference("i_dp", "i_dn"))]


# DOCUMENT
FIGURES = {
    "q_paper": "Q by the paper's Eq. 1", "q_weighted": "Q by the weighted form", "q_large_bit": "Q of the large bit",
    "q_small_bit": "Q of the small bit", "amplitude": "differential swing", "pair_current": "pair current",
    "saturation_margin": "saturation margin at the peak", "bound": "amplitude bound per side", "gneg": "g_neg",
    "k": "k", "r_neg": "-1/g_neg", "vtail": "tail node at KICK", "range": "tuning range",
    "frequency": "frequency", "wheeler": "L by modified Wheeler", "current_sheet": "L by current sheet",
    "loop_gain": "loop gain", "r_p": "tank R_p", "tau": "growth time constant τ", "swing": "differential swing",
    "core_current": "core current", "stress_gate_drain": "gate-drain voltage",
    "stress_drain_bulk": "drain-bulk voltage",
    "id": "I_D", "gm": "g_m", "gds": "g_ds", "f_low": "f_low", "f_high": "f_high", "overlap": "band overlap",
    "bench": "df/dVDD of the pushing bench", "bench_vddt": "df/dVDDT of the pushing bench",
}


def figure_text(figure):
    """A figure's name in the document; a bank state reads as its code and VTUNE end."""
    match = re.fullmatch(r"([qc])_b([01]{4})_vt(low|high)", figure)
    if match:
        return f"{'Q' if match.group(1) == 'q' else 'C'} at B = {match.group(2)}, VTUNE {match.group(3)}"
    match = re.fullmatch(r"junctions_b([01]{4})", figure)
    if match:
        return f"df/dVDDT at B = {match.group(1)}, small-signal"
    return FIGURES.get(figure, figure)


def show(value):
    if value is None:
        return "--"
    if math.isinf(value):
        return "inf" if value > 0 else "-inf"
    return f"{value:.4g}"


def show_error(item):
    error = item.error
    if error is None:
        return "--"
    if math.isinf(error):
        return "inf" if error > 0 else "-inf"
    if item.tolerance.relative:
        return f"{100 * error:+.3g} %"
    return f"{error:+.3g} points" if item.unit == "%" else f"{error:+.3g} {item.unit}".rstrip()


def rst_table(header, rows):
    cells = [list(header)] + [[str(cell) for cell in row] for row in rows]
    widths = [max(len(row[i]) for row in cells) for i in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(cells[0], widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in cells[1:]]
    return lines + [rule]


def check_rows(checks, listed):
    rows = []
    for item in checks:
        result = item.status
        if result == MISS:
            result = "miss, listed" if item.key in listed else "miss, not listed"
        rows.append([figure_text(item.figure) + (f" ({item.unit})" if item.unit else ""), item.point,
                     show(item.predicted), show(item.compared), item.source, show_error(item),
                     item.tolerance.text(item.unit).strip(), result])
    return rst_table(["Figure", "Point", "Predicted", "Compared", "Source", "Error", "Tolerance", "Result"], rows)


def tolerance_lines(checks):
    seen, lines = [], []
    for item in checks:
        if item.tolerance not in seen:
            seen.append(item.tolerance)
            lines.append(f"- {item.tolerance.text(item.unit)} {item.tolerance.applies}. {item.tolerance.reason}")
    return lines


def heading(text, mark):
    return [text, mark * len(text), ""]


def render(sections, verdict, listed, runs, results, notes, command):
    """The document: a table per relation, the misses, and the runs with their CPU seconds."""
    lines = [f".. Written by ``{command}`` (src/kick/verify.py). Run it again rather than editing this file.", ""]
    lines += heading("Predicted against ngspice", "=")
    for paragraph in notes["intro"]:
        lines += [paragraph, ""]

    # SUMMARY
    all_checks = [item for section in sections for item in section["checks"]]
    counts = [[section["title"], len(section["checks"]),
               sum(item.status == PASS for item in section["checks"]),
               sum(item.status == MISS and item.key in listed for item in section["checks"]),
               sum(item.status == MISS and item.key not in listed for item in section["checks"]),
               sum(item.status == FAILED for item in section["checks"])] for section in sections]
    counts.append(["All", len(all_checks), sum(row[2] for row in counts), sum(row[3] for row in counts),
                   sum(row[4] for row in counts), sum(row[5] for row in counts)])
    lines += rst_table(["Relation", "Checks", "Pass", "Listed misses", "Other misses", "Failed"], counts) + [""]
    if verdict.ok:
        lines += ["Every miss is listed in design/verify_misses.toml with its reason, and every run gave its "
                  "figures, so ``kick verify`` exits with 0.", ""]
    else:
        lines += [f"``kick verify`` exits with 1: {len(verdict.unlisted)} misses are not listed, "
                  f"{len(verdict.stale)} listed entries no longer miss, and {len(verdict.failed)} checks have no "
                  "figure.", ""]

    # RELATIONS
    for section in sections:
        lines += heading(section["title"], "-")
        for paragraph in section["text"]:
            lines += [paragraph, ""]
        lines += ["Tolerances:", ""] + tolerance_lines(section["checks"]) + [""]
        lines += check_rows(section["checks"], listed) + [""]
        if section.get("extra"):
            lines += section["extra"] + [""]

    # MISSES
    lines += heading("Misses", "-")
    misses = verdict.listed + verdict.unlisted
    if not misses and not verdict.stale and not verdict.failed:
        lines += ["There is no miss.", ""]
    for item in misses:
        lines += [f"``{item.key}``", ""]
        unit = f" {item.unit}" if item.unit else ""
        lines += [f"   Predicted {show(item.predicted)}{unit}, compared {show(item.compared)}{unit} ({item.source}), "
                  f"error {show_error(item)} against {item.tolerance.text(item.unit).strip()}.", ""]
        if item.key in listed:
            lines += [f"   {listed[item.key]}", ""]
        else:
            lines += ["   Not listed in design/verify_misses.toml.", ""]
    for key, reason, why in verdict.stale:
        lines += [f"``{key}``", "", f"   Listed in design/verify_misses.toml, but it {why}. Its entry gives this "
                  "reason.", "", f"   {reason}", ""]
    for item in verdict.failed:
        lines += [f"``{item.key}``", "", f"   No figure, because {item.failure}.", ""]

    # RUNS
    lines += heading("Runs", "-")
    for paragraph in notes["runs"]:
        lines += [paragraph, ""]
    rows, total = [], 0.0
    for run in runs:
        result = results.get(run.name)
        cpu = result["cpu"] if result else math.nan
        total += cpu if math.isfinite(cpu) else 0.0
        state = "did not run" if result is None else ("failed" if result["failure"] else "done")
        rows.append([run.name, run.template, run.corner, run.analysis, f"{cpu:.1f}", state])
    rows.append(["All", "", "", "", f"{total:.1f}", ""])
    lines += rst_table(["Run", "Deck", "Corner", "Analysis", "CPU s", "Result"], rows) + [""]
    return "\n".join(lines)


def amplitude_extra(extra):
    rows = []
    for point, step in extra:
        try:
            rows.append([point, f"{step('k_pred'):.3f}", f"{step('k_sim'):.3f}", f"{step('tail_pred'):.3f}",
                         f"{step('tail_sim'):.3f}"])
        except (Unmeasured, KickError) as error:
            rows.append([point, "--", "--", "--", f"no figure ({error})"])
    return (["The gate coupling and the tail node of the same steps are shown without a verdict. The predicted "
             "k is that of the KICK point, which the relations use, while the simulated k is the gate swing over "
             "the opposite drain's swing in class-C.", ""]
            + rst_table(["Point", "k, KICK", "k, class-C run", "Tail predicted (V)", "Tail simulated (V)"], rows))


def triode_note(checks):
    margins = [item.compared for item in checks if item.figure == "saturation_margin" and item.status != FAILED]
    if margins and all(margin < 0 for margin in margins):
        return ("In this run the swing lies above the bound at every step, so the pair spends part of each cycle in "
                "triode, and the bound is read from the run by the margin rather than by a change of slope.")
    if margins and all(margin >= 0 for margin in margins):
        return "In this run the pair stays in saturation at the peak at every step."
    return "In this run the pair reaches triode at the peak at some steps and not at others."


def relative(path):
    path = Path(path).resolve()
    root = project_root()
    return path.relative_to(root) if path.is_relative_to(root) else path


def sections_of(ctx, results, folder, signoff=None):
    signoff = signoff if signoff is not None else SignoffFigures(project_file(FILES["SIGNOFF_VALUES"]))
    bits = ", ".join(f"the {name} bit two {side:g} µm cap_cmim with {fingers} switch fingers of {FINGER_UM:g} µm"
                     for name, (side, fingers) in ARRAY_BITS.items())
    hardest = ctx.size("hardest.corner")
    amplitude, amplitude_rows = amplitude_checks(ctx, results)
    return [
        dict(title="Capacitor-array Q", checks=array_checks(ctx, results), text=[
            "The coarse bank is not drawn yet, so a deck of two switched bits stands for it, each bit two cap_cmim "
            f"with an sg13_lv_nmos switch between their bottom plates, its gate at VDDT ({bits}). The AC admittance "
            f"between the two tank nodes at {ARRAY_HZ / 1e9:g} GHz gives Q = Im(Y)/Re(Y) of the pair of bits and "
            "of each bit alone. The prediction takes R_on as 1/g_ds of the table at V_DS = 0 and V_GS = VDDT, at the "
            "switch's own V_SB from the run's operating point, and C as the series pair of the kit's cap_cmim "
            "(kick.design.cmim_f).",
            "The paper's Eq. 1 adds the branches' 1/Q as losses in series, so it understates the Q of parallel "
            "branches (doc/relations.rst). The weighted form and the single-bit relation are the ones the tool "
            "should use."]),
        dict(title="Class-C amplitude bound", checks=amplitude, extra=amplitude_extra(amplitude_rows), text=[
            f"The extracted core runs on the stated tank (models/stated_tank.lib, nominal inductor) at "
            f"{AMPLITUDE_CORNER}. VCBS stays at VDDT for {KICK_NS:g} ns and then steps down through "
            f"{', '.join(f'{vb:g}' for vb in VB_STEPS_V)} V, {STEP_NS:g} ns at each value, in one transient. Each "
            f"step is measured over its last {WINDOW_NS:g} ns and counts as settled when its largest differential "
            f"peak moved less than {100 * SETTLED:g} % from the {WINDOW_NS:g} ns before.",
            "The amplitude and the pair current are compared with Core.classc at the step's V_B, which integrates "
            "the table's current over the cycle. The simulated saturation margin is the drain's minimum less the "
            "opposite gate's maximum, plus V_th of the table at the device's bias at that instant (V_DS taken as "
            "at least 0), for the worse of the two devices. Its prediction is saturation_margin_v at the simulated "
            "amplitude with the same V_th and the tool's k. The simulated bound is the amplitude at which that "
            "margin reaches zero, A + margin/(1 + k) with the run's own k, and its prediction is amplitude_bound_v "
            "with the tool's k and V_th at the predicted class-C point.",
            triode_note(amplitude)]),
        dict(title="Negative conductance", checks=gneg_checks(ctx, results), text=[
            "Each corner runs the extracted core at the KICK point (VCBS and the drains at VDDT) in AC, driven "
            "differentially, as benches/vco_core_loop.sp does. One copy has its tail at the clamp, the other its "
            "tail node held by a source at Core.kick()'s tail voltage. g_neg, k and -1/g_neg are taken from the "
            "held copy at the resonance of the free copy with the stated tank, and compared with Core.kick() and "
            "negative_resistance_ohm. The free copy's DC tail voltage is compared with the predicted one, because "
            "the held copy is only as good as that voltage."]),
        dict(title="Tuning range", checks=tuning_checks(ctx, results), text=[
            "The relation gives the paper's range from its band of 19.3 to 22.0 GHz. The frequency of the stated "
            "tank's nominal copy (src/kick/decks/stated_tuning.sp, 100 cycles from 60 ns) is compared with "
            "Core.stated_tank(), whose capacitance is the stated fixed capacitor, the pair and C_c at the KICK "
            "point and an eighth of the spiral's."]),
        dict(title="Capacitor bank at every code", checks=bank_checks(ctx, results), text=[
            f"The grouped extracted cap_bank ({relative(ctx.bank_netlist)}) runs in AC at "
            f"{' and '.join(BANK_CORNERS)}, driven differentially between VP and VN, at every code with VTUNE at "
            f"{ctx.targets['bank.vtune_min_v']:g} V (vtlow) and {ctx.targets['bank.vtune_max_v']:g} V (vthigh). "
            "Each state is measured at the small-signal resonance that the tool predicts for it with the core and "
            "the spiral. Q = Im(Y)/Re(Y) and C = Im(Y)/ω of the run are compared with the capacitor-array "
            "relation in its weighted form, whose R_S,VAR, C_VAR, R_S,SC and C_SC are the series equivalents of "
            "the varactor branch and of the switched branch (bits, C_D and the layout allowance) of kick.bank, and "
            "with the bank's capacitance from the same model. The model's switch and varactor come from "
            "src/kick/decks/bank_devices.sp at the corner."]),
        dict(title="Tuning bench with the bank", checks=bank_tuning_checks(ctx, signoff), text=[
            "The tuning bench (benches/tuning.sp) runs in the sign-off run at every corner on the extracted top "
            "cell vco (core, bank, regulator and the drawn spiral), and its f_low, f_high and band_overlap rows are read from "
            f"{relative(signoff.path)}. They are compared with the sizes file's [predicted_bank] tables, which "
            "take the varactor's describing-function capacitance at the differential swing of the bank's targets "
            f"({ctx.targets['bank.varactor_swing_v']:g} V) and the top cell's tank wiring of the targets "
            f"({ctx.targets['layout.top_tank_wiring_f'] * 1e15:g} fF across the tank)."]),
        dict(title="Pushing", checks=pushing_checks(ctx, results, signoff), text=[
            "The tank sits on VDDT, so the tool predicts df/dVDDT from the capacitances that VDDT biases: the off "
            "switch nodes (through the bank's supply pin) and the pair's drains (C_db, and C_gd counted (1 + k)² "
            "because it moves k as well, through the centre tap), each as a central difference over 0.12 V either "
            "side of VDDT. An AC run of the extracted core, bank and spiral at "
            f"{PUSHING_CORNER} with VDDT held by a source and stepped to "
            f"{', '.join(f'{v:g}' for v in pushing_supplies(ctx))} V, the core's tail node held at its predicted "
            "class-C voltage and VCBS at VREF, finds the small-signal resonance at each VDDT. Its largest slope "
            "between neighbouring steps is compared with df/dVDDT at B = 0000 and at the middle code.",
            "The pushing that the tool predicts is the larger df/dVDDT times the regulator's line sensitivity from "
            "kick.ldo. The pushing row of the sign-off run (benches/pushing.sp, three copies of the extracted vco, "
            "each on VDDT from its own regulator, on supplies of 1.08, 1.2 and 1.32 V at each corner's "
            f"process and temperature) is compared with it, read from {relative(signoff.path)}, and the bench's own "
            "df/dVDDT (the frequency over the whole span against the copies' VDDT in the same windows) with the "
            "larger df/dVDDT, read from the bench's log beside it."]),
        dict(title="Tank supply regulator", checks=ldo_checks(ctx, results), text=[
            f"The ldo bench (benches/ldo.sp) runs on the grouped extracted regulator ({relative(ctx.ldo_netlist)}) "
            "at every corner's process, temperature and supply, as the sign-off run does. VDDT at 1.08 V with the "
            "clamp current drawn is compared with the sizes file's regulator.vddt_v, and the pass gate there with "
            "the operating point of kick.ldo, which solves the amplifier and the pass device from the PMOS and "
            "NMOS tables. The line sensitivity (the larger of the two supply steps at the steady current), the "
            "phase margin and unity-gain frequency of the loop at the divider alone and at the clamp (Middlebrook's "
            "double injection), the noise of VDDT at 1 MHz and the amplifier's current from VDDA are compared with "
            "the sizes file's [predicted_ldo] tables.",
            "The tool's loop model keeps two nodes, the amplifier's output with the Miller capacitor and its zero "
            "resistor and VDDT with the output capacitor and the divider with its feed-forward capacitor, and it "
            "takes the poles of the two current mirrors from the tables' capacitances."]),
        dict(title="Inductance of the drawn spiral", checks=inductance_checks(ctx, results), text=[
            f"The geometry is that of {relative(ctx.sizes_path)} [tank]. The modified Wheeler and current-sheet "
            "expressions are compared with each other and with an AC run of models/inductor3.lib between LA and LB "
            f"at {INDUCTOR_HZ / 1e6:g} MHz, where the shunt capacitance does not count."]),
        dict(title="Start-up at the hardest point", checks=hardest_checks(ctx, results, folder), text=[
            f"The extracted core runs at {hardest} on the drawn spiral with its R raised by "
            f"{ctx.targets['hardest.rscale']:g}, a capacitor of {ctx.size('hardest.c_bank_f') * 1e15:.4g} fF "
            f"(the tool's bank capacitance for {ctx.size('hardest.f_ghz'):g} GHz with the pair) behind a series "
            f"resistor for a Q of {ctx.targets['hardest.bank_q']:g}, and a "
            f"{ctx.targets['hardest.load_ohm'] / 1e3:g} kΩ differential load. The predictions are those of the "
            "sizes file's [hardest] table.",
            "An AC run as in benches/vco_core_loop.sp gives the loop gain, the tank's R_p and the resonance. A "
            f"transient starts from the trrandom noise of the tank with VCBS at VDDT, ramps VCBS to VREF from "
            f"{RAMP_START_NS:g} ns over {RAMP_NS:g} ns as the tuning bench does, and runs to {HARDEST_STOP_NS:g} ns. "
            "τ is fitted to the half-cycle peaks of the differential voltage between "
            f"{GROWTH_LEVELS_V[0] * 1e3:g} mV and {GROWTH_LEVELS_V[1] * 1e3:g} mV during KICK. The settled swing "
            f"and pair current come from the last {HARDEST_WINDOW_NS:g} ns, and the swing counts as settled when "
            f"its peak moved less than {100 * SETTLED:g} % from the {HARDEST_WINDOW_NS:g} ns before, or when it "
            f"has fallen below {DEAD_V * 1e3:g} mV (no oscillation)."]),
        dict(title="Class-C swing, current and stress on the stated tank", checks=stated_checks(ctx, results), text=[
            f"The stated tuning deck (src/kick/decks/stated_tuning.sp) runs at {' and '.join(TUNING_CORNERS)} on the extracted core "
            f"with VREF {ctx.candidate.vref_v:g} V from the sizes file, with setseed and reset added before its "
            "transient and a measurement of the nominal copy's gate-drain voltages added to it. Its swing (the "
            "smaller of the nominal and the low-Q copy) and core current (the larger) are compared with "
            "swing_stated_v and i_core_stated_ma, which Core.classc gives for the same two tanks.",
            "The sizes file's stress figure assumes the regulated 0.95 V, which no bench reaches until amp_control "
            "exists, so it is not compared. We compare device_stress_v instead at the amplitude that the bench's "
            "nominal copy reaches, with the tool's k. Its gate-drain figure is compared with the largest drain "
            "less gate voltage of that copy, and its drain-bulk figure with the copy's highest drain voltage."]),
        dict(title="Tables", checks=table_checks(ctx, results), text=[
            f"One {NMOS} of the pair's width at the pair's KICK bias at {TABLE_CORNER} (V_GS and V_DS "
            f"{table_bias(ctx)['vgs']:.4g} V, V_SB {table_bias(ctx)['vsb']:.4g} V) runs in an operating point with "
            f"copies whose gate or drain is stepped by ±{DIFFERENCE_V * 1e3:g} mV. The table's I_D, g_m and g_ds "
            "are compared with the centre copy's current and the central differences."]),
    ]


def notes_of(ctx):
    widths, couplings = netlist_core(ctx.netlist)
    version = simulate_version()
    return dict(
        intro=[f"Each relation of the sizing tool is compared here with an ngspice run ({version.split()[0]}), "
               f"one thread per run. The sizes and predictions are those of {relative(ctx.sizes_path)}, the gm/ID "
               f"tables those of {relative(ctx.lut)}, and the core is the grouped extracted netlist "
               f"{relative(ctx.netlist)} (pair {widths['g1']:g} µm a side, C_c {couplings[0][0]:g} µm square), "
               "whose pair and coupling capacitors match the sizes file, as the bank's switches and bit capacitors "
               f"in {relative(ctx.bank_netlist)} do. Every run at a corner sets .option "
               "seed=1, and the transients with trrandom noise set setseed 1 and reset before they start.",
               "The tank sits on the regulator's VDDT, so every deck of the core and the bank takes its {vdd} as "
               f"VDDT, held by a source at regulator.vddt_v of the sizes file ({ctx.size('regulator.vddt_v'):.4g} V), "
               "as kick size predicts them: the centre tap, the bank's supply pin, the switch gates of its on bits "
               "and the KICK level. Only the regulator's own runs stand on each corner's VDD.",
               "An error is the compared figure less the predicted one, over the predicted figure where the "
               "tolerance is relative. A check passes when the error lies within its tolerance on either side. A "
               "miss that design/verify_misses.toml lists with its reason is accepted, and any other miss, an entry "
               "that no longer misses, or a run that gave no figure makes the command fail."],
        runs=["The decks are in src/kick/decks. The tuning and pushing benches are not run again here: their rows come "
              "from the sign-off run, which make runs first. Each run leaves "
              "its deck, output and raw file in its own folder under the run folder. The CPU seconds are those of "
              "each ngspice process."])


def simulate_version():
    from kick.sweep import ngspice_version

    return ngspice_version()


# COMMAND
def verify(sizes=None, misses=None, out=None, folder=None, lut=None, jobs=2, netlist=None,
           command="kick verify", echo=print, bank_netlist=None, signoff_values=None):
    """Run every deck, compare, write the document and return whether every miss is listed."""
    misses = project_file(FILES["MISSES"], misses)
    out = project_file(FILES["OUT"], out)
    folder = project_file(FILES["FOLDER"], folder)
    signoff_values = project_file(FILES["SIGNOFF_VALUES"], signoff_values)
    listed = load_misses(misses)
    ctx = context(sizes, lut, netlist, bank_netlist, folder)
    runs = plan(ctx)
    echo(f"kick verify: {len(runs)} runs, {min(jobs, len(runs))} at a time, in {folder}")
    own = resource.getrusage(resource.RUSAGE_SELF)
    results = run_all(runs, folder, jobs, echo)
    sections = sections_of(ctx, results, folder, SignoffFigures(signoff_values))
    checks = [item for section in sections for item in section["checks"]]
    verdict = reconcile(checks, listed)
    text = render(sections, verdict, listed, runs, results, notes_of(ctx), command)
    design.write_atomic(out, text + "\n")

    done = resource.getrusage(resource.RUSAGE_SELF)
    python_cpu = (done.ru_utime - own.ru_utime) + (done.ru_stime - own.ru_stime)
    ngspice_cpu = sum(result["cpu"] for result in results.values() if math.isfinite(result["cpu"]))
    echo(f"kick verify: {len(checks)} checks, {sum(item.status == PASS for item in checks)} pass, "
         f"{len(verdict.listed)} listed misses, {len(verdict.unlisted)} other misses, {len(verdict.stale)} stale "
         f"entries, {len(verdict.failed)} failed; ngspice {ngspice_cpu:.1f} CPU s, Python {python_cpu:.1f} CPU s")
    for item in verdict.unlisted:
        echo(f"  miss not listed: {item.key}: predicted {show(item.predicted)}, compared {show(item.compared)}, "
             f"error {show_error(item)}")
    for key, _, why in verdict.stale:
        echo(f"  listed entry {key} {why}")
    for item in verdict.failed:
        echo(f"  no figure for {item.key}: {item.failure}")
    echo(f"kick verify: wrote {out}")
    return verdict.ok


def add_arguments(parser):
    parser.add_argument("--out", help=f"document to write (default {FILES['OUT']})")
    parser.add_argument("--misses", help=f"list of known misses (default {FILES['MISSES']})")
    parser.add_argument("--folder", help=f"run folders (default {FILES['FOLDER']})")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time (default %(default)s)")
    parser.add_argument("--sizes", help=f"sizes and predictions (default {FILES['SIZES']})")
    parser.add_argument("--lut", help=f"folder of the gm/ID tables (default {FILES['LUT']})")
    parser.add_argument("--signoff", help=f"row figures of the sign-off run (default {FILES['SIGNOFF_VALUES']})")


def run(args):
    root = project_root()
    options = dict(sizes="SIZES", lut="LUT", misses="MISSES", out="OUT", folder="FOLDER", signoff="SIGNOFF_VALUES")
    defaults = {name: root / FILES[key] for name, key in options.items()}
    for name, default in defaults.items():
        if getattr(args, name) is None:
            setattr(args, name, str(default))
    command = "kick verify" + "".join(f" --{name} {getattr(args, name)}" for name, default in defaults.items()
                                      if Path(getattr(args, name)).resolve() != default)
    ok = verify(args.sizes, args.misses, args.out, args.folder, args.lut, args.jobs, command=command,
                signoff_values=args.signoff)
    return 0 if ok else 1
