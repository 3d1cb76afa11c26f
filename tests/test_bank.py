import math
from pathlib import Path

import numpy as np
import pytest

from kick import bank, design, verify
from kick.errors import KickError
from kick.spec import Corner

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TT = Corner("tt", "tt", 1.2, 27.0)


def devices(ron=1000.0, con=1e-15, coff=(1.2e-15, 1.1e-15, 1.0e-15), cvar=(1e-15, 1e-15), gvar=(0.0, 0.0)):
    """Bank devices of round numbers: per um of switch and um2 of varactor."""
    return bank.Devices(corner="tt", ron_ohm_um=ron, con_f_per_um=con,
                        coff_f_per_um=dict(zip((1.08, 1.2, 1.32), coff)), gate_v=np.array([-1.0, 2.0]),
                        cvar_f_per_um2=np.array(cvar), gvar_s_per_um2=np.array(gvar))


def simple_bank(**changes):
    values = dict(bit_sides_um=(4.0, 5.6, 8.0, 11.3), switch_fingers=(5, 10, 20, 40), direct_side_um=4.0,
                  coupling_side_um=12.0, varactor_fingers=10, finger_um=2.0, switch_l_um=0.13, varactor_l_um=0.5,
                  bias_l_um=38.0, gate_l_um=40.0, resistor_w_um=0.5)
    values.update(changes)
    return bank.Bank(**values)


# CAP_CMIM
def test_cmim_side_inverts_the_capacitance():
    # 10 um square: 150 fF of area and 1.6 fF of perimeter
    assert bank.cmim_f(10.0) == pytest.approx(151.6e-15, rel=1e-9)
    assert bank.cmim_side_um(151.6e-15) == pytest.approx(10.0, abs=1e-9)
    assert bank.cmim_side_um(bank.cmim_f(3.91, "wcs"), "wcs") == pytest.approx(3.91, abs=1e-9)


def test_rppd_by_corner():
    assert bank.rppd_ohm(0.5, 38.0) == pytest.approx(19760.0)
    assert bank.rppd_ohm(0.5, 38.0, "wcs") > bank.rppd_ohm(0.5, 38.0, "bcs")


# CODES
@pytest.mark.parametrize("code, bits", [(0, [0, 0, 0, 0]), (1, [1, 0, 0, 0]), (8, [0, 0, 0, 1]), (15, [1, 1, 1, 1])])
def test_bits_of_a_code(code, bits):
    assert bank.bits_of(code) == bits


@pytest.mark.parametrize("code", [-1, 16, 2.5])
def test_code_outside_four_bits_fails(code):
    with pytest.raises(KickError, match="code"):
        bank.bits_of(code)


# VARACTOR DESCRIBING FUNCTION
def test_large_signal_capacitance_of_a_linear_and_a_step_curve():
    linear = devices(cvar=(0.0, 3e-15))                 # C = 1 fF/um2 per volt above -1 V
    c, _ = linear.varactor_large(2.0, 0.5, 0.4)
    assert c == pytest.approx(2.0 * 1.5e-15, rel=1e-9)  # the mean of a linear curve about its bias
    step = bank.Devices("tt", 1.0, 0.0, {1.2: 1e-15}, np.array([-1.0, -1e-6, 1e-6, 2.0]),
                        np.array([1e-15, 1e-15, 3e-15, 3e-15]), np.zeros(4))
    c, _ = step.varactor_large(1.0, 0.0, 0.5)
    assert c == pytest.approx(2e-15, rel=1e-3)          # half a cycle on each step, sin² weighted evenly
    c_small, _ = step.varactor_large(1.0, 0.5, 0.0)
    assert c_small == pytest.approx(3e-15, rel=1e-9)


def test_uncharacterised_node_bias_fails():
    with pytest.raises(KickError, match="not characterised"):
        devices().coff_node_f(10.0, 1.25)
    with pytest.raises(KickError, match="no neighbour"):
        devices().coff_slope_f_per_v(10.0, 1.32)


def test_off_node_slope_by_hand():
    # 1.2 to 1.0 fF/um over 0.24 V for both nodes of a 10 um switch: -4.17 fF/V for one node
    assert devices().coff_slope_f_per_v(10.0, 1.2) == pytest.approx(-0.2e-15 / 0.24 * 10 / 2, rel=1e-9)


