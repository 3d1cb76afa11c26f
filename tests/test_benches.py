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
CORE = ROOT / "benches" / "core.sp"
STUDY = ROOT / "benches" / "study_vref.sp"
CASES = ROOT / "tests" / "cases"
INDUCTOR_DECK = CASES / "inductor3_ac.sp"
SPECS = [ROOT / "signoff" / "vco.toml", ROOT / "signoff" / "vco.limits.toml"]

VDD = 1.2
LOWQ = 4 / 3

# STAND-IN SETTINGS
I_PAIR = 0.5e-3
R_NEGATIVE = 500
K_GATE = 0.37

# TOLERANCES
HAND = 0.01                                     # simulated against hand figure
FREQUENCY = 1e-3                                # frequency against hand figure
MARGIN = 0.02                                   # distance from a limit

SCALE = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


# STATED TANK
def spice_value(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([fpnum]?)", text.strip(), re.IGNORECASE)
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
    cfix: float

    def capacitance(self, cpair=0.0):
        # The end capacitors go to the substrate from both ends, so in series
        # they add half of one across the tank.
        return self.cfix + self.end_capacitance / 2 + cpair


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


# DECKS
def deck(bench, standin):
    header = [
        f"{bench.stem} bench with stand-in {standin or 'missing'}",
        f".param vdd={VDD} ibias_scale=1.0",
        ".option seed=1",
        ".temp 27",
        f".include {MODEL}",
        f".include {STATED}",
    ]
    if standin is not None:
        header.append((CASES / f"vco_core_standin_{standin}.sp").read_text())
    return "\n".join(header) + "\n" + bench.read_text()


def set_params(text, instance, **values):
    pattern = re.compile(rf"^{re.escape(instance)} .*$", re.MULTILINE)
    lines = pattern.findall(text)
    assert len(lines) == 1, f"the deck has {len(lines)} lines for {instance}"
    line = lines[0].rstrip()
    for name, value in values.items():
        printed = value if isinstance(value, str) else f"{value:.6g}"
        line = re.sub(rf"\s{name}=\S+", "", line) + f" {name}={printed}"
    return pattern.sub(lambda match: line, text)


def swap_rscale(text):
    lowq = re.search(r"^Xtankl .*\srscale=(\S+)", text, re.MULTILINE)
    assert lowq, "Xtankl carries no rscale"
    text = set_params(text, "Xtank", rscale=lowq.group(1))
    return set_params(text, "Xtankl", rscale=1)


def tuning_deck(standin="osc", nominal=None, lowq=None):
    text = deck(TUNING, standin)
    text = set_params(text, "Xdut", **(nominal or {}))
    return set_params(text, "Xlowq", **(lowq or {}))


def core_deck(vtail_hold=0.5, gneg_predicted_ms=2.0, **params):
    title, body = set_params(deck(CORE, "ac"), "Xdut", **params).split("\n", 1)
    return f"{title}\n.param vtail_hold={vtail_hold} gneg_predicted_ms={gneg_predicted_ms}\n{body}"


def spec_row(row):
    for path in SPECS:
        for spec in tomllib.loads(path.read_text()).get("spec", []):
            if spec["name"] == row:
                return spec
    raise KeyError(f"no spec row {row!r} in {[path.name for path in SPECS]}")


@pytest.fixture(scope="session")
def tank(ngspice, tmp_path_factory):
    cfix, geometry = stated_tank(STATED.read_text())
    text = INDUCTOR_DECK.read_text().replace("@MODEL@", str(MODEL)).replace("@TURNS@", geometry["nr_r"])
    for instance in ("XL1", "XL2"):
        text = set_params(text, instance, **geometry)
    values = ngspice(text, tmp_path_factory.mktemp("inductor"))
    return Tank(values["l_diff"], values["r_27"], values["c_end"], cfix)


@pytest.fixture(scope="module")
def tuning(ngspice, tmp_path_factory):
    text = tuning_deck(nominal=dict(i0=I_PAIR, idc=0.3e-3), lowq=dict(i0=I_PAIR, idc=0.8e-3))
    return ngspice(text, tmp_path_factory.mktemp("tuning"))


@pytest.fixture(scope="module")
def core(ngspice, tmp_path_factory):
    return ngspice(core_deck(rneg=R_NEGATIVE, kc=K_GATE), tmp_path_factory.mktemp("core"))


# ONE HOME FOR THE STATED TANK
def test_stated_tank_reads_cfix_and_geometry():
    cfix, geometry = stated_tank(STATED.read_text())
    assert cfix == pytest.approx(178e-15, rel=1e-9, abs=0)
    assert geometry == {"w": "8u", "s": "2.1u", "d": "150u", "nr_r": "3"}


@pytest.mark.parametrize("old, new, message", [
    ("cfix=178f ", "", "sets no cfix"),
    ("cfix=178f", "cfix=178q", "cannot read '178q'"),
    ("inductor3 ", "inductor4 ", "places 0 inductor3"),
    (" d=150u", "", r"gives no \['d'\]"),
    (".ends stated_tank", "", "no subckt stated_tank"),
], ids=["no_cfix", "garbled_cfix", "no_spiral", "no_diameter", "no_ends"])
def test_stated_tank_garbled_fails(old, new, message):
    text = STATED.read_text()
    garbled = text.replace(old, new, 1)
    assert garbled != text
    with pytest.raises(ValueError, match=message):
        stated_tank(garbled)


@pytest.mark.parametrize("bench", [TUNING, CORE, STUDY], ids=["tuning", "core", "study_vref"])
def test_bench_places_stated_tank(bench):
    text = bench.read_text()
    assert tank_copies(text) == []
    assert re.search(r"^Xtank\S* .* stated_tank\b", text, re.MULTILINE)
    assert re.search(r"^Xibias\S* .* reference_current\b", text, re.MULTILINE)


@pytest.mark.parametrize("copy", [
    "Xspare vp tap vn 0 inductor3 w=8u s=2.1u d=150u nr_r=3",
    "Cspare vp vn {cfix}",
    "Ispare vp vn dc 0 trrandom(2 10p 0 0.77u 0)",
    "Ispare vdd ibias {50u*ibias_scale}",
    "Ispare vdd ibias {0.05m*ibias_scale}",
], ids=["spiral", "capacitor", "noise", "reference", "reference_in_other_units"])
def test_bench_with_own_copy_fails(copy):
    assert tank_copies(TUNING.read_text() + copy + "\n") == [copy]


# TUNING FREQUENCY
def test_frequency_of_tank(tuning, tank):
    hand = oscillation_ghz(tank, tank.capacitance())
    assert tuning["f_low_ghz"] == pytest.approx(hand, rel=FREQUENCY)
    assert tuning["f_high_ghz"] == pytest.approx(hand, rel=FREQUENCY)


def test_frequency_follows_pair_capacitance(ngspice, tmp_path, tank):
    both = dict(i0=I_PAIR, cpair=60e-15)
    values = ngspice(tuning_deck(nominal=both, lowq=both), tmp_path)
    hand = oscillation_ghz(tank, tank.capacitance(60e-15))
    assert values["f_low_ghz"] == pytest.approx(hand, rel=FREQUENCY)


# TUNING SWING
def hand_swings(tank):
    capacitance = tank.capacitance()
    return limited_swing(tank, I_PAIR, capacitance), limited_swing(tank, I_PAIR, capacitance, LOWQ)


def test_swing_min_takes_lowq_tank(tuning, tank):
    nominal, lowq = hand_swings(tank)
    assert tuning["swing_nominal_v"] == pytest.approx(nominal, rel=HAND)
    assert tuning["swing_lowq_v"] == pytest.approx(lowq, rel=HAND)
    assert tuning["swing_min_v"] == pytest.approx(lowq, rel=HAND)


def test_swing_min_follows_swapped_tanks(ngspice, tmp_path, tank):
    text = swap_rscale(tuning_deck(nominal=dict(i0=I_PAIR), lowq=dict(i0=I_PAIR)))
    values = ngspice(text, tmp_path)

    nominal, lowq = hand_swings(tank)
    assert values["swing_nominal_v"] == pytest.approx(lowq, rel=HAND)
    assert values["swing_lowq_v"] == pytest.approx(nominal, rel=HAND)
    assert values["swing_min_v"] == pytest.approx(lowq, rel=HAND)


# TUNING CURRENT
def test_core_current_takes_larger_instance(tuning):
    # each stand-in draws idc from VP and from VN, so its tap carries 2 idc
    assert tuning["i_core_ma"] == pytest.approx(2 * 0.8, rel=HAND)


def test_core_current_follows_other_instance(ngspice, tmp_path):
    text = tuning_deck(nominal=dict(i0=I_PAIR, idc=0.7e-3), lowq=dict(i0=I_PAIR, idc=0.2e-3))
    assert ngspice(text, tmp_path)["i_core_ma"] == pytest.approx(2 * 0.7, rel=HAND)


# TUNING DEVICE VOLTAGE
RSCALE = {"Xdut": 1.0, "Xlowq": LOWQ}


def device_voltage(ngspice, tmp_path, instance, **levels):
    params = {name: dict(i0=I_PAIR) for name in RSCALE}
    params[instance].update(levels)
    text = tuning_deck(nominal=params["Xdut"], lowq=params["Xlowq"])
    return ngspice(text, tmp_path)["v_device_v"]


def drain_peak(tank, instance):
    return VDD + limited_swing(tank, I_PAIR, tank.capacitance(), RSCALE[instance]) / 2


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
        amplitude = limited_swing(tank, I_PAIR, tank.capacitance(), rscale)
        offset = OFFSET * rscale * tank.resistance
        swings[instance] = amplitude - offset
        peaks.append(VDD + (amplitude + offset) / 2)
    assert values["f_low_ghz"] == pytest.approx(oscillation_ghz(tank, tank.capacitance()), rel=FREQUENCY)
    assert values["swing_nominal_v"] == pytest.approx(swings["Xdut"], rel=HAND)
    assert values["swing_lowq_v"] == pytest.approx(swings["Xlowq"], rel=HAND)
    assert values["i_core_ma"] == pytest.approx(2 * 0.7, rel=HAND)
    assert values["v_device_v"] == pytest.approx(max(peaks), rel=HAND)


# CORE LOOP GAIN
def hand_loop_gains(tank, cpair=0.0):
    capacitance = tank.capacitance(cpair)
    nominal = parallel_resistance(tank, capacitance) / R_NEGATIVE
    return nominal, parallel_resistance(tank, capacitance, LOWQ) / R_NEGATIVE


def test_loop_gain_takes_lowq_tank(core, tank):
    nominal, lowq = hand_loop_gains(tank)
    assert core["loop_gain_nominal"] == pytest.approx(nominal, rel=HAND)
    assert core["loop_gain_lowq"] == pytest.approx(lowq, rel=HAND)
    assert core["loop_gain"] == pytest.approx(lowq, rel=HAND)


def test_loop_gain_follows_swapped_tanks(ngspice, tmp_path, tank):
    values = ngspice(swap_rscale(core_deck(rneg=R_NEGATIVE, kc=K_GATE)), tmp_path)

    nominal, lowq = hand_loop_gains(tank)
    assert values["loop_gain_nominal"] == pytest.approx(lowq, rel=HAND)
    assert values["loop_gain_lowq"] == pytest.approx(nominal, rel=HAND)
    assert values["loop_gain"] == pytest.approx(lowq, rel=HAND)


def test_negative_conductance(core):
    assert core["gneg_ms"] == pytest.approx(1e3 / R_NEGATIVE, rel=HAND)


def test_gate_coupling(core):
    assert core["k_coupling"] == pytest.approx(K_GATE, rel=HAND)


def test_core_resonance(core, tank):
    assert core["f_res_ghz"] == pytest.approx(resonance_ghz(tank, tank.capacitance()), rel=FREQUENCY)


def test_core_resonance_includes_pair_capacitance(ngspice, tmp_path, tank):
    values = ngspice(core_deck(rneg=R_NEGATIVE, kc=K_GATE, cpair=60e-15), tmp_path)
    hand = resonance_ghz(tank, tank.capacitance(60e-15))
    assert values["f_res_ghz"] == pytest.approx(hand, rel=FREQUENCY)
    assert values["loop_gain"] == pytest.approx(hand_loop_gains(tank, 60e-15)[1], rel=HAND)


# HELD TAIL AGAINST THE PREDICTION
SLOPE = 2e-3                                    # S/V of the stand-in's tail-dependent part


def held_gneg_ms(vtail):
    return 1e3 / R_NEGATIVE + SLOPE * vtail * 1e3


def held_deck(vtail, predicted):
    text = core_deck(vtail_hold=vtail, gneg_predicted_ms=predicted, rneg=R_NEGATIVE, kc=K_GATE)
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


def test_core_without_prediction_fails(ngspice, tmp_path):
    text = core_deck().replace(" gneg_predicted_ms=2.0", "", 1)
    with pytest.raises(RuntimeError):
        ngspice(text, tmp_path)


# MISSING OR GARBLED INPUT
def test_dead_core_gives_no_frequency(ngspice, tmp_path):
    with pytest.raises((RuntimeError, KeyError)):
        ngspice(tuning_deck(standin="dead"), tmp_path)["f_low_ghz"]


def test_too_few_crossings_fail(ngspice, tmp_path, tank):
    both = dict(i0=I_PAIR, cpair=1e-12)
    period = 1 / (oscillation_ghz(tank, tank.capacitance(1e-12)) * 1e9)
    assert 100 * period > 30e-9
    with pytest.raises(RuntimeError, match="t_last"):
        ngspice(tuning_deck(nominal=both, lowq=both), tmp_path)


@pytest.mark.parametrize("bench", [TUNING, CORE], ids=["tuning", "core"])
def test_missing_core_fails(ngspice, tmp_path, bench):
    with pytest.raises(RuntimeError, match="unknown subckt"):
        ngspice(deck(bench, None), tmp_path)


def test_core_with_pin_left_out_fails(ngspice, tmp_path):
    text = core_deck()
    garbled = text.replace(".subckt vco_core VCBS IBIAS", ".subckt vco_core IBIAS", 1)
    assert garbled != text
    with pytest.raises(RuntimeError, match="Too many parameters"):
        ngspice(garbled, tmp_path)


def test_core_without_resonance_in_sweep_fails(ngspice, tmp_path, tank):
    assert resonance_ghz(tank, tank.capacitance(1e-12)) < 3
    with pytest.raises(RuntimeError, match="f_res"):
        ngspice(core_deck(rneg=R_NEGATIVE, cpair=1e-12), tmp_path)


# JUST PAST EACH LIMIT
def loop_gain_case(tank, target):
    rneg = parallel_resistance(tank, tank.capacitance(), LOWQ) / target
    return core_deck(rneg=rneg, kc=K_GATE), target


def swing_case(tank, target):
    i0 = target / limited_swing(tank, 1.0, tank.capacitance(), LOWQ)
    return tuning_deck(nominal=dict(i0=i0), lowq=dict(i0=i0)), target


def current_case(tank, target):
    idc = target / 2 * 1e-3
    return tuning_deck(nominal=dict(i0=I_PAIR, idc=idc), lowq=dict(i0=I_PAIR)), target


def frequency_case(tank, target):
    # capacitance for a resonance at the target, then the hand figure of that tank
    omega = 2 * math.pi * target * 1e9
    capacitance = 1 / (tank.inductance * (omega**2 + (tank.resistance / tank.inductance) ** 2))
    cpair = capacitance - tank.capacitance()
    both = dict(i0=I_PAIR, cpair=cpair)
    return tuning_deck(nominal=both, lowq=both), oscillation_ghz(tank, capacitance)


def device_case(tank, target):
    # a small swing keeps the drains below the gate level
    i0 = 0.15e-3
    peak = VDD + limited_swing(tank, i0, tank.capacitance()) / 2
    both = dict(i0=i0, g1=target)
    return tuning_deck(nominal=both, lowq=both), max(target, peak)


LIMIT_CASES = {
    "startup_margin": ("core.loop_gain", loop_gain_case, HAND),
    "swing": ("tuning.swing_min_v", swing_case, HAND),
    "core_current": ("tuning.i_core_ma", current_case, HAND),
    "f_low": ("tuning.f_low_ghz", frequency_case, FREQUENCY),
    "f_high": ("tuning.f_high_ghz", frequency_case, FREQUENCY),
    "device_stress": ("tuning.v_device_v", device_case, HAND),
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

    text, hand = build(tank, limit * factor)
    value = ngspice(text, tmp_path)[figure.split(".")[1]]
    assert value == pytest.approx(hand, rel=tolerance)
    met = value >= limit if side == "min" else value <= limit
    expected = factor > 1 if side == "min" else factor < 1
    assert met == expected, f"{figure} = {value} against {side} {limit}"
