import math
import re
import shutil
import sys
import tomllib
from pathlib import Path

import pytest

from kick import design, schematic, tank
from kick.errors import KickError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "design"
sys.path.insert(0, str(ROOT / "benches"))
import vco_core_loop  # noqa: E402


# SPECIFICATION COPIES
@pytest.fixture
def spec_copy(tmp_path):
    """vco.toml and its limits in a folder of their own, the include pointing at the copy."""
    limits = tmp_path / "vco.limits.toml"
    shutil.copy(ROOT / "signoff" / "vco.limits.toml", limits)
    config = (ROOT / "signoff" / "vco.toml").read_text()
    config = config.replace('include = "signoff/vco.limits.toml"', f'include = "{limits}"')
    path = tmp_path / "vco.toml"
    path.write_text(config)
    return path, limits


def targets_copy(tmp_path, old=None, new=None):
    text = design.TARGETS.read_text()
    if old is not None:
        assert old in text, old
        text = text.replace(old, new, 1)
    path = tmp_path / "targets.toml"
    path.write_text(text)
    return path


def size_fails(tmp_path, match, spec=design.SPEC, targets=design.TARGETS):
    out = tmp_path / "sizes.toml"
    with pytest.raises(KickError, match=match):
        design.size(spec, targets, out, echo=lambda line: None)
    assert not out.exists()


# BAD SPECIFICATION
def test_missing_spec_fails(tmp_path):
    size_fails(tmp_path, r"nothing\.toml: \(file\): missing", spec=tmp_path / "nothing.toml")


def test_garbled_spec_fails(tmp_path, spec_copy):
    path, _ = spec_copy
    path.write_text(path.read_text() + "\n[[spec]\nname = \n")
    size_fails(tmp_path, r"vco\.toml: \(file\): not TOML", spec=path)


def test_wrong_kit_fails(tmp_path, spec_copy):
    path, limits = spec_copy
    limits.write_text(limits.read_text().replace('kit = "ihp-sg13g2"', 'kit = "nokit"'))
    size_fails(tmp_path, r"vco\.limits\.toml: kit: 'nokit'", spec=path)


def test_unknown_process_fails(tmp_path, spec_copy):
    path, limits = spec_copy
    limits.write_text(limits.read_text().replace('process = "sf"', 'process = "xx"'))
    size_fails(tmp_path, r"corner\[3\]\.process: unknown process 'xx'", spec=path)


def test_missing_swing_row_fails(tmp_path, spec_copy):
    path, limits = spec_copy
    text = limits.read_text()
    garbled = re.sub(r'name = "swing"', 'name = "swing_renamed"', text)
    assert garbled != text
    limits.write_text(garbled)
    size_fails(tmp_path, r"spec\.swing\.min: missing", spec=path)


# BAD TARGETS
@pytest.mark.parametrize("old, new, match", [
    ("bank_q = 30", "bank_q = nan", r"hardest\.bank_q: not finite"),
    ("bank_q = 30", "bank_q = -30", r"hardest\.bank_q: must be positive"),
    ("amplitude_v = 0.95", "amplitude_v = 0", r"regulated\.amplitude_v: must be positive"),
    ("k_max = 0.7", "k_max = 0.3", r"pair\.k_max: must lie above"),
    ('corner = "ss_hot"', 'corner = "nokit_hot"', r"hardest\.corner: unknown corner 'nokit_hot'"),
    ("widths_um = [48, 64, 80, 96]", "widths_um = [48, 62]", r"pair\.widths_um: 62 um is no whole number"),
    ("widths_um = [48, 64, 80, 96]", "widths_um = []", r"pair\.widths_um: empty list"),
    ("turns = [2, 4]", "turns = [2, 3]", r"tank\.turns: 3: inductor3 leaves its outermost turn open"),
    ("turns = [2, 4]", "turns = [2.5]", r"tank\.turns: 2\.5 is not a whole number"),
    ("outer_max_um = 340.0", "outer_max_um = 300.0", r"tank: no candidate of \[2\.0, 4\.0\] turns"),
    ('vref_v = [0.55, 0.6, 0.65, 0.7, 0.75]', 'vref_v = ["low"]', r"bias\.vref_v\[0\]: not a number"),
], ids=["nan", "negative", "zero", "k_range", "corner", "fingers", "empty", "odd_turns", "half_turns", "no_spiral",
        "text"])
def test_bad_target_fails(tmp_path, old, new, match):
    size_fails(tmp_path, match, targets=targets_copy(tmp_path, old, new))


def test_missing_target_fails(tmp_path):
    size_fails(tmp_path, r"targets\.toml: tail\.clamp_a: missing",
               targets=targets_copy(tmp_path, "clamp_a = 2.7e-3", "clamp = 2.7e-3"))


