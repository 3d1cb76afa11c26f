import importlib.util
import math
from pathlib import Path

import pytest

from kick.errors import KickError
from kick.spec import Corner

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "wiring"
TT = Corner("tt", "tt", 1.2, 27.0)
# the stand-ins use no device of the kit
HEADER = ".param vdd=1.2\n.param ibias_scale=1\n"


@pytest.fixture(scope="module")
def study():
    spec = importlib.util.spec_from_file_location("study_wiring", ROOT / "scripts" / "study_wiring.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def printed_ac(g_on, g_off, f_res=5e9):
    return {f"{kind}_{copy}": value for copy in ("cells", "vco")
            for kind, value in (("f_res", f_res), ("g_on", g_on), ("g_off", g_off))}


def printed_transient(study, t1=61e-9, t2=71e-9):
    values = {}
    for copy in study.COPIES:
        for point in study.POINTS:
            shift = point.start_ns * 1e-9 - 60e-9
            suffix = f"{copy}_{point.name}"
            values.update({f"t1_{suffix}": t1 + shift, f"t2_{suffix}": t2 + shift, f"high_{suffix}": 1.0,
                           f"low_{suffix}": -1.0, f"i_{suffix}": 2e-3})
    return values


# DECKS
def test_transient_deck_feeds_both_copies(study):
    text = study.transient_deck(TT, 0.55, [CASES / "sine.sp"], HEADER)
    assert ".param vref=0.55" in text and "tran 10p 141n 0 1.6p" in text
    assert "Vramp ramp 0 pwl(0 0 {15n+skew} 0 {45n+skew} 1)" in text
    assert "{72n+skew}" in text and "{99.1n+skew} 0.2" in text
    assert "Xind_cells vp_cells vddt_cells vn_cells 0 stated_inductor" in text
    assert "Xbank_cells vp_cells vn_cells vtune code code code code vddt_cells vddc_cells 0 cap_bank" in text
    assert "Xnoise_vco vp_vco vn_vco tank_noise" in text and "v(xvco.vddt)" in text
    for point in ("from=60n to=72n", "from=87n to=99n", "from=129n to=141n"):
        assert text.count(point) == 10


def test_ac_deck_has_four_copies(study):
    text = study.ac_deck(TT, 0.55, [CASES / "tank.sp"], HEADER)
    assert "ac lin 1001 3g 8g" in text and text.count("dc 0 ac 1") == 4
    assert "Xcore_cells_on vddt_cells_on ibias_cells_on ictl_cells_on 0 " in text
    assert "Xcore_cells_off vddt_cells_off ibias_cells_off ictl_cells_off vdd " in text
    assert "Bcbs_vco_on vcbs_vco_on 0 V = v(xvco_on.vddt)" in text
    assert "ictl_vco_off vdd vdd vdd vdd vdd vtune" in text
    assert "I_vco_on vn_vco_on vp_vco_on dc 0 ac 1" in text


def test_default_deck_takes_the_corner_header(study, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* empty\n")
    text = study.ac_deck(TT, 0.55, [netlist])
    assert "mos_tt" in text and text.index(".param vdd=1.2") < text.index(f".include {netlist}")


@pytest.mark.parametrize("deck", ["transient_deck", "ac_deck"])
def test_missing_netlist_fails(study, tmp_path, deck):
    with pytest.raises(KickError, match="vco_missing.spice"):
        getattr(study, deck)(TT, 0.55, [CASES / "tank.sp", tmp_path / "vco_missing.spice"], HEADER)


# STAND-INS AGAINST HAND FIGURES
def test_transient_against_hand(study, tmp_path):
    figures, _ = study.run_deck("transient", TT, 0.55, tmp_path, [CASES / "sine.sp"], HEADER)
    # frequencies, amplitudes and offsets of sine.sp at B = 1111 VTUNE 1.0, B = 0000 VTUNE 1.0 and 0.2
    hand = dict(cells=dict(f=(4.6, 5.1, 5.6), amplitude=(1.6, 1.4, 1.2), offset=0.05, current=1.5),
                vco=dict(f=(4.55, 5.05, 5.53), amplitude=(1.5, 1.3, 1.1), offset=-0.04, current=1.7))
    for copy, expected in hand.items():
        for index, point in enumerate(study.POINTS):
            assert figures[copy][f"f_{point.name}_ghz"] == pytest.approx(expected["f"][index], rel=2e-5)
            # the smaller of the peak and the trough
            swing = expected["amplitude"][index] - abs(expected["offset"])
            assert figures[copy][f"swing_{point.name}_v"] == pytest.approx(swing, abs=1e-3)
            assert figures[copy][f"i_{point.name}_ma"] == pytest.approx(expected["current"], rel=1e-6)


def test_ac_against_hand(study, tmp_path):
    figures, _ = study.run_deck("ac", TT, 0.55, tmp_path, [CASES / "tank.sp"], HEADER)
    # L, C, R and gneg of tank.sp
    for copy, (inductance, capacitance, resistance, gneg) in dict(cells=(1e-9, 1e-12, 400.0, 10e-3),
                                                                   vco=(1e-9, 1.02e-12, 350.0, 12e-3)).items():
        f_res = 1 / (2 * math.pi * math.sqrt(inductance * capacitance))
        assert figures[copy]["f_res_ghz"] == pytest.approx(f_res / 1e9, rel=1e-5)
        assert figures[copy]["r_p_ohm"] == pytest.approx(resistance, rel=1e-5)
        assert figures[copy]["loop_gain"] == pytest.approx(gneg * resistance, rel=1e-5)


# FIGURES
@pytest.mark.parametrize("g_on, g_off, loop_gain", [(-5e-3, 1e-3, 6.0), (1e-3, -5e-3, None)])
def test_swapped_on_and_off_change_the_sign(study, g_on, g_off, loop_gain):
    if loop_gain is None:
        with pytest.raises(KickError, match="g_off_cells"):
            study.ac_figures(printed_ac(g_on, g_off))
        return
    figures = study.ac_figures(printed_ac(g_on, g_off))
    assert figures["cells"]["loop_gain"] == pytest.approx(loop_gain) and figures["cells"]["r_p_ohm"] == pytest.approx(1e3)


@pytest.mark.parametrize("g_on, g_off, loop_gain", [(-1e-3, 2e-3, 1.5), (2e-3, 1e-3, -1.0)])
def test_loop_gain_in_both_orders(study, g_on, g_off, loop_gain):
    assert study.ac_figures(printed_ac(g_on, g_off))["vco"]["loop_gain"] == pytest.approx(loop_gain)


@pytest.mark.parametrize("g_off, fails", [(0.0, True), (1e-12, False)])
def test_off_conductance_limit(study, g_off, fails):
    if fails:
        with pytest.raises(KickError, match="not a positive tank conductance"):
            study.ac_figures(printed_ac(-1e-3, g_off))
    else:
        assert study.ac_figures(printed_ac(-1e-3, g_off))["cells"]["r_p_ohm"] == pytest.approx(1e12)


@pytest.mark.parametrize("high, low, swing", [(0.8, -0.9, 0.8), (0.9, -0.8, 0.8)])
def test_swing_is_the_smaller_side(study, high, low, swing):
    values = printed_transient(study)
    values["high_vco_b0000_vt02"], values["low_vco_b0000_vt02"] = high, low
    assert study.transient_figures(values)["vco"]["swing_b0000_vt02_v"] == pytest.approx(swing)


@pytest.mark.parametrize("t1, t2, fails", [
    (60e-9, 72e-9, False),
    (59.999e-9, 71e-9, True),
    (61e-9, 72.001e-9, True),
])
def test_crossings_inside_the_window(study, t1, t2, fails):
    values = printed_transient(study, t1, t2)
    if fails:
        with pytest.raises(KickError, match="outside 60 to 72 ns"):
            study.transient_figures(values)
    else:
        assert study.transient_figures(values)["cells"]["f_b1111_vt10_ghz"] == pytest.approx(50 / 12)


# LISTING AND COMMAND LINE
def test_garbled_listing_fails(study, tmp_path):
    listing = tmp_path / "wiring_ac.out"
    listing.write_text("f_res_cells = 4.6.1e9\n")
    with pytest.raises(KickError, match="wiring_ac.out"):
        study.read_printed(listing, study.ac_names())


def test_short_listing_fails(study, tmp_path):
    listing = tmp_path / "wiring_ac.out"
    listing.write_text("f_res_cells = 4.6e9\ng_on_cells = -1e-3\n")
    with pytest.raises(KickError, match="wiring_ac.out: g_off_cells"):
        study.read_printed(listing, study.ac_names())


def test_missing_listing_fails(study, tmp_path):
    with pytest.raises(KickError, match="wiring_transient.out"):
        study.read_printed(tmp_path / "wiring_transient.out", study.transient_names())


def test_unknown_corner_fails(study):
    with pytest.raises(KickError, match="nokit_hot"):
        study.main(["--corner", "tt", "--corner", "nokit_hot"])


@pytest.mark.parametrize("jobs, fails", [(0, True), (1, False)])
def test_jobs_limit(study, jobs, fails):
    if fails:
        with pytest.raises(KickError, match="--jobs"):
            study.parse(["--jobs", str(jobs)])
    else:
        args = study.parse(["--jobs", str(jobs), "--corner", "ss_hot", "--corner", "ss_hot"])
        assert args.jobs == 1 and args.corner == ["ss_hot"]


def test_default_corner(study):
    assert study.parse([]).corner == ["tt"]


def test_difference_is_vco_less_cells(study):
    transient = {copy: {field: value for field in study.FIELDS[2:11]} for copy, value in (("cells", 5.0), ("vco", 4.95))}
    ac = dict(cells=dict(f_res_ghz=4.7, r_p_ohm=1350.0, loop_gain=5.5), vco=dict(f_res_ghz=4.66, r_p_ohm=1340.0, loop_gain=5.6))
    cells, vco, difference = study.rows_of("tt", transient, ac)
    assert (cells["copy"], vco["copy"], difference["copy"]) == ("cells", "vco", "vco-cells")
    assert difference["f_b1111_vt10_ghz"] == pytest.approx(-0.05) and difference["f_res_ghz"] == pytest.approx(-0.04)
    assert difference["r_p_ohm"] == pytest.approx(-10.0) and difference["loop_gain"] == pytest.approx(0.1)
    assert len(study.table([cells, vco, difference])) == 4
