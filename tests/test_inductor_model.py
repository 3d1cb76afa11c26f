import math
import tomllib
from pathlib import Path

import pytest
from conftest import inductor_deck

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "models" / "inductor3.lib"

TANK = tomllib.loads((ROOT / "design" / "sizes.toml").read_text())["tank"]
BUDGET = tomllib.loads((ROOT / "design" / "targets.toml").read_text())["tank"]["l_budget_h"]
BAND = 0.10
EXACT = 1e-3                                    # the model's own expressions
TC1 = 3.8e-3


def deck(geometry=TANK, model=MODEL):
    return inductor_deck(model, geometry)


def within(value, target, tolerance):
    return abs(value / target - 1) <= tolerance


@pytest.fixture(scope="module")
def drawn(ngspice, tmp_path_factory):
    return ngspice(deck(), tmp_path_factory.mktemp("drawn"))


@pytest.fixture(scope="module")
def four_turns(ngspice, tmp_path_factory):
    return ngspice(deck(dict(TANK, turns=4)), tmp_path_factory.mktemp("four_turns"))


# INDUCTANCE
def test_drawn_inductance(drawn):
    assert within(drawn["l_diff"], BUDGET, BAND), drawn["l_diff"]


def test_four_turns_at_the_drawn_diameter_miss_the_budget(four_turns):
    assert four_turns["l_diff"] > 3 * BUDGET


def test_halves_add_with_coupling(drawn):
    assert drawn["k"] == pytest.approx(0.67, abs=0.005)


# QUALITY FACTOR
def test_quality_factor(drawn):
    assert drawn["q"] >= 15


# RESISTANCE
def test_resistance_from_geometry(drawn):
    width, space, inner, turns = (TANK["width_um"] * 1e-6, TANK["spacing_um"] * 1e-6, TANK["inner_diameter_um"] * 1e-6,
                                  TANK["turns"])
    centre_widths = sum(inner + width + 2 * i * (width + space) for i in range(turns))
    length = 8 * math.tan(math.pi / 8) * centre_widths
    skin = math.sqrt(0.011 * 3e-6 / (math.pi * 5.2e9 * 4e-7 * math.pi))
    factor = 1.5e-6 / skin / (1 - math.exp(-1.5e-6 / skin))
    assert drawn["r_27"] == pytest.approx(factor * 0.011 * length / width, rel=EXACT)


def test_resistance_follows_temperature(drawn):
    hand = (1 + TC1 * (125 - 27)) * drawn["r_27"]
    assert drawn["r_125"] == pytest.approx(hand, rel=EXACT)


def test_resistance_scale(drawn):
    assert drawn["r_scaled"] == pytest.approx(4 / 3 * drawn["r_27"], rel=0.01)


# BAD INPUT
def test_missing_model_fails(ngspice, tmp_path):
    with pytest.raises(RuntimeError, match="Could not find include file"):
        ngspice(deck(model=tmp_path / "missing.lib"), tmp_path / "run")


def test_garbled_line_fails(ngspice, tmp_path):
    # ngspice exits 0 here, so only the error line shows it
    garbled = deck().replace("let r_27 = real(v(la1) - v(lb1))", "let r_27 = real(v(la1) -")
    assert garbled != deck()
    with pytest.raises(RuntimeError, match="reported errors"):
        ngspice(garbled, tmp_path)


def test_silent_deck_fails(ngspice, tmp_path):
    silent = "silent deck\nR1 a 0 1\nV1 a 0 1\n.control\nop\n.endc\n.end\n"
    with pytest.raises(RuntimeError, match="no name = number line"):
        ngspice(silent, tmp_path)


def test_unprinted_name_fails(drawn):
    with pytest.raises(KeyError, match="no value named 'q_missing'"):
        drawn["q_missing"]


# ONE THREAD
def test_ngspice_runs_one_thread(ngspice, tmp_path):
    deck = "threads\nR1 a 0 1\nV1 a 0 1\n.control\nop\necho num_threads = $num_threads\n.endc\n.end\n"
    assert ngspice(deck, tmp_path)["num_threads"] == 1
