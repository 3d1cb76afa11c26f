#!/usr/bin/env python3
import os
import sys
import tomllib
from pathlib import Path

from kick.errors import KickError
from kick.simulate import run

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "vco_core_loop.sp"
SIZES = ROOT / "design" / "sizes.toml"


def held_params(sizes_path, corner):
    """Held tail voltage and predicted negative conductance of one corner, from the sizes file."""
    sizes_path = Path(sizes_path)
    if not sizes_path.is_file():
        raise KickError(sizes_path, "(file)", "missing; run kick size")
    try:
        sizes = tomllib.loads(sizes_path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise KickError(sizes_path, "(file)", f"not TOML: {error}") from None
    predicted = sizes.get("predicted", {}).get(corner)
    if not isinstance(predicted, dict):
        raise KickError(sizes_path, f"predicted.{corner}", "no prediction for this corner")
    params = {}
    for name, field in (("vtail_hold", "vtail_kick_v"), ("gneg_predicted_ms", "gneg_kick_ms")):
        value = predicted.get(field)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise KickError(sizes_path, f"predicted.{corner}.{field}", f"not a positive number: {value!r}")
        params[name] = float(value)
    return params


def compose(title, includes, params, deck_path=DECK):
    """The vco_core_loop deck behind a title, include lines and the held-tail parameters."""
    body = Path(deck_path).read_text().split("\n", 1)[1]
    lines = [title, *[f".include {path}" for path in includes]]
    lines.append(".param " + " ".join(f"{name}={value:.6g}" for name, value in params.items()))
    return "\n".join(lines) + "\n" + body


def main():
    try:
        corner = os.environ["SIGNOFF_CORNER"]
        folder = Path(os.environ["SIGNOFF_DIR"])
        includes = [os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]]
    except KeyError as missing:
        print(f"vco_core_loop: {missing.args[0]} is not set; signoff runs this bench", file=sys.stderr)
        return 1
    try:
        params = held_params(SIZES, corner)
        deck = folder / "vco_core_loop.sp"
        deck.write_text(compose(f"* vco_core_loop bench at {corner}", includes, params))
        print(run(deck, folder))
    except KickError as error:
        print(f"vco_core_loop: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
