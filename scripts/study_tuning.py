#!/usr/bin/env python3
import argparse
import csv
import math
import re
import resource
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from kick import bank, simulate
from kick.design import load_spec, row_bound
from kick.errors import KickError
from kick.spec import read_toml

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "study" / "tuning"
PLOT = ROOT / "doc" / "tuning_coverage.png"
NETLISTS = [ROOT / "build" / "extracted-grouped" / f"{cell}.spice" for cell in ("vco_core", "cap_bank", "ldo")]
MODELS = [ROOT / "models" / "inductor3.lib", ROOT / "models" / "stated_tank.lib"]
GENERATOR = "scripts/study_tuning.py"
CORNERS = ("tt", "ss_hot", "ff_cold")

# SCHEDULE
# Each run starts from the tuning bench's KICK ramp and holds a few codes (one by default). VTUNE sits
# at its low end while the codes climb, then steps once to its high end while they fall back.
KICK_NS = 45.0                                  # end of the ramp from KICK to VREF
# The amplitude, and with it the frequency, still settles 15 ns after the ramp (7 MHz low at ff_cold and
# B = 0000), so the first window waits 65 ns, where it reads within 0.4 MHz of a window 90 ns later.
KICK_SETTLE_NS = 65.0
BIT_SETTLE_NS = 15.0                            # the switch nodes of a changed bit
VTUNE_SETTLE_NS = 30.0                          # the varactor gates, 20.8 kOhm into about 300 fF
WINDOW_NS = 25.0                                # 101 rising crossings at 4.5 GHz take 22.4 ns
EDGE_NS = 0.1                                   # as the tuning bench
# Each corner of the sources sits half a step off the 10 ps grid of the tank's noise source, as in the
# tuning bench: a corner within rounding of a noise step stopped a transient with a timestep of 1e-24 s.
SKEW_NS = 0.005
CYCLES = 100
THRESHOLD_V = 0.1
KINDS = ("t1", "t2", "high", "low")             # the measures of each window

DECK = """* tuning coverage at {corner}: codes {codes} at both ends of VTUNE
{header}
{includes}
.param vref={vref}

* SUPPLIES AND BIAS
* The regulator makes VDDT for the centre tap, the bank's supply pin and the KICK level, as in the
* tuning bench.
Vsup vdd 0 {{vdd}}
Vref vref 0 {{vref}}
Xldo vdd vdd vref vdd vddt vddt 0 ldo
Xibias vdd ibias reference_current
Vtoff toff 0 0
Vramp ramp 0 pwl(0 0 {ramp_start}n 0 {kick}n 1)
Bcbs vcbs 0 V = v(vddt) + (v(vref) - v(vddt)) * v(ramp)
{sources}

* OSCILLATOR
Xdut vcbs ibias ictl toff vp vn 0 vco_core
Xbank vp vn vtune b0 b1 b2 b3 vddt vdd 0 cap_bank
Xtank vp vddt vn 0 stated_inductor
.nodeset v(vddt)=0.96

.control
save vp vn
* maximum step T/100 at 6 GHz, as the tuning bench
tran 10p {stop}n 0 1.6p
let vd = v(vp) - v(vn)

* FREQUENCY AND SWING IN EACH WINDOW
{measures}
.endc
.end
"""

# OUTPUT OF A RUN
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
MEASURED = re.compile(rf"^\s*(\w+)\s*=\s*({NUMBER})(?:\s+at=\s*{NUMBER})?\s*$")
FAILED = re.compile(r"^\s*meas(?:ure)?\s+tran\s+(\w+)\s.*failed!?\s*$", re.IGNORECASE)
TIMESTEP = re.compile(rf"timestep too small; time = ({NUMBER}), timestep = ({NUMBER})\s*:?\s*(.*)$",
                      re.IGNORECASE | re.MULTILINE)


@dataclass(frozen=True)
class Point:
    code: int
    vtune_v: float
    side: str                                   # "low" or "high" end of VTUNE
    change_ns: float                            # last change of a source before the window
    start_ns: float
    end_ns: float

    @property
    def name(self):
        return f"b{self.code:04b}_vt{self.side}"


def gray(count):
    return [index ^ (index >> 1) for index in range(count)]


