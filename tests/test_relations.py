import inspect
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import numpy as np
import pytest
from conftest import inductor_deck

from kick import classc, tank
from kick.errors import KickError
from kick.spec import number, read_toml

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "relations"
GARBLED = CASES / "garbled"
MODEL = ROOT / "models" / "inductor3.lib"
SEGMENTS = ROOT / "scripts" / "inductor_coupling.py"
MODULES = {"tank": tank, "classc": classc}

SPIRAL = read_toml(ROOT / "design" / "sizes.toml")["tank"]
TURNS = SPIRAL["turns"]
DRAWN = dict(width_m=SPIRAL["width_um"] * 1e-6, spacing_m=SPIRAL["spacing_um"] * 1e-6,
             inner_diameter_m=SPIRAL["inner_diameter_um"] * 1e-6)
ROW = ("f0_hz", "pn_dbc_hz", "offset_hz", "power_w", "tuning_pct", "area_mm2",
       "fom_dbc_hz", "fom_t_dbc_hz", "fom_a_dbc_hz", "tolerance_db")
BAND = ("l_h", "f_low_hz", "f_high_hz", "c_side_low_f", "c_side_high_f", "c_side_centre_f",
        "f_centre_hz", "rel")


def approx(expected, rel=1e-12, abs=0.0):
    # pytest's default abs of 1e-12 would pass any femtofarad or nanohenry figure
    return pytest.approx(expected, rel=rel, abs=abs)


# CASE FILES
def find_relation(path, field, name):
    module_name, _, function_name = str(name).partition(".")
    function = getattr(MODULES.get(module_name), function_name, None)
    if not hasattr(function, "rules"):
        raise KickError(path, field, f"unknown relation {name!r}")
    return function


def load_cases(path):
    """The [[case]] tables of one case file, checked for shape."""
    data = read_toml(path)
    cases = []
    for index, case in enumerate(data.get("case", [])):
        where = f"case[{index}]"
        if not isinstance(case.get("name"), str):
            raise KickError(path, f"{where}.name", "missing")
        function = find_relation(path, f"{where}.relation", case.get("relation"))
        if not isinstance(case.get("args"), dict):
            raise KickError(path, f"{where}.args", "missing")
        if not any(key in case for key in ("expect", "raises", "below", "above")):
            raise KickError(path, f"{where}.expect", "no expect, raises, below or above")
        finite = [value for value in flat(case.get("expect"))
                  if isinstance(value, (int, float)) and not isinstance(value, bool)
                  and math.isfinite(value)]
        if finite and not ("rel" in case or "abs" in case):
            raise KickError(path, f"{where}.rel", "an expected number needs rel or abs")
        marks = [pytest.mark.xfail(strict=True, reason=case["xfail"])] if "xfail" in case else []
        cases.append(pytest.param(path, case, function, id=f"{path.stem}:{case['name']}", marks=marks))
    return cases


def load_table(path, table, fields):
    data = read_toml(path)
    if not isinstance(data.get(table), dict):
        raise KickError(path, table, "missing")
    return {field: number(path, f"{table}.{field}", data[table].get(field)) for field in fields}


def flat(value):
    if isinstance(value, dict):
        return list(value.values())
    return [] if value is None else [value]


def pairs(result, expected):
    """(name, result, expected) for a plain figure or for named fields."""
    if isinstance(expected, dict):
        return [(name, getattr(result, name), value) for name, value in expected.items()]
    return [("value", result, expected)]


def run_case(path, case, function):
    args = dict(case["args"])
    if "resistances" in args:
        return function(*args["resistances"])
    return function(**args)


ALL_CASES = [case for path in sorted(CASES.glob("*.toml")) for case in load_cases(path)]


@pytest.mark.parametrize("path, case, function", ALL_CASES)
def test_case(path, case, function):
    if "raises" in case:
        with pytest.raises(KickError) as error:
            run_case(path, case, function)
        assert error.value.field == case["raises"]
        assert error.value.source == f"relation {function.__name__}"
        return
    result = run_case(path, case, function)
    for name, value, expected in pairs(result, case.get("expect", {})):
        if isinstance(expected, str) or math.isinf(expected):
            assert value == expected, name
        else:
            assert value == approx(expected, rel=case.get("rel", 0), abs=case.get("abs", 0)), name
    for name, value, limit in pairs(result, case.get("below", {})):
        assert value < limit, name
    for name, value, limit in pairs(result, case.get("above", {})):
        assert value > limit, name


def test_every_case_file_holds_cases():
    files = sorted(CASES.glob("*.toml"))
    assert {path.stem for path in files} >= {"paper", "architecture", "calculations"}
    for path in files:
        assert load_cases(path), path