def test_garbled_targets_fail(tmp_path):
    size_fails(tmp_path, r"targets\.toml: \(file\): not TOML", targets=targets_copy(tmp_path, "[pair]", "[pair"))


def test_point_outside_the_tables_fails(tmp_path):
    size_fails(tmp_path, r"l_um: 0\.05 um is below the table's",
               targets=targets_copy(tmp_path, "l_um = 0.13", "l_um = 0.05"))


def test_missing_tables_fail(tmp_path):
    out = tmp_path / "sizes.toml"
    with pytest.raises(KickError, match=r"sg13_lv_nmos_tt\.npz"):
        design.size(out=out, lut=tmp_path / "no_tables", echo=lambda line: None)
    assert not out.exists()


# CHOICE
def test_unreachable_loop_gain_fails(tmp_path):
    size_fails(tmp_path, r"pair\.widths_um: no candidate reaches a hardest loop gain",
               targets=targets_copy(tmp_path, "widths_um = [48, 64, 80, 96]", "widths_um = [16]"))


def test_cmim_matches_the_kit_formula():
    # 10 um x 10 um: 1.5 fF/um2 x 100 um2 plus 40 aF/um x 40 um
    assert design.cmim_f(10) * 1e15 == pytest.approx(151.6, rel=1e-9)
    assert design.cmim_f(10, "wcs") * 1e15 == pytest.approx(166.6, rel=1e-9)
    assert design.cmim_f(10, "bcs") * 1e15 == pytest.approx(136.6, rel=1e-9)


def test_tail_width_from_clamp_and_mirror():
    targets = design.load_targets()
    # 2.7 mA from 50 uA is 54 fingers of 5 um
    assert design.tail_width_um(targets) == pytest.approx(270.0)


# SPIRAL
def spiral_targets(widths, outer_max_um, turns=(2, 4)):
    return {"tank.turns": list(turns), "tank.widths_um": list(widths), "tank.spacing_um": 2.1,
            "tank.outer_max_um": outer_max_um, "tank.l_budget_h": 2.8e-9}


def outer_um(turns, width_um):
    inner = tank.spiral_inner_diameter_for_inductance_m(turns, width_um * 1e-6, 2.1e-6, 2.8e-9)
    return tank.spiral_outer_diameter_m(turns, width_um * 1e-6, 2.1e-6, inner) * 1e6


@pytest.mark.parametrize("widths", [[8.0, 10.0], [10.0, 8.0]])
def test_spiral_of_the_highest_q_is_drawn(widths):
    chosen = design.size_spiral(spiral_targets(widths, 340.0), "targets.toml")
    assert (chosen["tank.turns"], chosen["tank.width_um"]) == (2, 10.0)
    inner = chosen["tank.inner_diameter_um"] * 1e-6
    assert tank.spiral_inductance_wheeler_h(2, 10e-6, 2.1e-6, inner) == pytest.approx(2.8e-9, rel=1e-4)
    q10 = tank.spiral_q(2, 10e-6, 2.1e-6, inner, 5.2e9)
    inner8 = tank.spiral_inner_diameter_for_inductance_m(2, 8e-6, 2.1e-6, 2.8e-9)
    assert q10 > tank.spiral_q(2, 8e-6, 2.1e-6, inner8, 5.2e9)


def test_spiral_just_past_the_outer_diameter_is_not_drawn():
    edge = outer_um(2, 10.0)
    assert design.size_spiral(spiral_targets([8.0, 10.0], edge), "t")["tank.width_um"] == 10.0
    assert design.size_spiral(spiral_targets([8.0, 10.0], edge - 0.01), "t")["tank.width_um"] == 8.0


def test_spiral_width_below_the_pcell_diameter_is_passed_over():
    # at 4 turns, 8 um gives more than 2.8 nH at the PCell's least diameter; 5 um reaches it
    chosen = design.size_spiral(spiral_targets([8.0, 5.0], 340.0, turns=[4]), "t")
    assert (chosen["tank.turns"], chosen["tank.width_um"]) == (4, 5.0)


def test_drawn_spiral_is_the_sized_one():
    sizes = tomllib.loads(design.SIZES.read_text())["tank"]
    chosen = design.size_spiral(design.load_targets(), "targets.toml")
    assert (sizes["turns"], sizes["width_um"], sizes["inner_diameter_um"]) == (
        chosen["tank.turns"], chosen["tank.width_um"], chosen["tank.inner_diameter_um"])
    assert sizes["turns"] % 2 == 0