# ADMITTANCE AGAINST A HAND CALCULATION
def test_all_bits_on_by_hand():
    dev = devices(con=0.0, cvar=(0.0, 0.0))
    the_bank = simple_bank(direct_side_um=0.0, bias_l_um=1e9, gate_l_um=1e9, varactor_fingers=1)
    omega = 2 * math.pi * 5e9
    y = bank.admittance(the_bank, dev, TT, bank.State(15, 1.0), omega)
    expected = 0j
    for bit in range(4):
        c_unit = bank.cmim_f(the_bank.bit_sides_um[bit])
        r_on = 1000.0 / the_bank.switch_w_um(bit)
        # each side is the MIM (55 mOhm, C) and half the switch; the differential branch is half a side
        side = 0.055 + 1 / (1j * omega * c_unit) + r_on / 2
        expected += 1 / side / 2
    assert y.real == pytest.approx(expected.real, rel=1e-6)
    assert y.imag == pytest.approx(expected.imag, rel=1e-6)
    c, q = bank.capacitance_q(the_bank, dev, TT, bank.State(15, 1.0), 5e9)
    assert c == pytest.approx(expected.imag / omega, rel=1e-6)
    assert q == pytest.approx(expected.imag / expected.real, rel=1e-6)


def test_off_bit_is_its_capacitor_in_series_with_the_node():
    dev = devices(coff=(2e-15, 2e-15, 2e-15), cvar=(0.0, 0.0))
    the_bank = simple_bank(direct_side_um=0.0, bias_l_um=1e12, gate_l_um=1e12, varactor_fingers=1)
    c, _ = bank.capacitance_q(the_bank, dev, TT, bank.State(0, 1.0), 5e9)
    expected = 0.0
    for bit in range(4):
        c_unit, c_node = bank.cmim_f(the_bank.bit_sides_um[bit]), 1e-15 * the_bank.switch_w_um(bit)
        expected += c_unit * c_node / (c_unit + c_node) / 2
    assert c == pytest.approx(expected, rel=1e-4)


def test_branches_add_up_to_the_whole():
    dev = devices(cvar=(5e-15, 20e-15), gvar=(1e-6, 1e-6))
    the_bank = simple_bank()
    omega = 2 * math.pi * 5e9
    r_var, c_var, r_sc, c_sc = bank.branches(the_bank, dev, TT, bank.State(5, 0.6), omega)
    y = 1 / (r_var + 1 / (1j * omega * c_var)) + 1 / (r_sc + 1 / (1j * omega * c_sc))
    whole = bank.admittance(the_bank, dev, TT, bank.State(5, 0.6), omega)
    assert y.real == pytest.approx(whole.real, rel=1e-9) and y.imag == pytest.approx(whole.imag, rel=1e-9)


def test_frequency_is_the_resonance_with_the_bank():
    dev = devices()
    the_bank = simple_bank()
    f = bank.frequency_hz(the_bank, dev, TT, bank.State(3, 0.2), 2.9e-9, 150e-15)
    c_bank, _ = bank.capacitance_q(the_bank, dev, TT, bank.State(3, 0.2), f)
    assert f == pytest.approx(1 / (2 * math.pi * math.sqrt(2.9e-9 * (150e-15 + c_bank))), rel=1e-6)


# OVERLAP
@pytest.mark.parametrize("first, second, expected", [
    ((5.0, 5.3), (4.9, 5.1), 100 * 0.1 / 0.3),          # the top code's range is the wider one
    ((4.9, 5.1), (5.0, 5.3), 100 * 0.1 / 0.3),          # the same in the other order
    ((5.2, 5.3), (4.9, 5.1), 100 * -0.1 / 0.2),         # a gap is negative
    ((4.9, 5.1), (5.2, 5.3), 100 * -0.1 / 0.2),
])
def test_overlap_of_two_fine_ranges(first, second, expected):
    assert bank.overlap_pct(first, second) == pytest.approx(expected, rel=1e-9)


def test_overlap_just_past_the_row():
    # band_overlap asks for 20 %: 0.06 of a 0.3 range is 20 %, 0.059 is under
    assert bank.overlap_pct((5.0, 5.3), (4.8, 5.06)) == pytest.approx(20.0, rel=1e-9)
    assert bank.overlap_pct((5.0, 5.3), (4.8, 5.059)) < 20.0


def test_overlap_of_a_reversed_range_fails():
    with pytest.raises(KickError, match="not a range"):
        bank.overlap_pct((5.3, 5.0), (4.9, 5.1))