def test_every_relation_has_a_case():
    named = {case.values[2].__name__ for case in ALL_CASES}
    missing = set(relations()) - named
    assert not missing, missing


# GARBLED CASE FILES
def test_case_file_not_toml():
    with pytest.raises(KickError) as error:
        load_cases(GARBLED / "not_toml.toml")
    assert error.value.field == "(file)"


def test_case_file_missing():
    with pytest.raises(KickError) as error:
        load_cases(GARBLED / "absent.toml")
    assert error.value.field == "(file)"


@pytest.mark.parametrize("name, field", [
    ("unknown_relation", "case[0].relation"),
    ("no_expectation", "case[0].expect"),
    ("no_tolerance", "case[0].rel"),
])
def test_case_file_garbled_shape(name, field):
    with pytest.raises(KickError) as error:
        load_cases(GARBLED / f"{name}.toml")
    assert error.value.field == field


@pytest.mark.parametrize("name, field", [("string_argument", "l_h"), ("missing_argument", "c_f")])
def test_case_file_garbled_argument(name, field):
    (path, case, function), = [param.values for param in load_cases(GARBLED / f"{name}.toml")]
    with pytest.raises(KickError) as error:
        run_case(path, case, function)
    assert error.value.field == field
    assert error.value.source == "relation resonance_hz"


def test_case_file_garbled_row():
    with pytest.raises(KickError) as error:
        load_table(GARBLED / "garbled_row.toml", "table_row", ROW)
    assert error.value.field == "table_row.pn_dbc_hz"


# ARGUMENT CHECKS
VALID = {
    "spiral_outer_diameter_m": dict(turns=TURNS, **DRAWN),
    "spiral_length_m": dict(turns=TURNS, **DRAWN),
    "spiral_inductance_wheeler_h": dict(turns=TURNS, **DRAWN),
    "spiral_inductance_current_sheet_h": dict(turns=TURNS, **DRAWN),
    "spiral_resistance_ohm": dict(turns=TURNS, **DRAWN, temp_c=27.0, rscale=1.0, skin_hz=5.2e9),
    "spiral_capacitance_f": dict(turns=TURNS, **DRAWN),
    "spiral_q": dict(turns=TURNS, **DRAWN, f_hz=5.2e9, temp_c=27.0, rscale=1.0),
    "spiral_parallel_resistance_ohm": dict(turns=TURNS, **DRAWN, f_hz=5.2e9, temp_c=27.0, rscale=1.0),
    "inductor3_min_inner_diameter_m": dict(turns=TURNS, width_m=DRAWN["width_m"], spacing_m=DRAWN["spacing_m"]),
    "spiral_inner_diameter_for_inductance_m": dict(turns=TURNS, width_m=DRAWN["width_m"],
                                                   spacing_m=DRAWN["spacing_m"], l_h=2.8e-9),
    "series_to_parallel_ohm": dict(omega_rad_s=1e10, l_h=1e-9, r_series_ohm=1.0),
    "capacitor_array_q": dict(omega_rad_s=1e10, r_s_var_ohm=10.0, c_var_f=1e-13, r_s_sc_ohm=5.0,
                              c_sc_f=2e-13, weighted=False),
    "branch_q": dict(omega_rad_s=1e10, r_series_ohm=10.0, c_f=1e-13),
    "parallel_branches_q": dict(omega_rad_s=1e10, branches=[(10.0, 1e-13)]),
    "capacitor_parallel_resistance_ohm": dict(omega_rad_s=1e10, c_f=1e-13, q=30.0),
    "parallel_resistance_ohm": (1000.0, 2000.0),
    "tank_parallel_resistance_ohm": dict(r_p_inductor_ohm=2000.0, q_c=30.0, omega_rad_s=1e10, c_f=3e-13,
                                         r_load_ohm=1e4),
    "resonance_hz": dict(l_h=2.9e-9, c_f=3.23e-13),
    "capacitance_for_f": dict(l_h=2.9e-9, f_hz=5.2e9),
    "per_side_capacitance_f": dict(c_diff_f=3.23e-13),
    "differential_capacitance_f": dict(c_side_f=6.46e-13),
    "tuning_range_pct": dict(f_low_hz=4.6e9, f_high_hz=5.8e9),
    "tuning_step_pct": dict(f_low_hz=4.6e9, f_high_hz=5.8e9, bits=4),
    "negative_conductance_s": dict(gm_s=1e-2, k=0.5, gds_s=1e-3),
    "negative_resistance_ohm": dict(gm_s=1e-2, k=0.5, gds_s=1e-3),
    "coupling_factor": dict(c_c_f=1.5e-13, c_gs_f=1.7e-14, c_gd_f=1e-14, c_gb_f=2e-15, c_par_f=1.7e-14,
                            c_gate_gate_f=5.5e-15),
    "amplitude_bound_v": dict(vdd_v=1.2, vbias_v=0.6, vth_v=0.45, k=0.53),
    "saturation_margin_v": dict(vdd_v=1.2, vbias_v=0.6, vth_v=0.45, k=0.53, amplitude_per_side_v=0.5),
    "classc_amplitude_v": dict(i_pair_a=2e-3, r_p_ohm=500.0),
    "classb_amplitude_v": dict(i_tail_a=2e-3, r_p_ohm=500.0),
    "pulse_fundamental_ratio": dict(conduction_angle_rad=1.0),
    "pulse_amplitude_v": dict(i_pair_a=2e-3, r_p_ohm=500.0, conduction_angle_rad=1.0),
    "peak_pulse_current_a": dict(i_average_a=1e-3, conduction_angle_rad=1.0),
    "conduction_angle_rad": dict(vbias_v=0.6, vth_v=0.5, k=0.5, amplitude_per_side_v=0.4, v_tail_v=0.2),
    "classc_balance_v": dict(vref_v=0.6, k=0.53, amplitude_per_side_v=0.475, vgs_peak_v=0.7,
                             vdsat_tail_v=0.15),
    "startup_loop_gain": dict(gneg_s=3e-3, r_p_ohm=1e3),
    "growth_time_constant_s": dict(gneg_s=3e-3, r_p_ohm=1e3, c_diff_f=3.23e-13),
    "startup_time_s": dict(tau_s=3e-10, v_start_v=1e-6, v_end_v=0.4),
    "device_stress_v": dict(vdd_v=1.32, vbias_v=0.6, amplitude_per_side_v=0.475, k=0.53),
    "fom": dict(pn_dbc_hz=-106.33, f0_hz=19.7e9, offset_hz=1e6, power_w=3.8e-3),
    "fom_t": dict(fom_dbc_hz=-186.4, tuning_pct=13.1),
    "fom_a": dict(fom_dbc_hz=-186.4, area_mm2=0.064),
    "tank_signal_power_w": dict(amplitude_diff_v=1.0, r_p_ohm=500.0),
    "leeson_phase_noise_dbc_hz": dict(f0_hz=5.2e9, offset_hz=1e6, q_loaded=10.0, p_signal_w=1e-3,
                                      noise_factor=2.0, temp_k=300.0, flicker_corner_hz=1e5),
}
SIGNED = {("spiral_resistance_ohm", "temp_c"), ("spiral_q", "temp_c"),
          ("spiral_parallel_resistance_ohm", "temp_c"), ("startup_loop_gain", "gneg_s"),
          ("growth_time_constant_s", "gneg_s"), ("fom_t", "fom_dbc_hz"), ("fom_a", "fom_dbc_hz")}
