#!/usr/bin/env python3
import argparse
import csv
import resource
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from kick import bank, simulate
from kick.design import load_spec
from kick.errors import KickError
from kick.spec import read_toml

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "study" / "tuning"
PLOT = ROOT / "doc" / "tuning_coverage.png"
NETLISTS = [ROOT / "build" / "extracted-grouped" / f"{cell}.spice" for cell in ("vco_core", "cap_bank")]
MODELS = [ROOT / "models" / "inductor3.lib", ROOT / "models" / "stated_tank.lib"]
GENERATOR = "scripts/study_tuning.py"
CORNERS = ("tt", "ss_hot", "ff_cold")

# SCHEDULE
# VTUNE sits at its low end while the codes climb, then at its high end while they fall back, so
# that it steps once. Each point settles, then 100 cycles are counted.
KICK_NS = 45.0                                  # the tuning bench's start-up and ramp to VREF
SETTLE_NS = 20.0
MEASURE_NS = 24.0
STEP_NS = SETTLE_NS + MEASURE_NS
EDGE_NS = 0.1                                   # as the tuning bench
CYCLES = 100

DECK = """* tuning coverage at {corner}: every code at both ends of VTUNE
{header}
{includes}
.param vref={vref}

* SUPPLIES AND BIAS
Vsup vdd 0 {{vdd}}
Vtank vdd tap 0
Vdda vdd vdda 0
Xibias vdd ibias reference_current
Vtoff toff 0 0
Vcbs vcbs 0 pwl(0 {{vdd}} 15n {{vdd}} 45n {{vref}})
Vtune vtune 0 pwl({vtune_pwl})
{bit_sources}

* OSCILLATOR
Xdut vcbs ibias ictl toff vp vn 0 vco_core
Xbank vp vn vtune b0 b1 b2 b3 vdda 0 cap_bank
Xtank vp tap vn 0 stated_inductor

.control
save vp vn
tran 10p {stop}n 0 0.8p
let vd = v(vp) - v(vn)
{measures}
.endc
.end
"""


def gray(count):
    return [index ^ (index >> 1) for index in range(count)]


def schedule(vtune, order="gray"):
    """(code, VTUNE, window start in ns) of every point, in the order run.

    By default the codes go in Gray order, so that one bit changes at a time.
    """
    points, start = [], KICK_NS
    order = gray(bank.CODES) if order == "gray" else list(range(bank.CODES))
    for index, (code, vt) in enumerate([(code, vtune[0]) for code in order]
                                       + [(code, vtune[1]) for code in reversed(order)]):
        points.append((code, vt, start + index * STEP_NS))
    return points


def pwl(values, level=lambda value: f"{value:g}"):
    """A PWL source text from (time ns, value) steps, each edge EDGE_NS long."""
    pairs = [f"0 {level(values[0][1])}"]
    for (time, value), (_, previous) in zip(values[1:], values[:-1]):
        if value != previous:
            pairs += [f"{time:g}n {level(previous)}", f"{time + EDGE_NS:g}n {level(value)}"]
    return " ".join(pairs)


def logic(value):
    return "{vdd}" if value else "0"


def deck(corner, vref, vtune, order="gray"):
    points = schedule(vtune, order)
    stop = points[-1][2] + STEP_NS
    vtune_steps = [(start, vt) for _, vt, start in points]
    sources = []
    for bit in range(bank.BITS):
        steps = [(start, bank.bits_of(code)[bit]) for code, _, start in points]
        sources.append(f"Vb{bit} b{bit} 0 pwl({pwl(steps, logic)})")
    measures = []
    for code, vt, start in points:
        name = f"b{code:04b}_{'vtlow' if vt == vtune[0] else 'vthigh'}"
        td = start + SETTLE_NS
        measures += [f"meas tran t0_{name} when vd=0.1 rise=1 td={td:g}n",
                     f"meas tran t1_{name} when vd=0.1 rise={CYCLES + 1} td={td:g}n",
                     f"let f_{name} = {CYCLES} / (t1_{name} - t0_{name}) / 1e9",
                     f"meas tran high_{name} max vd from={td:g}n to={start + STEP_NS:g}n",
                     f"print f_{name} high_{name}"]
    includes = "\n".join(f".include {path}" for path in MODELS + NETLISTS)
    return DECK.format(corner=corner.name, header=simulate.corner_header(corner).rstrip(), includes=includes,
                       vref=f"{vref:g}", vtune_pwl=pwl(vtune_steps), bit_sources="\n".join(sources),
                       stop=f"{stop:g}", measures="\n".join(measures))


