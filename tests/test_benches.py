import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "models" / "inductor3.lib"
STATED = ROOT / "models" / "stated_tank.lib"
TUNING = ROOT / "benches" / "tuning.sp"
PUSHING = ROOT / "benches" / "pushing.sp"
LOOP = ROOT / "benches" / "vco_core_loop.sp"
STUDY = ROOT / "benches" / "study_vref.sp"
CASES = ROOT / "tests" / "cases"
INDUCTOR_DECK = CASES / "inductor3_ac.sp"
BANK_STANDIN = CASES / "cap_bank_standin.sp"
LDO_STANDIN = CASES / "ldo_standin.sp"
CALIBRATION = CASES / "pushing_calibration_circuit.sp"
SLOPE_CIRCUIT = CASES / "pushing_slope_circuit.sp"
SIZES = ROOT / "design" / "sizes.toml"
SPECS = [ROOT / "signoff" / "vco.toml", ROOT / "signoff" / "vco.limits.toml"]

VDD = 1.2
LOWQ = 4 / 3

# REGULATOR STAND-IN
# Without its loop (a0 = 0) the stand-in's VDDT is kline V(VDD) + kvdda V(VDDA) exactly, behind 1 mOhm,
# and its VDD pin carries the load and the divider's rtop + rbot.
LDO = dict(a0=0, kline=0.8, ro=1e-3)
VDDT = LDO["kline"] * VDD

# STAND-IN SETTINGS
I_PAIR = 0.5e-3
R_NEGATIVE = 500
K_GATE = 0.37

# TOLERANCES
HAND = 0.01                                     # simulated against hand figure
FREQUENCY = 1e-3                                # frequency against hand figure
MARGIN = 0.02                                   # distance from a limit

SCALE = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


