import math
import tomllib
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from kick import ldo
from kick.errors import KickError
from kick.spec import Corner

ROOT = Path(__file__).resolve().parents[1]
TARGETS = ROOT / "design" / "targets.toml"

TT = Corner(name="tt", process="tt", vdd=1.2, temp=27.0, res="typ", cap="typ", ibias_scale=1.0)
SS_HOT = Corner(name="ss_hot", process="ss", vdd=1.08, temp=125.0, res="wcs", cap="wcs", ibias_scale=0.9)


def targets():
    data = tomllib.loads(TARGETS.read_text())
    values = ldo.read_targets(data, TARGETS)
    values["tail.clamp_a"] = data["tail"]["clamp_a"]
    return values


# VDDT FROM THE DIVIDER
@pytest.mark.parametrize("order", [1, -1], ids=["rising", "falling"])
def test_highest_ratio_that_leaves_the_dropout(order):
    t = targets()
    t[ldo.RATIO_FIELD] = [(2, 4), (3, 4), (4, 5)][::order]
    # 1.75 VREF leaves 117.5 mV, 1.8 VREF only 90 mV
    assert ldo.choose_vddt(t, 0.55, {"tt": 0.9}, TARGETS) == (3, 4)


def test_dropout_just_past_its_minimum():
    t = targets()
    t[ldo.RATIO_FIELD] = [(3, 4), (2, 4)]
    t["ldo.dropout_min_v"] = 1.08 - 0.9625 + 0.001
    assert ldo.choose_vddt(t, 0.55, {"tt": 0.8}, TARGETS) == (2, 4)
    t["ldo.dropout_min_v"] = 1.08 - 0.9625 - 0.001
    assert ldo.choose_vddt(t, 0.55, {"tt": 0.8}, TARGETS) == (3, 4)


@pytest.mark.parametrize("floors", [{"tt": 0.90, "ss_hot": 0.9635}, {"tt": 0.9635, "ss_hot": 0.90}],
                         ids=["ss_hot_higher", "tt_higher"])
def test_class_c_floor_takes_the_highest_corner(floors):
    t = targets()
    t[ldo.RATIO_FIELD] = [(3, 4), (2, 4)]
    with pytest.raises(KickError, match="class-C floor of 0.9635"):
        ldo.choose_vddt(t, 0.55, floors, TARGETS)


def test_class_c_floor_against_hand():
    # (VDDT - VREF + V_th) / (1 + k) = A (1 + margin) solved for VDDT
    assert ldo.class_c_floor_v(0.55, 0.475, 0.66, 0.45, 0.05) == pytest.approx(0.475 * 1.66 * 1.05 + 0.1, rel=1e-12)


# DEVICES
class FlatTable:
    """A table with one current density, whatever the bias."""

    def __init__(self, per_um):
        self.per_um = per_um

    def lookup(self, quantity, l_um, vgs, vds, vsb=0.0, width_um=1.0):
        assert quantity == "id"
        return self.per_um * width_um


@pytest.mark.parametrize("per_um, fingers", [(17.7e-6, 39), (17.0e-6, 41)])
def test_pass_width_in_whole_fingers(per_um, fingers):
    t = targets()
    need = (2.7e-3 * 0.9 + t["ldo.divider_current_a"]) * (1 + t["ldo.pass_margin"])
    assert math.ceil(need / per_um / t["ldo.pass_finger_um"]) == fingers
    assert ldo.pass_width_um(t, SS_HOT, FlatTable(per_um), 0.9625) == pytest.approx(fingers * t["ldo.pass_finger_um"])


def test_resistor_on_the_grid():
    assert ldo.resistor_l_um(1375.0, 1.0) == pytest.approx(5.3)
    assert ldo.rppd_ohm(1.0, 5.3) == pytest.approx(1378.0)
    assert ldo.rppd_ohm(1.0, 5.3, "wcs") == pytest.approx(286 * 5.3)


def test_cmim_unit():
    assert ldo.cmim_f(41.0) == pytest.approx(1.5e-15 * 41 ** 2 + 40e-18 * 164, rel=1e-12)


# SMALL-SIGNAL RELATIONS
REGULATOR = ldo.Regulator(vref_v=0.55, upper_units=3, lower_units=4, pass_w_um=195.0, tail_ohm=2236.0,
                          degeneration_n_ohm=2808.0, degeneration_p_ohm=1508.0, zero_ohm=1170.0, miller_units=4,
                          unit_ohm=1378.0)
