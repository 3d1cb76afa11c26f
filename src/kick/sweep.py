import json
import os
import resource
import shutil
import subprocess
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from kick import simulate
from kick.errors import KickError
from kick.project import project_root
from kick.spec import KIT, load_corners

# Under the project root. kick.lut imports both when it is imported, so they stay relative.
LIMITS = Path("signoff/vco.limits.toml")
OUT = Path("build/lut")
FORMAT = 1

DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
AXES = ("l_um", "vgs", "vds", "vsb")
AXIS_UNITS = {"l_um": "um", "vgs": "V", "vds": "V", "vsb": "V"}

# Reference device: one 2 um finger of the pair, as Magic extracts an inner finger (shared
# diffusions, pre_layout=0), because signoff simulates the extracted netlists. With the
# schematic's default pre_layout=1 and single fingers the gate overlap comes out about 30 % higher.
REFERENCE = {"w_um": 2.0, "ng": 1, "m": 1}


def finger(width_um):
    """Parameters of an inner finger of this width as Magic writes them (0.19 um of diffusion each side)."""
    area = 0.19 * width_um
    return f"pre_layout=0 ad={area:g}p as={area:g}p pd={width_um + 0.38:g}u ps={width_um + 0.38:g}u"


FINGER = finger(REFERENCE["w_um"])

# Each column is the sum of these PSP 103 op-vars of the OSDI instance, divided by the width.
# PSP 103 gives cgg, cgs and cgd without the overlap and fringe charge, which sits in cgsol and
# cgdol, and cdb without the drain junction, which sits in cjd.
QUANTITIES = {
    "id": ("A/um", ("ide",), "drain current"),
    "gm": ("S/um", ("gm",), "transconductance"),
    "gds": ("S/um", ("gds",), "output conductance"),
    "gmb": ("S/um", ("gmb",), "bulk transconductance"),
    "vth": ("V", ("vth",), "threshold voltage with bulk and drain bias"),
    "cgg": ("F/um", ("cgg", "cgsol", "cgdol"), "gate capacitance"),
    "cgs": ("F/um", ("cgs", "cgsol"), "gate-source capacitance"),
    "cgd": ("F/um", ("cgd", "cgdol"), "gate-drain capacitance"),
    "cdb": ("F/um", ("cdb", "cjd"), "drain-bulk capacitance"),
    "sid": ("A^2/Hz/um", ("sid",), "white (thermal) noise current density of the drain"),
}
PER_WIDTH = tuple(name for name in QUANTITIES if name != "vth")
OPVARS = sorted({var for _, sources, _ in QUANTITIES.values() for var in sources})

# Region where every column must already be positive before magnitudes are taken
CHECK_VGS = 0.4
CHECK_VDS = 0.2


@dataclass(frozen=True)
class Grid:
    """Sweep grid: L and V_SB as lists, V_GS and V_DS as start, stop and step of a DC sweep."""

    l_um: tuple
    vgs: tuple
    vds: tuple
    vsb: tuple

    def axis(self, name):
        values = getattr(self, name)
        if name in ("vgs", "vds"):
            start, stop, step = values
            count = int(round((stop - start) / step)) + 1
            return np.round(start + step * np.arange(count), 9)
        return np.array(values, dtype=float)

    def axes(self):
        return {name: self.axis(name) for name in AXES}

    def points(self):
        return int(np.prod([len(self.axis(name)) for name in AXES]))


FULL = Grid(
    l_um=(0.13, 0.15, 0.18, 0.2, 0.25, 0.3, 0.4, 0.5, 0.7, 1.0, 1.4, 2.0),
    vgs=(0.0, 1.6, 0.025),
    vds=(0.0, 1.6, 0.05),
    vsb=(0.0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9),
)


def table_name(device, corner_name):
    return f"{device}_{corner_name}.npz"


def instance(device, index):
    return f"@n.xl{index}.n{device}"


