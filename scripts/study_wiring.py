#!/usr/bin/env python3
import argparse
import csv
import importlib.util
import resource
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from kick import simulate
from kick.design import load_spec
from kick.errors import KickError
from kick.project import project_root
from kick.spec import number, pick_corner, read_toml, walk

ROOT = project_root()
CELLS = [ROOT / "build" / "extracted-grouped" / f"{cell}.spice" for cell in ("vco_core", "cap_bank", "ldo")]
TOP = ROOT / "build" / "extracted-grouped" / "vco.spice"
MODELS = [ROOT / "models" / "inductor3.lib", ROOT / "models" / "stated_tank.lib"]
INCLUDES = [*MODELS, *CELLS, TOP]
SIZES = ROOT / "design" / "sizes.toml"
LOOP_BENCH = ROOT / "benches" / "vco_core_loop.py"
OUT = ROOT / "build" / "study" / "wiring"
TABLE = "wiring.csv"
GENERATOR = "scripts/study_wiring.py"
DEFAULT_CORNER = "tt"

COPIES = ("cells", "vco")
DIFFERENCE = "vco-cells"
# ngspice keeps a measure to 7 significant digits, so the crossing times resolve the frequency over
# 50 cycles to about 50 kHz, well below the wiring's shift.
CYCLES = 50
THRESHOLD_V = 0.1                               # as the tuning bench, above what the noise source alone crosses
ROUNDING_NS = 1e-6                              # of a printed time in seconds, taken to ns


@dataclass(frozen=True)
class Point:
    code: str                                   # B3..B0
    vtune_v: float
    start_ns: float
    end_ns: float

    @property
    def name(self):
        return f"b{self.code}_vt{round(10 * self.vtune_v):02d}"

    @property
    def label(self):
        return f"{self.code}/{self.vtune_v:.1f}"


# 1111 and 1.0 V from the start, 0000 from 72 ns, VTUNE 0.2 V from 99 ns
POINTS = (Point("1111", 1.0, 60.0, 72.0), Point("0000", 1.0, 87.0, 99.0), Point("0000", 0.2, 129.0, 141.0))
MEASURES = ("t1", "t2", "high", "low", "i")

FIELDS = ("corner", "copy", *(f"f_{point.name}_ghz" for point in POINTS), *(f"swing_{point.name}_v" for point in POINTS),
          *(f"i_{point.name}_ma" for point in POINTS), "f_res_ghz", "r_p_ohm", "loop_gain")

# TRANSIENT
TRANSIENT = """* wiring study at {corner}: the cells and the extracted vco in one transient, fed as the tuning bench
{header}
{includes}
.param vref={vref}
* Each corner of the sources sits half a step off the 10 ps grid of the tank's noise source, as in the
* tuning bench: a corner within rounding of a noise step stopped the transient with a timestep of 1e-24 s.
.param skew=5p

* SUPPLIES AND BIAS
Vsup vdd 0 {{vdd}}
Vref vref 0 {{vref}}
Vtoff toff 0 0
* the sequencer's ramp of VCBS from KICK (VDDT) to VREF, as a fraction of the way
Vramp ramp 0 pwl(0 0 {{15n+skew}} 0 {{45n+skew}} 1)
Vcode code 0 pwl(0 {{vdd}} {{72n+skew}} {{vdd}} {{72.1n+skew}} 0)
Vtune vtune 0 pwl(0 1.0 {{99n+skew}} 1.0 {{99.1n+skew}} 0.2)

* CELLS
* The stated inductor's tap and the bank's supply sit on the copy's own VDDT.
Vmeter_cells vdd vddc_cells 0
Xldo_cells vddc_cells vdd vref vdd vddt_cells vddt_cells 0 ldo
Xibias_cells vdd ibias_cells reference_current
Bcbs_cells vcbs_cells 0 V = v(vddt_cells) + (v(vref) - v(vddt_cells)) * v(ramp)
Xcore_cells vcbs_cells ibias_cells ictl_cells toff vp_cells vn_cells 0 vco_core
Xind_cells vp_cells vddt_cells vn_cells 0 stated_inductor
Xbank_cells vp_cells vn_cells vtune code code code code vddt_cells vddc_cells 0 cap_bank

* EXTRACTED VCO
Vmeter_vco vdd vddc_vco 0
Xibias_vco vdd ibias_vco reference_current
Bcbs_vco vcbs_vco 0 V = v(xvco.vddt) + (v(vref) - v(xvco.vddt)) * v(ramp)
Xvco vddc_vco vdd 0 vref vdd ibias_vco vcbs_vco ictl_vco toff code code code code vtune vp_vco vn_vco vco
Xnoise_vco vp_vco vn_vco tank_noise

* a start near the regulated point, so that the operating point needs no gmin stepping
.nodeset v(vddt_cells)=0.96 v(xvco.vddt)=0.96

.control
save vp_cells vn_cells vp_vco vn_vco vmeter_cells#branch vmeter_vco#branch
* maximum step T/100 at 6 GHz, as the tuning bench
tran 10p {stop:g}n 0 1.6p
let vd_cells = v(vp_cells) - v(vn_cells)
let vd_vco = v(vp_vco) - v(vn_vco)

* FREQUENCY, SWING AND REGULATOR CURRENT IN EACH WINDOW
{measures}
print {names}
.endc
.end
"""