# SIZES FILE
def test_written_sizes_read_back(tmp_path):
    sizes = tomllib.loads(design.SIZES.read_text())
    assert sizes["command"]["line"].startswith("kick size")
    assert design.SIZES.read_text().startswith("# Written by `kick size`")
    corners, _ = design.load_spec()
    assert set(sizes["predicted"]) == set(corners)
    for values in sizes["predicted"].values():
        assert all(math.isfinite(value) for value in values.values())
    pair = sizes["vco_core"]["pair"]
    assert pair["fingers"] * 2.0 == pytest.approx(pair["w_um"])


def test_toml_value_forms():
    assert design.toml_value(2) == "2"
    assert design.toml_value(2.0) == "2.0"
    assert design.toml_value(1.5e-15) == "1.5e-15"
    assert design.toml_value("ss_hot") == '"ss_hot"'
    assert design.toml_value(math.inf) == "inf"
    assert tomllib.loads("x = " + design.toml_value(0.123456789))["x"] == pytest.approx(0.123457)


# SCHEMATIC AGAINST THE SIZES
def test_schematic_holds_the_sizes():
    assert schematic.differences() == []


def schematic_copy(tmp_path, old, new):
    text = schematic.SCHEMATIC.read_text()
    assert old in text, old
    path = tmp_path / "vco_core.sch"
    path.write_text(text.replace(old, new, 1))
    return path


def test_changed_schematic_size_is_listed(tmp_path):
    pair = tomllib.loads(design.SIZES.read_text())["vco_core"]["pair"]
    old = f"name=M2 l=0.13u w={pair['w_um']:g}u"
    path = schematic_copy(tmp_path, old, "name=M2 l=0.13u w=47u")
    assert schematic.differences(path) == [("M2", "w", "47u", f"{pair['w_um']:g}u")]
    schematic.apply(path)
    assert schematic.differences(path) == []
    # the other lines are kept as written
    assert len(path.read_text().splitlines()) == len(schematic.SCHEMATIC.read_text().splitlines())


def test_missing_instance_is_listed(tmp_path):
    path = schematic_copy(tmp_path, "name=CT ", "name=CTX ")
    assert ("CT", "(instance)", "missing", "in the sizes") in schematic.differences(path)


def test_garbled_schematic_value_fails(tmp_path):
    path = schematic_copy(tmp_path, "name=RF w=0.5e-6", "name=RF w=half")
    with pytest.raises(KickError, match=r"RF\.w: not a number: 'half'"):
        schematic.differences(path)


def test_sizes_with_negative_width_fail(tmp_path):
    text = design.SIZES.read_text()
    path = tmp_path / "sizes.toml"
    path.write_text(re.sub(r"(\[vco_core\.tail\]\n(?:.*\n)*?w_um = )", r"\1-", text, count=1))
    with pytest.raises(KickError, match=r"vco_core\.tail\.w_um: not a positive number"):
        schematic.expected(path)


# VCO_CORE_LOOP BENCH PREDICTIONS
def test_held_params_from_sizes():
    sizes = tomllib.loads(design.SIZES.read_text())
    params = vco_core_loop.held_params(design.SIZES, "ss_hot")
    assert params == {"vtail_hold": sizes["predicted"]["ss_hot"]["vtail_kick_v"],
                      "gneg_predicted_ms": sizes["predicted"]["ss_hot"]["gneg_kick_ms"]}


@pytest.mark.parametrize("old, new, match", [
    (None, None, r"\(file\): missing"),
    ("[predicted.ss_hot]", "[predicted.nokit_hot]", r"predicted\.ss_hot: no prediction"),
    ("gneg_kick_ms = ", "gneg_kick_ms = -", r"predicted\.\w+\.gneg_kick_ms: not a positive number"),
    ("[predicted.ss_hot]", "[predicted.ss_hot", r"\(file\): not TOML"),
], ids=["missing", "corner", "negative", "garbled"])
def test_held_params_bad_input(tmp_path, old, new, match):
    path = tmp_path / "sizes.toml"
    if old is not None:
        path.write_text(design.SIZES.read_text().replace(old, new))
    with pytest.raises(KickError, match=match):
        vco_core_loop.held_params(path, "ss_hot")


def test_compose_puts_title_includes_and_params_first(tmp_path):
    text = vco_core_loop.compose("* title", ["/a/header.spice", "/b/cells.spice"], {"vtail_hold": 0.41, "gneg_predicted_ms": 3.2})
    lines = text.splitlines()
    assert lines[:4] == ["* title", ".include /a/header.spice", ".include /b/cells.spice",
                         ".param vtail_hold=0.41 gneg_predicted_ms=3.2"]
    assert "Vhold xhold.tail 0 {vtail_hold}" in lines
    assert not any(line.startswith("* vco_core_loop bench:") for line in lines)


