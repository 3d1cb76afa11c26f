import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from kick import cli, design, lut, verify
from kick.errors import KickError
from kick.spec import load_corners

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "verify"
TABLES = ROOT / "build" / "lut"
LIMITS = ROOT / "signoff" / "vco.limits.toml"
PAST = 1.001                                    # just past a tolerance
INSIDE = 0.999                                  # just inside it

REL = verify.Tolerance(0.10, True, "on the test figure", "Made up for the test.")
ABS = verify.Tolerance(0.05, False, "on the test margin", "Made up for the test.")


def made(predicted, compared, tolerance=REL, key=("relation", "figure", "tt"), unit="V", failure=None):
    return verify.Check(*key, unit, tolerance, "run_tt", predicted, compared, failure)


# COMPARISON
@pytest.mark.parametrize("tolerance, predicted", [(REL, 10.0), (REL, -2.5), (ABS, -0.5), (ABS, 0.3)])
@pytest.mark.parametrize("sign", [1, -1])
def test_a_case_just_past_the_tolerance_misses_on_either_side(tolerance, predicted, sign):
    step = tolerance.limit * (abs(predicted) if tolerance.relative else 1.0)
    inside = made(predicted, predicted + sign * INSIDE * step, tolerance)
    past = made(predicted, predicted + sign * PAST * step, tolerance)
    assert inside.status == verify.PASS
    assert past.status == verify.MISS
    # the error keeps its sense: above the prediction is positive
    assert math.copysign(1, past.error) == sign and math.copysign(1, inside.error) == sign


def test_errors_are_relative_to_the_predicted_magnitude_or_absolute():
    assert made(10.0, 12.0).error == pytest.approx(0.2, abs=1e-12)
    assert made(-10.0, -12.0).error == pytest.approx(-0.2, abs=1e-12)
    assert made(-0.5, -0.4, ABS).error == pytest.approx(0.1, abs=1e-12)
    assert made(-0.4, -0.5, ABS).error == pytest.approx(-0.1, abs=1e-12)


def test_a_zero_or_infinite_prediction_misses_unless_equal():
    assert made(0.0, 1e-6).status == verify.MISS
    assert made(0.0, 0.0).status == verify.PASS
    assert made(math.inf, 1.0).status == verify.MISS
    assert made(1.0, math.inf).status == verify.MISS


@pytest.mark.parametrize("predicted, compared, failure", [
    (1.0, None, None), (None, 1.0, None), (1.0, math.nan, None), (math.nan, 1.0, None),
    (1.0, 1.0, "tuning_tt failed: ngspice failed"),
])
def test_a_check_without_both_figures_never_passes(predicted, compared, failure):
    item = made(predicted, compared, failure=failure)
    assert item.error is None and item.status == verify.FAILED


def test_a_figure_that_raises_marks_the_check_failed():
    def unmeasured():
        raise verify.Unmeasured("run_tt printed no q_array")

    def bad_input():
        raise KickError("sizes.toml", "hardest.f_ghz", "missing")

    item = verify.check("relation", "figure", "tt", "", REL, "run_tt", lambda: 1.0, unmeasured)
    assert item.status == verify.FAILED and "printed no q_array" in item.failure
    item = verify.check("relation", "figure", "tt", "", REL, "run_tt", bad_input, lambda: 1.0)
    assert item.status == verify.FAILED and item.failure.startswith("prediction:")
    assert verify.check("relation", "figure", "tt", "", REL, "run_tt", lambda: 1.0, lambda: 1.05).status == verify.PASS


def test_a_failed_run_gives_no_figure():
    failed = verify.Figures("tuning_tt", dict(output=None, failure="ngspice failed: Error: no such vector", cpu=1.0,
                                              wall=1.0))
    with pytest.raises(verify.Unmeasured, match="tuning_tt failed"):
        failed["swing_min_v"]
    with pytest.raises(verify.Unmeasured, match="did not run"):
        verify.Figures("tuning_tt", None)["swing_min_v"]
    done = verify.Figures("tuning_tt", dict(output="swing_min_v = 1.25e+00\n", failure=None, cpu=1.0, wall=1.0))
    assert done["swing_min_v"] == 1.25
    with pytest.raises(verify.Unmeasured, match="printed no i_core_ma"):
        done["i_core_ma"]


