#!/usr/bin/env python3
import importlib.util
import sys
from pathlib import Path

from kick import simulate
from kick.design import load_spec
from kick.errors import KickError

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "study" / "core_b0000"
INCLUDES = [ROOT / "models" / "inductor3.lib", ROOT / "models" / "stated_tank.lib",
            *[ROOT / "build" / "extracted-grouped" / f"{cell}.spice" for cell in ("vco_core", "cap_bank", "ldo")]]

# The vco_core_loop bench's deck with the bank at its highest frequency (B = 0000, VTUNE 0.2 V) in place of B = 1111
CHANGES = (("Vtune vtune 0 1.0", "Vtune vtune 0 0.2"),
           ("Xbank vpt vnt vtune vdd vdd vdd vdd vddt vdd 0 cap_bank", "Xbank vpt vnt vtune 0 0 0 0 vddt vdd 0 cap_bank"),
           ("Xbankl vpl vnl vtune vdd vdd vdd vdd vddt vdd 0 cap_bank", "Xbankl vpl vnl vtune 0 0 0 0 vddt vdd 0 cap_bank"))


def loop_bench():
    spec = importlib.util.spec_from_file_location("vco_core_loop", ROOT / "benches" / "vco_core_loop.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def main():
    bench = loop_bench()
    corners, _ = load_spec()
    print("corner   loop_gain  nominal  low-Q  f_res (GHz)")
    for name, corner in corners.items():
        folder = OUT / name
        folder.mkdir(parents=True, exist_ok=True)
        header = folder / "header.spice"
        header.write_text(simulate.corner_header(corner))
        deck = bench.compose(f"* vco_core_loop bench at {name}, B = 0000", [header, *INCLUDES],
                             bench.held_params(bench.SIZES, name))
        for old, new in CHANGES:
            if deck.count(old) != 1:
                raise KickError(bench.DECK, old, "not found once in the vco_core_loop bench")
            deck = deck.replace(old, new)
        path = folder / "core_b0000.sp"
        path.write_text(deck)
        values = simulate.printed(simulate.run(path, folder), str(path))
        print(f"{name:8s} {values['loop_gain']:9.3f} {values['loop_gain_nominal']:8.3f} {values['loop_gain_lowq']:6.3f} "
              f"{values['f_res_ghz']:8.4f}")


if __name__ == "__main__":
    try:
        main()
    except KickError as error:
        print(f"study_core_b0000: {error}", file=sys.stderr)
        sys.exit(1)