NEGATIVE_ONLY = {("fom", "pn_dbc_hz")}
OPENS = {("parallel_resistance_ohm", "resistances"), ("tank_parallel_resistance_ohm", "r_p_inductor_ohm"),
         ("tank_parallel_resistance_ohm", "q_c"), ("tank_parallel_resistance_ohm", "r_load_ohm")}


def relations():
    found = {}
    for module in MODULES.values():
        for name, value in vars(module).items():
            if callable(value) and hasattr(value, "rules") and value.__module__ == module.__name__:
                found[name] = value
    return found


def call(name, args):
    function = relations()[name]
    return function(*args) if isinstance(args, tuple) else function(**args)


def argument_names(name):
    args = VALID[name]
    return ["resistances"] if isinstance(args, tuple) else list(args)


def replaced(name, field, value):
    """VALID[name] with one argument replaced, and the field an error must name."""
    args = VALID[name]
    if isinstance(args, tuple):
        return (value,) + args[1:], "resistances[0]"
    return {**args, field: value}, field


def bad(name, field, value):
    args, expected_field = replaced(name, field, value)
    with pytest.raises(KickError) as error:
        call(name, args)
    assert error.value.source == f"relation {name}"
    assert error.value.field == expected_field
    return error.value


ARGUMENTS = [(name, field) for name in VALID for field in argument_names(name)]


def test_valid_arguments_cover_every_relation():
    assert set(relations()) == set(VALID)
    for name in VALID:
        call(name, VALID[name])


def test_every_public_function_is_checked():
    for module in MODULES.values():
        for name, value in vars(module).items():
            if (callable(value) and not name.startswith("_") and not isinstance(value, type)
                    and getattr(value, "__module__", None) == module.__name__):
                assert hasattr(value, "rules") or name in ("check", "relation"), name


@pytest.mark.parametrize("name, field", ARGUMENTS)
def test_nan_fails(name, field):
    bad(name, field, math.nan)