# LISTING
def test_a_listed_miss_is_accepted():
    verdict = verify.reconcile([made(10.0, 20.0), made(10.0, 10.5, key=("relation", "other", "tt"))],
                               {"relation/figure/tt": "A reason of more than five words."})
    assert verdict.ok and [item.key for item in verdict.listed] == ["relation/figure/tt"]


def test_a_miss_not_listed_fails():
    verdict = verify.reconcile([made(10.0, 20.0)], {})
    assert not verdict.ok and [item.key for item in verdict.unlisted] == ["relation/figure/tt"]


def test_a_listed_entry_that_no_longer_misses_fails():
    verdict = verify.reconcile([made(10.0, 10.5)], {"relation/figure/tt": "A reason of more than five words."})
    assert not verdict.ok and verdict.stale[0][2] == "passes now"
    verdict = verify.reconcile([made(10.0, 10.5)], {"relation/figure/ss_hot": "A reason of more than five words."})
    assert not verdict.ok and verdict.stale[0][2] == "names no check of this run"


def test_a_failed_run_fails_even_when_listed():
    listed = {"relation/figure/tt": "A reason of more than five words."}
    for failure in ("run failed", None):
        item = made(10.0, None if failure is None else 20.0, failure=failure)
        verdict = verify.reconcile([item], listed)
        assert not verdict.ok and verdict.failed == [item] and not verdict.stale


def test_two_checks_with_one_key_are_refused():
    with pytest.raises(KickError, match="two checks share"):
        verify.reconcile([made(1.0, 1.0), made(2.0, 2.0)], {})


def test_the_misses_file_reads_keys_and_reasons():
    listed = verify.load_misses(CASES / "misses_good.toml")
    assert list(listed) == ["capacitor_array/q_paper/tt", "amplitude_bound/amplitude/vb_0.90"]
    assert listed["capacitor_array/q_paper/tt"].startswith("Eq. 1 adds")
    assert verify.load_misses(CASES / "misses_empty.toml") == {}


@pytest.mark.parametrize("name, field", [
    ("misses_garbled.toml", "(file)"), ("misses_no_reason.toml", "miss[0].reason"),
    ("misses_short_reason.toml", "miss[0].reason"), ("misses_bad_key.toml", "miss[0].key"),
    ("misses_duplicate.toml", "miss[1].key"), ("misses_extra_field.toml", "miss[0].until"),
    ("misses_unknown_table.toml", "misses"), ("misses_missing.toml", "(file)"),
])
def test_a_garbled_or_missing_misses_file_fails(name, field):
    with pytest.raises(KickError) as error:
        verify.load_misses(CASES / name)
    assert error.value.field == field and name in error.value.source


def test_the_command_fails_on_a_bad_misses_file_and_writes_nothing(tmp_path, capsys):
    out = tmp_path / "doc.rst"
    code = cli.main(["verify", "--misses", str(CASES / "misses_garbled.toml"), "--out", str(out),
                     "--folder", str(tmp_path / "runs")])
    assert code == 2 and not out.exists() and not (tmp_path / "runs").exists()
    assert "misses_garbled.toml: (file): not TOML" in capsys.readouterr().err


@pytest.mark.parametrize("ok, code", [(True, 0), (False, 1)])
def test_the_exit_status_follows_the_verdict(monkeypatch, ok, code):
    monkeypatch.setattr(verify, "verify", lambda *args, **kwargs: ok)
    assert cli.main(["verify"]) == code


