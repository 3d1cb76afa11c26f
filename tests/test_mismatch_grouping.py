import math
import os
import re
import statistics
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FINGERS_DECK = CASES / "mismatch_fingers.sp"
SENSITIVITY_DECK = CASES / "mismatch_sensitivity.sp"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_MISMATCH = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models" / "sg13g2_moslv_mismatch.lib"

# DEVICE IN BOTH DECKS
DEVICE = "sg13g2_lv_nmos"
FINGERS = 16
FINGER_AREA_UM2 = 2.0 * 0.13                    # w=2u l=0.13u

# SAMPLING
SAMPLES = 300
SEED = 1
STANDARD_ERRORS = 3
REPEAT_SAMPLES = 4

MARKS = ("@SEED@", "@SAMPLES@", "@PRINTS@")
KIT_SIGMAS = ("dl", "dw", "delvto", "factuo")


# KIT AND DECKS
def kit_sigmas(path=KIT_MISMATCH, device=DEVICE):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"kit mismatch parameters not found at {path}")
    values = {}
    for line in path.read_text().splitlines():
        match = re.match(r"\s*\.param\s+(\w+)\s*=\s*(\S+)", line, re.IGNORECASE)
        if match:
            values[match.group(1).lower()] = match.group(2)

    sigmas = {}
    for name in KIT_SIGMAS:
        key = f"{device}_{name}_mm"
        if key not in values:
            raise ValueError(f"{path} sets no {key}")
        try:
            sigmas[name] = float(values[key])
        except ValueError:
            raise ValueError(f"{path} gives {key} as {values[key]!r}, not a number") from None
        if not (math.isfinite(sigmas[name]) and sigmas[name] > 0):
            raise ValueError(f"{path} gives {key} as {values[key]!r}, not a positive sigma")
    return sigmas


def fingers_deck(samples, seed, template=FINGERS_DECK):
    template = Path(template)
    if not template.is_file():
        raise FileNotFoundError(f"finger deck not found at {template}")
    text = template.read_text()
    for mark in MARKS:
        if text.count(mark) != 1:
            raise ValueError(f"{template} holds {mark} {text.count(mark)} times, not once")
    if samples < 2:
        raise ValueError(f"a spread needs two samples or more, not {samples}")

    devices = []
    for k in range(1, samples + 1):
        devices += [
            f"Vf{k} df{k} 0 {{vds}}", f"Xf{k} df{k} g 0 0 flat",
            f"Vm{k} dm{k} 0 {{vds}}", f"Xm{k} dm{k} g 0 0 grouped",
        ]
    prints = [f"print i(vf{k}) i(vm{k})" for k in range(1, samples + 1)]
    return (text.replace("@SEED@", str(int(seed)))
            .replace("@SAMPLES@", "\n".join(devices))
            .replace("@PRINTS@", "\n".join(prints)))


def sampled_currents(printed, samples):
    # ngspice reports the drain current negative, because each source has its plus terminal on the drain.
    flat = [-printed[f"i(vf{k})"] for k in range(1, samples + 1)]
    grouped = [-printed[f"i(vm{k})"] for k in range(1, samples + 1)]
    return flat, grouped


# SPREADS AND BANDS
def relative_spread(currents):
    if len(currents) < 2:
        raise ValueError(f"a spread needs two samples or more, not {len(currents)}")
    mean = statistics.fmean(currents)
    if not (math.isfinite(mean) and mean > 0):
        raise ValueError(f"mean drain current {mean} is not a positive number")
    return statistics.stdev(currents) / mean


def predicted_spreads(sensitivities, sigmas, fingers=FINGERS, area_um2=FINGER_AREA_UM2):
    # The kit draws w and l once for each instance and divides the delvto and
    # factuo sigmas by sqrt(m w l), with w l in square micrometres.
    geometry = (sensitivities["s_l"] * sigmas["dl"]) ** 2 + (sensitivities["s_w"] * sigmas["dw"]) ** 2
    local = ((sensitivities["s_vto"] * sigmas["delvto"]) ** 2
             + (sensitivities["s_uo"] * sigmas["factuo"]) ** 2) / area_um2
    return {
        "flat": math.sqrt((geometry + local) / fingers),
        "grouped": math.sqrt(geometry + local / fingers),
    }