@pytest.mark.parametrize("name, field", ARGUMENTS)
def test_none_fails(name, field):
    assert "missing" in bad(name, field, None).message


@pytest.mark.parametrize("name, field", ARGUMENTS)
def test_text_fails(name, field):
    bad(name, field, "1.0")


@pytest.mark.parametrize("name, field", ARGUMENTS)
def test_infinite(name, field):
    if (name, field) in OPENS:
        call(name, replaced(name, field, math.inf)[0])
    else:
        bad(name, field, math.inf)
    bad(name, field, -math.inf)


@pytest.mark.parametrize("name, field", ARGUMENTS)
def test_negative(name, field):
    if (name, field) in SIGNED or (name, field) in NEGATIVE_ONLY:
        call(name, replaced(name, field, -1.0)[0])
    else:
        bad(name, field, -1.0)
    if (name, field) in NEGATIVE_ONLY:
        bad(name, field, 1.0)


@pytest.mark.parametrize("name, field", [(name, field) for name, field in ARGUMENTS
                                         if field != "resistances"])
def test_missing_fails(name, field):
    function = relations()[name]
    args = {key: value for key, value in VALID[name].items() if key != field}
    if inspect.signature(function).parameters[field].default is inspect.Parameter.empty:
        with pytest.raises(KickError) as error:
            function(**args)
        assert error.value.field == field
        assert error.value.source == f"relation {name}"
    else:
        function(**args)


def test_no_resistance_fails():
    with pytest.raises(KickError) as error:
        tank.parallel_resistance_ohm()
    assert error.value.field == "resistances"


def test_unknown_argument_fails():
    with pytest.raises(KickError) as error:
        tank.resonance_hz(l_h=2.9e-9, c_f=3.23e-13, c_side_f=1e-13)
    assert error.value.field == "(arguments)"


def test_fractional_turns_fail():
    with pytest.raises(KickError) as error:
        tank.spiral_inductance_wheeler_h(2.5, **DRAWN)
    assert error.value.field == "turns"


@pytest.mark.parametrize("k", [-0.01, 1.01])
def test_coupling_factor_outside_unit_fails(k):
    with pytest.raises(KickError) as error:
        classc.amplitude_bound_v(1.2, 0.6, 0.45, k)
    assert error.value.field == "k"


# PAPER ROW
def test_paper_figures_of_merit():
    row = load_table(CASES / "paper.toml", "table_row", ROW)
    figure = classc.fom(row["pn_dbc_hz"], row["f0_hz"], row["offset_hz"], row["power_w"])
    assert figure == approx(row["fom_dbc_hz"], abs=row["tolerance_db"])
    assert classc.fom_t(figure, row["tuning_pct"]) == approx(row["fom_t_dbc_hz"], abs=row["tolerance_db"])
    assert classc.fom_a(figure, row["area_mm2"]) == approx(row["fom_a_dbc_hz"], abs=row["tolerance_db"])


def test_figures_of_merit_signs():
    # less power, wider tuning and less area each make the figure more negative
    base = classc.fom(-110.0, 5e9, 1e6, 2e-3)
    assert classc.fom(-110.0, 5e9, 1e6, 1e-3) == approx(base - 10 * math.log10(2))
    assert classc.fom(-110.0, 10e9, 1e6, 2e-3) == approx(base - 20 * math.log10(2))
    assert classc.fom_t(base, 20.0) < base < classc.fom_t(base, 5.0)
    assert classc.fom_a(base, 0.5) < base < classc.fom_a(base, 2.0)


# BAND CAPACITANCE
def band():
    return load_table(CASES / "architecture.toml", "band", BAND)


def per_side(l_h, f_hz):
    return tank.per_side_capacitance_f(tank.capacitance_for_f(l_h, f_hz))


def test_band_centre_per_side():
    stated = band()
    value = per_side(stated["l_h"], stated["f_centre_hz"])
    assert value == approx(stated["c_side_centre_f"], rel=stated["rel"])


@pytest.mark.xfail(strict=True, reason="design review R10 states 502 to 798 fF per side for 4.6 to 5.8 GHz; "
                                       "with 2.9 nH the calculation gives 519 to 826 fF per side (3.4 % more), "
                                       "the stated figures belong to 3.0 nH")
def test_band_ends_per_side_as_stated():
    stated = band()
    assert per_side(stated["l_h"], stated["f_low_hz"]) == approx(stated["c_side_low_f"], rel=stated["rel"])
    assert per_side(stated["l_h"], stated["f_high_hz"]) == approx(stated["c_side_high_f"], rel=stated["rel"])