def runs(order="gray", codes_per_run=1):
    """The codes of each transient, in the order run. Gray order changes one bit at a time."""
    if codes_per_run < 1:
        raise KickError("study_tuning", "--codes-per-run", f"{codes_per_run} is not a positive count")
    codes = gray(bank.CODES) if order == "gray" else list(range(bank.CODES))
    return [codes[index:index + codes_per_run] for index in range(0, len(codes), codes_per_run)]


def schedule(codes, vtune):
    """Points of one run: every code at the low end of VTUNE, then in reverse at its high end."""
    steps = [(code, vtune[0], "low") for code in codes] + [(code, vtune[1], "high") for code in reversed(codes)]
    points = []
    for code, vt, side in steps:
        if not points:
            change, settle = KICK_NS, KICK_SETTLE_NS
        else:
            previous = points[-1]
            change = previous.end_ns
            settle = max(VTUNE_SETTLE_NS if vt != previous.vtune_v else 0.0,
                         BIT_SETTLE_NS if code != previous.code else 0.0)
        points.append(Point(code, vt, side, change, change + settle, change + settle + WINDOW_NS))
    return points


def source(steps, level=lambda value: f"{value:g}"):
    """A DC or PWL value from (change time ns, value) steps, each edge EDGE_NS long."""
    pairs = [f"0 {level(steps[0][1])}"]
    for (time, value), (_, previous) in zip(steps[1:], steps[:-1]):
        if value != previous:
            pairs += [f"{time + SKEW_NS:g}n {level(previous)}", f"{time + SKEW_NS + EDGE_NS:g}n {level(value)}"]
    if len(pairs) == 1:
        return level(steps[0][1])
    return f"pwl({' '.join(pairs)})"


def logic(value):
    return "{vdd}" if value else "0"


def deck(corner, vref, codes, vtune):
    points = schedule(codes, vtune)
    sources = [f"Vtune vtune 0 {source([(point.change_ns, point.vtune_v) for point in points])}"]
    for bit in range(bank.BITS):
        steps = [(point.change_ns, bank.bits_of(point.code)[bit]) for point in points]
        sources.append(f"Vb{bit} b{bit} 0 {source(steps, logic)}")

    # Each measure stops at its window's end, so that a slow point fails rather than reading the next.
    measures = []
    for point in points:
        window = f"from={point.start_ns:g}n to={point.end_ns:g}n"
        measures += [f"meas tran t1_{point.name} when vd={THRESHOLD_V:g} rise=1 {window}",
                     f"meas tran t2_{point.name} when vd={THRESHOLD_V:g} rise={CYCLES + 1} {window}",
                     f"meas tran high_{point.name} max vd {window}",
                     f"meas tran low_{point.name} min vd {window}"]

    includes = "\n".join(f".include {path}" for path in MODELS + NETLISTS)
    return DECK.format(kick=f"{KICK_NS + SKEW_NS:g}", ramp_start=f"{15 + SKEW_NS:g}", corner=corner.name, codes=" ".join(f"{code:04b}" for code in codes),
                       header=simulate.corner_header(corner).rstrip(), includes=includes, vref=f"{vref:g}",
                       sources="\n".join(sources), stop=f"{points[-1].end_ns:g}", measures="\n".join(measures))


def abort_of(output, error, names):
    """(time in ns, reason) from which a run's data is void, or None if the transient ran through.

    A failed measure of our own is judged with its point, so only other failures count here.
    """
    match = TIMESTEP.search(output)
    if match:
        time_ns = float(match.group(1)) * 1e9
        trouble = match.group(3).strip() or "no node named"
        return time_ns, f"timestep too small at {time_ns:.3f} ns (timestep {float(match.group(2)):.3g} s), {trouble}"
    for line in output.splitlines():
        if simulate.FAILURE.search(line) and not any(name in line.lower() for name in names):
            return 0.0, f"ngspice: {line.strip()}"
    if error is not None and not any(simulate.FAILURE.search(line) for line in output.splitlines()):
        return 0.0, error
    return None


def read_points(points, output, error=None):
    """Frequency (GHz), swing (V) and failure ("" if none) of every point of one run."""
    names = {f"{kind}_{point.name}" for point in points for kind in KINDS}
    measured, failed, garbled = {}, set(), set()
    for line in output.splitlines():
        match = FAILED.match(line)
        if match and match.group(1).lower() in names:
            failed.add(match.group(1).lower())
            continue
        words = line.split()
        if not words or words[0].lower() not in names:
            continue
        name = words[0].lower()
        match = MEASURED.match(line)
        if match is None or name in measured:
            garbled.add(name)
        else:
            measured[name] = float(match.group(2))

    abort = abort_of(output, error, names)
    return [judge(point, measured, failed, garbled, abort) for point in points]


