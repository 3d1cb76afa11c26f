import os
import re
import shutil
import subprocess
from pathlib import Path

from kick.errors import KickError
from kick.spec import KIT

# Lines of ngspice's output that void a run, as signoff treats them
FAILURE = re.compile(r"^\s*(error|fatal)\b|\berror:|doAnalyses: |simulation\(s\) aborted|"
                     r"measure .* failed|no such vector|singular matrix", re.IGNORECASE)


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def models_dir():
    return pdk_root() / KIT / "libs.tech" / "ngspice" / "models"


def environment():
    env = dict(os.environ)
    env["PDK"] = KIT
    env.setdefault("PDK_ROOT", str(pdk_root()))
    env["OMP_NUM_THREADS"] = "1"
    return env


def corner_header(corner):
    """Model and corner lines for one corner, in the form signoff writes them."""
    models = models_dir()
    process = corner.process
    lines = [
        f"* {corner.name}: {process}, {corner.vdd} V, {corner.temp} C, res {corner.res}, cap {corner.cap}",
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerMOShv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{corner.res}",
        f".lib {models}/cornerCAP.lib cap_{corner.cap}",
        f".lib {models}/cornerHBT.lib hbt_typ",
        f".lib {models}/cornerDIO.lib dio_{'tt' if process in ('sf', 'fs') else process}",
        f".include {models}/sg13g2_bondpad.lib",
        ".option seed=1",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
        f".param ibias_scale={corner.ibias_scale:g}",
    ]
    return "\n".join(lines) + "\n"


def prepare(folder):
    """A run folder with the kit's .spiceinit, held to one ngspice thread."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    source = pdk_root() / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not source.is_file():
        raise KickError(source, "(file)", "the kit's .spiceinit is missing")
    shutil.copy(source, folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as handle:
        handle.write("\nset num_threads=1\n")
    return folder


def run(deck, folder, limit_lines=None):
    """Run one deck in batch mode in its folder and return ngspice's output."""
    folder = prepare(folder)
    deck = Path(deck).resolve()
    if shutil.which("ngspice") is None:
        raise KickError("ngspice", "(program)", "not on PATH")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=environment(),
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / (deck.stem + ".out")).write_text(output)
    bad = [line for line in output.splitlines() if FAILURE.search(line)]
    if result.returncode != 0 or bad:
        detail = bad[0] if bad else f"exit {result.returncode}"
        raise KickError(deck, "(run)", f"ngspice failed: {detail.strip()}")
    return output


def printed(output, source="ngspice output"):
    """Every 'name = number' line of a run's output."""
    values = {}
    for line in output.splitlines():
        match = re.match(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise KickError(source, match.group(1), f"not a number: {match.group(2)}") from None
    return values