def test_band_ends_per_side_calculated():
    # 2 / ((2 pi 4.6e9)^2 x 2.9e-9) and 2 / ((2 pi 5.8e9)^2 x 2.9e-9)
    assert per_side(2.9e-9, 4.6e9) == approx(825.6e-15, rel=1e-3)
    assert per_side(2.9e-9, 5.8e9) == approx(519.3e-15, rel=1e-3)
    assert tank.capacitance_for_f(2.9e-9, 4.6e9) == approx(412.8e-15, rel=1e-3)
    assert per_side(3.0e-9, 4.6e9) == approx(798e-15, rel=1e-3)
    assert per_side(3.0e-9, 5.8e9) == approx(502e-15, rel=1e-3)


def test_resonance_inverts_capacitance():
    for f_hz in (4.6e9, 5.2e9, 5.8e9):
        assert tank.resonance_hz(2.9e-9, tank.capacitance_for_f(2.9e-9, f_hz)) == approx(f_hz, rel=1e-12)


# TUNING STEP
@pytest.mark.parametrize("bits", [1, 2, 4, 6])
def test_tuning_step_against_every_code(bits):
    # frequencies of all codes of equal capacitance steps, independently of the closed form
    f_low, f_high = 4.6e9, 5.8e9
    c_min, c_max = 1 / f_high ** 2, 1 / f_low ** 2
    codes = np.linspace(c_min, c_max, 2 ** bits)
    frequencies = np.sort(1 / np.sqrt(codes))
    steps = 100 * np.diff(frequencies) / frequencies[1:]
    result = tank.tuning_step_pct(f_low, f_high, bits)
    assert result.bottom_pct == approx(steps[0], rel=1e-9)
    assert result.top_pct == approx(steps[-1], rel=1e-9)
    assert result.bottom_pct <= result.top_pct


# SPIRAL INDUCTANCE, SECOND METHODS
def test_wheeler_against_current_sheet():
    wheeler = tank.spiral_inductance_wheeler_h(TURNS, **DRAWN)
    sheet = tank.spiral_inductance_current_sheet_h(TURNS, **DRAWN)
    assert abs(wheeler / sheet - 1) <= 0.10