def test_targets_hold_the_stated_cfix():
    text = (ROOT / "models" / "stated_tank.lib").read_text()
    cfix = re.search(r"^\.subckt stated_tank .*\bcfix=(\d+(?:\.\d+)?)f\b", text, re.MULTILINE)
    assert cfix, "stated_tank sets no cfix in fF"
    assert design.load_targets()["tank.stated_cfix_f"] == pytest.approx(float(cfix.group(1)) * 1e-15, rel=1e-9, abs=0)


def test_tuning_bench_biases_at_the_sized_vref():
    text = (ROOT / "benches" / "tuning.sp").read_text()
    vref = re.search(r"^\.param vref=(\S+)$", text, re.MULTILINE)
    assert vref, "the tuning bench sets no vref"
    assert float(vref.group(1)) == tomllib.loads(design.SIZES.read_text())["vco_core"]["bias"]["vref_v"]


# THE TOOL'S OWN ANSWER
def test_committed_sizes_are_the_tools_output(tmp_path):
    out = tmp_path / "sizes.toml"
    design.size(out=out, echo=lambda line: None)
    assert out.read_text() == design.SIZES.read_text()


def test_halved_pair_at_the_held_tail_misses_the_prediction():
    # the fault pair_width_halved: the predicted KICK figures stay, the pair is halved
    supplies, _ = design.load_spec()
    targets = design.load_targets(corners=supplies)
    sizes = tomllib.loads(design.SIZES.read_text())
    corners = design.tank_corners(supplies, sizes["regulator"]["vddt_v"])
    pair, coupling = sizes["vco_core"]["pair"], sizes["vco_core"]["coupling"]
    for name in ("tt", "ss_hot"):
        predicted = sizes["predicted"][name]
        halved = design.Core(corners[name], targets, design.Candidate(pair["w_um"] / 2, coupling["w_um"],
                                                                      sizes["vco_core"]["bias"]["vref_v"]))
        v_tail = predicted["vtail_kick_v"]
        vdd = corners[name].vdd
        bias = (pair["l_um"], vdd - v_tail, vdd - v_tail, v_tail, pair["w_um"] / 2)
        gm, gds = (halved.table.lookup(quantity, *bias) for quantity in ("gm", "gds"))
        cgs, cgd, cgg = (halved.table.lookup(quantity, *bias) for quantity in ("cgs", "cgd", "cgg"))
        k = design.classc.coupling_factor(halved.c_c, cgs, cgd, cgg - cgs - cgd,
                                          halved.wiring("gate_vss") + halved.wiring("gate_tail"),
                                          halved.wiring("gate_gate"))
        gneg_ms = design.classc.negative_conductance_s(gm, k, gds) * 1e3
        assert gneg_ms < predicted["gneg_kick_ms"] * 0.85, name


# PUSHING THROUGH THE REGULATOR
def test_pushing_row_and_regulator_at_other_supplies_fail(tmp_path):
    # the line sensitivity that carries the pushing is the regulator's from its lowest supply
    size_fails(tmp_path, r"ldo\.vdd_min_v: 1\.1 V, but the pushing row's lowest supply is 1\.08 V",
               targets=targets_copy(tmp_path, "vdd_min_v = 1.08", "vdd_min_v = 1.1"))


def test_written_pushing_is_df_dvddt_times_the_line():
    sizes = tomllib.loads(design.SIZES.read_text())
    for corner, bank in sizes["predicted_bank"].items():
        line = sizes["predicted_ldo"][corner]["line_v_per_v"]
        assert bank["line_v_per_v"] == line
        largest = max(abs(bank["df_dvddt_b0000_mhz_per_v"]), abs(bank["df_dvddt_b1000_mhz_per_v"]))
        assert bank["df_dvddt_mhz_per_v"] == pytest.approx(largest, rel=1e-5)
        assert bank["pushing_mhz_per_v"] == pytest.approx(largest * line, rel=1e-5)


def test_a_vddt_that_never_settles_fails(tmp_path, monkeypatch):
    # a regulator whose divider changes with every pass of the core on its VDDT
    from types import SimpleNamespace

    answers = iter([0.9625, 0.99, 0.9625, 0.99, 0.9625])
    monkeypatch.setattr(design, "choose", lambda *args: (design.Candidate(80.0, 16.0, 0.55), {}))
    monkeypatch.setattr(design, "evaluate", lambda *args: {"corners": {}})
    monkeypatch.setattr(design.ldo_model, "size_regulator",
                        lambda *args: (SimpleNamespace(vddt_v=next(answers)), {}))
    size_fails(tmp_path, r"VDDT did not settle in 4 passes")
