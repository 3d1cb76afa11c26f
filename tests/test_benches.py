import math
import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "models" / "inductor3.lib"
TUNING = ROOT / "benches" / "tuning.sp"
CORE = ROOT / "benches" / "core.sp"
CASES = ROOT / "tests" / "cases"
SPECS = [ROOT / "signoff" / "vco.toml", ROOT / "signoff" / "vco.limits.toml"]

VDD = 1.2

# INDUCTOR3, 3 TURNS AT 27 C
L_DIFF = 2.903e-9
R_SERIES = 4.15
C_END = 20.7e-15
LOWQ = 4 / 3

# STAND-IN SETTINGS
I_PAIR = 0.5e-3
R_NEGATIVE = 500
K_GATE = 0.37

# TOLERANCES
HAND = 0.01                                     # simulated against hand figure
MARGIN = 0.02                                   # distance from a limit

SCALE = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


# HAND FIGURES
def spice_value(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([fpnum]?)", text.strip(), re.IGNORECASE)
    if not match:
        raise ValueError(f"cannot read {text!r} as a number")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def bench_cfix(bench):
    match = re.search(r"^\.param cfix=(\S+)\s*$", bench.read_text(), re.MULTILINE)
    assert match, f"{bench.name} sets no .param cfix"
    return spice_value(match.group(1))


def tank_capacitance(bench, cpair=0.0):
    # The end capacitors go to the substrate from both ends, so in series they
    # add C_END / 2 across the tank.
    return bench_cfix(bench) + C_END / 2 + cpair


def resonance_ghz(capacitance):
    return 1 / (2 * math.pi * math.sqrt(L_DIFF * capacitance)) / 1e9


def parallel_resistance(capacitance, rscale=1.0):
    # Where the tank's susceptance vanishes, R^2 + (wL)^2 = L/C, so R_p = L / (R C).
    return L_DIFF / (rscale * R_SERIES * capacitance)


def limited_swing(current, capacitance, rscale=1.0):
    return 4 / math.pi * current * parallel_resistance(capacitance, rscale)


# DECKS
def deck(bench, standin):
    header = [
        f"{bench.stem} bench with stand-in {standin or 'missing'}",
        f".param vdd={VDD} ibias_scale=1.0",
        ".option seed=1",
        ".temp 27",
        f".include {MODEL}",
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


def core_deck(**params):
    return set_params(deck(CORE, "ac"), "Xdut", **params)


def spec_row(row):
    for path in SPECS:
        for spec in tomllib.loads(path.read_text()).get("spec", []):
            if spec["name"] == row:
                return spec
    raise KeyError(f"no spec row {row!r} in {[path.name for path in SPECS]}")


@pytest.fixture(scope="module")
def tuning(ngspice, tmp_path_factory):
    text = tuning_deck(nominal=dict(i0=I_PAIR, idc=0.3e-3), lowq=dict(i0=I_PAIR, idc=0.8e-3))
    return ngspice(text, tmp_path_factory.mktemp("tuning"))


@pytest.fixture(scope="module")
def core(ngspice, tmp_path_factory):
    return ngspice(core_deck(rneg=R_NEGATIVE, kc=K_GATE), tmp_path_factory.mktemp("core"))


# TUNING FREQUENCY
def test_frequency_of_tank(tuning):
    hand = resonance_ghz(tank_capacitance(TUNING))
    assert tuning["f_low_ghz"] == pytest.approx(hand, rel=HAND)
    assert tuning["f_high_ghz"] == pytest.approx(hand, rel=HAND)


def test_frequency_follows_pair_capacitance(ngspice, tmp_path):
    both = dict(i0=I_PAIR, cpair=60e-15)
    values = ngspice(tuning_deck(nominal=both, lowq=both), tmp_path)
    assert values["f_low_ghz"] == pytest.approx(resonance_ghz(tank_capacitance(TUNING, 60e-15)), rel=HAND)


# TUNING SWING
def hand_swings():
    capacitance = tank_capacitance(TUNING)
    return limited_swing(I_PAIR, capacitance), limited_swing(I_PAIR, capacitance, LOWQ)


def test_swing_min_takes_lowq_tank(tuning):
    nominal, lowq = hand_swings()
    assert tuning["swing_nominal_v"] == pytest.approx(nominal, rel=HAND)
    assert tuning["swing_lowq_v"] == pytest.approx(lowq, rel=HAND)
    assert tuning["swing_min_v"] == pytest.approx(lowq, rel=HAND)


def test_swing_min_follows_swapped_tanks(ngspice, tmp_path):
    text = swap_rscale(tuning_deck(nominal=dict(i0=I_PAIR), lowq=dict(i0=I_PAIR)))
    values = ngspice(text, tmp_path)

    nominal, lowq = hand_swings()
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


def drain_peak(instance):
    return VDD + limited_swing(I_PAIR, tank_capacitance(TUNING), RSCALE[instance]) / 2


@pytest.mark.parametrize("instance", list(RSCALE))
def test_device_voltage_gate_to_tail(ngspice, tmp_path, instance):
    hand = max(3.0 - -1.0, drain_peak(instance) - -1.0)
    value = device_voltage(ngspice, tmp_path, instance, g1=3.0, tail=-1.0)
    assert value == pytest.approx(hand, rel=HAND)


@pytest.mark.parametrize("instance", list(RSCALE))
def test_device_voltage_drain_to_gate(ngspice, tmp_path, instance):
    hand = drain_peak(instance) + 2.5
    value = device_voltage(ngspice, tmp_path, instance, g2=-2.5)
    assert value == pytest.approx(hand, rel=HAND)


@pytest.mark.parametrize("instance", list(RSCALE))
def test_device_voltage_tail_control(ngspice, tmp_path, instance):
    hand = max(3.0, drain_peak("Xdut"))
    value = device_voltage(ngspice, tmp_path, instance, ctl=3.0)
    assert value == pytest.approx(hand, rel=HAND)


# CORE LOOP GAIN
def hand_loop_gains():
    capacitance = tank_capacitance(CORE)
    return parallel_resistance(capacitance) / R_NEGATIVE, parallel_resistance(capacitance, LOWQ) / R_NEGATIVE


def test_loop_gain_takes_lowq_tank(core):
    nominal, lowq = hand_loop_gains()
    assert core["loop_gain_nominal"] == pytest.approx(nominal, rel=HAND)
    assert core["loop_gain_lowq"] == pytest.approx(lowq, rel=HAND)
    assert core["loop_gain"] == pytest.approx(lowq, rel=HAND)


def test_loop_gain_follows_swapped_tanks(ngspice, tmp_path):
    values = ngspice(swap_rscale(core_deck(rneg=R_NEGATIVE, kc=K_GATE)), tmp_path)

    nominal, lowq = hand_loop_gains()
    assert values["loop_gain_nominal"] == pytest.approx(lowq, rel=HAND)
    assert values["loop_gain_lowq"] == pytest.approx(nominal, rel=HAND)
    assert values["loop_gain"] == pytest.approx(lowq, rel=HAND)


def test_negative_conductance(core):
    assert core["gneg_ms"] == pytest.approx(1e3 / R_NEGATIVE, rel=HAND)


def test_gate_coupling(core):
    assert core["k_coupling"] == pytest.approx(K_GATE, rel=HAND)


def test_core_resonance(core):
    assert core["f_res_ghz"] == pytest.approx(resonance_ghz(tank_capacitance(CORE)), rel=HAND)


def test_core_resonance_includes_pair_capacitance(ngspice, tmp_path):
    values = ngspice(core_deck(rneg=R_NEGATIVE, kc=K_GATE, cpair=60e-15), tmp_path)
    capacitance = tank_capacitance(CORE, 60e-15)
    assert values["f_res_ghz"] == pytest.approx(resonance_ghz(capacitance), rel=HAND)
    lowq = parallel_resistance(capacitance, LOWQ) / R_NEGATIVE
    assert values["loop_gain"] == pytest.approx(lowq, rel=HAND)


# MISSING OR GARBLED INPUT
def test_dead_core_gives_no_frequency(ngspice, tmp_path):
    with pytest.raises((RuntimeError, KeyError)):
        ngspice(tuning_deck(standin="dead"), tmp_path)["f_low_ghz"]


def test_too_few_crossings_fail(ngspice, tmp_path):
    both = dict(i0=I_PAIR, cpair=1e-12)
    period = 1 / (resonance_ghz(tank_capacitance(TUNING, 1e-12)) * 1e9)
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


def test_core_without_resonance_in_sweep_fails(ngspice, tmp_path):
    assert resonance_ghz(tank_capacitance(CORE, 1e-12)) < 3
    with pytest.raises(RuntimeError, match="f_res"):
        ngspice(core_deck(rneg=R_NEGATIVE, cpair=1e-12), tmp_path)


# JUST PAST EACH LIMIT
def loop_gain_case(target):
    rneg = parallel_resistance(tank_capacitance(CORE), LOWQ) / target
    return core_deck(rneg=rneg, kc=K_GATE), target


def swing_case(target):
    i0 = target / limited_swing(1.0, tank_capacitance(TUNING), LOWQ)
    return tuning_deck(nominal=dict(i0=i0), lowq=dict(i0=i0)), target


def current_case(target):
    idc = target / 2 * 1e-3
    return tuning_deck(nominal=dict(i0=I_PAIR, idc=idc), lowq=dict(i0=I_PAIR)), target


def frequency_case(target):
    cpair = 1 / (L_DIFF * (2 * math.pi * target * 1e9) ** 2) - tank_capacitance(TUNING)
    both = dict(i0=I_PAIR, cpair=cpair)
    return tuning_deck(nominal=both, lowq=both), target


def device_case(target):
    # a small swing keeps the drains below the gate level
    i0 = 0.15e-3
    peak = VDD + limited_swing(i0, tank_capacitance(TUNING)) / 2
    both = dict(i0=i0, g1=target)
    return tuning_deck(nominal=both, lowq=both), max(target, peak)


LIMIT_CASES = {
    "startup_margin": ("core.loop_gain", loop_gain_case),
    "swing": ("tuning.swing_min_v", swing_case),
    "core_current": ("tuning.i_core_ma", current_case),
    "f_low": ("tuning.f_low_ghz", frequency_case),
    "f_high": ("tuning.f_high_ghz", frequency_case),
    "device_stress": ("tuning.v_device_v", device_case),
}


@pytest.mark.parametrize("factor", [1 - MARGIN, 1 + MARGIN], ids=["under", "over"])
@pytest.mark.parametrize("row", list(LIMIT_CASES))
def test_just_past_limit(ngspice, tmp_path, row, factor):
    figure, build = LIMIT_CASES[row]
    spec = spec_row(row)
    assert spec["figure"] == figure
    assert ("min" in spec) != ("max" in spec), f"{row} has both limits or none"
    side = "min" if "min" in spec else "max"
    limit = spec[side]

    text, hand = build(limit * factor)
    value = ngspice(text, tmp_path)[figure.split(".")[1]]
    assert value == pytest.approx(hand, rel=HAND)
    met = value >= limit if side == "min" else value <= limit
    expected = factor > 1 if side == "min" else factor < 1
    assert met == expected, f"{figure} = {value} against {side} {limit}"
