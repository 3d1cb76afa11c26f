import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "grouping"
SCRIPT = ROOT / "scripts" / "group_extracted.py"

spec = importlib.util.spec_from_file_location("group_extracted", SCRIPT)
grouping = importlib.util.module_from_spec(spec)
spec.loader.exec_module(grouping)


@pytest.fixture(scope="module")
def kit():
    return grouping.read_kit_mos(grouping.kit_models_folder())


def device_lines(text):
    """Instance name to its tokens, for every X or M line."""
    lines = {}
    for line in text.splitlines():
        if line[:1] in "XxMm":
            tokens = line.split()
            lines[tokens[0]] = tokens
    return lines


def count_of(tokens):
    counts = [token for token in tokens if token.startswith("m=")]
    assert len(counts) <= 1, f"{tokens[0]} carries {counts}"
    return int(counts[0][2:]) if counts else 1


def grouped(kit, name):
    text, _, _ = grouping.group(CASES / f"{name}.spice", kit)
    return text, device_lines(text)


# KIT DEVICES
def test_kit_mos_devices_and_parameters(kit):
    assert {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"} <= set(kit)
    assert {"w", "l", "ng", "m", "ad", "as", "pd", "ps", "pre_layout"} <= kit["sg13_lv_nmos"]
    assert "cap_cmim" not in kit and "rppd" not in kit


def test_missing_kit_fails(tmp_path):
    with pytest.raises(grouping.GroupError, match="kit model file not found"):
        grouping.read_kit_mos(tmp_path / "nokit")


# EACH SIZE, NET AND MODEL KEEPS ITS OWN LINE
def test_one_size_apart_stays_apart(kit):
    text, lines = grouped(kit, "sizes")
    assert count_of(lines["X1"]) == 3                          # X2 and X15 (2e-6, 130n) are the same device
    assert "X2" not in lines and "X15" not in lines
    for alone in ["X3", "X4", "X5", "X6", "X7", "X8", "X9", "X10", "X11", "X12", "X13", "X14"]:
        assert alone in lines, f"{alone} was merged"
        assert count_of(lines[alone]) == 1
        assert not any(token.startswith("m=") for token in lines[alone])


def test_lone_finger_kept_as_written(kit):
    text, _ = grouped(kit, "sizes")
    source = (CASES / "sizes.spice").read_text().splitlines()
    assert [line for line in source if line.startswith("X14 ")][0] in text.splitlines()


def test_fingers_counted_in_the_line_and_comment(kit):
    text, _ = grouped(kit, "sizes")
    assert "* 3 fingers: X1 X2 X15" in text.splitlines()


# DRAIN AND SOURCE IN EITHER ORDER
def test_swapped_fingers_group_with_areas_exchanged(kit):
    text, lines = grouped(kit, "orientation")
    assert count_of(lines["X1"]) == 3                          # X2 swapped with its areas, X4 on two lines
    assert lines["X1"][1:4] == ["A", "G", "B"]
    assert "ad=0.68p" in lines["X1"] and "as=0.38p" in lines["X1"]
    assert "X2" not in lines and "X4" not in lines


def test_swapped_nets_without_swapped_areas_stay_apart(kit):
    _, lines = grouped(kit, "orientation")
    assert count_of(lines["X3"]) == 1


def test_counts_already_given_add_up(kit):
    _, lines = grouped(kit, "counted")
    assert count_of(lines["X1"]) == 3
    assert "X2" not in lines


# OTHER LINES ARE KEPT
def test_other_devices_never_take_a_count(kit):
    text, lines = grouped(kit, "others")
    source = (CASES / "others.spice").read_text().splitlines()
    body = text.splitlines()
    for line in source[1:]:
        assert line in body, f"{line!r} was changed"
    for name in ["X1", "X2", "X3", "X4", "X5", "X6", "M7", "M8"]:
        assert not any(token.startswith("m=") for token in lines[name])


def test_wiring_kept_in_real_extraction_form(kit):
    text, _ = grouped(kit, "orientation")
    assert "Cw0 A B 1.5e-15" in text.splitlines()


def test_first_line_says_grouped(kit):
    text, _ = grouped(kit, "sizes")
    first = text.splitlines()[0]
    assert grouping.MAGIC_MARK in first and grouping.GROUPED_MARK in first


# BAD INPUT STOPS AND WRITES NOTHING
BAD = {
    "garbled_nodes": r"garbled_nodes\.spice:4: X2 has 3 nodes",
    "garbled_value": r"garbled_value\.spice:4: l=0\.1\.3u on X2 is not a number",
    "garbled_order": r"garbled_order\.spice:4: 'VSS' after the parameters of X2",
    "unknown_parameter": r"unknown_parameter\.spice:4: unknown parameter nrd on X2",
    "not_magic": r"not_magic\.spice:1: not a Magic extraction",
    "missing": r"missing\.spice: cannot read",
}


@pytest.mark.parametrize("name", list(BAD))
def test_bad_input_fails_and_writes_nothing(tmp_path, capsys, name):
    target = tmp_path / "out" / "grouped.spice"
    status = grouping.main([str(CASES / f"{name}.spice"), str(target)])
    assert status == 1
    assert re.search(BAD[name], capsys.readouterr().err)
    assert not target.parent.exists()


def test_bad_input_leaves_old_output_alone(tmp_path):
    target = tmp_path / "grouped.spice"
    target.write_text("older\n")
    assert grouping.main([str(CASES / "garbled_nodes.spice"), str(target)]) == 1
    assert target.read_text() == "older\n"
    assert list(tmp_path.iterdir()) == [target]


def test_grouped_file_is_never_grouped_again(tmp_path):
    once = tmp_path / "once.spice"
    assert grouping.main([str(CASES / "sizes.spice"), str(once)]) == 0
    with pytest.raises(grouping.GroupError, match="already grouped"):
        grouping.group(once, grouping.read_kit_mos(grouping.kit_models_folder()))


def test_copy_with_kit_missing_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert grouping.main([str(CASES / "sizes.spice"), str(tmp_path / "out.spice")]) == 1
    assert "kit model file not found" in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()


def test_script_runs_from_the_shell(tmp_path):
    target = tmp_path / "grouped.spice"
    result = subprocess.run([sys.executable, str(SCRIPT), str(CASES / "sizes.spice"), str(target)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "15 kit MOS lines into 13" in result.stdout
