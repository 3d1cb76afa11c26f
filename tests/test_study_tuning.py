import importlib.util
import math
import re
from pathlib import Path

import pytest

from kick.errors import KickError
from kick.spec import Corner

ROOT = Path(__file__).resolve().parents[1]
VTUNE = (0.2, 1.0)
TT = Corner("tt", "tt", 1.2, 27.0)


@pytest.fixture(scope="module")
def study():
    spec = importlib.util.spec_from_file_location("study_tuning", ROOT / "scripts" / "study_tuning.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def every_point(study, order, codes_per_run):
    return [point for codes in study.runs(order, codes_per_run) for point in study.schedule(codes, VTUNE)]


def listing(study, points, skip=(), lines=()):
    """ngspice's output for points that all oscillate at 5 GHz with a 1.5 V swing."""
    text = ["No. of Data Rows : 175005"]
    for point in points:
        first = point.start_ns + 0.1
        values = dict(t1=first * 1e-9, t2=(first + 20.0) * 1e-9)
        for kind in ("t1", "t2"):
            text.append(f"{kind}_{point.name}                =  {values[kind]:e}")
        text.append(f"high_{point.name}              =  1.500000e+00 at=  {first * 1e-9:e}")
        text.append(f"low_{point.name}               =  -1.500000e+00 at=  {first * 1e-9:e}")
    text = [line for line in text if line.split()[0] not in skip]
    return "\n".join(text + list(lines)) + "\n"


# SCHEDULE
@pytest.mark.parametrize("order", ["gray", "ascending"])
@pytest.mark.parametrize("codes_per_run", [1, 2, 4, 16])
def test_every_code_at_both_ends_once(study, order, codes_per_run):
    points = every_point(study, order, codes_per_run)
    pairs = sorted((point.code, point.vtune_v) for point in points)
    assert pairs == sorted((code, vt) for code in range(16) for vt in VTUNE)


@pytest.mark.parametrize("codes_per_run", [1, 3, 4, 16])
def test_windows_follow_their_settling(study, codes_per_run):
    for codes in study.runs("gray", codes_per_run):
        points = study.schedule(codes, VTUNE)
        assert points[0].start_ns >= 45.0 + 65.0
        steps = 0
        for previous, point in zip(points[:-1], points[1:]):
            assert point.change_ns >= previous.end_ns
            if point.vtune_v != previous.vtune_v:
                steps += 1
                assert point.start_ns - point.change_ns >= 30.0
            if point.code != previous.code:
                assert point.start_ns - point.change_ns >= 15.0
        assert steps == 1
        for point in points:
            assert point.end_ns - point.start_ns == pytest.approx(25.0)


def test_gray_runs_change_one_bit_at_a_time(study):
    for codes in study.runs("gray", 4):
        for previous, code in zip(codes[:-1], codes[1:]):
            assert bin(previous ^ code).count("1") == 1


def test_one_code_runs_hold_their_code(study):
    text = study.deck(TT, 0.55, [0b1010], VTUNE)
    assert re.search(r"^Vb0 b0 0 0$", text, re.MULTILINE)
    assert re.search(r"^Vb1 b1 0 \{vdd\}$", text, re.MULTILINE)
    # every corner half a noise step after its time; the ramp from KICK on the regulator's VDDT
    assert "Vtune vtune 0 pwl(0 0.2 135.005n 0.2 135.105n 1)" in text
    assert "Vramp ramp 0 pwl(0 0 15.005n 0 45.005n 1)" in text
    assert "Bcbs vcbs 0 V = v(vddt) + (v(vref) - v(vddt)) * v(ramp)" in text
    assert re.search(r"^Xldo vdd vdd vref vdd vddt vddt 0 ldo$", text, re.MULTILINE)
    assert re.search(r"^Xtank vp vddt vn 0 stated_inductor$", text, re.MULTILINE)
    assert "tran 10p 190n 0 1.6p" in text


def test_every_measure_stops_at_its_window(study):
    points = study.schedule([0, 1, 3], VTUNE)
    text = study.deck(TT, 0.55, [0, 1, 3], VTUNE)
    measures = [line for line in text.splitlines() if line.startswith("meas ")]
    assert len(measures) == 4 * len(points)
    for point in points:
        window = f"from={point.start_ns:g}n to={point.end_ns:g}n"
        own = [line for line in measures if line.split()[2].endswith(point.name)]
        assert len(own) == 4 and all(line.endswith(window) for line in own)


def test_codes_per_run_must_be_positive(study):
    with pytest.raises(KickError):
        study.runs("gray", 0)


# OUTPUT
def test_a_clean_listing_gives_every_point(study):
    points = study.schedule([5], VTUNE)
    for frequency, swing, failure in study.read_points(points, listing(study, points)):
        assert failure == ""
        assert frequency == pytest.approx(5.0)
        assert swing == pytest.approx(1.5)


def test_a_missing_output_fails_every_point(study):
    points = study.schedule([5], VTUNE)
    results = study.read_points(points, "", error="ngspice: (program): not on PATH")
    assert all(math.isnan(frequency) and failure for frequency, _, failure in results)


def test_a_missing_line_fails_its_point(study):
    points = study.schedule([5], VTUNE)
    results = study.read_points(points, listing(study, points, skip={"t2_b0101_vthigh"}))
    assert results[0][2] == ""
    assert math.isnan(results[1][0]) and "t2_b0101_vthigh" in results[1][2]


def test_a_garbled_or_repeated_line_fails_its_point(study):
    points = study.schedule([5], VTUNE)
    garbled = listing(study, points, skip={"t1_b0101_vtlow"}, lines=["t1_b0101_vtlow = 6.0e-08xyz"])
    assert "unparsed" in study.read_points(points, garbled)[0][2]
    repeated = listing(study, points, lines=["t1_b0101_vtlow = 6.01e-08"])
    assert "repeated" in study.read_points(points, repeated)[0][2]


def test_a_failed_frequency_reports_the_swing(study):
    points = study.schedule([15], VTUNE)
    text = listing(study, points, skip={"t2_b1111_vtlow", "high_b1111_vtlow"},
                   lines=[" meas tran t2_b1111_vtlow when vd=0.1 rise=101 from=110n to=135n failed!",
                          "high_b1111_vtlow = 4.000000e-03 at= 7.0e-08",
                          "Error: measure  t2_b1111_vtlow  when(WHEN) : out of interval"])
    results = study.read_points(points, text, error="ngspice failed: Error: measure t2_b1111_vtlow")
    frequency, swing, failure = results[0]
    assert math.isnan(frequency) and swing == pytest.approx(0.004)
    assert "101 rising crossings" in failure and "0.004 V" in failure
    assert results[1][2] == ""


def test_crossings_outside_the_window_fail(study):
    points = study.schedule([5], VTUNE)
    text = listing(study, points, skip={"t2_b0101_vtlow"}, lines=["t2_b0101_vtlow = 9.0e-08"])
    assert "outside" in study.read_points(points, text)[0][2]


def test_a_timestep_abort_fails_the_points_after_it(study):
    points = study.schedule([5], VTUNE)
    time_ns = points[0].end_ns + 5.0
    abort = (f'doAnalyses: TRAN:  Timestep too small; time = {time_ns * 1e-9:g}, timestep = 1.25e-20: '
             'trouble with node "xbank.xp0"')
    results = study.read_points(points, listing(study, points, lines=[abort, "run simulation(s) aborted"]),
                                error=f"ngspice failed: {abort}")
    assert results[0][2] == ""
    assert math.isnan(results[1][0])
    assert f"{time_ns:.3f} ns" in results[1][2] and "xbank.xp0" in results[1][2]


def test_another_ngspice_error_fails_every_point(study):
    points = study.schedule([5], VTUNE)
    results = study.read_points(points, listing(study, points, lines=["Error: singular matrix"]))
    assert all("singular matrix" in failure for _, _, failure in results)


# FIGURES
def test_overlap_and_coverage(study):
    assert study.overlap_pct((5.0, 5.2), (5.1, 5.4)) == pytest.approx(100 * 0.1 / 0.3)
    assert study.overlap_pct((5.0, 5.1), (5.2, 5.4)) < 0
    assert study.covers([(5.3, 5.6), (4.8, 5.0), (4.95, 5.35)], 4.888, 5.512)
    assert not study.covers([(4.8, 5.0), (5.05, 5.6)], 4.888, 5.512)
    assert not study.covers([(4.9, 5.6)], 4.888, 5.512)


def test_summary_names_the_smallest_overlap(study):
    rows = []
    for code in range(16):
        high = 5.7 - 0.07 * code
        for frequency in (high, high - 0.1 - (0.05 if code == 7 else 0.0)):
            rows.append(dict(code=code, f_ghz=frequency, swing_v=1.0))
    figures = study.summary(rows, (4.888, 5.512))
    assert figures["pair"] == 6 and figures["covered"] is True
    rows[0]["f_ghz"] = float("nan")
    assert study.summary(rows, (4.888, 5.512))["covered"] is None
