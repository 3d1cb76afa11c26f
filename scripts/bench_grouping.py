#!/usr/bin/env python3
import argparse
import json
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "vco.toml"
WORK = ROOT / "build" / "bench-grouping"
NETLISTS = {"flat": "build/extracted-flat/{cell}.spice", "grouped": "build/extracted-grouped/{cell}.spice"}
EXTRACTED = re.compile(r'^extracted = "[^"]*"$', re.MULTILINE)
PRINTED = re.compile(r"^(\w+) = ([-+]?\d\.\d+e[-+]\d+)$")


def configuration(kind):
    """A copy of vco.toml under its own name whose `extracted` names one netlist."""
    text = CONFIG.read_text()
    if len(EXTRACTED.findall(text)) != 1:
        raise SystemExit(f"bench_grouping: {CONFIG} must set `extracted` once in [library]")
    text = EXTRACTED.sub(f'extracted = "{NETLISTS[kind]}"', text)
    path = WORK / f"{kind}.toml"
    path.write_text(f'name = "vco-{kind}"\n' + text)
    return path


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(kind):
    path = configuration(kind)
    cpu, wall = children_cpu(), time.monotonic()
    result = subprocess.run(["signoff", "run", str(path.relative_to(ROOT)), "--only", "spec"],
                            cwd=ROOT, capture_output=True, text=True)
    cpu, wall = children_cpu() - cpu, time.monotonic() - wall
    (WORK / f"{kind}.out").write_text(result.stdout + result.stderr)
    report = ROOT / "build" / "signoff" / f"vco-{kind}" / "report.json"
    if not report.is_file():
        raise SystemExit(f"bench_grouping: signoff wrote no {report} (exit {result.returncode}); see {WORK / kind}.out")
    data = json.loads(report.read_text())
    if "spec" not in data["checks"]:
        raise SystemExit(f"bench_grouping: {report} holds no spec check")
    return cpu, wall, data["checks"]["spec"]


def printed(log):
    """The figures a run printed as name = number, as signoff reads them."""
    if not log.is_file():
        raise SystemExit(f"bench_grouping: {log} is missing")
    values = {}
    for line in log.read_text().splitlines():
        match = PRINTED.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description="Spec group of sign-off on the flat and the grouped netlists, with CPU times.")
    parser.parse_args(argv)
    WORK.mkdir(parents=True, exist_ok=True)
    for kind, pattern in NETLISTS.items():
        if not list(ROOT.glob(pattern.format(cell="*"))):
            raise SystemExit(f"bench_grouping: no {pattern}; run make extracted first")

    # SEQUENTIAL, SO THAT BOTH SEE THE SAME MACHINE
    results = {kind: run(kind) for kind in NETLISTS}

    print(f"cores: {os.cpu_count()} (affinity {len(os.sched_getaffinity(0))})")
    for kind, (cpu, wall, spec) in results.items():
        print(f"{kind}: spec group {spec['status']}, {cpu:.1f} CPU s, {wall:.1f} s wall")
    flat, grouped = results["flat"][0], results["grouped"][0]
    print(f"cpu_ratio = {flat / grouped:.3f}")

    # SAME FIGURES IN EVERY RUN
    worst = 0.0
    for log in sorted((ROOT / "build" / "signoff" / "vco-flat" / "spec").glob("*/*/run.log")):
        bench, corner = log.parent.parent.name, log.parent.name
        other = ROOT / "build" / "signoff" / "vco-grouped" / "spec" / bench / corner / "run.log"
        flat, grouped = printed(log), printed(other)
        if not flat or flat.keys() != grouped.keys():
            raise SystemExit(f"bench_grouping: {bench} at {corner} printed {sorted(flat)} flat and {sorted(grouped)} grouped")
        for name in flat:
            a, b = flat[name], grouped[name]
            error = abs(a - b) / max(abs(a), abs(b), 1e-30)
            worst = max(worst, error)
            print(f"  {bench} {corner} {name}: flat {a:.10g}, grouped {b:.10g}")
    print(f"largest_relative_difference = {worst:.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
