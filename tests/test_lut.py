import json
import math
import os
import shutil
from pathlib import Path

import numpy as np
import pytest

from kick import cli, lut, simulate, sweep
from kick.errors import KickError
from kick.spec import load_corners

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "lut"
# Each pytest-xdist worker sweeps into its own folder, because the module's fixtures empty it.
TABLES = ROOT / "build" / ("lut-test" + (f"-{os.environ['PYTEST_XDIST_WORKER']}"
                                         if "PYTEST_XDIST_WORKER" in os.environ else ""))
NMOS, PMOS = sweep.DEVICES

# Own grid of the tests: the V axes of the full grid, fewer lengths
GRID = sweep.Grid(l_um=(0.13, 0.15, 0.18, 0.2, 0.5), vgs=sweep.FULL.vgs, vds=sweep.FULL.vds,
                  vsb=sweep.FULL.vsb)

# Pair device of the core: 24 fingers of 2 um at 0.13 um, at an on-grid and an off-grid bias
PAIR = {"l_um": 0.13, "fingers": 24}
ON_GRID = (0.7, 0.6, 0.3)                       # V_GS, V_DS, V_SB
DELTA = 0.005                                   # V, finite-difference step
FREQUENCY = 1e6                                 # Hz, AC capacitance run
NOISE_FREQUENCY = 1e10                          # Hz, flicker noise below 0.3 % of the white noise
BOLTZMANN = 1.380649e-23

SECOND = 0.02                                   # table against finite differences, AC and noise runs
SAME = 1e-4                                     # table node against a direct op of the same bias
# Off-grid points (L, V_GS, V_DS, V_SB) and the tolerance of each column there
OFF_GRID = (
    (0.13, 0.71, 0.63, 0.27),                   # the pair near its KICK bias
    (0.13, 0.33, 0.63, 0.27),                   # subthreshold
    (0.13, 1.13, 0.37, 0.05),                   # strong inversion
    (0.5, 0.56, 0.17, 0.43),                    # tail at low V_DS
    (0.16, 0.61, 0.83, 0.13),                   # length between grid points
)
INTERPOLATION = {"id": 0.015, "gm": 0.015, "gmb": 0.015, "sid": 0.015, "gds": 0.05, "vth": 0.002,
                 "cgg": 0.005, "cgs": 0.005, "cgd": 0.01, "cdb": 0.005}


@pytest.fixture(scope="module")
def tt():
    return load_corners(sweep.LIMITS)["tt"]


@pytest.fixture(scope="module")
def tables(tt):
    if TABLES.exists():
        shutil.rmtree(TABLES)
    lines = []
    cpu = sweep.build(sweep.DEVICES, [tt], TABLES, GRID, jobs=2, echo=lines.append)
    return {"cpu": cpu, "lines": lines}


@pytest.fixture(scope="module")
def report():
    lines = []
    yield lines
    TABLES.mkdir(parents=True, exist_ok=True)
    (TABLES / "checks.txt").write_text("\n".join(lines) + "\n")


def table(device, tables):
    return lut.load(device, "tt", TABLES)


class Relative:
    """Equal within a relative tolerance only; pytest.approx adds an absolute 1e-12, which any
    capacitance or noise density meets."""

    def __init__(self, expected, tolerance):
        self.expected = expected
        self.tolerance = tolerance

    def __eq__(self, value):
        return abs(value / self.expected - 1) <= self.tolerance

    def __repr__(self):
        return f"{self.expected:.6g} within {100 * self.tolerance:g} %"


def fails(call, source, field):
    with pytest.raises(KickError) as caught:
        call()
    assert source in caught.value.source, caught.value
    assert caught.value.field == field, caught.value
    return caught.value


# DIRECT NGSPICE RUNS
def sources(device, name, nodes, bias, ac=None):
    """Sources holding one copy at (V_GS, V_DS, V_SB) as magnitudes, with AC 1 on terminal ac."""
    gate, drain, source, bulk = nodes
    vgs, vds, vsb = bias
    pmos = device == PMOS
    rows = []
    for terminal, node, value in (("g", gate, vgs), ("d", drain, vds), ("s", source, 0.0), ("b", bulk, vsb)):
        # turned round for the pmos, and for the nmos bulk, so that each value is a magnitude
        flip = pmos != (terminal == "b")
        plus, minus = ("0", node) if flip else (node, "0")
        excite = " ac 1" if terminal == ac else ""
        rows.append(f"v{terminal}_{name} {plus} {minus} dc {value:.6g}{excite}")
    return rows