# AC
AC = """* wiring study at {corner}: admittance across the tank at the KICK point, tail on and off
{header}
{includes}
.param vref={vref}

* SUPPLIES AND BIAS
Vsup vdd 0 {{vdd}}
Vref vref 0 {{vref}}
Vtune vtune 0 1.0

{copies}

* a start near the regulated point, so that the operating point needs no gmin stepping
.nodeset {nodesets}

.control
ac lin 1001 3g 8g

* AT THE RESONANCE OF EACH TAIL-ON COPY
{measures}
print {names}
.endc
.end
"""

# Each copy has its own regulator and reference current, VCBS on its own VDDT and B = 1111.
CELLS_COPY = """* CELLS, TAIL {state}
Xldo_{name} vdd vdd vref vdd vddt_{name} vddt_{name} 0 ldo
Xibias_{name} vdd ibias_{name} reference_current
Xcore_{name} vddt_{name} ibias_{name} ictl_{name} {toff} vp_{name} vn_{name} 0 vco_core
Xind_{name} vp_{name} vddt_{name} vn_{name} 0 stated_inductor
Xbank_{name} vp_{name} vn_{name} vtune vdd vdd vdd vdd vddt_{name} vdd 0 cap_bank
I_{name} vn_{name} vp_{name} dc 0 ac 1"""

VCO_COPY = """* EXTRACTED VCO, TAIL {state}
Xibias_{name} vdd ibias_{name} reference_current
Bcbs_{name} vcbs_{name} 0 V = v(x{name}.vddt)
X{name} vdd vdd 0 vref vdd ibias_{name} vcbs_{name} ictl_{name} {toff} vdd vdd vdd vdd vtune vp_{name} vn_{name} vco
I_{name} vn_{name} vp_{name} dc 0 ac 1"""


def check_includes(includes):
    missing = [str(path) for path in includes if not Path(path).is_file()]
    if missing:
        raise KickError(", ".join(missing), "(file)", "missing, and this study does not build it")


def include_lines(includes):
    return "\n".join(f".include {Path(path).resolve()}" for path in includes)


def transient_names():
    return [f"{kind}_{copy}_{point.name}" for copy in COPIES for point in POINTS for kind in MEASURES]


