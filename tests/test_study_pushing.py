import importlib.util
from pathlib import Path

import numpy as np
import pytest

from kick.errors import KickError
from kick.spec import Corner

ROOT = Path(__file__).resolve().parents[1]
TT = Corner("tt", "tt", 1.2, 27.0)
STEP_NS = 0.001


@pytest.fixture(scope="module")
def study():
    spec = importlib.util.spec_from_file_location("study_pushing", ROOT / "scripts" / "study_pushing.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture
def netlists(tmp_path):
    paths = []
    for name in ("vco", "inductor3", "stated_tank"):
        path = tmp_path / f"{name}.spice"
        path.write_text("* empty\n")
        paths.append(path)
    return paths[:1], paths[1:]


def waves(study, frequencies_ghz, vddt_v, start_ns=40.0, end_ns=60.0, amplitude_v=1.0, vddt0_v=None):
    """Three copies oscillating at their own frequencies on a steady VDDT each, sampled every picosecond."""
    time_ns = np.arange(start_ns, end_ns + STEP_NS / 2, STEP_NS)
    out = {}
    for index, copy in enumerate(study.COPIES):
        positive, negative = study.TANKS[copy]
        half = 0.5 * amplitude_v * np.sin(2 * np.pi * frequencies_ghz[index] * time_ns + 0.3 * index)
        out[positive], out[negative] = 0.6 + half, 0.6 - half
        out[study.VDDT[copy]] = np.full_like(time_ns, vddt_v[index])

    # the operating point as a sample at t = 0, well before the first window
    if vddt0_v is not None:
        time_ns = np.concatenate([[0.0], time_ns])
        for index, copy in enumerate(study.COPIES):
            for node in study.TANKS[copy]:
                out[node] = np.concatenate([[0.6], out[node]])
            out[study.VDDT[copy]] = np.concatenate([[vddt0_v[index]], out[study.VDDT[copy]]])
    return time_ns, out


# DECK
def test_deck_holds_b3_and_runs_long(study, netlists):
    cells, models = netlists
    text = study.deck(TT, netlists=cells, models=models)
    assert "Vb3 b3 0 0" in text and "pwl(0 0 {82n+skew}" not in text
    assert text.count(".control") == 1 and "tran 10p 300n 0 1.6p" in text and "tran 10p 114n" not in text
    assert f"write {study.RAW} vpl vnl vpn vnn vph vnh xlow.xvco.vddt xnom.xvco.vddt xhigh.xvco.vddt" in text
    assert "meas tran" not in text
    for path in cells + models:
        assert text.count(f".include {path}") == 1
    assert ".param vdd=1.2" in text and "Xhigh vhigh" in text and text.rstrip().endswith(".end")
    assert text.index(".param vdd=1.2") < text.index(f".include {cells[0]}") < text.index("Vlow vlow")


def test_bench_without_vb3_fails(study, netlists, tmp_path):
    cells, models = netlists
    bench = tmp_path / "pushing.sp"
    lines = (ROOT / "benches" / "pushing.sp").read_text().splitlines()
    bench.write_text("\n".join(line for line in lines if not line.startswith("Vb3 ")) + "\n")
    with pytest.raises(KickError, match="Vb3"):
        study.deck(TT, bench, cells, models)


def test_missing_netlist_fails(study, netlists, tmp_path):
    cells, models = netlists
    with pytest.raises(KickError, match="missing"):
        study.deck(TT, netlists=[tmp_path / "none.spice"], models=models)


# WINDOWS
def test_slopes_against_hand(study):
    time_ns, data = waves(study, (5.000, 5.001, 5.002), (0.960, 0.961, 0.962), vddt0_v=(0.950, 0.954, 0.956))
    (row,) = study.analyse(time_ns, data)
    assert row["window_ns"] == "40-60"
    assert row["f_nom_ghz"] == pytest.approx(5.001, rel=1e-7)
    # 1 MHz over each 0.12 V step of the supply, 2 MHz over 2 mV of VDDT
    assert row["slope_low_mhz_per_v"] == pytest.approx(1 / 0.12, rel=1e-3)
    assert row["slope_high_mhz_per_v"] == pytest.approx(1 / 0.12, rel=1e-3)
    assert row["step_low_mv"] == pytest.approx(1.0) and row["step_high_mv"] == pytest.approx(1.0)
    assert row["dfdvddt_mhz_per_v"] == pytest.approx(1000.0, rel=1e-3)
    assert row["vddt_nom_v"] == pytest.approx(0.961, rel=1e-9)
    assert (row["vddt0_low_v"], row["vddt0_nom_v"], row["vddt0_high_v"]) == (0.950, 0.954, 0.956)
    # operating-point steps of 4 and 2 mV carry 1000 MHz/V to 4/0.12 and 2/0.12 MHz/V
    assert row["composed_low_mhz_per_v"] == pytest.approx(4 / 0.12, rel=1e-3)
    assert row["composed_high_mhz_per_v"] == pytest.approx(2 / 0.12, rel=1e-3)


@pytest.mark.parametrize("vddt_v, frequencies_ghz, low_mv, high_mv", [
    ((0.950, 0.960, 0.962), (5.010, 5.000, 4.998), 10.0, 2.0),
    ((0.960, 0.962, 0.972), (5.002, 5.000, 4.990), 2.0, 10.0),
])
def test_unequal_steps_keep_their_sign(study, vddt_v, frequencies_ghz, low_mv, high_mv):
    # the frequency falls by 1 MHz for every mV of VDDT
    time_ns, data = waves(study, frequencies_ghz, vddt_v)
    (row,) = study.analyse(time_ns, data)
    assert row["step_low_mv"] == pytest.approx(low_mv) and row["step_high_mv"] == pytest.approx(high_mv)
    assert row["slope_low_mhz_per_v"] == pytest.approx(-low_mv / 0.12, rel=1e-3)
    assert row["slope_high_mhz_per_v"] == pytest.approx(-high_mv / 0.12, rel=1e-3)
    assert row["dfdvddt_mhz_per_v"] == pytest.approx(-1000.0, rel=1e-3)


def test_consecutive_windows_to_the_end(study):
    time_ns, data = waves(study, (5.0, 5.0, 5.0), (0.96, 0.961, 0.962), start_ns=0.0, end_ns=100.0)
    rows = study.analyse(time_ns, data)
    assert [row["window_ns"] for row in rows] == ["40-60", "60-80", "80-100"]


def test_dead_copy_fails(study):
    # 0.08 V of differential swing never reaches the 0.1 V level
    time_ns, data = waves(study, (5.0, 5.001, 5.002), (0.96, 0.961, 0.962), amplitude_v=0.08)
    with pytest.raises(KickError, match="fewer than 3"):
        study.analyse(time_ns, data)


def test_two_crossings_fail(study):
    time_ns, data = waves(study, (5.0, 5.001, 5.002), (0.96, 0.961, 0.962))
    for node in ("vph", "vnh"):
        data[node][time_ns > 40.45] = 0.6
    with pytest.raises(KickError, match="copy high: 40-60 ns: 2 rising"):
        study.analyse(time_ns, data)


def test_short_run_fails(study):
    time_ns, data = waves(study, (5.0, 5.001, 5.002), (0.96, 0.961, 0.962), end_ns=55.0)
    with pytest.raises(KickError, match="before a window"):
        study.analyse(time_ns, data)


# RAW FILE
def test_missing_raw_fails(study, tmp_path):
    with pytest.raises(KickError, match="missing"):
        study.read_waves(tmp_path / "pushing.raw")


def test_unreadable_raw_fails(study, tmp_path):
    path = tmp_path / "pushing.raw"
    path.write_text("not a raw file\n")
    with pytest.raises(KickError, match="not readable"):
        study.read_waves(path)