def copy(device, name, l_um, bias, fingers=1, ac=None, finger_um=2.0):
    nodes = tuple(f"{terminal}_{name}" for terminal in "gdsb")
    lines = sources(device, name, nodes, bias, ac)
    lines.append(f"x{name} d_{name} g_{name} s_{name} b_{name} {device} w={finger_um:g}u l={l_um:g}u ng=1 "
                 f"m={fingers} {sweep.finger(finger_um)}")
    return lines


def opvars(device, name):
    return [f"let {name}_{var} = @n.x{name}.n{device}[{var}]" for var in sweep.OPVARS]


def direct(device, points, fingers, corner, folder, finger_um=2.0):
    """Columns of one copy for each point, from the op-vars of one op run."""
    lines = [f"direct op {device}", simulate.corner_header(corner)]
    for index, (l_um, vgs, vds, vsb) in enumerate(points):
        lines += copy(device, f"p{index}", l_um, (vgs, vds, vsb), fingers, finger_um=finger_um)
    lines += [".control", "op"]
    for index in range(len(points)):
        lines += opvars(device, f"p{index}")
        lines.append("print " + " ".join(f"p{index}_{var}" for var in sweep.OPVARS))
    lines += [".endc", ".end", ""]
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "direct.sp"
    deck.write_text("\n".join(lines))
    values = simulate.printed(simulate.run(deck, folder), deck)
    result = []
    for index in range(len(points)):
        row = {}
        for name, (_, opvar_names, _) in sweep.QUANTITIES.items():
            total = sum(values[f"p{index}_{var}"] for var in opvar_names)
            row[name] = abs(total)
        result.append(row)
    return result


def second(device, corner, folder):
    """Finite differences of I_D, AC capacitances and the drain noise of the pair device."""
    l_um, fingers = PAIR["l_um"], PAIR["fingers"]
    vgs, vds, vsb = ON_GRID
    steps = {"c": (0, 0, 0), "gp": (DELTA, 0, 0), "gn": (-DELTA, 0, 0), "dp": (0, DELTA, 0),
             "dn": (0, -DELTA, 0), "bp": (0, 0, DELTA), "bn": (0, 0, -DELTA)}
    lines = [f"second calculation {device}", simulate.corner_header(corner)]
    for name, (dg, dd, db) in steps.items():
        # the centre copy's gate source is the noise run's input
        lines += copy(device, name, l_um, (vgs + dg, vds + dd, vsb + db), fingers,
                      ac="g" if name == "c" else None)
    for terminal in "gdsb":
        lines += copy(device, f"ac{terminal}", l_um, ON_GRID, fingers, ac=terminal)
    lines += ["hout out 0 vd_c 1", "rout out 0 1", ".control", "op"]
    # the drain terminal current, as a magnitude for either polarity
    for name in steps:
        lines.append(f"let i_{name} = -i(vd_{name})")
    lines += [f"let rg_c = @n.xc.n{device}[rg]", "print " + " ".join(f"i_{name}" for name in steps) + " rg_c"]
    lines += [f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}", f"let omega = 2*pi*{FREQUENCY:g}",
              "let c_gg = -imag(i(vg_acg))/omega", "let c_gd = imag(i(vg_acd))/omega",
              "let c_gs = imag(i(vg_acs))/omega", "let c_db = -imag(i(vd_acb))/omega",
              "print c_gg c_gd c_gs c_db"]
    lines += [f"noise v(out) vg_c lin 1 {NOISE_FREQUENCY:g} {NOISE_FREQUENCY:g}", "setplot noise1",
              "let s_out = onoise_spectrum*onoise_spectrum", "print s_out", ".endc", ".end", ""]
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "second.sp"
    deck.write_text("\n".join(lines))
    values = simulate.printed(simulate.run(deck, folder), deck)

    gm = (values["i_gp"] - values["i_gn"]) / (2 * DELTA)
    gds = (values["i_dp"] - values["i_dn"]) / (2 * DELTA)
    # V_SB up lowers the current
    gmb = (values["i_bn"] - values["i_bp"]) / (2 * DELTA)
    kelvin = corner.temp + 273.15
    # the gate resistance's thermal noise reaches the drain through g_m
    sid = values["s_out"] - 4 * BOLTZMANN * kelvin * values["rg_c"] * gm ** 2
    return {"id": values["i_c"], "gm": gm, "gds": gds, "gmb": gmb, "cgg": values["c_gg"],
            "cgd": values["c_gd"], "cgs": values["c_gs"], "cdb": values["c_db"], "sid": sid}