# DOCUMENT
def test_the_document_holds_each_check_and_each_miss_with_its_reason():
    listed = {"capacitor_array/q_paper/tt": "Eq. 1 adds the losses of parallel branches in series.",
              "capacitor_array/q_small_bit/tt": "An entry that no longer misses."}
    checks = [made(20.0, 41.46, verify.Q_ARRAY, ("capacitor_array", "q_paper", "tt"), ""),
              made(42.1, 41.46, verify.Q_ARRAY, ("capacitor_array", "q_weighted", "tt"), ""),
              made(-0.5, -0.56, verify.MARGIN, ("capacitor_array", "q_large_bit", "tt"), "V"),
              made(34.7, 34.4, verify.Q_ARRAY, ("capacitor_array", "q_small_bit", "tt"), ""),
              made(1.0, None, verify.Q_ARRAY, ("capacitor_array", "q_large_bit", "ss_hot"), "",
                   "cap_array_ss_hot failed: ngspice failed")]
    verdict = verify.reconcile(checks, listed)
    section = dict(title="Capacitor-array Q", text=["A paragraph."], checks=checks)
    runs = [verify.Run("run_tt", "* deck", "tt", "AC", "cap_array.sp")]
    results = {"run_tt": dict(output="", failure=None, cpu=1.25, wall=1.3)}
    text = verify.render([section], verdict, listed, runs, results, dict(intro=["Intro."], runs=["Runs."]),
                         "kick verify")
    lines = text.splitlines()
    assert lines[0].startswith(".. Written by ``kick verify`` (src/kick/verify.py)")

    def row(start):
        words = start.split()
        return next(line.split() for line in lines if line.split()[:len(words)] == words)

    assert row("Q by the paper's Eq. 1") == ["Q", "by", "the", "paper's", "Eq.", "1", "tt", "20", "41.46", "run_tt",
                                             "+107", "%", "10", "%", "miss,", "listed"]
    assert row("Q by the weighted form")[-5:] == ["-1.52", "%", "10", "%", "pass"]
    assert row("Q of the large bit (V)  tt") == ["Q", "of", "the", "large", "bit", "(V)", "tt", "-0.5", "-0.56",
                                                 "run_tt", "-0.06", "V", "0.05", "V", "miss,", "not", "listed"]
    assert row("Q of the large bit  ss_hot")[-4:] == ["--", "10", "%", "failed"]
    assert row("run_tt")[-2:] == ["1.2", "done"]

    # the misses, each with its reason, the stale entry and the failed check
    assert "``capacitor_array/q_paper/tt``" in lines
    assert "   Eq. 1 adds the losses of parallel branches in series." in lines
    assert lines[lines.index("``capacitor_array/q_large_bit/tt``") + 4] == "   Not listed in design/verify_misses.toml."
    stale = lines.index("``capacitor_array/q_small_bit/tt``")
    assert "passes now" in lines[stale + 2]
    failed = lines.index("``capacitor_array/q_large_bit/ss_hot``")
    assert lines[failed + 2] == "   No figure, because cap_array_ss_hot failed: ngspice failed."
    assert "exits with 1" in text


def test_rst_tables_line_up():
    lines = verify.rst_table(["Figure", "Point"], [["g_neg (mS)", "ss_hot"], ["k", "tt"]])
    rule = lines[0]
    assert lines[2] == rule and lines[-1] == rule and len(lines) == 6
    starts = [i for i, c in enumerate(rule) if c == "=" and (i == 0 or rule[i - 1] == " ")]
    assert starts == [0, 12]
    assert lines[3][starts[1]:].startswith("ss_hot") and lines[4][starts[1]:].startswith("tt")


# ENVELOPE AND SETTLING
@pytest.mark.parametrize("tau_ns", [0.5, 1.0, 2.0])
def test_growth_time_constant_of_a_growing_sine(tau_ns):
    time_s = np.arange(0, 40e-9, 1e-12)
    wave = 1e-4 * np.exp(time_s / (tau_ns * 1e-9)) * np.sin(2 * math.pi * 4.4e9 * time_s + 0.3)
    wave = np.clip(wave, -1, 1)
    tau = verify.growth_time_constant(time_s, wave, 2e-3, 50e-3)
    assert tau * 1e9 == pytest.approx(tau_ns, rel=0.01)


def test_growth_time_constant_refuses_a_decay_and_a_small_wave():
    time_s = np.arange(0, 20e-9, 1e-12)
    decaying = 0.1 * np.exp(-time_s / 2e-9) * np.sin(2 * math.pi * 4.4e9 * time_s)
    with pytest.raises(verify.Unmeasured):
        verify.growth_time_constant(time_s, decaying, 2e-3, 50e-3)
    small = 1e-3 * np.sin(2 * math.pi * 4.4e9 * time_s)
    with pytest.raises(verify.Unmeasured, match="never reached"):
        verify.growth_time_constant(time_s, small, 2e-3, 50e-3)


