#!/usr/bin/env python3
import argparse
import csv
import re
import resource
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy as np

from kick import simulate
from kick.design import load_spec, pushing_supply
from kick.errors import KickError
from kick.project import project_root

ROOT = project_root()
BENCH = ROOT / "benches" / "pushing.sp"
NETLISTS = [ROOT / "build" / "extracted-grouped" / "vco.spice"]
MODELS = [ROOT / "models" / "inductor3.lib", ROOT / "models" / "stated_tank.lib"]
OUT = ROOT / "build" / "study" / "pushing"
TABLE = "pushing_settling.csv"
GENERATOR = "scripts/study_pushing.py"
CORNERS = ("tt", "ss_hot", "ff_cold")

# RUN AND WINDOWS
STOP_NS = 300.0
FIRST_NS = 40.0                                 # 5 ns after the end of the bench's KICK ramp
WINDOW_NS = 20.0
THRESHOLD_V = 0.1                               # as the bench, above what the noise source alone crosses
MIN_CROSSINGS = 3
STEP_V = 0.12                                   # the bench's vstep
RAW = "pushing.raw"
COPIES = ("low", "nom", "high")
TANKS = dict(low=("vpl", "vnl"), nom=("vpn", "vnn"), high=("vph", "vnh"))
VDDT = dict(low="xlow.xvco.vddt", nom="xnom.xvco.vddt", high="xhigh.xvco.vddt")
SAVED = [node for copy in COPIES for node in TANKS[copy]] + [VDDT[copy] for copy in COPIES]

CONTROL = f""".control
save {" ".join(SAVED)}
* maximum step T/100 at 6 GHz, as the pushing bench
tran 10p {STOP_NS:g}n 0 1.6p
write {RAW} {" ".join(SAVED)}
.endc"""

FIELDS = ("corner", "window_ns", "f_low_ghz", "f_nom_ghz", "f_high_ghz", "vddt_low_v", "vddt_nom_v", "vddt_high_v",
          "slope_low_mhz_per_v", "slope_high_mhz_per_v", "step_low_mv", "step_high_mv", "dfdvddt_mhz_per_v",
          "vddt0_low_v", "vddt0_nom_v", "vddt0_high_v", "composed_low_mhz_per_v", "composed_high_mhz_per_v")


# DECK
def deck(corner, bench=BENCH, netlists=NETLISTS, models=MODELS):
    """The pushing bench at one corner with B3 held at 0 and a long transient written to a raw file."""
    missing = [str(path) for path in [bench, *models, *netlists] if not Path(path).is_file()]
    if missing:
        raise KickError(", ".join(missing), "(file)", "missing, and this study does not build it")
    body = Path(bench).read_text().split("\n", 1)[1]

    lines = body.split("\n")
    held = [index for index, line in enumerate(lines) if line.lower().split()[:1] == ["vb3"]]
    if len(held) != 1:
        raise KickError(bench, "Vb3", f"found {len(held)} times, not once")
    lines[held[0]] = "Vb3 b3 0 0"
    body = "\n".join(lines)

    blocks = re.findall(r"^\.control\n.*?^\.endc$", body, re.MULTILINE | re.DOTALL)
    if len(blocks) != 1:
        raise KickError(bench, ".control", f"found {len(blocks)} blocks, not one")
    body = body.replace(blocks[0], CONTROL)

    includes = [f".include {path}" for path in [*models, *netlists]]
    return "\n".join([f"* pushing settling at {corner.name}: B = 0000 for {STOP_NS:g} ns, study outside CI",
                      simulate.corner_header(corner).rstrip(), *includes, body])


# RAW FILE
def read_waves(path):
    """Time in ns and every saved node of one run, from ngspice's raw file."""
    from spicelib import RawRead

    path = Path(path)
    if not path.is_file():
        raise KickError(path, "(file)", "missing, ngspice wrote no raw file")
    try:
        raw = RawRead(str(path), verbose=False)
        time_ns = np.abs(np.asarray(raw.get_trace("time").get_wave(), dtype=float)) * 1e9
        waves = {node: np.asarray(raw.get_trace(f"v({node})").get_wave(), dtype=float) for node in SAVED}
    except Exception as error:
        raise KickError(path, "(file)", f"not readable: {error}") from None
    if len(time_ns) < 2:
        raise KickError(path, "time", "fewer than two samples")
    return time_ns, waves