@pytest.fixture(scope="module")
def seconds(tt, tables):
    folder = TABLES / "second"
    return {device: second(device, tt, folder / device) for device in sweep.DEVICES}


@pytest.fixture(scope="module")
def off_grid(tt, tables):
    folder = TABLES / "direct"
    return {device: direct(device, OFF_GRID, PAIR["fingers"], tt, folder / f"{device}_off")
            for device in sweep.DEVICES}


@pytest.fixture(scope="module")
def on_grid(tt, tables):
    folder = TABLES / "direct"
    # the second point has V_GS below V_DS, so swapped axes would show
    points = ((0.13,) + ON_GRID, (0.5, 0.45, 1.1, 0.1))
    return {device: direct(device, points, PAIR["fingers"], tt, folder / f"{device}_on")
            for device in sweep.DEVICES}


def width(fingers=PAIR["fingers"]):
    return fingers * sweep.REFERENCE["w_um"]


# TABLE FILES
def test_runs_report_their_cost(tables):
    assert len(tables["lines"]) == 3 + len(sweep.DEVICES)
    assert tables["lines"][0].startswith("kick lut: ngspice-")
    for cpu in tables["cpu"].values():
        assert cpu["ngspice"] > 0 and cpu["python"] > 0, cpu


@pytest.mark.parametrize("device", sweep.DEVICES)
def test_table_names_grid_reference_and_models(tables, device):
    loaded = table(device, tables)
    meta = loaded.meta
    assert meta["reference"]["w_um"] == 2.0 and meta["reference"]["ng"] == 1 and meta["reference"]["m"] == 1
    assert "w=2u ng=1" in meta["reference"]["note"]
    assert meta["corner"]["name"] == "tt" and meta["corner"]["temp"] == 27
    assert any(line.endswith("cornerMOSlv.lib mos_tt") for line in meta["model_lines"])
    assert ".temp 27" in meta["model_lines"]
    for name in sweep.AXES:
        assert np.array_equal(loaded.axes[name], GRID.axis(name)), name
    assert loaded.axes["vgs"][-1] == pytest.approx(1.6) and len(loaded.axes["vgs"]) == 65
    assert meta["quantities"]["cgg"]["opvars"] == ["cgg", "cgsol", "cgdol"]
    assert meta["ngspice"].startswith("ngspice-")


def test_run_folders_hold_one_thread_and_no_raw_files(tables):
    for device in sweep.DEVICES:
        folder = TABLES / "run" / f"{device}_tt"
        assert "set num_threads=1" in (folder / ".spiceinit").read_text()
        deck = (folder / "sweep.sp").read_text()
        assert deck.count(" w=2u l=") == len(GRID.l_um) and deck.count(" ng=1 m=1") == len(GRID.l_um)
        assert not list(folder.glob("*.raw"))


def test_pmos_table_holds_magnitudes(tables):
    loaded = table(PMOS, tables)
    point = loaded.point(0.13, 0.7, 0.6, 0.3, width())
    assert all(value > 0 for value in point.values()), point
    assert 0.3 < point["vth"] < 0.6


# SECOND CALCULATION: FINITE DIFFERENCES, AC AND NOISE RUNS
@pytest.mark.parametrize("device", sweep.DEVICES)
@pytest.mark.parametrize("quantity", ["id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdb", "sid"])
def test_table_against_second_calculation(tables, seconds, report, device, quantity):
    value = table(device, tables).lookup(quantity, PAIR["l_um"], *ON_GRID, width_um=width())
    expected = seconds[device][quantity]
    report.append(f"second {device} {quantity}: table {value:.6g}, second calculation {expected:.6g}, "
                  f"{100 * (value / expected - 1):+.3f} %")
    assert expected > 0
    assert value == Relative(expected, SECOND)


@pytest.mark.parametrize("device", sweep.DEVICES)
def test_ratios_against_second_calculation(tables, seconds, device):
    loaded = table(device, tables)
    got = seconds[device]
    assert loaded.gm_id(PAIR["l_um"], *ON_GRID) == Relative(got["gm"] / got["id"], SECOND)
    assert loaded.ft(PAIR["l_um"], *ON_GRID) == Relative(got["gm"] / (2 * math.pi * got["cgg"]), SECOND)
    assert loaded.intrinsic_gain(PAIR["l_um"], *ON_GRID) == Relative(got["gm"] / got["gds"], SECOND)