POINT = ldo.Point(gm1=0.8e-3, sid1=1e-23, gm_p=15e-3, gds_p=14e-3, cgg_p=0.3e-12, cgd_p=0.1e-12, cdb_p=0.05e-12,
                  g_mirror_p=1e-6, g_mirror_n=4e-6, gm3_eff=0.3e-3, gm7_eff=0.3e-3, c_x=0.5e-12, c_y=0.3e-12,
                  sid_mirror_p=1e-24, sid_mirror_n=1e-24, gate_v=0.4, tail_a=0.1e-3)


def test_line_sensitivity_against_hand():
    gain = 0.8e-3 / 5e-6
    follows = 1 / 5
    hand = (15e-3 * (1 - follows) + 14e-3) / (15e-3 * gain * 4 / 7 + 14e-3)
    assert ldo.line_sensitivity(REGULATOR, POINT) == pytest.approx(hand, rel=1e-12)


@pytest.mark.parametrize("g_p, g_n", [(1e-6, 4e-6), (4e-6, 1e-6)], ids=["sink_weaker", "source_weaker"])
def test_line_follows_the_sink_more_than_the_source(g_p, g_n):
    # the sink's conductance ties the pass gate to VSS, so it moves the line more than the source's
    point = replace(POINT, g_mirror_p=g_p, g_mirror_n=g_n)
    other = replace(POINT, g_mirror_p=g_n, g_mirror_n=g_p)
    assert (ldo.line_sensitivity(REGULATOR, point) > ldo.line_sensitivity(REGULATOR, other)) == (g_n > g_p)


def test_forward_gain_at_low_frequency_against_hand():
    # At 10 Hz the capacitors are open: v(VDDT)/v(FB) = -g_m1 / g_gate * g_m,pass / g_out
    h, beta = ldo.forward(REGULATOR, targets(), TT, POINT, 10.0)
    g_out = POINT.gds_p + 1 / (7 * 1378.0)
    hand = -0.8e-3 / 5e-6 * 15e-3 / g_out
    assert h.real == pytest.approx(hand, rel=1e-3)
    assert beta.real == pytest.approx(4 / 7, rel=1e-4)


@pytest.mark.parametrize("units", [2, 4, 16])
def test_phase_margin_against_a_dense_sweep(units):
    # the search and its phase unwrapping against the model sampled at 20 000 points a decade
    regulator = replace(REGULATOR, miller_units=units)
    t = targets()
    ugf, margin = ldo.phase_margin(regulator, t, TT, POINT)
    frequencies = np.logspace(1, math.log10(ugf) + 0.01, 20000 * int(math.log10(ugf) + 1))
    gains = np.array([ldo.loop_gain(regulator, t, TT, POINT, f) for f in frequencies])
    k = np.nonzero(np.abs(gains) < 1)[0][0]
    assert frequencies[k] == pytest.approx(ugf, rel=2e-4)
    assert 180 + np.degrees(np.unwrap(np.angle(gains[: k + 1]))[-1]) == pytest.approx(margin, abs=0.05)


def test_loop_without_crossing_fails():
    point = replace(POINT, gm1=1e-9)
    with pytest.raises(KickError, match="no unity crossing"):
        ldo.phase_margin(REGULATOR, targets(), TT, point)


def test_degenerated_device():
    gm, g = ldo.degenerated(1e-3, 10e-6, 2000.0)
    assert gm == pytest.approx(1e-3 / 3)
    assert g == pytest.approx(10e-6 / (1 + 1.01e-3 * 2000))


# TARGETS
@pytest.mark.parametrize("change, message", [
    (lambda d: d["ldo"].pop("pass_margin"), "pass_margin"),
    (lambda d: d["ldo"].update(divider_units="3:4"), "list of"),
    (lambda d: d["ldo"].update(divider_units=[[3, 4, 5]]), r"divider_units\[0\]"),
    (lambda d: d["ldo"].update(divider_units=[[3, 0]]), r"divider_units\[0\]"),
    (lambda d: d["ldo"].update(output_units=2.5), "output_units"),
    (lambda d: d["ldo"].update(gate_min_v="low"), "gate_min_v"),
    (lambda d: d["ldo"].update(tail_current_a=-1e-4), "tail_current_a"),
], ids=["missing", "not_a_list", "three_units", "zero_units", "half_unit", "garbled", "negative"])
def test_garbled_targets_fail(change, message):
    data = tomllib.loads(TARGETS.read_text())
    change(data)
    with pytest.raises(KickError, match=message):
        ldo.read_targets(data, TARGETS)
