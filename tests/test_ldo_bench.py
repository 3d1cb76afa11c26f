import cmath
import math
import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "ldo.sp"
STANDIN = ROOT / "tests" / "cases" / "ldo_standin.sp"
SIZES = ROOT / "design" / "sizes.toml"
SPECS = [ROOT / "signoff" / "vco.toml", ROOT / "signoff" / "vco.limits.toml"]

VDD = 1.2
IBIAS_SCALE = 0.9
TEMP_C = 27
BOLTZMANN = 1.380649e-23
HAND = 0.01
MARGIN = 0.02

# the stand-in's own defaults, as tests/cases/ldo_standin.sp states them
DEFAULTS = dict(a0=1000, p1=10e3, p2=100e6, kline=0.5, kline2=0.0, ro=1.0, rn=100e3, rtop=4.125e3, rbot=5.5e3)
COPIES = ("Xstart", "Xsteady", "Xclamp", "Xlight")


# DECK
def bench_params():
    text = BENCH.read_text()
    values = {}
    for name in ("vref", "vddt_target", "i_steady"):
        found = re.findall(rf"^\.param {name}=(\S+)$", text, re.MULTILINE)
        assert len(found) == 1, f"the bench sets {name} other than once"
        values[name] = float(found[0].replace("m", "e-3"))
    return values


def set_params(text, instance, **values):
    pattern = re.compile(rf"^{re.escape(instance)} .*$", re.MULTILINE)
    lines = pattern.findall(text)
    assert len(lines) == 1, f"the deck has {len(lines)} lines for {instance}"
    line = lines[0].rstrip() + "".join(f" {name}={value:.6g}" for name, value in values.items())
    return pattern.sub(lambda match: line, text)


def ldo_deck(standin=True, copies=None, **params):
    header = [
        "ldo bench with the stand-in regulator",
        f".param vdd={VDD} ibias_scale={IBIAS_SCALE}",
        ".option seed=1",
        f".temp {TEMP_C}",
    ]
    if standin:
        header.append(STANDIN.read_text())
    text = "\n".join(header) + "\n" + BENCH.read_text().split("\n", 1)[1]
    for instance in COPIES:
        text = set_params(text, instance, **(params | (copies or {}).get(instance, {})))
    return text


# HAND FIGURES
def stand_in(**params):
    return DEFAULTS | params


def dc_vddt(vdd, load, **params):
    # VDDT = (a0 VREF + f(VDD) - ro I) / (1 + ro/Rd + a0 beta), f the line feedthrough
    p = stand_in(**params)
    vref = bench_params()["vref"]
    divider = p["rtop"] + p["rbot"]
    beta = p["rbot"] / divider
    feed = p["kline"] * vdd + p["kline2"] * vdd**2
    return (p["a0"] * vref + feed - p["ro"] * load) / (1 + p["ro"] / divider + p["a0"] * beta)


def loop_gain(frequency, **params):
    p = stand_in(**params)
    divider = p["rtop"] + p["rbot"]
    s = 2j * math.pi * frequency
    amplifier = p["a0"] / ((1 + s / (2 * math.pi * p["p1"])) * (1 + s / (2 * math.pi * p["p2"])))
    return amplifier * p["rbot"] / divider * divider / (divider + p["ro"])


def phase_margin(**params):
    low, high = 1.0, 1e11
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(loop_gain(middle, **params)) > 1 else (low, middle)
    return 180 + math.degrees(cmath.phase(loop_gain(low, **params)))


def noise_nv(frequency=1e6, **params):
    p = stand_in(**params)
    divider = p["rtop"] + p["rbot"]
    source = math.sqrt(4 * BOLTZMANN * (TEMP_C + 273.15) * p["rn"])
    s = 2j * math.pi * frequency
    amplifier = p["a0"] / ((1 + s / (2 * math.pi * p["p1"])) * (1 + s / (2 * math.pi * p["p2"])))
    share = divider / (divider + p["ro"])
    return abs(amplifier * share / (1 + loop_gain(frequency, **params))) * source * 1e9