def transient_deck(corner, vref, includes=INCLUDES, header=None):
    """Both copies through the three points, with the tuning bench's measures printed for each window."""
    check_includes(includes)
    measures = []
    for copy in COPIES:
        for point in POINTS:
            window = f"from={point.start_ns:g}n to={point.end_ns:g}n"
            suffix = f"{copy}_{point.name}"
            measures += [f"meas tran t1_{suffix} when vd_{copy}={THRESHOLD_V:g} rise=1 {window}",
                         f"meas tran t2_{suffix} when vd_{copy}={THRESHOLD_V:g} rise={CYCLES + 1} {window}",
                         f"meas tran high_{suffix} max vd_{copy} {window}",
                         f"meas tran low_{suffix} min vd_{copy} {window}",
                         f"meas tran i_{suffix} avg i(vmeter_{copy}) {window}"]
    return TRANSIENT.format(corner=corner.name, header=(header or simulate.corner_header(corner)).rstrip(),
                            includes=include_lines(includes), vref=f"{vref:g}", stop=POINTS[-1].end_ns,
                            measures="\n".join(measures), names=" ".join(transient_names()))


def ac_copies():
    """Name and TOFF level of the four copies: cells and vco, tail on and off."""
    return [(f"{copy}_{state}", copy, state, "0" if state == "on" else "vdd") for copy in COPIES for state in ("on", "off")]


def ac_names():
    return [f"{kind}_{copy}" for copy in COPIES for kind in ("f_res", "g_on", "g_off")]


def ac_deck(corner, vref, includes=INCLUDES, header=None):
    """Four copies, each driven by 1 A of AC current from VN into VP, so that 1 / V(VP, VN) is its admittance."""
    check_includes(includes)
    copies, nodesets = [], []
    for name, copy, state, toff in ac_copies():
        template = CELLS_COPY if copy == "cells" else VCO_COPY
        copies.append(template.format(name=name, state=state.upper(), toff=toff))
        nodesets.append(f"v(vddt_{name})=0.96" if copy == "cells" else f"v(x{name}.vddt)=0.96")

    measures = []
    for name, copy, state, _ in ac_copies():
        measures.append(f"let y_{name} = 1 / (v(vp_{name}) - v(vn_{name}))")
    for copy in COPIES:
        measures += [f"let b_{copy} = imag(y_{copy}_on)",
                     f"let gon_{copy} = real(y_{copy}_on)",
                     f"let goff_{copy} = real(y_{copy}_off)",
                     f"meas ac f_res_{copy} when b_{copy}=0",
                     f"meas ac g_on_{copy} find gon_{copy} at=f_res_{copy}",
                     f"meas ac g_off_{copy} find goff_{copy} at=f_res_{copy}"]
    return AC.format(corner=corner.name, header=(header or simulate.corner_header(corner)).rstrip(),
                     includes=include_lines(includes), vref=f"{vref:g}", copies="\n\n".join(copies),
                     nodesets=" ".join(nodesets), measures="\n".join(measures), names=" ".join(ac_names()))


# OUTPUT OF A RUN
def read_printed(path, names):
    """The named figures of a run's listing; a missing or garbled line fails naming the listing."""
    path = Path(path)
    if not path.is_file():
        raise KickError(path, "(file)", "missing, ngspice wrote no listing")
    values = simulate.printed(path.read_text(), str(path))
    missing = [name for name in names if name not in values]
    if missing:
        raise KickError(path, missing[0], f"not printed as a number ({len(missing)} of {len(names)} figures missing)")
    return {name: values[name] for name in names}


def transient_figures(values, source="ngspice output"):
    """Frequency (GHz), swing (V) and regulator current (mA) of each copy at each point."""
    figures = {}
    for copy in COPIES:
        row = {}
        for point in POINTS:
            suffix = f"{copy}_{point.name}"
            first, last = values[f"t1_{suffix}"] * 1e9, values[f"t2_{suffix}"] * 1e9
            if not point.start_ns - ROUNDING_NS <= first < last <= point.end_ns + ROUNDING_NS:
                raise KickError(source, f"t1_{suffix}, t2_{suffix}",
                                f"crossings at {first:g} and {last:g} ns lie outside {point.start_ns:g} to {point.end_ns:g} ns")
            row[f"f_{point.name}_ghz"] = CYCLES / (last - first)
            row[f"swing_{point.name}_v"] = min(values[f"high_{suffix}"], -values[f"low_{suffix}"])
            row[f"i_{point.name}_ma"] = values[f"i_{suffix}"] * 1e3
        figures[copy] = row
    return figures