# PUSHING
def test_pushing_from_the_drains_alone_by_hand():
    # at B = 1111 no switch node is off, so only the drains' slope counts: df/dV = -f/(2 C) dC/dV
    dev = devices()
    the_bank = simple_bank()
    state = bank.State(15, 0.6)
    f = bank.frequency_hz(the_bank, dev, TT, state, 2.9e-9, 150e-15)
    c_total = 1 / ((2 * math.pi * f) ** 2 * 2.9e-9)
    got = bank.pushing_mhz_per_v(the_bank, dev, TT, state, 2.9e-9, 150e-15, -4e-15)
    assert got == pytest.approx(f / (2 * c_total) * 4e-15 / 1e6, rel=1e-6)
    assert got > 0                                      # less capacitance at a higher supply raises f


def test_off_switches_add_to_pushing():
    dev = devices()
    the_bank = simple_bank()
    all_off = bank.pushing_mhz_per_v(the_bank, dev, TT, bank.State(0, 0.6), 2.9e-9, 150e-15, 0.0)
    all_on = bank.pushing_mhz_per_v(the_bank, dev, TT, bank.State(15, 0.6), 2.9e-9, 150e-15, 0.0)
    assert all_on == 0.0 and all_off > 0


# HARDEST Q PICKS THE LOWER END
@pytest.mark.parametrize("qs", [(40.0, 31.0), (31.0, 40.0)])
def test_hardest_q_is_the_lower_vtune_end(monkeypatch, qs):
    answers = dict(zip((0.2, 1.0), qs))
    monkeypatch.setattr(bank, "frequency_hz", lambda *args, **kwargs: 4.4e9)
    monkeypatch.setattr(bank, "capacitance_q", lambda b, d, c, state, *rest: (300e-15, answers[state.vtune_v]))
    targets = {"bank.varactor_swing_v": 2.0, "bank.vtune_min_v": 0.2, "bank.vtune_max_v": 1.0}
    assert bank.hardest_q(simple_bank(), devices(), TT, targets, 2.9e-9, 150e-15) == 31.0


# DEVICE DECK OUTPUT
def device_output(coff_lines=3):
    lines = ["ron_ohm = 1.000000e+02", "con_node_f = 2.2e-14"]
    for bias in (1.08, 1.2, 1.32)[:coff_lines]:
        lines += [f"bias_v = {bias}", "coff_node_f = 1.1e-14"]
    for gate in (-1.0, 2.0):
        lines += [f"gate_v = {gate}", "cvar_f = 6e-14", "gvar_s = 1e-6"]
    return "\n".join(lines)


def test_device_output_is_read_in_order():
    dev = bank.read_devices(device_output(), "tt", 10.0, 5.0, [1.08, 1.2, 1.32], [-1.0, 2.0])
    assert dev.ron_ohm_um == pytest.approx(1000.0)
    assert dev.coff_f_per_um[1.2] == pytest.approx(1.1e-15)
    assert dev.cvar_f_per_um2[0] == pytest.approx(12e-15)


def test_missing_device_line_fails():
    with pytest.raises(KickError, match="bias_v: printed 2 times, expected 3"):
        bank.read_devices(device_output(2), "tt", 10.0, 5.0, [1.08, 1.2, 1.32], [-1.0, 2.0])


def test_garbled_device_line_fails():
    garbled = device_output().replace("ron_ohm = 1.000000e+02", "ron_ohm = 1.0x")
    with pytest.raises(KickError, match="ron_ohm: not a number"):
        bank.read_devices(garbled, "tt", 10.0, 5.0, [1.08, 1.2, 1.32], [-1.0, 2.0])


# SIZING
def test_a_band_that_the_fixed_capacitance_alone_exceeds_fails():
    targets = dict(design.load_targets())
    targets["bank.f_high_hz"] = 9e9
    with pytest.raises(KickError, match="fixed capacitance alone"):
        bank.place_band(targets, TT, devices(), 2.9e-9, 150e-15, 5)


def test_pushing_supply_comes_from_the_row():
    assert design.pushing_supply({"pushing": {"at": {"vdd": 1.2}}}) == 1.2
    for rows in ({}, {"pushing": {"at": {}}}, {"pushing": {"at": {"vdd": [1.08, 1.32]}}},
                 {"pushing": {"at": {"vdd": "1.2"}}}):
        with pytest.raises(KickError, match="spec.pushing.at.vdd"):
            design.pushing_supply(rows)