# INTERPOLATION AGAINST DIRECT OPERATING POINTS
@pytest.mark.parametrize("device", sweep.DEVICES)
def test_grid_nodes_equal_a_direct_op(tables, on_grid, device):
    loaded = table(device, tables)
    points = ((0.13,) + ON_GRID, (0.5, 0.45, 1.1, 0.1))
    for point, expected in zip(points, on_grid[device]):
        for quantity, value in expected.items():
            got = loaded.lookup(quantity, *point, width_um=width())
            assert got == Relative(value, SAME), (point, quantity)


@pytest.mark.parametrize("device", sweep.DEVICES)
def test_off_grid_points_against_a_direct_op(tables, off_grid, report, device, monkeypatch):
    loaded = table(device, tables)
    misses = []
    for point, expected in zip(OFF_GRID, off_grid[device]):
        errors = {}
        # linear interpolation (two points per axis) is reported beside the cubic one it is measured against
        for stencil in (lut.STENCIL, 2):
            monkeypatch.setattr(lut, "STENCIL", stencil)
            errors[stencil] = {quantity: loaded.lookup(quantity, *point, width_um=width()) / value - 1
                               for quantity, value in expected.items()}
        monkeypatch.undo()
        where = f"{device} L {point[0]:g} V_GS {point[1]:g} V_DS {point[2]:g} V_SB {point[3]:g}"
        for stencil, name in ((lut.STENCIL, "cubic"), (2, "linear")):
            report.append(f"interpolation {name} {where}: "
                          + ", ".join(f"{q} {100 * e:+.3f} %" for q, e in errors[stencil].items()))
        misses += [(point, q, e) for q, e in errors[lut.STENCIL].items() if abs(e) > INTERPOLATION[q]]
    assert not misses


@pytest.mark.parametrize("device", sweep.DEVICES)
def test_vgs_for_current_against_a_direct_op(tables, off_grid, device):
    loaded = table(device, tables)
    l_um, vgs, vds, vsb = OFF_GRID[0]
    current = off_grid[device][0]["id"]
    assert loaded.vgs_for_current(current, l_um, vds, vsb, width()) == pytest.approx(vgs, abs=1e-3)


# The tail is drawn from 5 um fingers, which carry more current per um than the table's 2 um finger
TAIL_POINTS = ((0.5, 0.5, 0.3, 0.0), (0.5, 0.6, 0.3, 0.0), (0.5, 0.8, 0.3, 0.0))
WIDE_FINGER = (1.05, 1.20)                      # I_D per um of a 5 um finger over a 2 um finger


def test_five_um_finger_against_the_table(tt, tables, report):
    folder = TABLES / "direct" / "five_um"
    narrow = direct(NMOS, TAIL_POINTS, 1, tt, folder / "narrow")
    wide = direct(NMOS, TAIL_POINTS, 1, tt, folder / "wide", finger_um=5.0)
    loaded = table(NMOS, tables)
    for point, two, five in zip(TAIL_POINTS, narrow, wide):
        ratio = {name: five[name] / 5.0 / loaded.lookup(name, *point) for name in ("id", "gm", "cgg", "cdb")}
        report.append(f"finger 5 um over table, L {point[0]:g} V_GS {point[1]:g} V_DS {point[2]:g}: "
                      + ", ".join(f"{name} {value:.3f}" for name, value in ratio.items()))
        assert two["id"] / 2.0 == Relative(loaded.lookup("id", *point), SAME)
        assert WIDE_FINGER[0] < ratio["id"] < WIDE_FINGER[1], ratio


def test_width_scales_per_width_quantities_only(tables):
    loaded = table(NMOS, tables)
    for quantity in ("id", "gm", "cgg", "sid"):
        one = loaded.lookup(quantity, 0.13, 0.7, 0.6, 0.3)
        assert loaded.lookup(quantity, 0.13, 0.7, 0.6, 0.3, 48.0) == Relative(48 * one, 1e-12)
    assert loaded.lookup("vth", 0.13, 0.7, 0.6, 0.3, 48.0) == loaded.lookup("vth", 0.13, 0.7, 0.6, 0.3)