def band(predicted, samples, standard_errors=STANDARD_ERRORS):
    # The standard error of a sample standard deviation is sigma / sqrt(2 (n - 1)) for a Gaussian.
    if samples < 2:
        raise ValueError(f"a spread needs two samples or more, not {samples}")
    half = standard_errors / math.sqrt(2 * (samples - 1))
    return predicted * (1 - half), predicted * (1 + half)


def within(value, limits):
    low, high = limits
    return low <= value <= high


def bands_overlap(first, second):
    return first[0] <= second[1] and second[0] <= first[1]


def larger_spread(spreads):
    ranked = sorted(spreads.items(), key=lambda item: item[1], reverse=True)
    if len(ranked) < 2:
        raise ValueError(f"nothing to compare in {spreads}")
    if ranked[0][1] == ranked[1][1]:
        raise ValueError(f"{ranked[0][0]} and {ranked[1][0]} spread equally")
    return ranked[0][0]


# RUNS
@pytest.fixture(scope="module")
def sensitivities(ngspice, tmp_path_factory):
    return ngspice(SENSITIVITY_DECK.read_text(), tmp_path_factory.mktemp("sensitivity"))


@pytest.fixture(scope="module")
def predicted(sensitivities):
    return predicted_spreads(sensitivities, kit_sigmas())


@pytest.fixture(scope="module")
def sampled(ngspice, tmp_path_factory):
    printed = ngspice(fingers_deck(SAMPLES, SEED), tmp_path_factory.mktemp("fingers"))
    flat, grouped = sampled_currents(printed, SAMPLES)
    return {"flat": relative_spread(flat), "grouped": relative_spread(grouped)}


# HAND CALCULATION
def test_finger_copy_matches_kit_line(sensitivities):
    assert sensitivities["kit_difference"] == pytest.approx(0, abs=1e-9)


def test_kit_sigmas_read():
    sigmas = kit_sigmas()
    assert set(sigmas) == set(KIT_SIGMAS)


def test_decks_hold_calculated_sizes():
    fingers = FINGERS_DECK.read_text()
    sizes = re.findall(r"(?:sg13_lv_nmos|\.subckt finger d g s b) w=(\S+) l=(\S+)",
                       fingers + SENSITIVITY_DECK.read_text())
    assert sizes and set(sizes) == {("2u", "0.13u")}
    assert len(re.findall(r"^X\d+ d g s b sg13_lv_nmos ", fingers, re.MULTILINE)) == FINGERS + 1
    assert len(re.findall(rf"^X\d+ d g s b sg13_lv_nmos .* m={FINGERS}$", fingers, re.MULTILINE)) == 1


def test_predicted_bands_apart(predicted):
    assert not bands_overlap(band(predicted["flat"], SAMPLES), band(predicted["grouped"], SAMPLES))


# SAMPLED SPREADS
def test_flat_spread_in_band(sampled, predicted):
    limits = band(predicted["flat"], SAMPLES)
    assert within(sampled["flat"], limits), (sampled["flat"], limits)


def test_grouped_spread_in_band(sampled, predicted):
    limits = band(predicted["grouped"], SAMPLES)
    assert within(sampled["grouped"], limits), (sampled["grouped"], limits)


def test_grouped_spread_larger(sampled):
    assert larger_spread(sampled) == "grouped", sampled


# REPEATABILITY
def test_same_seed_repeats(ngspice, tmp_path):
    first = ngspice(fingers_deck(REPEAT_SAMPLES, SEED), tmp_path / "first")
    second = ngspice(fingers_deck(REPEAT_SAMPLES, SEED), tmp_path / "second")
    assert first == second


def test_other_seed_differs(ngspice, tmp_path):
    first = ngspice(fingers_deck(REPEAT_SAMPLES, SEED), tmp_path / "first")
    other = ngspice(fingers_deck(REPEAT_SAMPLES, SEED + 1), tmp_path / "other")
    assert first.keys() == other.keys()
    assert all(first[name] != other[name] for name in first)


