import os
from pathlib import Path

import numpy as np

from kick import lut
from kick.project import project_root
from kick.spec import load_corners
from kick.sweep import DEVICES, LIMITS, OUT

PLOTS = Path("build/plots")                     # under the project root, as the tables
LENGTHS = (0.13, 0.5)                           # um, the pair and the tail
VDS = 0.6
VSB = 0.0
VGS = np.round(np.arange(0.1, 1.4001, 0.01), 6)
GENERATOR = "kick plot (src/kick/plot.py)"

CHARTS = {
    "gmid_vs_idw": ("I_D/W (A/um)", "g_m/I_D (1/V)", "log", "linear"),
    "ft_vs_gmid": ("g_m/I_D (1/V)", "f_T (GHz)", "linear", "log"),
    "gain_vs_gmid": ("g_m/I_D (1/V)", "g_m/g_ds", "linear", "log"),
}


def curves(table, length):
    """Chart coordinates of one table at one L over the V_GS sweep."""
    gm_id = table.gm_id(length, VGS, VDS, VSB)
    return {
        "gmid_vs_idw": (table.lookup("id", length, VGS, VDS, VSB), gm_id),
        "ft_vs_gmid": (gm_id, table.ft(length, VGS, VDS, VSB) / 1e9),
        "gain_vs_gmid": (gm_id, table.intrinsic_gain(length, VGS, VDS, VSB)),
    }


def draw(tables, out, echo=print):
    """One PNG for each chart and device, a panel for each L and a curve for each corner."""
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for device, by_corner in tables.items():
        data = {corner: {length: curves(table, length) for length in LENGTHS}
                for corner, table in by_corner.items()}
        sources = ", ".join(str(table.path) for table in by_corner.values())
        if device.endswith("pmos"):
            bias = f"V_SD {VDS:g} V, V_BS {VSB:g} V"
        else:
            bias = f"V_DS {VDS:g} V, V_SB {VSB:g} V"
        for chart, (xlabel, ylabel, xscale, yscale) in CHARTS.items():
            figure, panels = pyplot.subplots(1, len(LENGTHS), figsize=(11, 4.6))
            for panel, length in zip(panels, LENGTHS):
                for corner in by_corner:
                    x, y = data[corner][length][chart]
                    panel.plot(x, y, label=corner, linewidth=1.3)
                panel.set_xscale(xscale)
                panel.set_yscale(yscale)
                panel.set_xlabel(xlabel)
                panel.set_ylabel(ylabel)
                panel.set_title(f"{device}, L {length:g} um, {bias}", fontsize=10)
                panel.grid(True, which="both", alpha=0.3)
            panels[-1].legend(title="corner", fontsize=8)
            note = f"{GENERATOR}: V_GS {VGS[0]:g} to {VGS[-1]:g} V from {folders(by_corner)}"
            figure.text(0.005, 0.005, note, fontsize=7, color="0.4")
            figure.tight_layout(rect=(0, 0.03, 1, 1))
            path = out / f"{device}_{chart}.png"
            partial = path.with_name(path.stem + ".partial.png")
            figure.savefig(partial, dpi=110, metadata={"Software": GENERATOR, "Source": sources,
                                                        "Title": f"{device} {chart}"})
            pyplot.close(figure)
            os.replace(partial, path)
            written.append(path)
            echo(f"  {path}")
    return written


def folders(by_corner):
    return ", ".join(sorted({str(table.path.parent) for table in by_corner.values()}))


def add_arguments(parser):
    parser.add_argument("--out", type=Path, help=f"PNG folder (default: {PLOTS})")
    parser.add_argument("--tables", type=Path, help=f"table folder (default: {OUT})")
    parser.add_argument("--limits", type=Path, help=f"limits file holding the corners (default: {LIMITS})")


def run(args):
    root = project_root()
    args.out = args.out or root / PLOTS
    args.tables = args.tables or root / OUT
    args.limits = args.limits or root / LIMITS
    corners = list(load_corners(args.limits))
    # every table is loaded before anything is drawn, so a bad table writes nothing
    tables = {device: {corner: lut.load(device, corner, args.tables, args.limits) for corner in corners}
              for device in DEVICES}
    print(f"kick plot: {len(CHARTS) * len(DEVICES)} charts into {args.out}")
    draw(tables, args.out)
    return 0
