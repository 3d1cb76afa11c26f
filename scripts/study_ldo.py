#!/usr/bin/env python3
import argparse
import csv
import resource
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import replace
from pathlib import Path

from kick import simulate
from kick.design import load_spec
from kick.errors import KickError
from kick.project import project_root

ROOT = project_root()
BENCH = ROOT / "benches" / "ldo.sp"
NETLIST = ROOT / "build" / "extracted-grouped" / "ldo.spice"
OUT = ROOT / "build" / "study" / "ldo"
PLOT = ROOT / "doc" / "ldo_load_step.png"
GENERATOR = "scripts/study_ldo.py"

# The ss, -40 C crossing at the lowest supply, where the input pair has the least headroom (design review R20)
CROSSING = dict(name="ss_cold", base="ss_hot", temp=-40.0)
FIGURES = ("vddt_error_mv", "dip_mv", "vddt_dc_error_mv", "gate_1v08_v", "line_v_per_v", "phase_margin_deg",
           "pm_light_deg", "pm_clamp_deg", "ugf_light_mhz", "ugf_clamp_mhz", "noise_nv_1mhz", "i_vdda_ua")
STEP_US = 3.0                                   # the bench's load step
SHOWN_US = (2.9, 3.6)                           # the plot's time axis
WAVE = "load_step.txt"
DIP_AGREEMENT = 0.02


def deck(corner, netlist=NETLIST, bench=BENCH):
    """The ldo bench behind one corner's models, writing VDDT of the power-up copy."""
    if not bench.is_file() or not netlist.is_file():
        raise KickError(bench if not bench.is_file() else netlist, "(file)", "missing, and this study does not build it")
    body = bench.read_text().split("\n", 1)[1]
    anchor = "print vddt_error_mv dip_mv\n"
    if body.count(anchor) != 1:
        raise KickError(bench, anchor.strip(), "not found once")
    body = body.replace(anchor, anchor + f"wrdata {WAVE} v(vddt_t)\n")
    return "\n".join([f"* ldo bench at {corner.name} on {netlist.name}, study outside CI",
                      simulate.corner_header(corner).rstrip(), f".include {netlist}", body])


def read_figures(output, source):
    """The study's figures from one run; a figure that was not printed fails the run."""
    values = simulate.printed(output, source)
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise KickError(source, missing[0], "not printed by the bench")
    return {name: values[name] for name in FIGURES}


def read_wave(path):
    """(time in us, VDDT in V) rows of a wrdata file."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            rows.append((float(words[0]) * 1e6, float(words[1])))
        except (IndexError, ValueError):
            raise KickError(path, f"line {number}", f"not a time and a voltage: {line!r}") from None
    if not rows:
        raise KickError(path, "(file)", "holds no samples")
    return rows


def dip_of(rows):
    """VDDT just before the load step less its lowest value after it, in mV, from the written wave."""
    before = [v for t, v in rows if t <= STEP_US - 0.1]
    after = [v for t, v in rows if t >= STEP_US]
    if not before or not after:
        raise KickError(WAVE, "(samples)", f"no samples on both sides of the step at {STEP_US:g} us")
    return (before[-1] - min(after)) * 1e3


def run_one(corner):
    folder = OUT / corner.name
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "ldo.sp"
    path.write_text(deck(corner))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    output = simulate.run(path, folder)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
    figures, wave = read_figures(output, str(path)), read_wave(folder / WAVE)
    # the printed dip and the written wave are two readings of one transient
    if abs(dip_of(wave) - figures["dip_mv"]) > DIP_AGREEMENT * figures["dip_mv"]:
        raise KickError(path, "dip_mv", f"{figures['dip_mv']:.4g} mV printed, {dip_of(wave):.4g} mV in {WAVE}")
    return corner.name, figures, wave, cpu


def draw(waves, out):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(7.0, 4.0))
    for name, rows in waves.items():
        shown = [(t, v) for t, v in rows if SHOWN_US[0] <= t <= SHOWN_US[1]]
        axes.plot([t for t, _ in shown], [v for _, v in shown], label=name, linewidth=1.2)
    axes.axvline(STEP_US, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("time (µs), load steps from nothing to the clamp at 3 µs in 20 ns")
    axes.set_ylabel("VDDT (V) at VDD 1.08 V")
    axes.legend(title="corner", fontsize=8)
    axes.set_title("ldo, extracted: load step")
    figure.text(0.99, 0.01, f"written by {GENERATOR}", ha="right", fontsize=7, color="grey")
    figure.tight_layout()
    figure.savefig(out, dpi=110)


def main():
    parser = argparse.ArgumentParser(description="the ldo bench at every corner and at the ss, -40 C crossing")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--plot", default=str(PLOT))
    args = parser.parse_args()

    corners, _ = load_spec()
    base = corners[CROSSING["base"]]
    chosen = [*corners.values(), replace(base, name=CROSSING["name"], temp=CROSSING["temp"])]
    with ProcessPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(run_one, chosen))

    OUT.mkdir(parents=True, exist_ok=True)
    with open(OUT / "figures.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", *FIGURES, "cpu_s"])
        for name, figures, _, cpu in results:
            writer.writerow([name, *(f"{figures[key]:.6g}" for key in FIGURES), f"{cpu:.1f}"])
    print("corner   " + " ".join(f"{key:>16s}" for key in FIGURES) + "   CPU s")
    for name, figures, _, cpu in results:
        print(f"{name:8s} " + " ".join(f"{figures[key]:16.4g}" for key in FIGURES) + f"  {cpu:6.1f}")
    draw({name: wave for name, _, wave, _ in results}, args.plot)
    print(f"study_ldo: wrote {OUT / 'figures.csv'} and {args.plot}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except KickError as error:
        print(f"study_ldo: {error}", file=sys.stderr)
        sys.exit(1)