# STATED TANK
def spice_value(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([fpnumk]?)", text.strip(), re.IGNORECASE)
    if not match:
        raise ValueError(f"cannot read {text!r} as a number")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def stated_tank(text):
    """cfix and the spiral's geometry, as models/stated_tank.lib states them."""
    subckt = re.search(
        r"^\.subckt stated_tank (.*?)$((?:(?!^\.subckt).)*?)^\.ends(?: stated_tank)?\s*$",
        text, re.MULTILINE | re.DOTALL | re.IGNORECASE,
    )
    if not subckt:
        raise ValueError("no subckt stated_tank")
    params = dict(re.findall(r"(\w+)=(\S+)", subckt.group(1)))
    if "cfix" not in params:
        raise ValueError("stated_tank sets no cfix")

    spirals = re.findall(r"^X\S*\s.*\binductor3\b(.*)$", subckt.group(2), re.MULTILINE | re.IGNORECASE)
    if len(spirals) != 1:
        raise ValueError(f"stated_tank places {len(spirals)} inductor3 instances")
    geometry = {name: value for name, value in re.findall(r"(\w+)=(\S+)", spirals[0]) if name != "rscale"}
    missing = {"w", "s", "d", "nr_r"} - set(geometry)
    if missing:
        raise ValueError(f"the inductor3 line of stated_tank gives no {sorted(missing)}")
    return spice_value(params["cfix"]), geometry


def tank_copies(text):
    """Lines of a deck that repeat what the stated tank and reference current hold."""
    copies = []
    for line in text.splitlines():
        code = line.split(";")[0]
        if code.startswith(("*", ".include", ".lib")):
            continue
        if re.search(r"\binductor3\b|trrandom|\bcfix\b|\b50u\b|\{[^}]*\bibias_scale\b", code, re.IGNORECASE):
            copies.append(line)
    return copies


@dataclass(frozen=True)
class Tank:
    inductance: float                           # differential, LA to LB
    resistance: float                           # series, at 27 C
    end_capacitance: float                      # each end to the substrate

    def capacitance(self, across=0.0):
        # The end capacitors go to the substrate from both ends, so in series
        # they add half of one across the tank.
        return self.end_capacitance / 2 + across


# HAND FIGURES
def resonance_ghz(tank, capacitance):
    # susceptance zero with the series R: w^2 = 1/(L C) - (R/L)^2
    square = 1 / (tank.inductance * capacitance) - (tank.resistance / tank.inductance) ** 2
    return math.sqrt(square) / (2 * math.pi) / 1e9


def oscillation_ghz(tank, capacitance):
    # The stand-in's square-wave current puts its odd harmonics into the
    # capacitor, which lowers the frequency by sum (n^2/(n^2 - 1)) (I_n/I_1)^2
    # / (2 Q^2) (Groszkowski), that is 1/(8 Q^2) for I_n = I_1/n. The bench
    # still reads 0.04 % lower at its 0.8 ps step, and 0.004 % at 0.4 ps.
    frequency = resonance_ghz(tank, capacitance)
    quality = parallel_resistance(tank, capacitance) * 2 * math.pi * frequency * 1e9 * capacitance
    return frequency * (1 - 1 / (8 * quality**2))


def parallel_resistance(tank, capacitance, rscale=1.0):
    # Where the tank's susceptance vanishes, R^2 + (wL)^2 = L/C, so R_p = L / (R C).
    return tank.inductance / (rscale * tank.resistance * capacitance)


def limited_swing(tank, current, capacitance, rscale=1.0):
    return 4 / math.pi * current * parallel_resistance(tank, capacitance, rscale)


# BANK STAND-IN
BANK = dict(cd=250e-15, c0=10e-15, c1=20e-15, c2=40e-15, c3=80e-15, cvar=30e-15, cvar0=0.0, flip0=0)
POINTS = ("b1111_vt10", "b0001_vt10", "b0000_vt10", "b0000_vt02", "b0001_vt02")
LOWQ_POINT = "b1111_vt10"
VARACTOR_V = 0.5                                # the stand-in's varactor is on above this VTUNE


def bank_capacitance(code, vtune, **changes):
    """Capacitance that the bank stand-in puts across the tank at a code (B3 first) and VTUNE."""
    bank = BANK | changes
    on = [code[3 - bit] == "1" for bit in range(4)]
    on[0] = on[0] != bool(bank["flip0"])
    total = bank["cd"] + sum(bank[f"c{bit}"] for bit in range(4) if on[bit])
    if vtune > VARACTOR_V:
        total += bank["cvar"] + (bank["cvar0"] if on[0] else 0.0)
    return total


def point_capacitance(tank, point, cpair=0.0, **bank):
    match = re.fullmatch(r"b([01]{4})_vt(\d)(\d)", point)
    vtune = int(match.group(2)) + int(match.group(3)) / 10
    return tank.capacitance(bank_capacitance(match.group(1), vtune, **bank) + cpair)


# VCO STAND-IN
# The benches place the extracted vco, which is flat. The stand-in places the cells' stand-ins as the
# schematic does, each cell's parameters passed through with its prefix, and the spiral with the stated
# geometry, so a bench's flat probe xdut.xcore_g1 is read as xdut.xcore.g1 here.
VCO_PORTS = "VDD VDDA VSS VREF PON IBIAS VCBS ICTL TOFF B0 B1 B2 B3 VTUNE VP VN".split()
VCO_CELLS = {                                   # instance: (nets, cell, parameter prefix)
    "xcore": ("VCBS IBIAS ICTL TOFF VP VN VSS", "vco_core", "core"),
    "xbank": ("VP VN VTUNE B0 B1 B2 B3 VDDT VDD VSS", "cap_bank", "bank"),
    "xldo": ("VDD VDDA VREF PON VDDT VDDT VSS", "ldo", "ldo"),
}
FLAT_PROBE = re.compile(rf"\.({'|'.join(VCO_CELLS)})_")


def standin_params(text, cell):
    """(name, default) of each parameter on a stand-in's .subckt line and its continuation lines."""
    found = re.search(rf"^\.subckt {cell} .*$(?:\n\+.*$)*", text, re.MULTILINE)
    return re.findall(r"(\w+)=(\S+)", found.group(0)) if found else []


def vco_standin(standins):
    """The vco of the given cell stand-ins (text by cell) and the stated spiral."""
    _, geometry = stated_tank(STATED.read_text())
    params, lines = ["rscale=1"], []
    for instance, (nets, cell, prefix) in VCO_CELLS.items():
        own = standin_params(standins.get(cell, ""), cell)
        params += [f"{prefix}_{name}={value}" for name, value in own]
        lines.append(" ".join([instance, nets, cell, *[f"{name}={{{prefix}_{name}}}" for name, _ in own]]))
    spiral = " ".join(f"{name}={value}" for name, value in geometry.items())
    lines.append(f"XL1 VP VDDT VN VSS inductor3 {spiral} rscale={{rscale}}")
    continued = ["+ " + " ".join(params[i:i + 8]) for i in range(0, len(params), 8)]
    return "\n".join([f".subckt vco {' '.join(VCO_PORTS)}", *continued, *lines, ".ends vco"])


def prefixed(prefix, values):
    return {f"{prefix}_{name}": value for name, value in (values or {}).items()}


def placed_cells(text):
    """(name, nets, cell) of each subcircuit instance of a deck."""
    found = []
    for line in text.splitlines():
        words = [word for word in line.split(";")[0].split() if "=" not in word]
        if words and words[0][0] in "Xx":
            found.append((words[0], words[1:-1], words[-1]))
    return found


# DECKS
def ldo_standin():
    """The regulator stand-in with the settings of LDO as its defaults."""
    text = LDO_STANDIN.read_text()
    line = re.search(r"^\.subckt ldo .*$", text, re.MULTILINE).group(0)
    changed = line
    for name, value in LDO.items():
        changed, count = re.subn(rf"\s{name}=\S+", f" {name}={value:g}", changed)
        assert count == 1, f"the stand-in's .subckt line sets {name} other than once"
    return text.replace(line, changed)


def divider_a():
    """What a copy's regulator carries on VDDT besides the core: its divider and the bank's supply pin."""
    line = re.search(r"^\+ .*rtop=(\S+) rbot=(\S+)", LDO_STANDIN.read_text(), re.MULTILINE)
    bank = re.search(r"^Rdda VDDA VSS (\S+)\s*$", BANK_STANDIN.read_text(), re.MULTILINE)
    return VDDT / (spice_value(line.group(1)) + spice_value(line.group(2))) + VDDT / spice_value(bank.group(1))


def deck(bench, standin, bank=True, ldo=True, vco=True):
    header = [
        f"{bench.stem} bench with stand-in {standin or 'missing'}",
        f".param vdd={VDD} ibias_scale=1.0",
        ".option seed=1",
        ".temp 27",
        f".include {MODEL}",
        f".include {STATED}",
    ]
    standins = {}
    if standin is not None:
        standins["vco_core"] = (CASES / f"vco_core_standin_{standin}.sp").read_text()
    if bank:
        standins["cap_bank"] = BANK_STANDIN.read_text()
    if ldo:
        standins["ldo"] = ldo_standin()
    header += standins.values()

    text = bench.read_text()
    if vco and any(cell == "vco" for _, _, cell in placed_cells(text)):
        header.append(vco_standin(standins))
        text = FLAT_PROBE.sub(r".\1.", text)
    return "\n".join(header) + "\n" + text


def set_params(text, instance, **values):
    pattern = re.compile(rf"^{re.escape(instance)} .*$", re.MULTILINE)
    lines = pattern.findall(text)
    assert len(lines) == 1, f"the deck has {len(lines)} lines for {instance}"
    line = lines[0].rstrip()
    for name, value in values.items():
        printed = value if isinstance(value, str) else f"{value:.6g}"
        line = re.sub(rf"\s{name}=\S+", "", line) + f" {name}={printed}"
    return pattern.sub(lambda match: line, text)


def swap_rscale(text, nominal, lowq):
    found = re.search(rf"^{re.escape(lowq)} .*\srscale=(\S+)", text, re.MULTILINE)
    assert found, f"{lowq} carries no rscale"
    text = set_params(text, nominal, rscale=found.group(1))
    return set_params(text, lowq, rscale=1)


def tuning_deck(standin="osc", nominal=None, lowq=None, bank=None, bankl=None):
    """The tuning bench with the core's and the bank's stand-in parameters of each copy."""
    text = deck(TUNING, standin)
    text = set_params(text, "Xdut", **prefixed("core", nominal), **prefixed("bank", bank))
    return set_params(text, "Xlowq", **prefixed("core", lowq), **prefixed("bank", bank if bankl is None else bankl))


def loop_deck(vtail_hold=0.5, gneg_predicted_ms=2.0, bank=None, **params):
    text = set_params(deck(LOOP, "ac"), "Xdut", **params)
    for instance in ("Xbank", "Xbankl"):
        text = set_params(text, instance, **(bank or {}))
    title, body = text.split("\n", 1)
    return f"{title}\n.param vtail_hold={vtail_hold} gneg_predicted_ms={gneg_predicted_ms}\n{body}"


def windows(bench):
    """Each operating point's window, in seconds, from the bench's frequency measures."""
    found = re.findall(r"^meas tran t1_(\w+) when vd=0\.1 rise=1 from=(\S+)n to=(\S+)n\s*$", bench.read_text(), re.MULTILINE)
    return {point: (float(start) * 1e-9, float(stop) * 1e-9) for point, start, stop in found}


def spec_row(row):
    for path in SPECS:
        for spec in tomllib.loads(path.read_text()).get("spec", []):
            if spec["name"] == row:
                return spec
    raise KeyError(f"no spec row {row!r} in {[path.name for path in SPECS]}")


@pytest.fixture(scope="session")
def tank(ngspice, tmp_path_factory):
    _, geometry = stated_tank(STATED.read_text())
    text = INDUCTOR_DECK.read_text().replace("@MODEL@", str(MODEL)).replace("@TURNS@", geometry["nr_r"])
    for instance in ("XL1", "XL2"):
        text = set_params(text, instance, **geometry)
    values = ngspice(text, tmp_path_factory.mktemp("inductor"))
    return Tank(values["l_diff"], values["r_27"], values["c_end"])


@pytest.fixture(scope="module")
def tuning(ngspice, tmp_path_factory):
    text = tuning_deck(nominal=dict(i0=I_PAIR, idc=0.3e-3), lowq=dict(i0=I_PAIR, idc=0.8e-3))
    return ngspice(text, tmp_path_factory.mktemp("tuning"))


@pytest.fixture(scope="module")
def loop(ngspice, tmp_path_factory):
    return ngspice(loop_deck(rneg=R_NEGATIVE, kc=K_GATE), tmp_path_factory.mktemp("vco_core_loop"))


# ONE HOME FOR THE STATED TANK
def test_stated_tank_reads_cfix_and_geometry():
    cfix, geometry = stated_tank(STATED.read_text())
    assert cfix == pytest.approx(178e-15, rel=1e-9, abs=0)
    drawn = tomllib.loads(SIZES.read_text())["tank"]
    assert geometry == {"w": f"{drawn['width_um']:g}u", "s": f"{drawn['spacing_um']:g}u",
                        "d": f"{drawn['inner_diameter_um']:g}u", "nr_r": str(drawn["turns"])}


@pytest.mark.parametrize("old, new, message", [
    ("cfix=178f ", "", "sets no cfix"),
    ("cfix=178f", "cfix=178q", "cannot read '178q'"),
    ("inductor3 ", "inductor4 ", "places 0 inductor3"),
    (" d=288.09u", "", r"gives no \['d'\]"),
    (".ends stated_tank", "", "no subckt stated_tank"),
], ids=["no_cfix", "garbled_cfix", "no_spiral", "no_diameter", "no_ends"])
def test_stated_tank_garbled_fails(old, new, message):
    text = STATED.read_text()
    garbled = text.replace(old, new, 1)
    assert garbled != text
    with pytest.raises(ValueError, match=message):
        stated_tank(garbled)


def test_stated_inductor_is_the_stated_tank_without_its_capacitor():
    text = STATED.read_text()
    bodies = {}
    for name in ("stated_tank", "stated_inductor"):
        found = re.search(rf"^\.subckt {name} (.*?)$(.*?)^\.ends {name}\s*$", text, re.MULTILINE | re.DOTALL)
        assert found, f"no subckt {name}"
        lines = [line for line in found.group(2).splitlines() if line and not line.startswith("*")]
        bodies[name] = (dict(re.findall(r"(\w+)=(\S+)", found.group(1))), lines)
    tank_params, tank_lines = bodies["stated_tank"]
    inductor_params, inductor_lines = bodies["stated_inductor"]
    assert inductor_lines == [line for line in tank_lines if not line.startswith("Cbank ")]
    assert {name: value for name, value in tank_params.items() if name != "cfix"} == inductor_params


def test_tank_noise_is_the_librarys_only_noise_source():
    text = STATED.read_text()
    bodies = dict(re.findall(r"^\.subckt (\w+) .*?$(.*?)^\.ends \1\s*$", text, re.MULTILINE | re.DOTALL))
    assert [name for name, body in bodies.items() if "trrandom" in body] == ["tank_noise"]
    for name in ("stated_tank", "stated_inductor"):
        assert re.search(r"^X\S* VP VN tank_noise\b", bodies[name], re.MULTILINE), f"{name} places no tank_noise"


# bench: cells that it must place, cells that it must not place beside them
VCO_BENCH = ({"vco", "tank_noise", "reference_current"},
             {"vco_core", "cap_bank", "ldo", "inductor3", "stated_inductor", "stated_tank"})
BENCH_CELLS = {
    "tuning": (TUNING, *VCO_BENCH),
    "pushing": (PUSHING, *VCO_BENCH),
    "vco_core_loop": (LOOP, {"vco_core", "cap_bank", "ldo", "stated_inductor", "reference_current"},
                      {"vco", "tank_noise", "stated_tank"}),
    "study_vref": (STUDY, {"vco_core", "stated_tank", "reference_current"},
                   {"vco", "cap_bank", "stated_inductor", "tank_noise"}),
}


@pytest.mark.parametrize("name", list(BENCH_CELLS))
def test_bench_places_stated_tank(name):
    bench, must, never = BENCH_CELLS[name]
    text = bench.read_text()
    assert tank_copies(text) == []
    cells = {cell for _, _, cell in placed_cells(text)}
    assert must <= cells, f"{bench.name} places no {sorted(must - cells)}"
    assert not cells & never, f"{bench.name} places {sorted(cells & never)}"


def noise_across_copies(text):
    """The VP and VN nets of each vco copy of a deck and of each tank_noise, in order."""
    copies, noises = [], []
    for _, nets, cell in placed_cells(text):
        if cell == "vco":
            copies.append((nets[VCO_PORTS.index("VP")], nets[VCO_PORTS.index("VN")]))
        elif cell == "tank_noise":
            noises.append(tuple(nets))
    return sorted(copies), sorted(noises)


@pytest.mark.parametrize("bench", [TUNING, PUSHING], ids=["tuning", "pushing"])
def test_each_vco_copy_has_its_tank_noise(bench):
    copies, noises = noise_across_copies(bench.read_text())
    assert copies and copies == noises


@pytest.mark.parametrize("old, new", [
    ("Xnoisel vpl vnl tank_noise\n", ""),
    ("Xnoisel vpl vnl tank_noise", "Xnoisel vpl vn tank_noise"),
], ids=["missing", "across_other_nets"])
def test_a_copy_without_its_tank_noise_fails(old, new):
    text = TUNING.read_text()
    garbled = text.replace(old, new, 1)
    assert garbled != text
    copies, noises = noise_across_copies(garbled)
    assert copies != noises


@pytest.mark.parametrize("copy", [
    "Xspare vp tap vn 0 inductor3 w=10u s=2.1u d=288.09u nr_r=2",
    "Cspare vp vn {cfix}",
    "Ispare vp vn dc 0 trrandom(2 10p 0 0.77u 0)",
    "Ispare vdd ibias {50u*ibias_scale}",
    "Ispare vdd ibias {0.05m*ibias_scale}",
], ids=["spiral", "capacitor", "noise", "reference", "reference_in_other_units"])
def test_bench_with_own_copy_fails(copy):
    assert tank_copies(TUNING.read_text() + copy + "\n") == [copy]


@pytest.mark.parametrize("bench", [TUNING, PUSHING], ids=["tuning", "pushing"])
def test_bench_biases_at_the_sized_vref(bench):
    vref = re.findall(r"^\.param vref=(\S+)$", bench.read_text(), re.MULTILINE)
    assert len(vref) == 1, "the bench sets vref other than once"
    assert float(vref[0]) == tomllib.loads(SIZES.read_text())["vco_core"]["bias"]["vref_v"]


# TUNING FREQUENCY
@pytest.mark.parametrize("point", POINTS)
def test_frequency_at_each_point(tuning, tank, point):
    hand = oscillation_ghz(tank, point_capacitance(tank, point))
    assert tuning[f"f_{point}_ghz"] == pytest.approx(hand, rel=FREQUENCY)


def test_band_edges_and_range(tuning, tank):
    low = oscillation_ghz(tank, point_capacitance(tank, "b1111_vt10"))
    high = oscillation_ghz(tank, point_capacitance(tank, "b0000_vt02"))
    assert tuning["f_low_ghz"] == pytest.approx(low, rel=FREQUENCY)
    assert tuning["f_high_ghz"] == pytest.approx(high, rel=FREQUENCY)
    assert tuning["range_pct"] == pytest.approx(200 * (high - low) / (high + low), rel=HAND)


def test_frequency_follows_pair_capacitance(ngspice, tmp_path, tank):
    both = dict(i0=I_PAIR, cpair=20e-15)
    values = ngspice(tuning_deck(nominal=both, lowq=both), tmp_path)
    hand = oscillation_ghz(tank, point_capacitance(tank, "b1111_vt10", 20e-15))
    assert values["f_low_ghz"] == pytest.approx(hand, rel=FREQUENCY)


# FINE-TUNING OVERLAP
OVERLAP = 0.5                                   # percentage points, overlap against hand figure


def hand_ranges(tank, **bank):
    frequency = {point: oscillation_ghz(tank, point_capacitance(tank, point, **bank)) for point in POINTS}
    return (frequency["b0000_vt02"], frequency["b0000_vt10"]), (frequency["b0001_vt02"], frequency["b0001_vt10"])


def overlap_pct(ranges):
    (high0, low0), (high1, low1) = ranges
    return 100 * (min(high0, high1) - max(low0, low1)) / max(high0 - low0, high1 - low1)


# name: bank changes, 0001 above 0000, 0001 the wider range, ranges overlap
OVERLAP_CASES = {
    "overlap_0000_wider": (dict(), False, False, True),
    "overlap_0001_wider": (dict(cvar0=15e-15), False, True, True),
    "overlap_0001_above_wider": (dict(flip0=1), True, True, True),
    "overlap_0001_above_narrower": (dict(flip0=1, cvar0=15e-15), True, False, True),
    "apart_0001_below": (dict(c0=40e-15), False, False, False),
    "apart_0001_above": (dict(c0=40e-15, flip0=1), True, True, False),
}


@pytest.mark.parametrize("case", list(OVERLAP_CASES))
def test_overlap_of_the_top_codes(ngspice, tmp_path, tank, case):
    bank, above, wider, overlaps = OVERLAP_CASES[case]
    ranges = hand_ranges(tank, **bank)
    (high0, low0), (high1, low1) = ranges
    assert (high1 > high0, high1 - low1 > high0 - low0, overlap_pct(ranges) > 0) == (above, wider, overlaps)

    values = ngspice(tuning_deck(bank=bank), tmp_path)
    assert values["overlap_pct"] == pytest.approx(overlap_pct(ranges), abs=OVERLAP)
    printed = ((values["f_b0000_vt02_ghz"], values["f_b0000_vt10_ghz"]),
               (values["f_b0001_vt02_ghz"], values["f_b0001_vt10_ghz"]))
    assert values["overlap_pct"] == pytest.approx(overlap_pct(printed), rel=1e-5, abs=1e-4)


# OFF BITS' SWITCH NODES
# The stand-in holds an on bit's nodes at -1 V, below every off level, so a
# figure that reads an on bit, or an off bit outside its windows, reads -1 V.
@pytest.mark.parametrize("lowest", ["voff_p3", "voff_n0", "voff_n2"])
def test_plate_min_reads_off_bits_only(ngspice, tmp_path, lowest):
    levels = dict(voff_p3=0.5, voff_n0=0.5, voff_n2=0.5)
    levels[lowest] = 0.2
    values = ngspice(tuning_deck(bank=levels), tmp_path)
    assert values["v_plate_min_v"] == pytest.approx(0.2, abs=1e-6)


def test_plate_min_ignores_the_lowq_bank(ngspice, tmp_path):
    values = ngspice(tuning_deck(bank=dict(voff_p1=0.4), bankl=dict(von=-2, voff_p1=-2)), tmp_path)
    assert values["v_plate_min_v"] == pytest.approx(0.4, abs=1e-6)


# TUNING SWING
def hand_swings(tank, **bank):
    nominal = {point: limited_swing(tank, I_PAIR, point_capacitance(tank, point, **bank)) for point in POINTS}
    return nominal, limited_swing(tank, I_PAIR, point_capacitance(tank, LOWQ_POINT, **bank), LOWQ)


@pytest.mark.parametrize("point", POINTS)
def test_swing_at_each_point(tuning, tank, point):
    nominal, _ = hand_swings(tank)
    assert tuning[f"swing_{point}_v"] == pytest.approx(nominal[point], rel=HAND)


def test_swing_min_takes_lowq_tank(tuning, tank):
    nominal, lowq = hand_swings(tank)
    assert tuning["swing_nominal_v"] == pytest.approx(min(nominal.values()), rel=HAND)
    assert tuning["swing_lowq_v"] == pytest.approx(lowq, rel=HAND)
    assert tuning["swing_min_v"] == pytest.approx(lowq, rel=HAND)


def test_swing_min_follows_swapped_tanks(ngspice, tmp_path, tank):
    text = swap_rscale(tuning_deck(nominal=dict(i0=I_PAIR), lowq=dict(i0=I_PAIR)), "Xdut", "Xlowq")
    values = ngspice(text, tmp_path)

    nominal, lowq = hand_swings(tank)
    assert values["swing_nominal_v"] == pytest.approx(lowq, rel=HAND)
    assert values["swing_lowq_v"] == pytest.approx(nominal[LOWQ_POINT], rel=HAND)
    assert values["swing_min_v"] == pytest.approx(lowq, rel=HAND)


# TUNING CURRENT
def test_core_current_takes_larger_instance(tuning):
    # each stand-in draws idc from VP and from VN, so its tap carries 2 idc, and its regulator's VDD pin
    # that and the divider
    assert tuning["i_core_ma"] == pytest.approx((2 * 0.8e-3 + divider_a()) * 1e3, rel=HAND)


# The bank stand-in draws iload from each side while VTUNE is low, which is
# only in the last two windows of the nominal copy.
@pytest.mark.parametrize("idc, iload, idc_lowq", [
    (0.3e-3, 0.4e-3, 0.6e-3),
    (0.3e-3, 0.2e-3, 0.6e-3),
    (0.7e-3, 0.0, 0.2e-3),
], ids=["nominal_at_low_vtune", "lowq", "nominal_everywhere"])
def test_core_current_takes_largest_window(ngspice, tmp_path, idc, iload, idc_lowq):
    text = tuning_deck(nominal=dict(i0=I_PAIR, idc=idc), lowq=dict(i0=I_PAIR, idc=idc_lowq),
                       bank=dict(iload=iload), bankl={})
    hand = (2 * max(idc + iload, idc_lowq) + divider_a()) * 1e3
    assert ngspice(text, tmp_path)["i_core_ma"] == pytest.approx(hand, rel=HAND)


# TUNING DEVICE VOLTAGE
RSCALE = {"Xdut": 1.0, "Xlowq": LOWQ}


def device_voltage(ngspice, tmp_path, instance, bank=None, bankl=None, **levels):
    params = {name: dict(i0=I_PAIR) for name in RSCALE}
    params[instance].update(levels)
    text = tuning_deck(nominal=params["Xdut"], lowq=params["Xlowq"], bank=bank or {}, bankl=bankl or {})
    return ngspice(text, tmp_path)["v_device_v"]


def drain_peak(tank, instance):
    nominal, lowq = hand_swings(tank)
    return VDDT + (max(nominal.values()) if instance == "Xdut" else lowq) / 2


@pytest.mark.parametrize("instance", list(RSCALE))
def test_device_voltage_gate_to_tail(ngspice, tmp_path, tank, instance):
    hand = max(3.0 - -1.0, drain_peak(tank, instance) - -1.0)
    value = device_voltage(ngspice, tmp_path, instance, g1=3.0, tail=-1.0)
    assert value == pytest.approx(hand, rel=HAND)


@pytest.mark.parametrize("instance", list(RSCALE))
def test_device_voltage_drain_to_gate(ngspice, tmp_path, tank, instance):
    hand = drain_peak(tank, instance) + 2.5
    value = device_voltage(ngspice, tmp_path, instance, g2=-2.5)
    assert value == pytest.approx(hand, rel=HAND)


@pytest.mark.parametrize("instance", list(RSCALE))
def test_device_voltage_tail_control(ngspice, tmp_path, tank, instance):
    hand = max(3.0, drain_peak(tank, "Xdut"))
    value = device_voltage(ngspice, tmp_path, instance, ctl=3.0)
    assert value == pytest.approx(hand, rel=HAND)


# A bank node at 3.5 V stands above every drain peak and every other bank node.
@pytest.mark.parametrize("copy", list(RSCALE))
@pytest.mark.parametrize("node", ["g3", "va", "h"])
def test_device_voltage_bank_nodes(ngspice, tmp_path, tank, copy, node):
    assert drain_peak(tank, "Xdut") < 3.0
    levels = {node: 3.5, "von": 0}
    chosen = {"bank": levels} if copy == "Xdut" else {"bankl": levels}
    value = device_voltage(ngspice, tmp_path, "Xdut", **chosen)
    assert value == pytest.approx(3.5, rel=1e-6)


# TUNING MEASURING WINDOWS
# Until 50 ns the window stand-in runs at 1.5 times its current and load, and
# with 20 fF more, so a window that opens early reads more swing, current and
# device voltage and a lower frequency. Its DC current through the spiral
# makes the two peaks of vd unequal, and the swing takes the smaller one, so
# each instance is run once with either sign.
OFFSET = 10e-3


@pytest.mark.parametrize("larger", ["Xdut", "Xlowq"])
def test_figures_read_only_their_window(ngspice, tmp_path, tank, larger):
    params = {}
    for instance in RSCALE:
        sign = 1 if instance == larger else -1
        idc = 0.7e-3 if instance == larger else 0.2e-3
        params[instance] = dict(i0=I_PAIR, idc=idc, ioffset=sign * OFFSET)
    text = tuning_deck(standin="window", nominal=params["Xdut"], lowq=params["Xlowq"])
    values = ngspice(text, tmp_path)

    swings, peaks = {}, []
    for instance, rscale in RSCALE.items():
        points = POINTS if instance == "Xdut" else [LOWQ_POINT]
        amplitudes = [limited_swing(tank, I_PAIR, point_capacitance(tank, point), rscale) for point in points]
        offset = OFFSET * rscale * tank.resistance
        swings[instance] = min(amplitudes) - offset
        peaks.append(VDDT + (max(amplitudes) + offset) / 2)
    hand = oscillation_ghz(tank, point_capacitance(tank, "b1111_vt10"))
    assert values["f_low_ghz"] == pytest.approx(hand, rel=FREQUENCY)
    assert values["swing_nominal_v"] == pytest.approx(swings["Xdut"], rel=HAND)
    assert values["swing_lowq_v"] == pytest.approx(swings["Xlowq"], rel=HAND)
    assert values["i_core_ma"] == pytest.approx((2 * 0.7e-3 + divider_a()) * 1e3, rel=HAND)
    assert values["v_device_v"] == pytest.approx(max(peaks), rel=HAND)


# LOOP GAIN
def hand_loop_gains(tank, cpair=0.0):
    capacitance = point_capacitance(tank, "b1111_vt10", cpair)
    nominal = parallel_resistance(tank, capacitance) / R_NEGATIVE
    return nominal, parallel_resistance(tank, capacitance, LOWQ) / R_NEGATIVE


def test_loop_gain_takes_lowq_tank(loop, tank):
    nominal, lowq = hand_loop_gains(tank)
    assert loop["loop_gain_nominal"] == pytest.approx(nominal, rel=HAND)
    assert loop["loop_gain_lowq"] == pytest.approx(lowq, rel=HAND)
    assert loop["loop_gain"] == pytest.approx(lowq, rel=HAND)


def test_loop_gain_follows_swapped_tanks(ngspice, tmp_path, tank):
    values = ngspice(swap_rscale(loop_deck(rneg=R_NEGATIVE, kc=K_GATE), "Xtank", "Xtankl"), tmp_path)

    nominal, lowq = hand_loop_gains(tank)
    assert values["loop_gain_nominal"] == pytest.approx(lowq, rel=HAND)
    assert values["loop_gain_lowq"] == pytest.approx(nominal, rel=HAND)
    assert values["loop_gain"] == pytest.approx(lowq, rel=HAND)


def test_loop_gain_sees_the_bank_at_its_lowest_code(ngspice, tmp_path, tank):
    # every bit's capacitor, and the varactor with VTUNE high, count
    bank = dict(c3=120e-15, cvar=50e-15)
    values = ngspice(loop_deck(bank=bank, rneg=R_NEGATIVE, kc=K_GATE), tmp_path)
    capacitance = point_capacitance(tank, "b1111_vt10", **bank)
    assert values["f_res_ghz"] == pytest.approx(resonance_ghz(tank, capacitance), rel=FREQUENCY)
    assert values["loop_gain"] == pytest.approx(parallel_resistance(tank, capacitance, LOWQ) / R_NEGATIVE, rel=HAND)


def test_negative_conductance(loop):
    assert loop["gneg_ms"] == pytest.approx(1e3 / R_NEGATIVE, rel=HAND)


def test_gate_coupling(loop):
    assert loop["k_coupling"] == pytest.approx(K_GATE, rel=HAND)


def test_core_resonance(loop, tank):
    hand = resonance_ghz(tank, point_capacitance(tank, "b1111_vt10"))
    assert loop["f_res_ghz"] == pytest.approx(hand, rel=FREQUENCY)


def test_core_resonance_includes_pair_capacitance(ngspice, tmp_path, tank):
    values = ngspice(loop_deck(rneg=R_NEGATIVE, kc=K_GATE, cpair=60e-15), tmp_path)
    hand = resonance_ghz(tank, point_capacitance(tank, "b1111_vt10", 60e-15))
    assert values["f_res_ghz"] == pytest.approx(hand, rel=FREQUENCY)
    assert values["loop_gain"] == pytest.approx(hand_loop_gains(tank, 60e-15)[1], rel=HAND)


# HELD TAIL AGAINST THE PREDICTION
SLOPE = 2e-3                                    # S/V of the stand-in's tail-dependent part


def held_gneg_ms(vtail):
    return 1e3 / R_NEGATIVE + SLOPE * vtail * 1e3


def held_deck(vtail, predicted):
    text = loop_deck(vtail_hold=vtail, gneg_predicted_ms=predicted, rneg=R_NEGATIVE, kc=K_GATE)
    return set_params(text, "Xhold", rneg=R_NEGATIVE, kc=K_GATE, gslope=SLOPE)


def test_held_copy_follows_the_held_tail(ngspice, tmp_path):
    values = ngspice(held_deck(0.5, held_gneg_ms(0.5)), tmp_path)
    assert values["gneg_held_ms"] == pytest.approx(held_gneg_ms(0.5), rel=HAND)
    assert values["gneg_error_pct"] == pytest.approx(0, abs=0.1)
    # the unheld copy keeps its own figure
    assert values["gneg_ms"] == pytest.approx(1e3 / R_NEGATIVE, rel=HAND)


@pytest.mark.parametrize("vtail", [0.3, 0.7], ids=["tail_lower", "tail_higher"])
def test_held_copy_takes_its_own_tail_voltage(ngspice, tmp_path, vtail):
    values = ngspice(held_deck(vtail, 3.0), tmp_path)
    assert values["gneg_held_ms"] == pytest.approx(held_gneg_ms(vtail), rel=HAND)


@pytest.mark.parametrize("factor", [1.151, 1 / 1.151], ids=["measured_above", "measured_below"])
def test_gneg_error_both_senses(ngspice, tmp_path, factor):
    measured = held_gneg_ms(0.5)
    values = ngspice(held_deck(0.5, measured / factor), tmp_path)
    hand = 100 * abs(measured - measured / factor) / (measured / factor)
    assert values["gneg_error_pct"] == pytest.approx(hand, rel=HAND)


def test_gneg_error_just_past_the_row(ngspice, tmp_path):
    limit = spec_row("gneg_error")["max"]
    measured = held_gneg_ms(0.5)
    values = ngspice(held_deck(0.5, measured / (1 + 1.01 * limit / 100)), tmp_path)
    assert values["gneg_error_pct"] > limit
    values = ngspice(held_deck(0.5, measured / (1 + 0.99 * limit / 100)), tmp_path)
    assert values["gneg_error_pct"] < limit


def test_loop_without_prediction_fails(ngspice, tmp_path):
    text = loop_deck().replace(" gneg_predicted_ms=2.0", "", 1)
    with pytest.raises(RuntimeError):
        ngspice(text, tmp_path)


# PUSHING
CIRCUIT_START, CIRCUIT_END = "* CIRCUIT\n", "* END CIRCUIT\n"
STEP_V = 0.12
PUSHING_POINTS = [f"b{code}_v{round(100 * (VDD + step))}" for code in ("0000", "1000") for step in (-STEP_V, 0, STEP_V)]
NOISE_FLOOR = 5                                 # MHz/V, the calibration deck's bound
SLOPE_TOLERANCE = 0.01
# The stand-in core's square-wave current puts harmonics into the tank, and at the bench's T/100 step the
# integration reads its frequency about 0.16 % low, more at higher f, which moves a slope by up to about 1 %.
STANDIN_SLOPE_TOLERANCE = 0.02


def pushing_deck(circuit=None, standin="osc", bench=PUSHING):
    """The pushing bench, with the text between its circuit markers replaced where a circuit is given."""
    text = deck(bench, standin if circuit is None else None, bank=circuit is None, vco=circuit is None)
    if circuit is None:
        return text
    if text.count(CIRCUIT_START) != 1 or text.count(CIRCUIT_END) != 1:
        raise ValueError("the pushing bench marks its circuit other than once")
    head, rest = text.split(CIRCUIT_START)
    _, tail = rest.split(CIRCUIT_END)
    return head + CIRCUIT_START + circuit + CIRCUIT_END + tail


def ideal_tank(text):
    """Differential L and C of an ideal tank case, from its Lp, Ln and Ctank lines."""
    value = {name: spice_value(found) for name, found in re.findall(r"^(Lp|Ln|Ctank) \S+ \S+ (\S+)\s*$", text, re.MULTILINE)}
    missing = {"Lp", "Ln", "Ctank"} - set(value)
    if missing:
        raise ValueError(f"the ideal tank gives no {sorted(missing)}")
    return value["Lp"] + value["Ln"], value["Ctank"]


def ideal_ghz(inductance, capacitance):
    return 1 / (2 * math.pi * math.sqrt(inductance * capacitance)) / 1e9


def slope_circuit(k0=0.0, k8=0.0, kl=0.5, kq=0.0):
    text = set_params(SLOPE_CIRCUIT.read_text(), "Xstep", k0=k0, k8=k8)
    return set_params(text, "Xline", kl=kl, kq=kq)


def test_pushing_calibration_deck_is_under_its_bound(ngspice, tmp_path):
    circuit = CALIBRATION.read_text()
    values = ngspice(pushing_deck(circuit), tmp_path)
    hand = ideal_ghz(*ideal_tank(circuit))
    for point in PUSHING_POINTS:
        assert values[f"f_{point}_ghz"] == pytest.approx(hand, rel=FREQUENCY)
    assert values["mhz_per_v"] < NOISE_FLOOR


def test_pushing_bench_with_standins_is_under_the_bound(ngspice, tmp_path, tank):
    values = ngspice(pushing_deck(), tmp_path)
    for point in PUSHING_POINTS:
        code = point[1:5]
        hand = oscillation_ghz(tank, tank.capacitance(bank_capacitance(code, 0.6)))
        assert values[f"f_{point}_ghz"] == pytest.approx(hand, rel=FREQUENCY)
    assert values["mhz_per_v"] < NOISE_FLOOR


# A regulator line and a capacitance that follows VDDT: k0 F/V at code 0000, k8 at 1000, and VDDT
# 0.96 + kl d + kq d^2 at the supply {vdd} + d. In each case the largest slope is of another sign, code
# and step than in the other, so a figure that drops the magnitude, one code or one step fails.
PUSHING_CASES = {
    "falling_at_0000_low": dict(k0=40e-15, k8=-20e-15, kl=0.5, kq=-1.0),
    "rising_at_1000_high": dict(k0=20e-15, k8=-40e-15, kl=0.5, kq=1.0),
}


def line_vddt(kl, kq):
    return [0.96 + kl * d + kq * d * d for d in (-STEP_V, 0, STEP_V)]


def bench_slopes(frequencies, vddt):
    """The bench's slopes: df/dVDDT of a code over the span times the line of each step."""
    span = (frequencies[2] - frequencies[0]) * 1e3 / (vddt[2] - vddt[0])
    return span, [span * (vddt[1] - vddt[0]) / STEP_V, span * (vddt[2] - vddt[1]) / STEP_V]


def hand_slopes(inductance, capacitance, k0=0.0, k8=0.0, kl=0.5, kq=0.0):
    """df/dVDDT of each code and the slopes of the bench (0000 low, high, 1000 low, high), and the true slopes."""
    vddt = line_vddt(kl, kq)
    spans, slopes, true = [], [], []
    for k in (k0, k8):
        frequency = [ideal_ghz(inductance, capacitance + k * (level - 0.96)) for level in vddt]
        span, pair = bench_slopes(frequency, vddt)
        spans.append(span)
        slopes += pair
        true += [(frequency[1] - frequency[0]) * 1e3 / STEP_V, (frequency[2] - frequency[1]) * 1e3 / STEP_V]
    return spans, slopes, true


@pytest.mark.parametrize("case", list(PUSHING_CASES))
def test_pushing_slope_against_hand(ngspice, tmp_path, case):
    steps = PUSHING_CASES[case]
    circuit = slope_circuit(**steps)
    spans, slopes, true = hand_slopes(*ideal_tank(circuit), **steps)
    values = ngspice(pushing_deck(circuit), tmp_path)
    names = ["slope_b0000_low", "slope_b0000_high", "slope_b1000_low", "slope_b1000_high"]
    for name, hand, exact in zip(names, slopes, true):
        assert values[name] == pytest.approx(hand, rel=SLOPE_TOLERANCE, abs=NOISE_FLOOR / 10)
        # df/dVDDT over the span stands for each step's own to a few parts in a thousand here
        assert hand == pytest.approx(exact, rel=0.01)
    assert values["mhz_per_v"] == pytest.approx(max(abs(slope) for slope in slopes), rel=SLOPE_TOLERANCE)
    for code, hand in zip(("b0000", "b1000"), spans):
        assert values[f"dfdvddt_{code}"] == pytest.approx(hand, rel=SLOPE_TOLERANCE, abs=NOISE_FLOOR / 10)
    assert values["dfdvddt_mhz_per_v"] == pytest.approx(max(abs(span) for span in spans), rel=SLOPE_TOLERANCE)
    vddt = line_vddt(steps["kl"], steps["kq"])
    assert values["line_low_v_per_v"] == pytest.approx((vddt[1] - vddt[0]) / STEP_V, rel=1e-6)
    assert values["line_high_v_per_v"] == pytest.approx((vddt[2] - vddt[1]) / STEP_V, rel=1e-6)


@pytest.mark.parametrize("factor", [1 - MARGIN, 1 + MARGIN], ids=["under", "over"])
def test_pushing_just_past_limit(ngspice, tmp_path, factor):
    spec = spec_row("pushing")
    assert spec["figure"] == "pushing.mhz_per_v" and "min" not in spec
    target = spec["max"] * factor
    tank = ideal_tank(SLOPE_CIRCUIT.read_text())
    # the capacitance slope at code 1000 whose largest bench slope is the target, by bisection
    low, high = 0.0, 100e-15
    for _ in range(60):
        middle = (low + high) / 2
        _, slopes, _ = hand_slopes(*tank, k8=middle)
        low, high = (middle, high) if max(abs(slope) for slope in slopes) < target else (low, middle)
    values = ngspice(pushing_deck(slope_circuit(k8=(low + high) / 2)), tmp_path)
    assert values["mhz_per_v"] == pytest.approx(target, rel=HAND)
    assert (values["mhz_per_v"] <= spec["max"]) == (factor < 1)


@pytest.mark.parametrize("marker", [CIRCUIT_START, CIRCUIT_END], ids=["start", "end"])
def test_pushing_without_circuit_marker_fails(tmp_path, marker):
    bench = tmp_path / "pushing.sp"
    bench.write_text(PUSHING.read_text().replace(marker, "", 1))
    with pytest.raises(ValueError, match="marks its circuit"):
        pushing_deck(CALIBRATION.read_text(), bench=bench)


def test_ideal_tank_without_capacitor_fails():
    with pytest.raises(ValueError, match="Ctank"):
        ideal_tank(re.sub(r"^Ctank .*$", "", CALIBRATION.read_text(), flags=re.MULTILINE))


def test_pushing_too_slow_for_its_windows_fails(ngspice, tmp_path):
    circuit = re.sub(r"^Ctank (\S+) (\S+) \S+", r"Ctank \1 \2 500f", CALIBRATION.read_text(), flags=re.MULTILINE)
    inductance, capacitance = ideal_tank(circuit)
    assert 50 / ideal_ghz(inductance, capacitance) > 10
    with pytest.raises(RuntimeError, match="t2_b0000_v108"):
        ngspice(pushing_deck(circuit), tmp_path)


# MISSING OR GARBLED INPUT
def test_dead_core_gives_no_frequency(ngspice, tmp_path):
    with pytest.raises((RuntimeError, KeyError)):
        ngspice(tuning_deck(standin="dead"), tmp_path)["f_low_ghz"]


def test_too_few_crossings_fail(ngspice, tmp_path, tank):
    both = dict(i0=I_PAIR, cpair=1e-12)
    start, stop = windows(TUNING)["b1111_vt10"]
    period = 1 / (oscillation_ghz(tank, point_capacitance(tank, "b1111_vt10", 1e-12)) * 1e9)
    assert 50 * period > stop - start
    with pytest.raises(RuntimeError, match="t2_b1111_vt10"):
        ngspice(tuning_deck(nominal=both, lowq=both), tmp_path)


@pytest.mark.parametrize("point", POINTS)
def test_every_window_holds_50_cycles(tank, point):
    # the stand-in's slowest case, the apart overlap case, still fits in each window
    start, stop = windows(TUNING)[point]
    period = 1 / (oscillation_ghz(tank, point_capacitance(tank, point, c0=40e-15)) * 1e9)
    assert 50.5 * period < stop - start


BENCHES = dict(tuning=TUNING, pushing=PUSHING, vco_core_loop=LOOP)


@pytest.mark.parametrize("bench", [TUNING, PUSHING], ids=["tuning", "pushing"])
def test_missing_vco_fails(ngspice, tmp_path, bench):
    with pytest.raises(RuntimeError, match="unknown subckt"):
        ngspice(deck(bench, "osc", vco=False), tmp_path)


@pytest.mark.parametrize("bench", list(BENCHES.values()), ids=list(BENCHES))
def test_missing_core_fails(ngspice, tmp_path, bench):
    with pytest.raises(RuntimeError, match="unknown subckt"):
        ngspice(deck(bench, None), tmp_path)


@pytest.mark.parametrize("bench", list(BENCHES.values()), ids=list(BENCHES))
def test_missing_bank_fails(ngspice, tmp_path, bench):
    standin = "ac" if bench == LOOP else "osc"
    with pytest.raises(RuntimeError, match="unknown subckt"):
        ngspice(deck(bench, standin, bank=False), tmp_path)


@pytest.mark.parametrize("bench", list(BENCHES.values()), ids=list(BENCHES))
def test_missing_regulator_fails(ngspice, tmp_path, bench):
    standin = "ac" if bench == LOOP else "osc"
    with pytest.raises(RuntimeError, match="unknown subckt"):
        ngspice(deck(bench, standin, ldo=False), tmp_path)


def test_core_with_pin_left_out_fails(ngspice, tmp_path):
    text = loop_deck()
    garbled = text.replace(".subckt vco_core VCBS IBIAS", ".subckt vco_core IBIAS", 1)
    assert garbled != text
    with pytest.raises(RuntimeError, match="Too many parameters"):
        ngspice(garbled, tmp_path)


def test_bank_with_pin_left_out_fails(ngspice, tmp_path):
    text = tuning_deck()
    garbled = text.replace(".subckt cap_bank VP VN VTUNE", ".subckt cap_bank VP VTUNE", 1)
    assert garbled != text
    with pytest.raises(RuntimeError, match="Too many parameters"):
        ngspice(garbled, tmp_path)


def test_core_without_resonance_in_sweep_fails(ngspice, tmp_path, tank):
    assert resonance_ghz(tank, point_capacitance(tank, "b1111_vt10", 1e-12)) < 3
    with pytest.raises(RuntimeError, match="f_res"):
        ngspice(loop_deck(rneg=R_NEGATIVE, cpair=1e-12), tmp_path)


# JUST PAST EACH LIMIT
def loop_gain_case(tank, target):
    rneg = parallel_resistance(tank, point_capacitance(tank, "b1111_vt10"), LOWQ) / target
    return loop_deck(rneg=rneg, kc=K_GATE), target


def swing_case(tank, target):
    i0 = target / limited_swing(tank, 1.0, point_capacitance(tank, LOWQ_POINT), LOWQ)
    return tuning_deck(nominal=dict(i0=i0), lowq=dict(i0=i0)), target


def current_case(tank, target):
    idc = (target * 1e-3 - divider_a()) / 2
    return tuning_deck(nominal=dict(i0=I_PAIR, idc=idc), lowq=dict(i0=I_PAIR)), target


def band_edge_case(point):
    def build(tank, target):
        # direct capacitor for a resonance at the target, then the hand figure of that tank
        omega = 2 * math.pi * target * 1e9
        capacitance = 1 / (tank.inductance * (omega**2 + (tank.resistance / tank.inductance) ** 2))
        cd = capacitance - point_capacitance(tank, point, cd=0.0)
        assert cd > 0
        return tuning_deck(nominal=dict(i0=I_PAIR), lowq=dict(i0=I_PAIR), bank=dict(cd=cd)), oscillation_ghz(tank, capacitance)
    return build


def device_case(tank, target):
    # a small swing keeps the drains below the gate level
    i0 = 0.15e-3
    peak = VDDT + limited_swing(tank, i0, point_capacitance(tank, "b0000_vt02")) / 2
    both = dict(i0=i0, g1=target)
    return tuning_deck(nominal=both, lowq=both), max(target, peak)


def plate_case(tank, target):
    return tuning_deck(bank=dict(voff_n2=target)), target


def overlap_case(tank, target):
    # bit 0's capacitor that gives the target overlap, by bisection, since the overlap falls as it grows
    low, high = 1e-15, 40e-15
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if overlap_pct(hand_ranges(tank, c0=middle)) > target else (low, middle)
    c0 = (low + high) / 2
    return tuning_deck(bank=dict(c0=c0)), overlap_pct(hand_ranges(tank, c0=c0))


LIMIT_CASES = {
    "startup_margin": ("vco_core_loop.loop_gain", loop_gain_case, HAND),
    "swing": ("tuning.swing_min_v", swing_case, HAND),
    "core_current": ("tuning.i_core_ma", current_case, HAND),
    "f_low": ("tuning.f_low_ghz", band_edge_case("b1111_vt10"), FREQUENCY),
    "f_high": ("tuning.f_high_ghz", band_edge_case("b0000_vt02"), FREQUENCY),
    "device_stress": ("tuning.v_device_v", device_case, HAND),
    "plate_min": ("tuning.v_plate_min_v", plate_case, 1e-6),
    "band_overlap": ("tuning.overlap_pct", overlap_case, OVERLAP / 20),
}


@pytest.mark.parametrize("factor", [1 - MARGIN, 1 + MARGIN], ids=["under", "over"])
@pytest.mark.parametrize("row", list(LIMIT_CASES))
def test_just_past_limit(ngspice, tmp_path, tank, row, factor):
    figure, build, tolerance = LIMIT_CASES[row]
    spec = spec_row(row)
    assert spec["figure"] == figure
    assert ("min" in spec) != ("max" in spec), f"{row} has both limits or none"
    side = "min" if "min" in spec else "max"
    limit = spec[side]

    target = limit * factor
    text, hand = build(tank, target)
    value = ngspice(text, tmp_path)[figure.split(".")[1]]
    assert value == pytest.approx(hand, rel=tolerance)
    # a negative limit moves the other way when scaled
    met = value >= limit if side == "min" else value <= limit
    expected = target >= limit if side == "min" else target <= limit
    assert met == expected, f"{figure} = {value} against {side} {limit}"


# EVERY SUPPLY PIN ON THE STEPPED SUPPLY
# A supply pin of the block is a VDD pin of a cell or the spiral's centre tap (LC of inductor3); a
# regulator's output is not one, because the pins that it feeds are judged. The pins are looked up in
# the cells that vco places in its schematic. Each supply pin is given a slope in a stand-in here: the
# bank's off-switch junctions on its VDDA, its inverters' well on its VDD and the pair's overlap on the
# drains' common level, the centre tap's, as capacitance; the regulator's VDD and VDDA pins as their share
# of VDDT.
SUPPLY_PIN = re.compile(r"^(VDD\w*|TAP|LC)$")
OUTPUT_PINS = {("ldo", "VDDT")}
COMPOSED = {"vco"}                              # cells whose own instances are looked into
CAPACITANCE_SLOPES = {                          # (cell, pin): (vco instance, stand-in parameter, F/V)
    ("cap_bank", "VDDA"): ("Xvco", "bank_kvdda", 6e-15),
    ("cap_bank", "VDD"): ("Xvco", "bank_kvdd", 3e-15),
    ("inductor3", "LC"): ("Xvco", "core_kcm", 10e-15),
}
LINE_SLOPES = {                                 # (cell, pin): (vco instance, stand-in parameter, V/V of VDDT)
    ("ldo", "VDD"): ("Xvco", "ldo_kline", 0.4),
    ("ldo", "VDDA"): ("Xvco", "ldo_kvdda", 0.4),
}
SUPPLY_SLOPES = CAPACITANCE_SLOPES | LINE_SLOPES
# the nets on which hand_pushing takes each pin: the copy's stepped supply or its regulator's VDDT
PIN_NETS = {("cap_bank", "VDDA"): "VDDT", ("cap_bank", "VDD"): "VDD", ("inductor3", "LC"): "VDDT",
            ("ldo", "VDD"): "VDD", ("ldo", "VDDA"): "VDD"}
SCHEMATIC = ROOT / "build" / "netlist" / "{cell}.spice"
PORT_SOURCES = [SCHEMATIC, STATED, MODEL]


def circuit_instances(text):
    """(name, nets, cell) of each subcircuit instance between the bench's circuit markers."""
    if text.count(CIRCUIT_START) != 1 or text.count(CIRCUIT_END) != 1:
        raise ValueError("the pushing bench marks its circuit other than once")
    return placed_cells(text.split(CIRCUIT_START)[1].split(CIRCUIT_END)[0])


def cell_ports(cell):
    """Port names of a cell from its netlist, or of a model from the stated tank's or the spiral's library."""
    for source in PORT_SOURCES:
        path = Path(str(source).format(cell=cell))
        if not path.is_file():
            continue
        for line in path.read_text().splitlines():
            words = line.split()
            if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == cell:
                return [word for word in words[2:] if "=" not in word]
    raise FileNotFoundError(f"no .subckt {cell} in {', '.join(str(source) for source in PORT_SOURCES)}")


def cell_instances(cell):
    """(name, nets, cell) of each subcircuit instance of a cell in its schematic netlist."""
    path = Path(str(SCHEMATIC).format(cell=cell))
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing; run make netlists")
    body = re.search(rf"^\.subckt {cell} .*?$(.*?)^\.ends", path.read_text(), re.MULTILINE | re.DOTALL)
    if not body:
        raise ValueError(f"{path} holds no .subckt {cell}")
    return placed_cells(body.group(1))


def supply_pins(text):
    """(cell, pin, instance, net) of every supply pin that the bench's circuit places, inside vco too.

    A net inside vco keeps its own name unless it is one of vco's ports."""
    pins = []
    pending = circuit_instances(text)
    while pending:
        name, nets, cell = pending.pop(0)
        ports = cell_ports(cell)
        if len(ports) != len(nets):
            raise ValueError(f"{name} gives {len(nets)} nets to the {len(ports)} ports of {cell}")
        if cell in COMPOSED:
            outside = dict(zip(ports, nets))
            pending += [(child, [outside.get(net, net) for net in child_nets], child_cell)
                        for child, child_nets, child_cell in cell_instances(cell)]
            continue
        pins += [(cell, port, name, net) for port, net in zip(ports, nets)
                 if SUPPLY_PIN.match(port) and (cell, port) not in OUTPUT_PINS]
    return pins


def hold_pin(text, instance, cell, pin):
    """The deck with one instance's supply pin moved from its net to a source held at {vdd}.

    An instance inside vco is the vco stand-in's, so the pin is held in every copy."""
    pattern = re.compile(rf"^({re.escape(instance)} .*)$", re.MULTILINE)
    line = pattern.search(text).group(1)
    words = line.split()
    position = 1 + cell_ports(cell).index(pin)
    held = f"held_{pin.lower()}"
    words[position] = held
    return pattern.sub(lambda match: " ".join(words) + f"\nVheld_{pin.lower()} {held} 0 {{vdd}}", text, count=1)


def sloped_deck(text=None):
    text = text if text is not None else pushing_deck()
    for instance, parameter, slope in SUPPLY_SLOPES.values():
        text = set_params(text, instance, **{parameter: slope})
    return text


def hand_pushing(tank, held=()):
    """Frequencies (GHz) and the bench's slopes (MHz/V) of the sloped stand-ins, each held pin fixed at VDD,
    with the true slopes between neighbouring supplies."""
    frequencies, slopes, true = {}, {}, {}
    for code in ("0000", "1000"):
        levels, vddts = [], []
        for step in (-STEP_V, 0, STEP_V):
            supply = VDD + step
            vddt = sum(slope * (VDD if key in held else supply) for key, (_, _, slope) in LINE_SLOPES.items())
            on = {"VDD": supply, "VDDT": vddt}
            extra = sum(slope * (VDD if key in held else on[PIN_NETS[key]]) for key, (_, _, slope) in CAPACITANCE_SLOPES.items())
            frequency = oscillation_ghz(tank, tank.capacitance(bank_capacitance(code, 0.6) + extra))
            frequencies[f"b{code}_v{round(100 * supply)}"] = frequency
            levels.append(frequency)
            vddts.append(vddt)
        _, (low, high) = bench_slopes(levels, vddts)
        slopes[f"slope_b{code}_low"], slopes[f"slope_b{code}_high"] = low, high
        true[f"slope_b{code}_low"] = (levels[1] - levels[0]) * 1e3 / STEP_V
        true[f"slope_b{code}_high"] = (levels[2] - levels[1]) * 1e3 / STEP_V
    return frequencies, slopes, true


def test_every_supply_pin_has_a_sloped_standin():
    pins = {(cell, pin) for cell, pin, _, _ in supply_pins(PUSHING.read_text())}
    assert pins, "the pushing bench places no supply pin"
    assert pins <= set(SUPPLY_SLOPES), f"supply pins without a slope: {sorted(pins - set(SUPPLY_SLOPES))}"


def test_supply_pins_on_the_nets_of_the_hand_figure():
    found = {(cell, pin): net for cell, pin, _, net in supply_pins(PUSHING.read_text())}
    assert found == PIN_NETS


def test_a_cell_without_its_netlist_fails():
    with pytest.raises(FileNotFoundError, match="nokit_cell"):
        cell_ports("nokit_cell")


def test_a_cell_without_its_schematic_fails():
    with pytest.raises(FileNotFoundError, match="nokit_cell"):
        cell_instances("nokit_cell")


def test_pushing_sees_every_supply_pin(ngspice, tmp_path, tank):
    frequencies, slopes, true = hand_pushing(tank)
    values = ngspice(sloped_deck(), tmp_path)
    for point, hand in frequencies.items():
        assert values[f"f_{point}_ghz"] == pytest.approx(hand, rel=FREQUENCY)
    for name, hand in slopes.items():
        assert values[name] == pytest.approx(hand, rel=STANDIN_SLOPE_TOLERANCE, abs=NOISE_FLOOR / 10)
        assert hand == pytest.approx(true[name], rel=0.02)
    assert values["mhz_per_v"] == pytest.approx(max(abs(slope) for slope in slopes.values()), rel=STANDIN_SLOPE_TOLERANCE)


def test_pushing_reads_the_regulators_line_and_df_dvddt(ngspice, tmp_path, tank):
    frequencies, _, _ = hand_pushing(tank)
    line = sum(slope for _, _, slope in LINE_SLOPES.values())
    values = ngspice(sloped_deck(), tmp_path)
    assert values["line_low_v_per_v"] == pytest.approx(line, rel=HAND)
    assert values["line_high_v_per_v"] == pytest.approx(line, rel=HAND)
    for code in ("0000", "1000"):
        hand = (frequencies[f"b{code}_v132"] - frequencies[f"b{code}_v108"]) * 1e3 / (line * 2 * STEP_V)
        assert values[f"dfdvddt_b{code}"] == pytest.approx(hand, rel=STANDIN_SLOPE_TOLERANCE, abs=NOISE_FLOOR / 10)


# Listed miss: with the centre tap held and the bank's VDDA, VDD and the pair's slopes all on, the bench
# reads 72.4 MHz/V at B = 0000 against 65.6 from hand_pushing. Each pair of those slopes alone stays within 5 %, and
# the frequencies' error against the hand figure then changes by about -6.7 MHz/V over the supply steps,
# which the stand-ins' harmonics give and the hand figure leaves out.
HELD_MISSES = {("inductor3", "LC"): "the stand-ins' harmonics move the held centre tap's slope by 10 %, over the 5 % allowed"}


@pytest.mark.parametrize("key", [pytest.param(key, marks=[pytest.mark.xfail(strict=True, reason=HELD_MISSES[key])]
                                              if key in HELD_MISSES else []) for key in SUPPLY_SLOPES],
                         ids=[f"{cell}_{pin}" for cell, pin in SUPPLY_SLOPES])
def test_a_pin_held_off_the_stepped_supply_reads_less(ngspice, tmp_path, tank, key):
    # the probe that the bench's tests once let through: one supply pin on a fixed source
    text = pushing_deck()
    cell, pin, instance, _ = next(found for found in supply_pins(text) if found[:2] == key)
    values = ngspice(sloped_deck(hold_pin(text, instance, cell, pin)), tmp_path)
    _, full, _ = hand_pushing(tank)
    _, held, _ = hand_pushing(tank, held=(key,))
    # a held capacitance pin leaves a slope of a third or less, which the stand-in's harmonics move by up to
    # about 3.5 % at this step
    assert values["mhz_per_v"] == pytest.approx(max(abs(slope) for slope in held.values()), rel=0.05,
                                                abs=NOISE_FLOOR / 10)
    assert values["mhz_per_v"] < 0.9 * max(abs(slope) for slope in full.values())


# VCO STAND-IN AGAINST THE CELL
EXTRACTED_VCO = ROOT / "build" / "extracted-grouped" / "vco.spice"


def test_vco_standin_places_what_the_schematic_places():
    assert cell_ports("vco") == VCO_PORTS
    assert sorted(placed_cells(vco_standin({}))) == sorted(cell_instances("vco"))


def test_vco_standin_has_the_ports_and_spiral_of_the_extracted_vco():
    text = EXTRACTED_VCO.read_text()
    header = re.search(r"^\.subckt vco (.*)$", text, re.MULTILINE)
    assert header, f"{EXTRACTED_VCO} holds no .subckt vco"
    assert [word for word in header.group(1).split() if "=" not in word] == VCO_PORTS
    assert "rscale=1" in header.group(1).split()

    spirals = [line for line in text.splitlines() if re.match(r"^X\S*\s.*\binductor3\b", line)]
    assert len(spirals) == 1, f"{EXTRACTED_VCO} places {len(spirals)} inductor3 instances"
    (standin,) = [line for line in vco_standin({}).splitlines() if " inductor3 " in line]
    (_, nets, _), (_, standin_nets, _) = placed_cells(spirals[0])[0], placed_cells(standin)[0]
    assert [net.upper() for net in nets] == standin_nets
    drawn = dict(re.findall(r"(\w+)=(\S+)", spirals[0]))
    _, stated = stated_tank(STATED.read_text())
    assert {name: spice_value(drawn[name]) for name in stated} == pytest.approx(
        {name: spice_value(value) for name, value in stated.items()}, rel=1e-9)
    assert drawn["rscale"] == "{rscale}"