# HELPERS AT THEIR LIMITS
@pytest.mark.parametrize("flat, grouped, larger", [(1.46, 2.03, "grouped"), (2.03, 1.46, "flat")])
def test_larger_spread_either_order(flat, grouped, larger):
    assert larger_spread({"flat": flat, "grouped": grouped}) == larger
    assert larger_spread({"grouped": grouped, "flat": flat}) == larger


def test_larger_spread_just_apart():
    assert larger_spread({"flat": 2.03e-2 * (1 + 1e-12), "grouped": 2.03e-2}) == "flat"


def test_equal_spreads_fail():
    with pytest.raises(ValueError, match="spread equally"):
        larger_spread({"flat": 2.03e-2, "grouped": 2.03e-2})


def test_band_edges():
    low, high = band(1.0, SAMPLES)
    assert within(low, (low, high)) and within(high, (low, high))
    assert not within(low * (1 - 1e-9), (low, high))
    assert not within(high * (1 + 1e-9), (low, high))


@pytest.mark.parametrize("first, second", [((1.0, 2.0), (2.0 + 1e-9, 3.0)), ((2.0 + 1e-9, 3.0), (1.0, 2.0))])
def test_bands_just_apart(first, second):
    assert not bands_overlap(first, second)


@pytest.mark.parametrize("first, second", [((1.0, 2.0), (2.0, 3.0)), ((2.0, 3.0), (1.0, 2.0))])
def test_bands_touching_overlap(first, second):
    assert bands_overlap(first, second)


def test_band_needs_two_samples():
    with pytest.raises(ValueError, match="two samples"):
        band(1.0, 1)


# BAD INPUT
def test_missing_deck_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="finger deck"):
        fingers_deck(REPEAT_SAMPLES, SEED, template=tmp_path / "missing.sp")


def test_deck_without_marks_fails(tmp_path):
    template = tmp_path / "unmarked.sp"
    template.write_text(FINGERS_DECK.read_text().replace("@SAMPLES@", ""))
    with pytest.raises(ValueError, match="@SAMPLES@"):
        fingers_deck(REPEAT_SAMPLES, SEED, template=template)


def test_garbled_deck_fails(ngspice, tmp_path):
    text = fingers_deck(REPEAT_SAMPLES, SEED)
    with pytest.raises(RuntimeError, match="ngspice"):
        ngspice(text[: len(text) // 2], tmp_path / "run")


def test_missing_sample_fails():
    printed = {"i(vf1)": -1e-3, "i(vm1)": -1e-3}
    with pytest.raises(KeyError):
        sampled_currents(printed, 2)


def test_missing_kit_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="kit mismatch parameters"):
        kit_sigmas(PDK_ROOT / "nokit" / "libs.tech" / "ngspice" / "models" / KIT_MISMATCH.name)


def test_garbled_kit_value_fails(tmp_path):
    text = KIT_MISMATCH.read_text()
    garbled = tmp_path / KIT_MISMATCH.name
    garbled.write_text(re.sub(r"(sg13g2_lv_nmos_dl_mm\s*=\s*)(\S+)", r"\g<1>\g<2>x", text))
    assert garbled.read_text() != text
    with pytest.raises(ValueError, match="sg13g2_lv_nmos_dl_mm"):
        kit_sigmas(garbled)


def test_missing_kit_parameter_fails(tmp_path):
    cut = tmp_path / KIT_MISMATCH.name
    cut.write_text("\n".join(line for line in KIT_MISMATCH.read_text().splitlines() if "nmos_factuo" not in line))
    with pytest.raises(ValueError, match="sets no sg13g2_lv_nmos_factuo_mm"):
        kit_sigmas(cut)


@pytest.mark.parametrize("currents", [[1e-3], [-1e-3, -1.1e-3], [float("nan"), 1e-3]])
def test_garbled_currents_fail(currents):
    with pytest.raises(ValueError):
        relative_spread(currents)