def judge(point, measured, failed, garbled, abort):
    nan = float("nan")
    if abort is not None and point.end_ns > abort[0]:
        return nan, nan, abort[1]
    keys = {kind: f"{kind}_{point.name}" for kind in KINDS}
    for key in keys.values():
        if key in garbled:
            return nan, nan, f"unparsed or repeated line for {key}"
        if key not in measured and key not in failed:
            return nan, nan, f"no value for {key} in the output"

    swing = nan
    if keys["high"] in measured and keys["low"] in measured:
        swing = min(measured[keys["high"]], -measured[keys["low"]])
    window = f"{point.start_ns:g} to {point.end_ns:g} ns"
    if keys["high"] in failed or keys["low"] in failed:
        return nan, swing, f"swing not measured in {window}"
    if keys["t1"] in failed or keys["t2"] in failed:
        return nan, swing, (f"fewer than {CYCLES + 1} rising crossings of vd = {THRESHOLD_V:g} V in {window}, "
                            f"swing {swing:.3f} V")

    first, last = measured[keys["t1"]] * 1e9, measured[keys["t2"]] * 1e9
    if not point.start_ns <= first < last <= point.end_ns:
        return nan, swing, f"crossings at {first:g} and {last:g} ns lie outside {window}"
    return CYCLES / (last - first), swing, ""


def run_one(args):
    corner, vref, codes, vtune, folder = args
    folder = Path(folder) / corner.name / ("b" + "_".join(f"{code:04b}" for code in codes))
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "coverage.sp"
    path.write_text(deck(corner, vref, codes, vtune))
    listing = folder / "coverage.out"
    listing.unlink(missing_ok=True)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    error = None
    try:
        simulate.run(path, folder)
    except KickError as failure:
        error = failure.message
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    output = listing.read_text() if listing.is_file() else ""

    points = schedule(codes, vtune)
    rows = []
    for point, (frequency, swing, failure) in zip(points, read_points(points, output, error)):
        rows.append(dict(corner=corner.name, code=point.code, vtune_v=point.vtune_v, f_ghz=frequency, swing_v=swing,
                         window_ns=f"{point.start_ns:g}-{point.end_ns:g}", run=folder.name, failure=failure))
    return rows, after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime


# FIGURES OF A CORNER
def fine_ranges(rows):
    """(low, high) GHz of every code whose two points were read."""
    ranges = {}
    for code in range(bank.CODES):
        values = [row["f_ghz"] for row in rows if row["code"] == code]
        if len(values) == 2 and not any(math.isnan(value) for value in values):
            ranges[code] = (min(values), max(values))
    return ranges


def overlap_pct(first, second):
    """Overlap of two fine ranges over the wider of the two; negative for a gap."""
    wider = max(first[1] - first[0], second[1] - second[0])
    return 100 * (min(first[1], second[1]) - max(first[0], second[0])) / wider


def covers(ranges, low, high):
    """True if the union of the ranges holds low to high without a gap."""
    reach = low
    for start, stop in sorted(ranges):
        if start > reach:
            break
        reach = max(reach, stop)
    return reach >= high


def summary(rows, band):
    ranges = fine_ranges(rows)
    complete = len(ranges) == bank.CODES
    overlaps = [(overlap_pct(ranges[code], ranges[code + 1]), code) for code in range(bank.CODES - 1)
                if code in ranges and code + 1 in ranges]
    smallest = min(overlaps) if overlaps else (float("nan"), None)
    swings = [row["swing_v"] for row in rows if not math.isnan(row["swing_v"])]
    return dict(f_min=min((low for low, _ in ranges.values()), default=float("nan")),
                f_max=max((high for _, high in ranges.values()), default=float("nan")),
                overlap=smallest[0], pair=smallest[1], gaps=sum(1 for value, _ in overlaps if value <= 0),
                covered=covers(ranges.values(), *band) if complete else None,
                swing=min(swings, default=float("nan")), complete=complete)


