import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "models" / "inductor3.lib"
DECK = ROOT / "tests" / "cases" / "inductor3_ac.sp"

L_THREE_TURNS = 2.9e-9
L_TWO_TURNS = 1.38e-9
BAND = 0.10
EXACT = 1e-3                                    # the model's own expressions
TC1 = 3.8e-3


def deck(turns, model=MODEL):
    return DECK.read_text().replace("@MODEL@", str(model)).replace("@TURNS@", str(turns))


def within(value, target, tolerance):
    return abs(value / target - 1) <= tolerance


@pytest.fixture(scope="module")
def three_turns(ngspice, tmp_path_factory):
    return ngspice(deck(3), tmp_path_factory.mktemp("three_turns"))


@pytest.fixture(scope="module")
def two_turns(ngspice, tmp_path_factory):
    return ngspice(deck(2), tmp_path_factory.mktemp("two_turns"))


# INDUCTANCE
def test_three_turn_inductance(three_turns):
    assert within(three_turns["l_diff"], L_THREE_TURNS, BAND), three_turns["l_diff"]


def test_two_turn_inductance(two_turns):
    assert within(two_turns["l_diff"], L_TWO_TURNS, BAND), two_turns["l_diff"]


def test_two_turns_miss_the_tank_band(two_turns):
    assert not within(two_turns["l_diff"], L_THREE_TURNS, BAND)


def test_halves_add_with_coupling(three_turns):
    assert three_turns["k"] == pytest.approx(0.63, abs=0.005)


# QUALITY FACTOR
def test_quality_factor(three_turns):
    assert three_turns["q"] >= 15


# RESISTANCE
def test_resistance_from_geometry(three_turns):
    width, space, inner, turns = 8e-6, 2.1e-6, 150e-6, 3
    centre_widths = sum(inner + width + 2 * i * (width + space) for i in range(turns))
    length = 8 * math.tan(math.pi / 8) * centre_widths
    skin = math.sqrt(0.011 * 3e-6 / (math.pi * 5.2e9 * 4e-7 * math.pi))
    factor = 1.5e-6 / skin / (1 - math.exp(-1.5e-6 / skin))
    assert three_turns["r_27"] == pytest.approx(factor * 0.011 * length / width, rel=EXACT)


def test_resistance_follows_temperature(three_turns):
    hand = (1 + TC1 * (125 - 27)) * three_turns["r_27"]
    assert three_turns["r_125"] == pytest.approx(hand, rel=EXACT)


def test_resistance_scale(three_turns):
    assert three_turns["r_scaled"] == pytest.approx(4 / 3 * three_turns["r_27"], rel=0.01)


# BAD INPUT
def test_missing_model_fails(ngspice, tmp_path):
    with pytest.raises(RuntimeError, match="Could not find include file"):
        ngspice(deck(3, model=tmp_path / "missing.lib"), tmp_path / "run")


def test_garbled_line_fails(ngspice, tmp_path):
    # ngspice exits 0 here, so only the error line shows it
    garbled = deck(3).replace("let r_27 = real(v(la1) - v(lb1))", "let r_27 = real(v(la1) -")
    assert garbled != deck(3)
    with pytest.raises(RuntimeError, match="reported errors"):
        ngspice(garbled, tmp_path)


def test_silent_deck_fails(ngspice, tmp_path):
    silent = "silent deck\nR1 a 0 1\nV1 a 0 1\n.control\nop\n.endc\n.end\n"
    with pytest.raises(RuntimeError, match="no name = number line"):
        ngspice(silent, tmp_path)


def test_unprinted_name_fails(three_turns):
    with pytest.raises(KeyError, match="no value named 'q_missing'"):
        three_turns["q_missing"]


# ONE THREAD
def test_ngspice_runs_one_thread(ngspice, tmp_path):
    deck = "threads\nR1 a 0 1\nV1 a 0 1\n.control\nop\necho num_threads = $num_threads\n.endc\n.end\n"
    assert ngspice(deck, tmp_path)["num_threads"] == 1