def deck(device, corner, grid):
    """Deck sweeping one device at every L of the grid, one DC sweep for each V_SB."""
    pmos = device.endswith("pmos")
    w = REFERENCE["w_um"]
    lines = [
        f"kick lut {device} {corner.name}",
        simulate.corner_header(corner).rstrip(),
        "",
        "* SOURCES",
    ]
    # The pmos sources are turned round, so that every swept value is a positive magnitude
    if pmos:
        lines += ["vg 0 g dc 0", "vd 0 d dc 0", "vb b 0 dc 0"]
    else:
        lines += ["vg g 0 dc 0", "vd d 0 dc 0", "vb 0 b dc 0"]
    lines += ["", "* DEVICES"]
    for index, length in enumerate(grid.l_um):
        lines.append(f"xl{index} d g 0 b {device} w={w:g}u l={length:g}u ng={REFERENCE['ng']} "
                     f"m={REFERENCE['m']} {FINGER}")

    saves = ["v(g)", "v(d)", "v(b)"]
    for index in range(len(grid.l_um)):
        saves += [f"{instance(device, index)}[{var}]" for var in OPVARS]
    lines += ["", ".control", "save " + " ".join(saves)]
    vgs_start, vgs_stop, vgs_step = grid.vgs
    vds_start, vds_stop, vds_step = grid.vds
    for index, vsb in enumerate(grid.vsb):
        lines += [
            f"alter vb dc = {vsb:g}",
            f"dc vg {vgs_start:g} {vgs_stop:g} {vgs_step:g} vd {vds_start:g} {vds_stop:g} {vds_step:g}",
            f"write vsb{index}.raw",
            "destroy all",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def trace_map(raw):
    """Trace names of a raw file by their bare form (ngspice wraps some op-vars in i() or v())."""
    names = {}
    for name in raw.get_trace_names():
        bare = name.lower()
        for wrapper in ("i(", "v("):
            if bare.startswith(wrapper + "@") and bare.endswith(")"):
                bare = bare[2:-1]
        names[bare] = name
    return names


def read_sweep(path, device, grid):
    """Op-vars of one V_SB sweep as arrays over (L, V_GS, V_DS)."""
    from spicelib import RawRead

    if not path.is_file():
        raise KickError(path, "(file)", "ngspice wrote no raw file")
    try:
        raw = RawRead(str(path), verbose=False)
    except Exception as error:
        raise KickError(path, "(file)", f"not a readable raw file: {error}") from None
    vgs, vds = grid.axis("vgs"), grid.axis("vds")
    header = raw.get_raw_property()
    plot = header.get("Plotname") if hasattr(header, "get") else None
    if plot != "DC transfer characteristic":
        raise KickError(path, "Plotname", f"{plot!r}, not a DC sweep")
    if str(header.get("No. Points")) != str(vgs.size * vds.size):
        raise KickError(path, "No. Points",
                        f"{header.get('No. Points')!r}, the grid has {vgs.size * vds.size}")
    names = trace_map(raw)
    shape = (len(vds), len(vgs))

    def wave(name):
        if name not in names:
            raise KickError(path, name, "not in the raw file")
        try:
            values = np.asarray(raw.get_wave(names[name]), dtype=float)
        except Exception as error:
            raise KickError(path, "(file)", f"not a readable raw file: {error}") from None
        if values.size != vgs.size * vds.size:
            raise KickError(path, name, f"{values.size} points, the grid has {vgs.size * vds.size}")
        # the first source of the DC sweep (V_GS) runs fastest
        return values.reshape(shape).T

    # the swept voltages must be the grid
    sign = -1.0 if device.endswith("pmos") else 1.0
    for name, expected in (("v(g)", vgs[:, None]), ("v(d)", vds[None, :])):
        error = np.max(np.abs(sign * wave(name) - expected))
        if error > 1e-6:
            raise KickError(path, name, f"swept values differ from the grid by {error:.3g} V")

    values = {}
    for index in range(len(grid.l_um)):
        for var in OPVARS:
            values.setdefault(var, []).append(wave(f"{instance(device, index)}[{var}]"))
    bulk = wave("v(b)")
    return {var: np.stack(arrays) for var, arrays in values.items()}, bulk


def assemble(folder, device, grid):
    """Columns of the raw files of one run folder."""
    sweeps = []
    for index, vsb in enumerate(grid.vsb):
        path = folder / f"vsb{index}.raw"
        values, bulk = read_sweep(path, device, grid)
        expected = vsb if device.endswith("pmos") else -vsb
        if np.max(np.abs(bulk - expected)) > 1e-6:
            raise KickError(path, "v(b)", f"bulk at {bulk.flat[0]:g} V, the grid asks for V_SB {vsb:g} V")
        sweeps.append(values)
    return columns(sweeps, grid, folder / f"vsb*.raw ({device})")


def columns(sweeps, grid, where):
    """Columns per um of width over (L, V_GS, V_DS, V_SB), checked for sign and finiteness.

    sweeps holds one dict of op-var arrays over (L, V_GS, V_DS) for each V_SB of the grid.
    """
    width = REFERENCE["w_um"] * REFERENCE["m"]
    vgs, vds = grid.axis("vgs"), grid.axis("vds")
    region = (vgs[:, None] >= CHECK_VGS) & (vds[None, :] >= CHECK_VDS)
    result = {}
    for name, (_, sources, _) in QUANTITIES.items():
        total = np.stack([sum(sweep[var] for var in sources) for sweep in sweeps], axis=-1)
        if not np.all(np.isfinite(total)):
            raise KickError(where, name, "ngspice gave a value that is not finite")
        # columns are positive wherever the device conducts; a negative one there is a sign fault
        inside = total[:, region, :]
        if np.any(inside <= 0):
            raise KickError(where, name, f"{int(np.sum(inside <= 0))} values not positive "
                            f"at V_GS >= {CHECK_VGS} V, V_DS >= {CHECK_VDS} V")
        total = np.abs(total)
        result[name] = total / width if name in PER_WIDTH else total
    return result


def ngspice_version():
    if shutil.which("ngspice") is None:
        raise KickError("ngspice", "(program)", "not on PATH")
    output = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
    return next((line.strip("* ") for line in output.splitlines() if "ngspice-" in line), "ngspice")


def meta(device, corner, grid, cpu, version):
    return {
        "format": FORMAT,
        "kit": KIT,
        "ngspice": version,
        "device": device,
        "corner": asdict(corner),
        "reference": {**REFERENCE, "note": f"w={REFERENCE['w_um']:g}u ng={REFERENCE['ng']} "
                      f"m={REFERENCE['m']} {FINGER}; per-width columns are divided by {REFERENCE['w_um']:g} um"},
        "axes": list(AXES),
        "axis_units": AXIS_UNITS,
        "polarity": "magnitudes: V_SG, V_SD and V_BS for the pmos" if device.endswith("pmos")
        else "V_GS, V_DS and V_SB",
        "quantities": {name: {"unit": unit, "opvars": list(sources), "about": about,
                              "per_width": name in PER_WIDTH}
                       for name, (unit, sources, about) in QUANTITIES.items()},
        "grid": asdict(grid),
        "model_lines": simulate.corner_header(corner).splitlines(),
        "cpu_s": cpu,
    }


def write_table(path, device, corner, grid, columns, cpu, version):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    arrays = {name: grid.axis(name) for name in AXES}
    arrays.update(columns)
    arrays["meta"] = np.array(json.dumps(meta(device, corner, grid, cpu, version), indent=1))
    partial = path.with_name(path.name + ".partial")
    with open(partial, "wb") as handle:
        np.savez(handle, **arrays)
    os.replace(partial, path)


def sweep(device, corner, folder, grid=FULL, version="ngspice"):
    """One ngspice run of one device at one corner, written as table.npz in its run folder."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    source = folder / "sweep.sp"
    source.write_text(deck(device, corner, grid))

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    simulate.run(source, folder)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    ngspice_cpu = (after.ru_utime - children.ru_utime) + (after.ru_stime - children.ru_stime)

    columns = assemble(folder, device, grid)
    for raw in folder.glob("vsb*.raw"):
        raw.unlink()
    done = resource.getrusage(resource.RUSAGE_SELF)
    python_cpu = (done.ru_utime - own.ru_utime) + (done.ru_stime - own.ru_stime)
    cpu = {"ngspice": round(ngspice_cpu, 3), "python": round(python_cpu, 3)}
    write_table(folder / "table.npz", device, corner, grid, columns, cpu, version)
    return cpu


def worker(device, corner, folder, grid, version):
    """sweep() for a process pool: a KickError comes back as its fields, since it does not pickle."""
    started = time.monotonic()
    try:
        cpu = sweep(device, corner, folder, grid, version)
    except KickError as error:
        return {"error": (error.source, error.field, error.message)}
    return {"cpu": cpu, "wall": time.monotonic() - started}


def build(devices, corners, out=OUT, grid=FULL, jobs=2, echo=None):
    """Sweep every device at every corner into out/<device>_<corner>.npz, jobs runs at a time."""
    echo = echo or (lambda line: print(line, flush=True))
    out = Path(out)
    if jobs < 1:
        raise KickError("command line", "--jobs", f"must be at least 1, not {jobs}")
    for device in devices:
        if device not in DEVICES:
            raise KickError("command line", "--devices",
                            f"unknown device {device!r}; known: {', '.join(DEVICES)}")
    version = ngspice_version()
    runs = [(device, corner, out / "run" / f"{device}_{corner.name}") for corner in corners
            for device in devices]
    echo(f"kick lut: {version}")
    echo(f"kick lut: {len(runs)} runs of {grid.points()} points each, {min(jobs, len(runs))} at a time")

    results = {}
    failures = []
    with ProcessPoolExecutor(max_workers=min(jobs, len(runs))) as pool:
        futures = {pool.submit(worker, device, corner, folder, grid, version): (device, corner, folder)
                   for device, corner, folder in runs}
        for future in as_completed(futures):
            device, corner, folder = futures[future]
            result = future.result()
            if "error" in result:
                failures.append(result["error"])
                echo(f"  {device} {corner.name}: failed: {': '.join(result['error'])}")
                continue
            cpu = result["cpu"]
            results[(device, corner.name)] = cpu
            echo(f"  {device} {corner.name}: {cpu['ngspice'] + cpu['python']:.1f} CPU s "
                 f"(ngspice {cpu['ngspice']:.1f}, reading {cpu['python']:.1f}), "
                 f"{result['wall']:.1f} s wall, {folder}")
    if failures:
        raise KickError(*failures[0])

    # tables move into place only once every run has passed
    for device, corner, folder in runs:
        os.replace(folder / "table.npz", out / table_name(device, corner.name))
    total = sum(cpu["ngspice"] + cpu["python"] for cpu in results.values())
    echo(f"kick lut: {len(runs)} tables in {out}, {total:.1f} CPU s in all")
    return results


# COMMAND LINE
def names(text, known, field):
    chosen = [name.strip() for name in text.split(",") if name.strip()]
    if not chosen:
        raise KickError("command line", field, "empty list")
    for name in chosen:
        if name not in known:
            raise KickError("command line", field, f"unknown name {name!r}; known: {', '.join(known)}")
    return chosen


def add_arguments(parser):
    parser.add_argument("--corners", help="comma-separated corners of the limits file (default: all)")
    parser.add_argument("--devices", help=f"comma-separated devices (default: {','.join(DEVICES)})")
    parser.add_argument("--out", type=Path, help=f"table folder (default: {OUT})")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time (default: 2)")
    parser.add_argument("--limits", type=Path, help=f"limits file holding the corners (default: {LIMITS})")


def run(args):
    root = project_root()
    args.out = args.out or root / OUT
    args.limits = args.limits or root / LIMITS
    corners = load_corners(args.limits)
    chosen = names(args.corners, list(corners), "--corners") if args.corners else list(corners)
    devices = names(args.devices, DEVICES, "--devices") if args.devices else list(DEVICES)
    build(devices, [corners[name] for name in chosen], args.out, FULL, args.jobs)
    return 0