def test_lookup_takes_arrays(tables):
    loaded = table(NMOS, tables)
    vgs = np.array([0.3, 0.7, 1.1])
    values = loaded.lookup("gm", 0.13, vgs, 0.6)
    assert values.shape == (3,)
    assert values[1] == loaded.lookup("gm", 0.13, 0.7, 0.6)


# VGS FOR A CURRENT
def test_vgs_for_current_round_trip(tables):
    loaded = table(NMOS, tables)
    for vgs in (0.3125, 0.7, 1.04):
        current = loaded.lookup("id", 0.13, vgs, 0.6, 0.3, 48.0)
        assert loaded.vgs_for_current(current, 0.13, 0.6, 0.3, 48.0) == pytest.approx(vgs, abs=1e-5)


def dipped(tmp_path, tables):
    """nmos table whose I_D first falls with V_GS, as drain leakage makes it at high V_DS."""
    source = TABLES / sweep.table_name(NMOS, "tt")
    with np.load(source) as data:
        arrays = {name: np.array(data[name]) for name in data.files}
    column = arrays["id"][0, :, 12, 3]          # L 0.13, V_DS 0.6, V_SB 0.3
    column[:4] = [4e-9, 2e-9, 1e-9, 3e-9]
    column[4:] = np.maximum(column[4:], 4e-9 * np.arange(2, len(column) - 2))
    target = tmp_path / "dipped"
    target.mkdir()
    np.savez(target / source.name, **arrays)
    return lut.load(NMOS, "tt", target)


def test_vgs_for_current_takes_the_rising_branch(tmp_path, tables):
    loaded = dipped(tmp_path, tables)
    # below I_D at V_GS 0: met on both branches
    low = loaded.vgs_for_current(2.5e-9, 0.13, 0.6, 0.3)
    assert 0.05 < low < 0.075
    # above I_D at V_GS 0: met on the rising branch only
    high = loaded.vgs_for_current(6e-9, 0.13, 0.6, 0.3)
    assert 0.075 < high < 0.1 and high > low


def test_vgs_for_current_outside_the_column(tables):
    loaded = table(NMOS, tables)
    top = loaded.lookup("id", 0.13, 1.6, 0.6, 0.3, 48.0)
    assert loaded.vgs_for_current(top, 0.13, 0.6, 0.3, 48.0) == pytest.approx(1.6, abs=1e-6)
    fails(lambda: loaded.vgs_for_current(top * 1.001, 0.13, 0.6, 0.3, 48.0), "sg13_lv_nmos_tt.npz", "id_a")
    fails(lambda: loaded.vgs_for_current(1e-30, 0.13, 0.6, 0.3, 48.0), "sg13_lv_nmos_tt.npz", "id_a")
    fails(lambda: loaded.vgs_for_current(0.0, 0.13, 0.6, 0.3, 48.0), "sg13_lv_nmos_tt.npz", "id_a")
    fails(lambda: loaded.vgs_for_current(1e-3, 0.13, 0.6, 0.3, -1.0), "sg13_lv_nmos_tt.npz", "width_um")


# POINTS OUTSIDE THE GRID AND BAD INPUT
@pytest.mark.parametrize("axis", sweep.AXES)
def test_each_axis_end_is_inside_and_just_past_it_fails(tables, axis):
    loaded = table(NMOS, tables)
    point = {"l_um": 0.2, "vgs": 0.7, "vds": 0.6, "vsb": 0.3}
    for end, past in ((loaded.axes[axis][0], -1e-6), (loaded.axes[axis][-1], 1e-6)):
        inside = dict(point, **{axis: end})
        assert loaded.lookup("gm", **inside) > 0
        outside = dict(point, **{axis: end + past})
        error = fails(lambda: loaded.lookup("gm", **outside), "sg13_lv_nmos_tt.npz", axis)
        assert "never extrapolated" in error.message


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), "0.7 V", None])
def test_input_that_is_not_a_finite_number(tables, bad):
    loaded = table(NMOS, tables)
    fails(lambda: loaded.lookup("gm", 0.13, bad, 0.6), "sg13_lv_nmos_tt.npz", "vgs")
    fails(lambda: loaded.gm_id(0.13, 0.7, 0.6, bad), "sg13_lv_nmos_tt.npz", "vsb")
    fails(lambda: loaded.lookup("gm", 0.13, 0.7, 0.6, width_um=bad), "sg13_lv_nmos_tt.npz", "width_um")