def test_envelope_finds_each_half_cycle_peak():
    time_s = np.arange(0, 2e-9, 1e-13)
    times, peaks = verify.envelope(time_s, 0.5 * np.sin(2 * math.pi * 2e9 * time_s + 0.1))
    assert len(peaks) == 7 and np.allclose(peaks, 0.5, rtol=1e-4)
    assert np.allclose(np.diff(times), 0.25e-9, atol=2e-13)


@pytest.mark.parametrize("sign", [1, -1])
def test_a_swing_that_still_moves_is_no_figure(sign):
    high = 1.0
    assert verify.settled_swing(high, -0.99, high * (1 + sign * INSIDE * verify.SETTLED)) == 0.99
    with pytest.raises(verify.Unmeasured, match="not settled"):
        verify.settled_swing(high, -0.99, high * (1 + sign * PAST * verify.SETTLED))
    # a dying oscillation counts as no oscillation
    assert verify.settled_swing(2e-4, -1e-4, 4e-4) == 1e-4


def test_amplitude_windows_end_each_step():
    points, windows, stop = verify.amplitude_schedule()
    assert stop == verify.KICK_NS + len(verify.VB_STEPS_V) * verify.STEP_NS
    assert [vb for vb, *_ in windows] == list(verify.VB_STEPS_V)
    for (vb, start, end, early), index in zip(windows, range(len(windows))):
        assert end == verify.KICK_NS + (index + 1) * verify.STEP_NS
        assert end - start == verify.WINDOW_NS and start - early == verify.WINDOW_NS
        assert (end, f"{vb:g}") in points and (end - verify.STEP_NS + verify.EDGE_NS, f"{vb:g}") in points


# INPUTS AND DECKS
def test_templates_fill_every_placeholder_and_refuse_others():
    text = verify.template("inductor.sp", inductor="models/inductor3.lib", width_m="8e-06", spacing_m="2.1e-06",
                           inner_diameter_m="0.00015", turns=3, freq_hz="1e+08")
    assert "nr_r=3" in text and "@" not in text
    with pytest.raises(KickError, match="left unfilled"):
        verify.template("inductor.sp", inductor="x")
    with pytest.raises(KickError, match="no such placeholder"):
        verify.template("inductor.sp", inductor="x", width_m=1, spacing_m=1, inner_diameter_m=1, turns=3,
                        freq_hz=1, corner="tt")


def test_the_netlist_gives_the_pair_width_and_coupling_side():
    widths, couplings = verify.netlist_core(CASES / "core_48.spice")
    assert widths == {"g1": pytest.approx(48.0, abs=1e-9), "g2": pytest.approx(48.0, abs=1e-9)}
    assert couplings == [(pytest.approx(10.0, abs=1e-9),) * 2] * 2
    with pytest.raises(KickError, match="not a number"):
        verify.netlist_core(CASES / "core_bad_width.spice")
    with pytest.raises(KickError, match="two coupling capacitors"):
        verify.netlist_core(CASES / "core_no_coupling.spice")
    with pytest.raises(KickError, match="missing"):
        verify.netlist_core(CASES / "core_missing.spice")


def test_a_netlist_or_sizes_file_out_of_step_is_refused():
    with pytest.raises(KickError) as error:
        verify.context(CASES / "sizes_wide.toml", TABLES, CASES / "core_48.spice")
    assert error.value.field == "pair on g1" and "64 um" in error.value.message
    with pytest.raises(KickError) as error:
        verify.context(CASES / "sizes_stale.toml", TABLES, CASES / "core_48.spice")
    assert error.value.field == "predicted.tt.gneg_kick_ms"