def ac_figures(values, source="ngspice output"):
    """Resonance (GHz), R_p (ohm) from the tail-off copy and loop gain -G_pair / G_tank of each copy."""
    figures = {}
    for copy in COPIES:
        g_on, g_off = values[f"g_on_{copy}"], values[f"g_off_{copy}"]
        if not g_off > 0:
            raise KickError(source, f"g_off_{copy}", f"{g_off:g} S is not a positive tank conductance")
        figures[copy] = dict(f_res_ghz=values[f"f_res_{copy}"] / 1e9, r_p_ohm=1 / g_off, loop_gain=(g_off - g_on) / g_off)
    return figures


# RUNS
def run_deck(kind, corner, vref, folder, includes=INCLUDES, header=None):
    """One deck in its folder: kind "transient" or "ac"; returns its figures by copy and the CPU seconds."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if kind == "transient":
        text, names, figures = transient_deck(corner, vref, includes, header), transient_names(), transient_figures
    else:
        text, names, figures = ac_deck(corner, vref, includes, header), ac_names(), ac_figures
    path = folder / f"wiring_{kind}.sp"
    path.write_text(text)
    listing = folder / f"wiring_{kind}.out"
    listing.unlink(missing_ok=True)

    cpu = timed_run(path, folder)
    return figures(read_printed(listing, names), str(listing)), cpu


def timed_run(path, folder):
    """Runs a deck in its folder; returns the CPU seconds of its ngspice."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    simulate.run(path, folder)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime


def loop_bench():
    spec = importlib.util.spec_from_file_location("vco_core_loop", LOOP_BENCH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def run_loop_bench(corner, folder):
    """The vco_core_loop bench at the corner, for its loop gains."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    bench = loop_bench()
    header = folder / "header.spice"
    header.write_text(simulate.corner_header(corner))
    path = folder / "vco_core_loop.sp"
    path.write_text(bench.compose(f"* vco_core_loop bench at {corner.name}, for the wiring study",
                                  [header, *MODELS, *CELLS], bench.held_params(SIZES, corner.name)))
    cpu = timed_run(path, folder)
    return read_printed(folder / "vco_core_loop.out", ("loop_gain", "loop_gain_nominal", "loop_gain_lowq")), cpu


def run_task(task):
    kind, corner, vref = task
    folder = OUT / corner.name
    if kind == "loop":
        return run_loop_bench(corner, folder / "vco_core_loop")
    return run_deck(kind, corner, vref, folder)


# TABLE
def rows_of(corner_name, transient, ac):
    """A row for each copy and one of the differences, vco less cells."""
    rows = {copy: dict(corner=corner_name, copy=copy, **transient[copy], **ac[copy]) for copy in COPIES}
    difference = dict(corner=corner_name, copy=DIFFERENCE)
    for field in FIELDS[2:]:
        difference[field] = rows["vco"][field] - rows["cells"][field]
    return [rows["cells"], rows["vco"], difference]


def table(rows):
    """The rows as printed, one column for each figure."""
    columns = ([(f"f {point.label}", f"f_{point.name}_ghz", ".5f") for point in POINTS]
               + [(f"swing {point.label}", f"swing_{point.name}_v", ".4f") for point in POINTS]
               + [(f"I {point.label}", f"i_{point.name}_ma", ".4f") for point in POINTS]
               + [("f_res", "f_res_ghz", ".5f"), ("R_p", "r_p_ohm", ".2f"), ("loop gain", "loop_gain", ".4f")])
    lines = [f"{'corner':8s} {'copy':9s}" + "".join(f"{title:>15s}" for title, _, _ in columns)]
    for row in rows:
        lines.append(f"{row['corner']:8s} {row['copy']:9s}" + "".join(f"{row[key]:15{form}}" for _, key, form in columns))
    return lines


def text(value):
    return value if isinstance(value, str) else f"{value:.8g}"


def reference_vref(path=SIZES):
    sizes = read_toml(path)
    return number(path, "vco_core.bias.vref_v", walk(sizes, path, "vco_core.bias.vref_v"), positive=True, allow_zero=False)


def parse(argv=None):
    parser = argparse.ArgumentParser(description="what the top cell's wiring costs: the cells against the extracted vco")
    parser.add_argument("--corner", action="append", help=f"a corner of the signoff file, repeatable (default {DEFAULT_CORNER})")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    if args.jobs < 1:
        raise KickError("--jobs", str(args.jobs), "not a positive count of processes")
    args.corner = list(dict.fromkeys(args.corner or [DEFAULT_CORNER]))
    return args


def main(argv=None):
    args = parse(argv)
    corners, _ = load_spec()
    chosen = [pick_corner(corners, name, "--corner") for name in args.corner]
    vref = reference_vref()
    # a missing netlist fails here rather than in a worker
    for corner in chosen:
        transient_deck(corner, vref)
        ac_deck(corner, vref)

    tasks = [(kind, corner, vref) for corner in chosen for kind in ("transient", "ac", "loop")]
    with ProcessPoolExecutor(max_workers=args.jobs) as pool:
        results = dict(zip(((kind, corner.name) for kind, corner, _ in tasks), pool.map(run_task, tasks)))

    rows = []
    for corner in chosen:
        rows += rows_of(corner.name, results["transient", corner.name][0], results["ac", corner.name][0])
    OUT.mkdir(parents=True, exist_ok=True)
    with open(OUT / TABLE, "w", newline="") as handle:
        handle.write(f"# written by {GENERATOR}, VREF {vref:g} V; {DIFFERENCE} rows hold vco less cells\n")
        writer = csv.DictWriter(handle, fieldnames=FIELDS)
        writer.writeheader()
        writer.writerows({key: text(row[key]) for key in FIELDS} for row in rows)

    # REPORT
    print("f and f_res in GHz, swing in V, I in mA at the VDD pin of the copy's regulator, R_p in ohm")
    for line in table(rows):
        print(line)
    for corner in chosen:
        cells, vco = [row for row in rows if row["corner"] == corner.name][:2]
        shifts = [100 * (vco[f"f_{point.name}_ghz"] / cells[f"f_{point.name}_ghz"] - 1) for point in POINTS]
        shift_ac = 100 * (vco["f_res_ghz"] / cells["f_res_ghz"] - 1)
        print(f"{corner.name}: the vco runs " + ", ".join(f"{value:+.3f}" for value in shifts)
              + f" % against the cells at the three points, {shift_ac:+.3f} % at the AC resonance")
        loop, _ = results["loop", corner.name]
        gap = 100 * (cells["loop_gain"] / loop["loop_gain_nominal"] - 1)
        print(f"{corner.name}: loop gain of the cells {cells['loop_gain']:.4f} (current-driven, tail on against off), "
              f"vco_core_loop bench {loop['loop_gain_nominal']:.4f} with the same spiral (voltage-driven), "
              f"{gap:+.2f} % apart; the bench's loop_gain, with the low-Q spiral, is {loop['loop_gain']:.4f}")
        cpu = sum(results[kind, corner.name][1] for kind in ("transient", "ac", "loop"))
        print(f"{corner.name}: {cpu:.0f} CPU s in ngspice")
    print(f"study_wiring: wrote {OUT / TABLE}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except KickError as error:
        print(f"study_wiring: {error}", file=sys.stderr)
        sys.exit(1)