def hand(**params):
    bench = bench_params()
    clamp = 2.7e-3 * IBIAS_SCALE
    vddt = dc_vddt(1.08, clamp, **params)
    steps = [dc_vddt(v, bench["i_steady"], **params) for v in (1.08, 1.20, 1.32)]
    p = stand_in(**params)
    return dict(
        vddt_1v08_v=vddt,
        vddt_error_mv=abs(vddt - bench["vddt_target"]) * 1e3,
        gate_1v08_v=p["a0"] * (bench["vref"] - p["rbot"] / (p["rtop"] + p["rbot"]) * vddt),
        line_low=(steps[1] - steps[0]) / 0.12,
        line_high=(steps[2] - steps[1]) / 0.12,
        line_v_per_v=max(abs(steps[1] - steps[0]), abs(steps[2] - steps[1])) / 0.12,
        phase_margin_deg=phase_margin(**params),
        noise_nv_1mhz=noise_nv(**params),
    )


def spec_row(row):
    for path in SPECS:
        for spec in tomllib.loads(path.read_text()).get("spec", []):
            if spec["name"] == row:
                return spec
    raise KeyError(f"no spec row {row!r}")


# BENCH CONSTANTS
def test_bench_holds_the_sized_target():
    sizes = tomllib.loads(SIZES.read_text())
    bench = bench_params()
    assert bench["vref"] == sizes["vco_core"]["bias"]["vref_v"]
    assert bench["vddt_target"] == pytest.approx(sizes["regulator"]["vddt_v"], rel=1e-9)
    assert bench["i_steady"] == pytest.approx(sizes["regulator"]["i_steady_ma"] * 1e-3, rel=1e-9)


def test_row_figures_are_the_bench_names():
    for row, name in (("vddt_error", "vddt_error_mv"), ("ldo_line", "line_v_per_v"),
                      ("ldo_phase_margin", "phase_margin_deg"), ("ldo_noise", "noise_nv_1mhz")):
        assert spec_row(row)["figure"] == f"ldo.{name}"


# EVERY FIGURE AGAINST ITS HAND FIGURE
@pytest.fixture(scope="module")
def nominal(ngspice, tmp_path_factory):
    return ngspice(ldo_deck(), tmp_path_factory.mktemp("ldo"))


@pytest.mark.parametrize("name", ["vddt_1v08_v", "vddt_error_mv", "gate_1v08_v", "line_low", "line_high",
                                  "line_v_per_v", "phase_margin_deg", "noise_nv_1mhz"])
def test_figure_against_hand(nominal, name):
    assert nominal[name] == pytest.approx(hand()[name], rel=HAND)


def test_divider_current(nominal):
    vddt = dc_vddt(VDD, 0)
    assert nominal["i_divider_ua"] == pytest.approx(vddt / (DEFAULTS["rtop"] + DEFAULTS["rbot"]) * 1e6, rel=HAND)


def test_loop_gain_at_low_frequency(nominal):
    expected = 20 * math.log10(abs(loop_gain(10)))
    assert nominal["loop_gain_light_db"] == pytest.approx(expected, abs=0.05)
    assert nominal["loop_gain_clamp_db"] == pytest.approx(expected, abs=0.05)


# MAGNITUDES AND WORST CASES, IN BOTH ORDERS
@pytest.mark.parametrize("kline", [0.9, -0.9], ids=["above_target", "below_target"])
def test_vddt_error_is_a_magnitude(ngspice, tmp_path, kline):
    expected = hand(kline=kline)
    assert (dc_vddt(1.08, 2.7e-3 * IBIAS_SCALE, kline=kline) > bench_params()["vddt_target"]) == (kline > 0)
    values = ngspice(ldo_deck(kline=kline), tmp_path)
    assert values["vddt_error_mv"] == pytest.approx(expected["vddt_error_mv"], rel=HAND)


# f(V) = kline V + kline2 V^2: its slope grows with V in the first case and falls to zero in the second
@pytest.mark.parametrize("kline, kline2", [(0.0, 2.0), (2.0, -0.8)], ids=["high_step_larger", "low_step_larger"])
def test_line_takes_the_larger_step(ngspice, tmp_path, kline, kline2):
    expected = hand(kline=kline, kline2=kline2)
    assert (abs(expected["line_high"]) > abs(expected["line_low"])) == (kline == 0.0)
    values = ngspice(ldo_deck(kline=kline, kline2=kline2), tmp_path)
    assert values["line_v_per_v"] == pytest.approx(expected["line_v_per_v"], rel=HAND)
    assert values["line_low"] == pytest.approx(expected["line_low"], rel=HAND)
    assert values["line_high"] == pytest.approx(expected["line_high"], rel=HAND)