def test_the_stated_tuning_deck_takes_vref_seed_and_extra_measurements(monkeypatch):
    corners = load_corners(LIMITS)
    ctx = SimpleNamespace(candidate=SimpleNamespace(vref_v=0.575), corners=corners, netlist=CASES / "core_48.spice",
                          sizes_path=Path("design/sizes.toml"))
    run = verify.tuning_run(ctx, "ss_hot")
    lines = run.deck.splitlines()
    assert lines[0].startswith("* stated tuning at ss_hot")
    assert ".param vref=0.575" in lines and not any(line.startswith(".param vref=0.5") and line != ".param vref=0.575"
                                                    for line in lines)
    assert lines[lines.index(".control") + 1:lines.index(".control") + 3] == ["setseed 1", "reset"]
    assert "meas tran vgd_p max vgd_p_wave from=60n to=85n" in lines
    assert lines.index("print vgd_p vgd_n vp_max vn_max") < lines.index(".endc")
    assert any(line.endswith("cornerMOSlv.lib mos_ss") for line in lines) and ".temp 125" in lines
    monkeypatch.setattr(verify, "STATED_TUNING", CASES / "tuning_no_vref.sp")
    with pytest.raises(KickError, match="found 0 times"):
        verify.tuning_run(ctx, "ss_hot")


# ONE DECK AGAINST A CALCULATION
def cmim_f(side_um):
    """cap_cmim at the typical corner: 1.5 fF/um2 of area and 40 aF/um of perimeter."""
    return 1.5e-15 * side_um ** 2 + 40e-18 * 4 * side_um


def test_capacitor_array_deck_at_tt_against_a_calculation(tmp_path):
    corners = load_corners(LIMITS)
    table = lut.load("sg13_lv_nmos", "tt", folder=TABLES)
    ctx = SimpleNamespace(corners=corners, tables={"tt": table})
    run = verify.array_run(ctx, "tt")
    result = verify.run_deck(run.name, run.deck, tmp_path / run.name)
    assert result["failure"] is None and 0 < result["cpu"] < 20
    checks = {item.key: item for item in verify.array_checks(ctx, {run.name: result}) if item.point == "tt"}
    figures = verify.Figures(run.name, result)

    # calculation: each bit two cap_cmim in series with the switch's channel resistance at V_DS = 0
    omega = 2 * math.pi * 4.4e9
    admittance, loss_sum, c_sum, weighted = 0j, 0.0, 0.0, 0.0
    for name, (side, fingers) in verify.ARRAY_BITS.items():
        v_node = figures[f"v_{name}"]
        assert abs(v_node) < 1e-3                   # the switch's nodes sit at VSS
        r_on = 1 / table.lookup("gds", 0.13, 1.2 - v_node, 0.0, v_node, 2.0 * fingers)
        c = cmim_f(side) / 2
        admittance += 1 / (r_on + 1 / (1j * omega * c))
        loss_sum += omega * r_on * c
        c_sum += c
        weighted += omega * r_on * c * c
        bit = checks[f"capacitor_array/q_{name}_bit/tt"]
        assert bit.predicted == pytest.approx(1 / (omega * r_on * c), rel=1e-9)
        assert bit.compared == pytest.approx(1 / (omega * r_on * c), rel=0.1)
    exact = admittance.imag / admittance.real
    paper, form = checks["capacitor_array/q_paper/tt"], checks["capacitor_array/q_weighted/tt"]
    assert paper.predicted == pytest.approx(1 / loss_sum, rel=1e-9)
    assert form.predicted == pytest.approx(c_sum / weighted, rel=1e-9)
    assert form.predicted == pytest.approx(exact, rel=0.005)
    assert figures["q_array"] == pytest.approx(exact, rel=0.05)
    assert paper.status == verify.MISS and form.status == verify.PASS


def test_a_deck_that_ngspice_refuses_is_a_failed_run(tmp_path):
    result = verify.run_deck("broken", "* broken deck\nQ1 a b c nomodel\n.control\nop\nprint v(a)\n.endc\n.end\n",
                             tmp_path / "broken")
    assert result["output"] is None and result["failure"]
    item = verify.check("relation", "figure", "tt", "V", REL, "broken", lambda: 1.0,
                        lambda: verify.Figures("broken", result)["v(a)"])
    assert item.status == verify.FAILED