def test_unknown_quantity_and_width(tables):
    loaded = table(NMOS, tables)
    fails(lambda: loaded.lookup("gamma", 0.13, 0.7, 0.6), "sg13_lv_nmos_tt.npz", "quantity")
    fails(lambda: loaded.lookup("gm", 0.13, 0.7, 0.6, width_um=0.0), "sg13_lv_nmos_tt.npz", "width_um")


def test_ratio_where_the_current_is_zero(tables):
    loaded = table(NMOS, tables)
    fails(lambda: loaded.gm_id(0.13, 0.0, 0.0), "sg13_lv_nmos_tt.npz", "id")


def test_unknown_device_of_another_kit(tables):
    fails(lambda: lut.load("nokit_lv_nmos", "tt", TABLES), "nokit_lv_nmos_tt.npz", "device")


def test_unknown_corner(tables):
    error = fails(lambda: lut.load(NMOS, "tt_nowhere", TABLES), "sg13_lv_nmos_tt_nowhere.npz", "corner")
    assert "ss_hot" in error.message


def test_missing_table_of_a_known_corner(tables):
    fails(lambda: lut.load(NMOS, "ss_hot", TABLES), "sg13_lv_nmos_ss_hot.npz", "(file)")


def test_garbled_table(tmp_path):
    shutil.copy(CASES / "garbled.npz", tmp_path / sweep.table_name(NMOS, "tt"))
    fails(lambda: lut.load(NMOS, "tt", tmp_path), "sg13_lv_nmos_tt.npz", "(file)")