def run_corner(args):
    corner, vref, vtune, folder, order = args
    folder = Path(folder) / corner.name
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "coverage.sp"
    path.write_text(deck(corner, vref, vtune, order))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        output = simulate.run(path, folder)
    except KickError as error:
        # A window without 100 cycles fails its measure; the others are still read, and the point is
        # written as dead rather than dropped.
        output = (folder / "coverage.out").read_text() if (folder / "coverage.out").is_file() else ""
        if "measure" not in error.message:
            raise
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    values = simulate.printed(output, str(path))
    rows = []
    for code, vt, _ in schedule(vtune, order):
        name = f"b{code:04b}_{'vtlow' if vt == vtune[0] else 'vthigh'}"
        rows.append(dict(corner=corner.name, code=code, vtune_v=vt, f_ghz=values.get(f"f_{name}", float("nan")),
                         swing_v=values.get(f"high_{name}", float("nan"))))
    return rows, after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime


def draw(rows, out):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(7.5, 4.5))
    corners = sorted({row["corner"] for row in rows}, key=CORNERS.index)
    for offset, corner in zip((-0.2, 0.0, 0.2), corners):
        for code in range(bank.CODES):
            pair = sorted(row["f_ghz"] for row in rows if row["corner"] == corner and row["code"] == code
                          and row["f_ghz"] == row["f_ghz"])
            axes.plot([code + offset] * 2, pair, color=f"C{corners.index(corner)}", linewidth=3,
                      label=corner if code == 0 else None)
    axes.axhline(4.888, color="grey", linestyle="--", linewidth=0.8)
    axes.axhline(5.512, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("code B3..B0")
    axes.set_ylabel("frequency (GHz), fine-tuning range of each code")
    axes.set_xticks(range(bank.CODES))
    axes.legend(title="corner")
    axes.set_title("vco_core with cap_bank and the stated inductor")
    figure.text(0.99, 0.01, f"written by {GENERATOR}", ha="right", fontsize=7, color="grey")
    figure.tight_layout()
    figure.savefig(out, dpi=110)


def main():
    parser = argparse.ArgumentParser(description="every code at both ends of VTUNE, one transient per corner")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--plot", default=str(PLOT))
    parser.add_argument("--order", choices=("gray", "ascending"), default="gray",
                        help="order of the codes in each VTUNE half (default %(default)s)")
    args = parser.parse_args()
    corners, _ = load_spec()
    sizes = read_toml(ROOT / "design" / "sizes.toml")
    targets = read_toml(ROOT / "design" / "targets.toml")["bank"]
    vref = sizes["vco_core"]["bias"]["vref_v"]
    vtune = (targets["vtune_min_v"], targets["vtune_max_v"])
    chosen = [corners[name] for name in args.corners.split(",")]
    with ProcessPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(run_corner, [(corner, vref, vtune, args.out, args.order) for corner in chosen]))
    rows = [row for corner_rows, _ in results for row in corner_rows]
    with open(Path(args.out) / "coverage.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    for corner, (_, cpu) in zip(chosen, results):
        print(f"study_tuning: {corner.name}: {cpu:.0f} CPU s")
    draw(rows, args.plot)
    print(f"study_tuning: wrote {Path(args.out) / 'coverage.csv'} and {args.plot}")


if __name__ == "__main__":
    try:
        main()
    except KickError as error:
        print(f"study_tuning: {error}", file=sys.stderr)
        sys.exit(1)