def draw(rows, out, band):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(7.5, 4.5))
    corners = sorted({row["corner"] for row in rows}, key=CORNERS.index)
    for offset, corner in zip((-0.2, 0.0, 0.2), corners):
        ranges = fine_ranges([row for row in rows if row["corner"] == corner])
        for code, (low, high) in ranges.items():
            axes.plot([code + offset] * 2, [low, high], color=f"C{corners.index(corner)}", linewidth=3,
                      label=corner if code == min(ranges) else None)
    for edge in band:
        axes.axhline(edge, color="grey", linestyle="--", linewidth=0.8)
        axes.text(bank.CODES - 0.5, edge, f"{edge:g} GHz", ha="right", va="bottom", fontsize=7, color="grey")
    axes.set_xlabel("code B3..B0")
    axes.set_ylabel("frequency (GHz), fine-tuning range of each code")
    axes.set_xticks(range(bank.CODES))
    axes.set_xticklabels([f"{code:04b}" for code in range(bank.CODES)], rotation=90, fontsize=7)
    axes.legend(title="corner")
    axes.set_title("vco_core with cap_bank and the stated inductor, VTUNE 0.2 to 1.0 V")
    figure.text(0.99, 0.01, f"written by {GENERATOR}", ha="right", fontsize=7, color="grey")
    figure.tight_layout()
    figure.savefig(out, dpi=110)


def main():
    parser = argparse.ArgumentParser(description="every code at both ends of VTUNE, a few codes per transient")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--plot", default=str(PLOT))
    parser.add_argument("--order", choices=("gray", "ascending"), default="gray",
                        help="order of the codes within a run and of the runs (default %(default)s)")
    parser.add_argument("--codes-per-run", type=int, default=1,
                        help="codes held in turn by one transient (default %(default)s)")
    args = parser.parse_args()

    missing = [str(path) for path in NETLISTS + MODELS if not path.is_file()]
    if missing:
        raise KickError(", ".join(missing), "(file)", "missing, and this study does not build it")
    corners, rows_spec = load_spec()
    unknown = [name for name in args.corners.split(",") if name not in corners]
    if unknown:
        raise KickError("--corners", ",".join(unknown), "no such corner")
    band = (row_bound(rows_spec, "f_low", "max"), row_bound(rows_spec, "f_high", "min"))
    sizes = read_toml(ROOT / "design" / "sizes.toml")
    targets = read_toml(ROOT / "design" / "targets.toml")["bank"]
    vref = sizes["vco_core"]["bias"]["vref_v"]
    vtune = (targets["vtune_min_v"], targets["vtune_max_v"])
    chosen = [corners[name] for name in args.corners.split(",")]
    groups = runs(args.order, args.codes_per_run)

    # RUNS
    tasks = [(corner, vref, codes, vtune, args.out) for corner in chosen for codes in groups]
    with ProcessPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(run_one, tasks))
    rows = [row for run_rows, _ in results for row in run_rows]
    Path(args.out).mkdir(parents=True, exist_ok=True)
    with open(Path(args.out) / "coverage.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)

    # REPORT
    print("corner    CPU s   f_min   f_max  (GHz)  overlap (%)  codes      band       swing_min (V)")
    for corner in chosen:
        cpu = sum(seconds for (run_rows, seconds) in results if run_rows[0]["corner"] == corner.name)
        figures = summary([row for row in rows if row["corner"] == corner.name], band)
        pair = f"{figures['pair']:04b}/{figures['pair'] + 1:04b}" if figures["pair"] is not None else "-"
        covered = {True: "covered", False: "NOT covered", None: "incomplete"}[figures["covered"]]
        print(f"{corner.name:8s} {cpu:6.0f}  {figures['f_min']:6.3f}  {figures['f_max']:6.3f}         "
              f"{figures['overlap']:6.1f}  {pair:9s}  {covered:11s} {figures['swing']:.3f}")
        if figures["gaps"]:
            print(f"study_tuning: {corner.name}: {figures['gaps']} adjacent pairs do not overlap")
    failures = [row for row in rows if row["failure"]]
    for row in failures:
        print(f"study_tuning: FAILED {row['corner']} B = {row['code']:04b} VTUNE {row['vtune_v']:g} V "
              f"(run {row['run']}): {row['failure']}", file=sys.stderr)
    if failures:
        print(f"study_tuning: {len(failures)} of {len(rows)} points failed, {args.plot} not written", file=sys.stderr)
        return 1
    draw(rows, args.plot, band)
    print(f"study_tuning: wrote {Path(args.out) / 'coverage.csv'} and {args.plot}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except KickError as error:
        print(f"study_tuning: {error}", file=sys.stderr)
        sys.exit(1)