# ARITHMETIC OF THE COMPARISONS ON MADE-UP FIGURES
def printed(**values):
    return dict(output="".join(f"{name} = {value:.9e}\n" for name, value in values.items()), failure=None, cpu=0.1,
                wall=0.1)


def test_gneg_checks_take_the_held_copy_with_its_sign():
    corners = load_corners(LIMITS)
    kick = dict(gneg_s=4.0e-3, k=0.65, gm_s=14e-3, gds_s=0.9e-3, vtail_v=0.56)
    ctx = SimpleNamespace(corners={"tt": corners["tt"]}, kicks={"tt": kick})
    results = {"gneg_tt": printed(vtail_free=0.57, f_res=5.2e9, g_held=-4.2e-3, k_held=0.66)}
    checks = {item.figure: item for item in verify.gneg_checks(ctx, results)}
    assert (checks["gneg"].predicted, checks["gneg"].compared) == (pytest.approx(4.0, abs=0), pytest.approx(4.2))
    assert checks["gneg"].error == pytest.approx(0.05, abs=1e-9)
    assert checks["r_neg"].predicted == pytest.approx(-2 / (0.65 * 14e-3 - 0.9e-3), rel=1e-12)
    assert checks["r_neg"].compared == pytest.approx(-1 / 4.2e-3, rel=1e-12)
    assert checks["k"].error == pytest.approx(0.01 / 0.65, rel=1e-9)
    assert checks["vtail"].error == pytest.approx(0.01, abs=1e-9) and checks["vtail"].status == verify.PASS


def test_table_checks_take_central_differences():
    corners = load_corners(LIMITS)
    table = lut.load("sg13_lv_nmos", "tt", folder=TABLES)
    ctx = SimpleNamespace(corners=corners, kicks={"tt": dict(vtail_v=0.5)}, targets={"pair.l_um": 0.13},
                          candidate=SimpleNamespace(pair_w_um=80.0), tables={"tt": table})
    results = {"table_tt": printed(i_c=1.4e-3, i_gp=1.47e-3, i_gn=1.33e-3, i_dp=1.405e-3, i_dn=1.396e-3)}
    checks = {item.figure: item for item in verify.table_checks(ctx, results)}
    step = 2 * verify.DIFFERENCE_V
    assert checks["id"].compared == pytest.approx(1.4, rel=1e-9)
    assert checks["gm"].compared == pytest.approx(0.14e-3 / step * 1e3, rel=1e-9)
    assert checks["gds"].compared == pytest.approx(0.009e-3 / step * 1e3, rel=1e-9)
    assert checks["gm"].predicted == pytest.approx(table.lookup("gm", 0.13, 0.7, 0.7, 0.5, 80.0) * 1e3, rel=1e-12)


def test_amplitude_step_margin_and_bound_from_the_waveform_extremes():
    from kick import design

    corners = load_corners(LIMITS)
    targets = design.load_targets(corners=corners)
    table = lut.load("sg13_lv_nmos", "tt", folder=TABLES)
    core = design.Core(corners["tt"], targets, design.Candidate(80.0, 16.0, 0.55), table)
    kick = core.kick()
    ctx = SimpleNamespace(corners=corners, tables={"tt": table}, cores={"tt": core}, kicks={"tt": kick},
                          targets=targets)
    value = dict(vd_high=1.9, vd_low=-1.89, vd_early=1.895, vp_min=0.26, vp_max=2.14, vn_min=0.27, vn_max=2.15,
                 g1_min=0.25, g1_max=1.50, g2_min=0.26, g2_max=1.52, tail=0.37, i_pair=2.44e-3)
    figures = verify.Figures("amplitude_tt", printed(**{f"s0_{name}": number for name, number in value.items()}))
    step = verify.amplitude_step(ctx, figures, 0, 0.9)

    # calculation: each device's drain minimum against its gate maximum less V_th
    k_run = ((1.50 - 0.25) / (2.15 - 0.27) + (1.52 - 0.26) / (2.14 - 0.26)) / 2
    vth1 = table.lookup("vth", 0.13, 1.50 - 0.37, 0.0, 0.37)
    vth2 = table.lookup("vth", 0.13, 1.52 - 0.37, 0.0, 0.37)
    margin, vth = min((0.26 - 1.50 + vth1, vth1), (0.27 - 1.52 + vth2, vth2))
    assert step["swing_sim"] == pytest.approx(1.89, abs=0)
    assert step["margin_sim"] == pytest.approx(margin, abs=1e-12) and margin < 0
    assert step["k_sim"] == pytest.approx(k_run, rel=1e-12)
    assert step["bound_sim"] == pytest.approx(0.945 + margin / (1 + k_run), rel=1e-12)
    assert step["margin_pred"] == pytest.approx((1.2 - 0.945) - (0.9 + kick["k"] * 0.945 - vth), abs=1e-12)
    assert step["i_sim"] == pytest.approx(2.44, rel=1e-9)


