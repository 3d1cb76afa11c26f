import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from kick.errors import KickError

KIT = "ihp-sg13g2"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
RES_CAP = ("typ", "wcs", "bcs")


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    ibias_scale: float = 1.0


def read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise KickError(path, "(file)", "missing")
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise KickError(path, "(file)", f"not TOML: {error}") from None


def number(path, field, value, positive=False, allow_zero=True):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise KickError(path, field, f"not a number: {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise KickError(path, field, f"not finite: {value!r}")
    if positive and (value < 0 or (value == 0 and not allow_zero)):
        raise KickError(path, field, f"must be positive: {value!r}")
    return value


def walk(data, path, dotted, missing="missing"):
    """The value at a dotted key of a TOML table, or a KickError naming the key."""
    node = data
    for key in dotted.split("."):
        if not isinstance(node, dict) or key not in node:
            raise KickError(path, dotted, missing)
        node = node[key]
    return node


def load_corners(path):
    """Corners of the locked limits file, by name, in the file's order."""
    data = read_toml(path)
    kit = data.get("kit")
    if kit != KIT:
        raise KickError(path, "kit", f"{kit!r} is not {KIT}, the only kit the tool has tables for")
    rows = data.get("corner")
    if not isinstance(rows, list) or not rows:
        raise KickError(path, "corner", "no [[corner]] table")
    corners = {}
    for index, row in enumerate(rows):
        where = f"corner[{index}]"
        name = row.get("name")
        if not isinstance(name, str) or not name:
            raise KickError(path, f"{where}.name", "missing")
        process = row.get("process")
        if process not in PROCESSES:
            raise KickError(path, f"{where}.process", f"unknown process {process!r}")
        res = row.get("res", "typ")
        cap = row.get("cap", "typ")
        for field, value in (("res", res), ("cap", cap)):
            if value not in RES_CAP:
                raise KickError(path, f"{where}.{field}", f"unknown corner {value!r}")
        params = row.get("params", {})
        if not isinstance(params, dict):
            raise KickError(path, f"{where}.params", "not a table")
        corners[name] = Corner(
            name=name,
            process=process,
            vdd=number(path, f"{where}.vdd", row.get("vdd"), positive=True, allow_zero=False),
            temp=number(path, f"{where}.temp", row.get("temp")),
            res=res,
            cap=cap,
            ibias_scale=number(path, f"{where}.params.ibias_scale", params.get("ibias_scale", 1.0),
                               positive=True, allow_zero=False),
        )
    return corners


def pick_corner(corners, name, source="command line"):
    if name not in corners:
        raise KickError(source, "corner", f"unknown corner {name!r}; known: {', '.join(corners)}")
    return corners[name]


def load_limits(path):
    """Rows of the limits file by name, each with its figure and bounds."""
    data = read_toml(path)
    rows = {}
    for index, row in enumerate(data.get("spec", [])):
        name = row.get("name")
        if not isinstance(name, str):
            raise KickError(path, f"spec[{index}].name", "missing")
        bounds = {}
        for key in ("min", "max"):
            if key in row:
                bounds[key] = number(path, f"spec[{index}].{key}", row[key])
        rows[name] = {"figure": row.get("figure"), **bounds}
    return rows