@pytest.mark.parametrize("lower", ["Xlight", "Xclamp"])
def test_phase_margin_takes_the_smaller_load(ngspice, tmp_path, lower):
    copies = {lower: dict(p2=15e6), ({"Xlight", "Xclamp"} - {lower}).pop(): dict(p2=60e6)}
    values = ngspice(ldo_deck(copies=copies), tmp_path)
    smaller = phase_margin(p2=15e6)
    assert smaller < phase_margin(p2=60e6) - 10
    assert values["phase_margin_deg"] == pytest.approx(smaller, rel=HAND)
    names = {"Xlight": "pm_light_deg", "Xclamp": "pm_clamp_deg"}
    assert values[names[lower]] == pytest.approx(smaller, rel=HAND)


# JUST PAST EACH LIMIT
def solve(function, target, low, high, rising=True):
    for _ in range(100):
        middle = (low + high) / 2
        above = function(middle) > target
        low, high = (low, middle) if above == rising else (middle, high)
    return (low + high) / 2


def error_case(target):
    # the output resistance that leaves VDDT the target error low at the clamp
    return dict(ro=solve(lambda ro: hand(ro=ro)["vddt_error_mv"], target, 0.0, 20000.0))


def line_case(target):
    return dict(kline=solve(lambda k: hand(kline=k)["line_v_per_v"], target, 0.0, 500.0))


def margin_case(target):
    return dict(p2=solve(lambda p2: phase_margin(p2=p2), target, 1e6, 1e9))


def noise_case(target):
    return dict(rn=solve(lambda rn: noise_nv(rn=rn), target, 1.0, 1e7))


LIMIT_CASES = {
    "vddt_error": ("vddt_error_mv", error_case),
    "ldo_line": ("line_v_per_v", line_case),
    "ldo_phase_margin": ("phase_margin_deg", margin_case),
    "ldo_noise": ("noise_nv_1mhz", noise_case),
}


@pytest.mark.parametrize("factor", [1 - MARGIN, 1 + MARGIN], ids=["under", "over"])
@pytest.mark.parametrize("row", list(LIMIT_CASES))
def test_just_past_limit(ngspice, tmp_path, row, factor):
    name, build = LIMIT_CASES[row]
    spec = spec_row(row)
    side = "min" if "min" in spec else "max"
    limit = spec[side]
    params = build(limit * factor)
    expected = hand(**params)[name]
    assert expected == pytest.approx(limit * factor, rel=1e-6)

    value = ngspice(ldo_deck(**params), tmp_path)[name]
    assert value == pytest.approx(expected, rel=HAND)
    met = value >= limit if side == "min" else value <= limit
    assert met == ((factor > 1) == (side == "min"))


# MISSING AND GARBLED INPUT
def test_missing_regulator_fails(ngspice, tmp_path):
    with pytest.raises(RuntimeError):
        ngspice(ldo_deck(standin=False), tmp_path)


def test_regulator_without_sense_pin_fails(ngspice, tmp_path):
    text = ldo_deck().replace(" VDDT VSENSE VSS a0=", " VDDT VSS a0=", 1)
    with pytest.raises(RuntimeError):
        ngspice(text, tmp_path)


def test_loop_without_unity_crossing_fails(ngspice, tmp_path):
    # a0 of 1 leaves the loop gain under one at every frequency
    with pytest.raises(RuntimeError):
        ngspice(ldo_deck(a0=1), tmp_path)


# A LOOP OF THE WRONG SIGN
def test_wrong_sign_loop_has_negative_margin(ngspice, tmp_path):
    # Inverting the amplifier turns the loop gain by 180 degrees at every frequency.
    values = ngspice(ldo_deck(a0=-1000), tmp_path)
    expected = phase_margin() - 180
    assert expected < 0
    assert values["pm_light_deg"] == pytest.approx(expected, rel=HAND)
    assert values["pm_clamp_deg"] == pytest.approx(expected, rel=HAND)
    assert values["phase_margin_deg"] == pytest.approx(expected, rel=HAND)