# ANALYSIS
def rising_crossings(time_ns, wave, threshold=THRESHOLD_V):
    """Times of the rising crossings of a level, interpolated between samples."""
    below = wave[:-1] < threshold
    above = wave[1:] >= threshold
    index = np.nonzero(below & above)[0]
    fraction = (threshold - wave[index]) / (wave[index + 1] - wave[index])
    return time_ns[index] + fraction * (time_ns[index + 1] - time_ns[index])


def mean_over(time_ns, wave, start_ns, end_ns):
    """Trapezoid average of a wave from start to end, with both ends interpolated."""
    inside = (time_ns > start_ns) & (time_ns < end_ns)
    times = np.concatenate([[start_ns], time_ns[inside], [end_ns]])
    values = np.concatenate([[np.interp(start_ns, time_ns, wave)], wave[inside], [np.interp(end_ns, time_ns, wave)]])
    return float(np.trapezoid(values, times) / (end_ns - start_ns))


def windows(time_ns, first_ns=FIRST_NS, width_ns=WINDOW_NS):
    """Consecutive (start, end) windows from the first to the end of the run."""
    end_of_run = time_ns[-1] + 1e-6
    spans = []
    start = first_ns
    while start + width_ns <= end_of_run:
        spans.append((start, start + width_ns))
        start += width_ns
    if not spans:
        raise KickError("raw file", "time", f"the run ends at {time_ns[-1]:g} ns, before a window from {first_ns:g} ns")
    return spans


def copy_figures(time_ns, waves, copy, start_ns, end_ns):
    """Frequency (GHz) and mean VDDT (V) of one copy in one window."""
    positive, negative = TANKS[copy]
    times = rising_crossings(time_ns, waves[positive] - waves[negative])
    times = times[(times >= start_ns) & (times <= end_ns)]
    if len(times) < MIN_CROSSINGS:
        raise KickError(f"copy {copy}", f"{start_ns:g}-{end_ns:g} ns",
                        f"{len(times)} rising crossings of {THRESHOLD_V:g} V, fewer than {MIN_CROSSINGS}")
    frequency = (len(times) - 1) / (times[-1] - times[0])
    return frequency, mean_over(time_ns, waves[VDDT[copy]], start_ns, end_ns)


def window_row(time_ns, waves, start_ns, end_ns, vddt0):
    """Slopes between the copies in one window, with the bench's composed figure from the operating point."""
    f, vddt = {}, {}
    for copy in COPIES:
        f[copy], vddt[copy] = copy_figures(time_ns, waves, copy, start_ns, end_ns)
    span_v = vddt["high"] - vddt["low"]
    if span_v == 0:
        raise KickError("raw file", f"{start_ns:g}-{end_ns:g} ns", "VDDT is equal in the low and high copies")
    dfdvddt = (f["high"] - f["low"]) * 1e3 / span_v
    return dict(window_ns=f"{start_ns:g}-{end_ns:g}",
                f_low_ghz=f["low"], f_nom_ghz=f["nom"], f_high_ghz=f["high"],
                vddt_low_v=vddt["low"], vddt_nom_v=vddt["nom"], vddt_high_v=vddt["high"],
                slope_low_mhz_per_v=(f["nom"] - f["low"]) * 1e3 / STEP_V,
                slope_high_mhz_per_v=(f["high"] - f["nom"]) * 1e3 / STEP_V,
                step_low_mv=(vddt["nom"] - vddt["low"]) * 1e3,
                step_high_mv=(vddt["high"] - vddt["nom"]) * 1e3,
                dfdvddt_mhz_per_v=dfdvddt,
                vddt0_low_v=vddt0["low"], vddt0_nom_v=vddt0["nom"], vddt0_high_v=vddt0["high"],
                composed_low_mhz_per_v=dfdvddt * (vddt0["nom"] - vddt0["low"]) / STEP_V,
                composed_high_mhz_per_v=dfdvddt * (vddt0["high"] - vddt0["nom"]) / STEP_V)