# VERIFY'S SLOPE AND NETLIST CHECK
@pytest.mark.parametrize("frequencies, expected", [
    ((5.0e9, 5.006e9, 5.015e9), 75.0),                  # the second step is the larger
    ((5.0e9, 5.009e9, 5.015e9), 75.0),                  # the first step is the larger
    ((5.015e9, 5.006e9, 5.0e9), -75.0),                 # falling with the supply
])
def test_largest_slope_between_neighbouring_supplies(frequencies, expected):
    assert verify.slope_mhz_per_v(frequencies, (1.08, 1.2, 1.32)) == pytest.approx(expected, rel=1e-9)


def test_slope_needs_every_supply():
    with pytest.raises(verify.Unmeasured):
        verify.slope_mhz_per_v((5.0e9,), (1.08, 1.2))


def test_bank_netlist_out_of_step_is_refused():
    the_bank = simple_bank(bit_sides_um=(3.91, 5.48, 7.72, 10.9))
    verify.netlist_bank(CASES / "cap_bank_grouped.spice", the_bank)
    with pytest.raises(KickError, match="switch of bit 3"):
        verify.netlist_bank(CASES / "cap_bank_grouped.spice", simple_bank(bit_sides_um=(3.91, 5.48, 7.72, 10.9),
                                                                            switch_fingers=(5, 10, 20, 48)))
    with pytest.raises(KickError, match="capacitors of bit 0"):
        verify.netlist_bank(CASES / "cap_bank_grouped.spice", simple_bank())
    with pytest.raises(KickError, match="missing"):
        verify.netlist_bank(CASES / "no_such_bank.spice", the_bank)


# SIGN-OFF ROW FIGURES
def test_signoff_values_by_row_and_corner():
    figures = verify.SignoffFigures(CASES / "signoff_values.csv")
    assert figures.get("f_low", "tt") == pytest.approx(4.6292824334)
    assert figures.get("f_low", "ss_hot") == pytest.approx(4.5141611492)
    assert figures.get("pushing", "ff_cold") == pytest.approx(157.4)
    with pytest.raises(verify.Unmeasured, match="no f_high at tt"):
        figures.get("f_high", "tt")


@pytest.mark.parametrize("name, message", [("signoff_values_garbled.csv", "line 2"), ("no_such_values.csv", "missing")])
def test_signoff_values_missing_or_garbled_fail(name, message):
    with pytest.raises(verify.Unmeasured, match=message):
        verify.SignoffFigures(CASES / name).get("f_low", "tt")


# FIGURES THAT A BENCH PRINTED
def printed_runs(tmp_path, runs):
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\n")
    for folder, text in runs.items():
        (tmp_path / "pushing" / folder).mkdir(parents=True)
        (tmp_path / "pushing" / folder / "run.log").write_text(text)
    return verify.SignoffFigures(tmp_path / "values.csv")


def test_a_printed_figure_is_read_from_the_corners_one_run(tmp_path):
    figures = printed_runs(tmp_path, {"tt_vdd_1.2": "dfdvddt_mhz_per_v = 1.0e+02\ndfdvddt_mhz_per_v = 1.2e+02\n",
                                      "ss_hot_vdd_1.2": "dfdvddt_mhz_per_v = 9.0e+01\n"})
    assert figures.printed("pushing", "tt", "dfdvddt_mhz_per_v") == pytest.approx(120.0)
    assert figures.printed("pushing", "ss_hot", "dfdvddt_mhz_per_v") == pytest.approx(90.0)


@pytest.mark.parametrize("runs, message", [
    ({}, "0 runs at tt"),
    ({"tt_vdd_1.08": "x = 1\n", "tt_vdd_1.32": "x = 1\n"}, "2 runs at tt"),
    ({"ttx_vdd_1.2": "x = 1\n"}, "0 runs at tt"),
    ({"tt_vdd_1.2": "y = 1\n"}, "prints no x"),
    ({"tt_vdd_1.2": "x = 1.0x\n"}, "prints no x as a number"),
], ids=["missing", "two", "other_corner", "no_figure", "garbled"])
def test_a_printed_figure_missing_ambiguous_or_garbled_fails(tmp_path, runs, message):
    with pytest.raises(verify.Unmeasured, match=message):
        printed_runs(tmp_path, runs).printed("pushing", "tt", "x")


# PUSHING THROUGH THE REGULATOR
def test_tank_corners_put_vddt_in_place_of_vdd():
    corners, _ = design.load_spec()
    tank_at = design.tank_corners(corners, 0.9625)
    assert set(tank_at) == set(corners)
    for name, corner in tank_at.items():
        assert corner.vdd == 0.9625 and corner.temp == corners[name].temp and corner.process == corners[name].process