# REGULATOR
def test_the_netlist_gives_the_pass_width():
    # 37 grouped fingers of 5 um and one finger with drain and source the other way round
    assert verify.netlist_pass_um(CASES / "ldo_pass.spice") == pytest.approx(190.0, abs=1e-9)
    with pytest.raises(KickError, match="not a number"):
        verify.netlist_pass_um(CASES / "ldo_pass_bad_width.spice")
    with pytest.raises(KickError, match="no sg13_lv_pmos between VDD and VDDT"):
        verify.netlist_pass_um(CASES / "ldo_no_pass.spice")
    with pytest.raises(KickError, match="missing"):
        verify.netlist_pass_um(CASES / "ldo_missing.spice")


def test_the_ldo_deck_puts_the_bench_behind_the_corner(tmp_path):
    # the regulator stands on the corner's VDD, the tank's decks on VDDT
    corners = load_corners(LIMITS)
    ctx = SimpleNamespace(corners=design.tank_corners(corners, 0.9625), supplies=corners,
                          ldo_netlist=CASES / "ldo_pass.spice")
    lines = verify.ldo_run(ctx, "ss_hot").deck.splitlines()
    bench = (ROOT / "benches" / "ldo.sp").read_text().splitlines()
    assert lines[0].startswith("* ldo bench at ss_hot")
    assert ".param vdd=1.08" in lines and ".temp 125" in lines and ".param ibias_scale=0.9" in lines
    assert f".include {CASES / 'ldo_pass.spice'}" in lines
    assert bench[0] not in lines and lines[-len(bench) + 1:] == bench[1:]


def test_ldo_checks_pair_each_figure_with_its_prediction():
    corners = load_corners(LIMITS)
    predicted = dict(gate_1v08_v=0.39, line_v_per_v=0.02, pm_light_deg=70.0, pm_clamp_deg=90.0, ugf_light_mhz=10.0,
                     ugf_clamp_mhz=12.0, noise_nv_1mhz=16.0, i_vdda_ua=200.0)
    ctx = SimpleNamespace(corners={"tt": corners["tt"]}, size=lambda dotted, positive=False: 0.9625,
                          predicted_ldo=lambda corner, name: predicted[name])
    # the light load's margin above the clamp's in the run, the other way round in the prediction
    results = {"ldo_tt": printed(vddt_1v08_v=0.9606, gate_1v08_v=0.40, line_v_per_v=0.027, pm_light_deg=95.0,
                                 pm_clamp_deg=78.0, ugf_light_mhz=9.0, ugf_clamp_mhz=12.0, noise_nv_1mhz=17.0,
                                 i_vdda_ua=199.0)}
    checks = {item.figure: item for item in verify.ldo_checks(ctx, results)}
    assert checks["vddt"].error == pytest.approx(-1.9e-3, abs=1e-9) and checks["vddt"].status == verify.PASS
    assert checks["gate"].error == pytest.approx(0.01, abs=1e-9)
    assert checks["line"].error == pytest.approx(0.35) and checks["line"].status == verify.MISS
    assert checks["pm_light"].error == pytest.approx(25.0) and checks["pm_light"].status == verify.MISS
    assert checks["pm_clamp"].error == pytest.approx(-12.0) and checks["pm_clamp"].status == verify.PASS
    assert checks["ugf_light"].error == pytest.approx(-0.1)
    assert {item.status for item in verify.ldo_checks(ctx, {})} == {verify.FAILED}