def test_truncated_table(tmp_path, tables):
    data = (TABLES / sweep.table_name(NMOS, "tt")).read_bytes()
    (tmp_path / sweep.table_name(NMOS, "tt")).write_bytes(data[: len(data) // 2])
    fails(lambda: lut.load(NMOS, "tt", tmp_path), "sg13_lv_nmos_tt.npz", "(file)")


def changed(tmp_path, change, device=NMOS, name=None):
    source = TABLES / sweep.table_name(device, "tt")
    with np.load(source) as data:
        arrays = {key: np.array(data[key]) for key in data.files}
    change(arrays)
    path = tmp_path / (name or source.name)
    np.savez(path, **arrays)
    return path


def meta_changed(key, value):
    def change(arrays):
        meta = json.loads(str(arrays["meta"]))
        meta[key] = value
        arrays["meta"] = np.array(json.dumps(meta))
    return change


@pytest.mark.parametrize("change, field", [
    (lambda arrays: arrays["gm"].__setitem__((0, 28, 12, 3), np.nan), "gm"),
    (lambda arrays: arrays["cgd"].__setitem__((1, 3, 4, 0), -1e-15), "cgd"),
    (lambda arrays: arrays.pop("sid"), "sid"),
    (lambda arrays: arrays.__setitem__("gds", arrays["gds"][:, :, :-1, :]), "gds"),
    (lambda arrays: arrays.__setitem__("vgs", arrays["vgs"][::-1].copy()), "vgs"),
    (lambda arrays: arrays.__setitem__("meta", np.array("{not json")), "meta"),
    (meta_changed("kit", "nokit"), "meta.kit"),
    (meta_changed("device", PMOS), "meta.device"),
    (meta_changed("format", 0), "meta.format"),
])
def test_garbled_field(tmp_path, tables, change, field):
    path = changed(tmp_path, change)
    error = fails(lambda: lut.load(NMOS, "tt", tmp_path), str(path), field)
    if field == "gm":
        assert "l_um=0.13, vgs=0.7, vds=0.6, vsb=0.3" in error.message


def test_table_of_another_corner_under_this_name(tmp_path, tables):
    change = meta_changed("corner", {"name": "ss_hot"})
    changed(tmp_path, change)
    fails(lambda: lut.load(NMOS, "tt", tmp_path), "sg13_lv_nmos_tt.npz", "meta.corner.name")


# SWEEP CHECKS
def sweeps_of(value, at):
    """Op-var arrays of a small grid, all 1 but one value at (V_GS index, V_DS index)."""
    grid = sweep.Grid(l_um=(0.13,), vgs=(0.0, 1.6, 0.025), vds=(0.0, 1.6, 0.05), vsb=(0.0,))
    shape = (1, len(grid.axis("vgs")), len(grid.axis("vds")))
    arrays = {var: np.ones(shape) for var in sweep.OPVARS}
    arrays["gds"][(0,) + at] = value
    return [arrays], grid


def test_negative_column_where_the_device_conducts_fails():
    # V_GS 0.4 V and V_DS 0.2 V are the first point of the checked region
    sweeps, grid = sweeps_of(-1.0, (16, 4))
    fails(lambda: sweep.columns(sweeps, grid, "run"), "run", "gds")


def test_negative_column_just_outside_the_checked_region_is_kept_as_magnitude():
    for at in ((15, 4), (16, 3)):
        sweeps, grid = sweeps_of(-1.0, at)
        result = sweep.columns(sweeps, grid, "run")
        assert result["gds"][(0,) + at + (0,)] == Relative(0.5, 1e-12)


def test_nan_from_ngspice_fails():
    sweeps, grid = sweeps_of(np.nan, (0, 0))
    fails(lambda: sweep.columns(sweeps, grid, "run"), "run", "gds")


def test_garbled_and_missing_raw_file(tmp_path):
    fails(lambda: sweep.read_sweep(CASES / "garbled.raw", NMOS, GRID), "garbled.raw", "Plotname")
    fails(lambda: sweep.assemble(tmp_path, NMOS, GRID), "vsb0.raw", "(file)")


def test_raw_file_cut_short(tmp_path, tt):
    grid = sweep.Grid(l_um=(0.13,), vgs=(0.0, 1.0, 0.05), vds=(0.0, 1.0, 0.1), vsb=(0.0,))
    deck = tmp_path / "sweep.sp"
    deck.write_text(sweep.deck(NMOS, tt, grid))
    simulate.run(deck, tmp_path)
    assert sweep.assemble(tmp_path, NMOS, grid)["id"].shape == (1, 21, 11, 1)
    raw = tmp_path / "vsb0.raw"
    raw.write_bytes(raw.read_bytes()[:-800])
    fails(lambda: sweep.assemble(tmp_path, NMOS, grid), "vsb0.raw", "(file)")


def test_failed_run_writes_no_table(tmp_path, tt, monkeypatch):
    grid = sweep.Grid(l_um=(0.13,), vgs=(0.0, 0.1, 0.05), vds=(0.0, 0.1, 0.05), vsb=(0.0,))
    monkeypatch.setattr(sweep, "deck", lambda *args: "broken deck\nx1 a b nokit_lv_nmos\n.end\n")
    fails(lambda: sweep.build([NMOS], [tt], tmp_path, grid, jobs=1, echo=lambda line: None),
          "sweep.sp", "(run)")
    assert not list(tmp_path.glob("*.npz"))


# COMMAND LINE
def test_command_line_with_the_wrong_kit_writes_nothing(tmp_path, capsys):
    out = tmp_path / "lut"
    assert cli.main(["lut", "--limits", str(CASES / "nokit.limits.toml"), "--out", str(out)]) == 2
    message = capsys.readouterr().err
    assert "nokit.limits.toml: kit: 'nokit'" in message
    assert not out.exists()


@pytest.mark.parametrize("option, value", [("--corners", "tt,nowhere"), ("--devices", "nokit_lv_nmos"),
                                           ("--jobs", "0")])
def test_command_line_with_unknown_names_writes_nothing(tmp_path, capsys, option, value):
    out = tmp_path / "lut"
    assert cli.main(["lut", option, value, "--out", str(out)]) == 2
    assert f"command line: {option}:" in capsys.readouterr().err
    assert not out.exists()


# PLOTS
def test_plots_name_their_generator(tmp_path, tables):
    from PIL import Image

    from kick import plot

    loaded = {device: {"tt": table(device, tables)} for device in sweep.DEVICES}
    written = plot.draw(loaded, tmp_path, echo=lambda line: None)
    assert len(written) == len(plot.CHARTS) * len(sweep.DEVICES)
    for path in written:
        with Image.open(path) as image:
            assert image.info["Software"].startswith("kick plot")
            assert "build/lut-test" in image.info["Source"]
            assert image.size[0] > 800


def test_plot_of_a_missing_table_writes_nothing(tmp_path, capsys):
    out = tmp_path / "plots"
    assert cli.main(["plot", "--tables", str(tmp_path / "none"), "--out", str(out)]) == 2
    assert "(file)" in capsys.readouterr().err
    assert not out.exists()