def analyse(time_ns, waves, first_ns=FIRST_NS, width_ns=WINDOW_NS):
    """One row per window; VDDT at the operating point is the first sample of each copy."""
    vddt0 = {copy: float(waves[VDDT[copy]][0]) for copy in COPIES}
    return [window_row(time_ns, waves, start, end, vddt0) for start, end in windows(time_ns, first_ns, width_ns)]


# RUNS
def run_one(corner):
    folder = OUT / corner.name
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "pushing.sp"
    path.write_text(deck(corner))
    (folder / RAW).unlink(missing_ok=True)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    simulate.run(path, folder)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime

    time_ns, waves = read_waves(folder / RAW)
    # a transient that stopped early would leave its last windows out without a failure
    if time_ns[-1] < STOP_NS - 1e-3:
        raise KickError(folder / RAW, "time", f"the run stopped at {time_ns[-1]:g} ns, not {STOP_NS:g} ns")
    rows = [dict(corner=corner.name, **row) for row in analyse(time_ns, waves)]
    return corner.name, rows, cpu


def text(value):
    return value if isinstance(value, str) else f"{value:.8g}"


def main():
    parser = argparse.ArgumentParser(description="direct pushing slopes between the bench's copies over a long run")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--jobs", type=int, default=3)
    args = parser.parse_args()

    corners, rows_spec = load_spec()
    unknown = [name for name in args.corners.split(",") if name not in corners]
    if unknown:
        raise KickError("--corners", ",".join(unknown), "no such corner")
    vdd = pushing_supply(rows_spec)
    chosen = [replace(corners[name], vdd=vdd) for name in args.corners.split(",")]
    # a missing netlist or a changed bench fails here rather than in a worker
    for corner in chosen:
        deck(corner)

    with ProcessPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(run_one, chosen))

    OUT.mkdir(parents=True, exist_ok=True)
    with open(OUT / TABLE, "w", newline="") as handle:
        handle.write(f"# written by {GENERATOR}, B = 0000 at VDD {vdd:g} V +- {STEP_V:g} V, {WINDOW_NS:g} ns windows\n")
        writer = csv.DictWriter(handle, fieldnames=FIELDS)
        writer.writeheader()
        for _, rows, _ in results:
            writer.writerows({key: text(row[key]) for key in FIELDS} for row in rows)

    # REPORT
    for name, rows, cpu in results:
        last = rows[-1]
        print(f"{name} at VDD {vdd:g} V, {cpu:.0f} CPU s, VDDT at the operating point "
              f"{last['vddt0_low_v']:.4f} {last['vddt0_nom_v']:.4f} {last['vddt0_high_v']:.4f} V")
        print("  window (ns)  f_nom (GHz)  slope low  slope high (MHz/V)  step low  step high (mV)  df/dVDDT (MHz/V)")
        for row in rows:
            print(f"  {row['window_ns']:>11s}  {row['f_nom_ghz']:11.5f}  {row['slope_low_mhz_per_v']:9.2f}  "
                  f"{row['slope_high_mhz_per_v']:10.2f}          {row['step_low_mv']:8.3f}  {row['step_high_mv']:9.3f}"
                  f"       {row['dfdvddt_mhz_per_v']:16.1f}")
        print(f"  composed as the bench over {last['window_ns']} ns: {last['composed_low_mhz_per_v']:.2f} low, "
              f"{last['composed_high_mhz_per_v']:.2f} high (MHz/V)")
    print(f"study_pushing: wrote {OUT / TABLE}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except KickError as error:
        print(f"study_pushing: {error}", file=sys.stderr)
        sys.exit(1)
