import importlib.util
from pathlib import Path

import pytest

from kick.errors import KickError
from kick.spec import Corner

ROOT = Path(__file__).resolve().parents[1]
TT = Corner("tt", "tt", 1.2, 27.0)


@pytest.fixture(scope="module")
def study():
    spec = importlib.util.spec_from_file_location("study_ldo", ROOT / "scripts" / "study_ldo.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def output(study, skip=()):
    return "\n".join(f"{name} = {index + 1.5:e}" for index, name in enumerate(study.FIGURES) if name not in skip)


def test_deck_writes_the_wave_once(study, tmp_path):
    netlist = tmp_path / "ldo.spice"
    netlist.write_text(".subckt ldo VDD VDDA VREF PON VDDT VSENSE VSS\n.ends\n")
    text = study.deck(TT, netlist)
    assert text.count(f"wrdata {study.WAVE} v(vddt_t)") == 1
    assert text.index("print vddt_error_mv dip_mv") < text.index("wrdata")
    assert ".param vdd=1.2" in text and f".include {netlist}" in text


def test_deck_without_its_anchor_fails(study, tmp_path):
    netlist = tmp_path / "ldo.spice"
    netlist.write_text("* empty\n")
    bench = tmp_path / "ldo.sp"
    bench.write_text((ROOT / "benches" / "ldo.sp").read_text().replace("print vddt_error_mv dip_mv", "print dip_mv"))
    with pytest.raises(KickError, match="not found once"):
        study.deck(TT, netlist, bench)


def test_missing_netlist_fails(study, tmp_path):
    with pytest.raises(KickError, match="missing"):
        study.deck(TT, tmp_path / "none.spice")


def test_figures_read(study):
    values = study.read_figures(output(study), "run")
    assert values["vddt_error_mv"] == pytest.approx(1.5)
    assert values["i_vdda_ua"] == pytest.approx(len(study.FIGURES) + 0.5)


@pytest.mark.parametrize("name", ["dip_mv", "noise_nv_1mhz"])
def test_missing_figure_fails(study, name):
    with pytest.raises(KickError, match=name):
        study.read_figures(output(study, skip=(name,)), "run")


def test_garbled_wave_fails(study, tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("2.9e-06 0.96\n3.0e-06 volts\n")
    with pytest.raises(KickError, match="line 2"):
        study.read_wave(path)
    path.write_text("\n")
    with pytest.raises(KickError, match="no samples"):
        study.read_wave(path)


def test_dip_against_hand(study):
    # 0.960 V before the step, 0.830 V at the lowest, so 130 mV whichever side of the minimum comes first
    rows = [(2.8, 0.961), (2.9, 0.960), (3.0, 0.950), (3.02, 0.830), (3.1, 0.900), (3.5, 0.958)]
    assert study.dip_of(rows) == pytest.approx(130.0)
    rows = [(2.9, 0.960), (3.0, 0.900), (3.05, 0.880), (3.3, 0.830), (3.5, 0.950)]
    assert study.dip_of(rows) == pytest.approx(130.0)


def test_dip_without_samples_after_the_step_fails(study):
    with pytest.raises(KickError, match="both sides"):
        study.dip_of([(2.8, 0.96), (2.9, 0.96)])