@pytest.fixture(scope="module")
def segment_summation():
    """L_diff of the drawn spiral from scripts/inductor_coupling.py (filament segments), one thread."""
    env = dict(os.environ, OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1", MKL_NUM_THREADS="1")
    command = [sys.executable, str(SEGMENTS), "--turns", str(TURNS), "--width", str(DRAWN["width_m"]),
               "--space", str(DRAWN["spacing_m"]), "--inner", str(DRAWN["inner_diameter_m"])]
    result = subprocess.run(command, env=env, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stderr
    found = {int(turns): float(value) * 1e-9 for turns, value in
             re.findall(r"^turns = (\d+): .* L_diff ([0-9.]+) nH$", result.stdout, re.MULTILINE)}
    assert set(found) == {TURNS}, result.stdout
    return found[TURNS]


def test_wheeler_against_segment_summation(segment_summation):
    wheeler = tank.spiral_inductance_wheeler_h(TURNS, **DRAWN)
    assert abs(wheeler / segment_summation - 1) <= 0.10


# KIT PCELL DIAMETER
def test_pcell_least_diameter_against_the_pcell(bare_spiral, tmp_path):
    """The PCell widens a diameter below its least to that least: asked for 20 um, it spans as much TopMetal2 as at the
    least, and 0.1 um above the least it spans more."""
    least = tank.inductor3_min_inner_diameter_m(4, 6e-6, 2.1e-6) * 1e6

    def span(diameter, name):
        layout = db.Layout()
        layout.read(str(bare_spiral(tmp_path / name, 4, 6.0, 2.1, diameter)))
        return db.Region(layout.top_cell().begin_shapes_rec(layout.find_layer(134, 0))).bbox().width()

    assert span(20.0, "small") == span(least, "least") < span(least + 0.1, "above")


def test_diameter_for_inductance_lands_within_a_grid_step():
    inner = tank.spiral_inner_diameter_for_inductance_m(2, 10e-6, 2.1e-6, 2.8e-9)
    assert round(inner * 1e8) == approx(inner * 1e8, abs=1e-6)          # on the 0.01 um grid
    step = tank.spiral_inductance_wheeler_h(2, 10e-6, 2.1e-6, inner + 0.01e-6) - tank.spiral_inductance_wheeler_h(
        2, 10e-6, 2.1e-6, inner)
    assert abs(tank.spiral_inductance_wheeler_h(2, 10e-6, 2.1e-6, inner) - 2.8e-9) <= step / 2


def test_diameter_for_inductance_below_the_least_diameter_fails():
    least = tank.inductor3_min_inner_diameter_m(4, 8e-6, 2.1e-6)
    below = 0.99 * tank.spiral_inductance_wheeler_h(4, 8e-6, 2.1e-6, least)
    with pytest.raises(KickError, match="PCell's least diameter"):
        tank.spiral_inner_diameter_for_inductance_m(4, 8e-6, 2.1e-6, below)
    at = tank.spiral_inductance_wheeler_h(4, 8e-6, 2.1e-6, least)
    assert least <= tank.spiral_inner_diameter_for_inductance_m(4, 8e-6, 2.1e-6, at) <= least + 0.01e-6


# SPIRAL AGAINST THE MODEL FILE IN NGSPICE
@pytest.fixture(scope="module")
def model_run(ngspice, tmp_path_factory):
    return TURNS, ngspice(inductor_deck(MODEL, SPIRAL), tmp_path_factory.mktemp("relations_inductor"))


def model_q(turns, f_hz, temp_c=27.0, rscale=1.0):
    # series L and R with C_total / 8 across LA and LB, as the deck drives it
    omega = 2 * math.pi * f_hz
    inductance = tank.spiral_inductance_wheeler_h(turns, **DRAWN)
    resistance = tank.spiral_resistance_ohm(turns, **DRAWN, temp_c=temp_c, rscale=rscale)
    shunt = tank.spiral_capacitance_f(turns, **DRAWN) / 8
    impedance = 1 / (1 / (resistance + 1j * omega * inductance) + 1j * omega * shunt)
    return impedance.imag / impedance.real


def test_model_inductance(model_run):
    turns, printed = model_run
    assert tank.spiral_inductance_wheeler_h(turns, **DRAWN) == approx(printed["l_diff"], rel=1e-3)


def test_model_resistance(model_run):
    turns, printed = model_run
    assert tank.spiral_resistance_ohm(turns, **DRAWN) == approx(printed["r_27"], rel=1e-3)
    assert tank.spiral_resistance_ohm(turns, **DRAWN, temp_c=125.0) == approx(printed["r_125"], rel=1e-3)
    assert tank.spiral_resistance_ohm(turns, **DRAWN, rscale=4 / 3) == approx(printed["r_scaled"], rel=1e-3)


def test_model_capacitance(model_run):
    turns, printed = model_run
    assert tank.spiral_capacitance_f(turns, **DRAWN) / 4 == approx(printed["c_end"], rel=1e-3)


def test_model_q(model_run):
    turns, printed = model_run
    assert model_q(turns, 5.2e9) == approx(printed["q"], rel=2e-3)
    assert model_q(turns, 5.2e9, temp_c=125.0) == approx(printed["q_125"], rel=2e-3)
    assert model_q(turns, 5.2e9, rscale=4 / 3) == approx(printed["q_scaled"], rel=2e-3)
    # the series figure leaves out the shunt capacitance C_total / 8 across LA and LB, which lowers Q by
    # about omega^2 L C
    series = tank.spiral_q(turns, **DRAWN, f_hz=5.2e9)
    omega = 2 * math.pi * 5.2e9
    lowered = omega ** 2 * tank.spiral_inductance_wheeler_h(turns, **DRAWN) * tank.spiral_capacitance_f(turns, **DRAWN) / 8
    assert printed["q"] == approx(series * (1 - lowered), rel=0.01)
    assert printed["q"] < series


def test_spiral_parallel_resistance_is_series_loss():
    omega = 2 * math.pi * 4.4e9
    inductance = tank.spiral_inductance_wheeler_h(TURNS, **DRAWN)
    resistance = tank.spiral_resistance_ohm(TURNS, **DRAWN, temp_c=125.0, rscale=4 / 3)
    admittance = 1 / (resistance + 1j * omega * inductance)
    value = tank.spiral_parallel_resistance_ohm(TURNS, **DRAWN, f_hz=4.4e9, temp_c=125.0, rscale=4 / 3)
    assert value == approx(1 / admittance.real, rel=1e-12)
    assert value == approx((omega * inductance) ** 2 / resistance, rel=0.01)


# CAPACITOR ARRAY AGAINST THE EXACT ADMITTANCE
def test_weighted_array_q_is_the_high_q_limit():
    omega = 2 * math.pi * 5.2e9
    branches = [(12.0, 80e-15), (3.0, 250e-15)]
    exact = tank.parallel_branches_q(omega, branches)
    weighted = tank.capacitor_array_q(omega, 12.0, 80e-15, 3.0, 250e-15, weighted=True)
    paper = tank.capacitor_array_q(omega, 12.0, 80e-15, 3.0, 250e-15)
    assert weighted == approx(exact, rel=1e-3)
    assert paper < 0.8 * exact


def test_paper_form_is_exact_for_one_branch():
    omega = 2 * math.pi * 5.2e9
    exact = tank.parallel_branches_q(omega, [(12.0, 80e-15)])
    assert tank.capacitor_array_q(omega, 12.0, 80e-15, 0.0, 0.0) == approx(exact, rel=1e-12)
    assert tank.branch_q(omega, 12.0, 80e-15) == approx(exact, rel=1e-12)


def test_direct_capacitor_raises_exact_q():
    # the paper's C_D: a low-loss capacitor in parallel raises Q_C (Section III-B, Fig. 5)
    omega = 2 * math.pi * 5.2e9
    bank = [(12.0, 80e-15), (3.0, 250e-15)]
    assert tank.parallel_branches_q(omega, bank + [(0.5, 60e-15)]) > tank.parallel_branches_q(omega, bank)


def test_tank_resistance_combines_bank():
    omega = 2 * math.pi * 4.4e9
    c_diff = tank.capacitance_for_f(2.9e-9, 4.4e9)
    bank = tank.capacitor_parallel_resistance_ohm(omega, c_diff, 30.0)
    combined = tank.tank_parallel_resistance_ohm(855.0, 30.0, omega, c_diff)
    assert combined == approx(855.0 * bank / (855.0 + bank), rel=1e-12)
    assert tank.tank_parallel_resistance_ohm(855.0, math.inf, omega, c_diff) == approx(855.0)


# NEGATIVE CONDUCTANCE AGAINST A NODAL ANALYSIS
def pair_admittance(omega, gm, gds, c_c, c_gs, c_gd, c_gb, c_par, c_gg):
    """Differential admittance of the pair from the node equations of both gates.

    Drains at +v/2 and -v/2 with v = 1, TAIL and VSS at AC ground, gate i
    coupled to the opposite drain through C_c and to its own drain by C_gd.
    """
    s = 1j * omega
    d1, d2 = 0.5, -0.5
    ground = c_gs + c_gb + c_par
    matrix = np.array([[s * (c_c + c_gd + ground + c_gg), -s * c_gg],
                       [-s * c_gg, s * (c_c + c_gd + ground + c_gg)]])
    drive = np.array([s * (c_c * d2 + c_gd * d1), s * (c_c * d1 + c_gd * d2)])
    g1, g2 = np.linalg.solve(matrix, drive)
    into_d1 = gm * g1 + gds * d1 + s * c_gd * (d1 - g1) + s * c_c * (d1 - g2)
    return into_d1                                # per volt of differential drive


@pytest.mark.parametrize("caps", [
    (152e-15, 17e-15, 10e-15, 2e-15, 17e-15, 5.5e-15),
    (97e-15, 40e-15, 25e-15, 0.0, 6e-15, 0.0),
])
def test_negative_conductance_against_nodes(caps):
    gm, gds, omega = 12.2e-3, 0.71e-3, 2 * math.pi * 5.2e9
    admittance = pair_admittance(omega, gm, gds, *caps)
    k = classc.coupling_factor(*caps)
    assert -admittance.real == approx(classc.negative_conductance_s(gm, k, gds), rel=1e-9)
    assert classc.negative_resistance_ohm(gm, k, gds) == approx(1 / admittance.real, rel=1e-9)


def test_negative_conductance_sign():
    assert classc.negative_conductance_s(10e-3, 0.5, 0.0) > 0
    assert classc.negative_resistance_ohm(10e-3, 0.5, 0.0) < 0
    assert classc.negative_resistance_ohm(10e-3, 0.1, 1e-3) == math.inf
    assert classc.negative_resistance_ohm(10e-3, 0.05, 1e-3) > 0


def test_loop_gain_is_gm_k_rp_over_two():
    gm, k, r_p = 12.2e-3, 0.53, 2.2e3
    gain = classc.startup_loop_gain(classc.negative_conductance_s(gm, k, 0.0), r_p)
    assert gain == approx(gm * k * r_p / 2, rel=1e-12)


# ENVELOPE GROWTH AGAINST THE TANK'S ROOTS
@pytest.mark.parametrize("gneg", [3e-3, 0.0, 0.9e-3])
def test_growth_against_roots(gneg):
    # C v'' + (1/R_p - g_neg) v' + v/L = 0 across VP and VN
    r_p, c_diff, inductance = 1e3, 323e-15, 2.9e-9
    roots = np.roots([c_diff, 1 / r_p - gneg, 1 / inductance])
    tau = classc.growth_time_constant_s(gneg, r_p, c_diff)
    assert 1 / tau == approx(roots.real.max(), rel=1e-9)


def test_growth_at_balance():
    assert classc.growth_time_constant_s(1e-3, 1e3, 323e-15) == math.inf


def test_startup_time_covers_decades():
    tau = classc.growth_time_constant_s(3e-3, 1e3, 323e-15)
    assert classc.startup_time_s(tau, 1e-4, 1e-3) == approx(tau * math.log(10), rel=1e-12)
    assert classc.startup_time_s(tau, 1e-4, 1e-4) == 0.0
    assert classc.startup_time_s(1e-12, 1e-4, 1e-3) > 0


# PULSE TRAINS AGAINST A NUMERICAL FOURIER SERIES
def pulse_train(angle, count=400000):
    """Average and fundamental of a unit-peak cosine pulse of full conduction angle `angle`."""
    theta = (np.arange(count) + 0.5) / count * 2 * np.pi - np.pi
    alpha = angle / 2
    current = np.where(np.abs(theta) < alpha, (np.cos(theta) - np.cos(alpha)) / (1 - np.cos(alpha)), 0.0)
    return current.mean(), 2 * (current * np.cos(theta)).mean()


@pytest.mark.parametrize("angle", [0.3, 1.0, math.pi / 2, math.pi, 4.0, 2 * math.pi])
def test_pulse_relations_against_fourier(angle):
    average, fundamental = pulse_train(angle)
    assert classc.pulse_fundamental_ratio(angle) == approx(fundamental / average, rel=1e-4)
    assert classc.peak_pulse_current_a(average, angle) == approx(1.0, rel=1e-4)


def test_narrow_pulses_give_classc_amplitude():
    assert classc.pulse_amplitude_v(2e-3, 500.0, 1e-3) == approx(classc.classc_amplitude_v(2e-3, 500.0),
                                                                      rel=1e-6)


def test_series_forms_meet_direct_forms():
    threshold = 2 * classc.SERIES_ANGLE_RAD
    for function in (classc.pulse_fundamental_ratio, classc.peak_pulse_current_a):
        args = (() if function is classc.pulse_fundamental_ratio else (1.0,))
        below = function(*args, threshold * (1 - 1e-9))
        above = function(*args, threshold * (1 + 1e-9))
        assert below == approx(above, rel=1e-7)


def test_classb_square_wave_against_fourier():
    # (i1 - i2)/2 switches between +I/2 and -I/2
    count = 400000
    theta = (np.arange(count) + 0.5) / count * 2 * np.pi
    drive = np.where(np.cos(theta) > 0, 0.5, -0.5) * 2e-3
    fundamental = 2 * (drive * np.cos(theta)).mean()
    assert classc.classb_amplitude_v(2e-3, 500.0) == approx(fundamental * 500.0, rel=1e-4)


# CLASS-C BOUND, BALANCE AND STRESS
def test_margin_zero_at_bound():
    bound = classc.amplitude_bound_v(1.2, 0.6, 0.45, 0.53)
    assert classc.saturation_margin_v(1.2, 0.6, 0.45, 0.53, bound) == approx(0.0, abs=1e-12)


def test_stress_at_bound():
    # design review R3: at the bound V_DG = 2 (VDD - V_B) + V_th
    bound = classc.amplitude_bound_v(1.32, 0.6, 0.45, 0.53)
    stress = classc.device_stress_v(1.32, 0.6, bound, 0.53)
    assert stress.gate_drain_v == approx(2 * (1.32 - 0.6) + 0.45, rel=1e-12)


def test_stress_tie_is_drain_bulk():
    # k A equal to V_B
    stress = classc.device_stress_v(1.2, 0.25, 0.5, 0.5)
    assert stress.gate_drain_v == approx(stress.drain_bulk_v)
    assert stress.largest in ("drain-bulk", "gate-drain")
    assert stress.largest_v == max(stress.gate_drain_v, stress.drain_bulk_v)


def test_balance_uses_per_side_amplitude():
    # gate peak = VREF + k x (per-side peak of the opposite drain)
    differential = 0.95
    margin = classc.classc_balance_v(0.60, 0.53, differential / 2, 0.70, 0.15)
    assert margin == approx(0.60 + 0.53 * 0.475 - 0.85, abs=1e-12)


def test_conduction_angle_feeds_peak_current():
    angle = classc.conduction_angle_rad(0.6, 0.5, 0.5, 0.4, 0.2)
    assert classc.peak_pulse_current_a(1e-3, angle) > 1e-3 * math.pi
    never = classc.conduction_angle_rad(0.6, 0.5, 0.5, 0.4, 0.301)
    with pytest.raises(KickError) as error:
        classc.peak_pulse_current_a(1e-3, never)
    assert error.value.field == "conduction_angle_rad"


def test_conduction_angle_without_swing():
    assert classc.conduction_angle_rad(0.6, 0.5, 0.0, 0.4, 0.2) == 0.0
    assert classc.conduction_angle_rad(0.8, 0.5, 0.0, 0.4, 0.2) == 2 * math.pi
