import re
from pathlib import Path

from kick.design import SIZES, write_atomic
from kick.errors import KickError
from kick.spec import read_toml

ROOT = Path(__file__).resolve().parents[2]
SCHEMATIC = ROOT / "xschem" / "vco_core.sch"

INSTANCE = re.compile(r"^(C \{[^}]*\}[^{]*\{)([^}]*)(\}.*)$")
ATTRIBUTE = re.compile(r"(\w+)=(\S+)")
SUFFIX = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}

# How each group of design/sizes.toml is written on its instances
MOS = {"w": ("w_um", "u"), "l": ("l_um", "u"), "ng": ("fingers", "")}
PASSIVE = {"w": ("w_um", "e-6"), "l": ("l_um", "e-6")}
GROUPS = {"pair": MOS, "tail": MOS, "mirror": MOS, "switch": MOS,
          "coupling": PASSIVE, "tail_capacitor": PASSIVE, "bias_resistor": PASSIVE, "filter": PASSIVE}


def spice_number(text, source, field):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)", text.strip())
    if not match:
        raise KickError(source, field, f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIX[match.group(2)]


def written(value, unit):
    if unit == "":
        return str(int(value))
    return f"{value:g}{unit}"


def expected(sizes_path=SIZES):
    """Attributes of each schematic instance as design/sizes.toml gives them."""
    sizes = read_toml(sizes_path)
    core = sizes.get("vco_core")
    if not isinstance(core, dict):
        raise KickError(sizes_path, "vco_core", "missing")
    wanted = {}
    for group, attributes in GROUPS.items():
        values = core.get(group)
        if not isinstance(values, dict):
            raise KickError(sizes_path, f"vco_core.{group}", "missing")
        instances = values.get("instances")
        if not isinstance(instances, str) or not instances.split():
            raise KickError(sizes_path, f"vco_core.{group}.instances", "missing")
        for name in instances.split():
            wanted[name] = {}
            for attribute, (key, unit) in attributes.items():
                value = values.get(key)
                if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
                    raise KickError(sizes_path, f"vco_core.{group}.{key}", f"not a positive number: {value!r}")
                wanted[name][attribute] = written(value, unit)
    return wanted


def instances(schematic_path=SCHEMATIC):
    schematic_path = Path(schematic_path)
    if not schematic_path.is_file():
        raise KickError(schematic_path, "(file)", "missing")
    found = {}
    for number, line in enumerate(schematic_path.read_text().splitlines(), 1):
        match = INSTANCE.match(line)
        if match:
            attributes = dict(ATTRIBUTE.findall(match.group(2)))
            if "name" in attributes:
                found[attributes["name"]] = (number, attributes)
    return found


def differences(schematic_path=SCHEMATIC, sizes_path=SIZES):
    """(instance, attribute, schematic value, sizes value) wherever the two disagree."""
    found = instances(schematic_path)
    listed = []
    for name, attributes in expected(sizes_path).items():
        if name not in found:
            listed.append((name, "(instance)", "missing", "in the sizes"))
            continue
        number, present = found[name]
        for attribute, value in attributes.items():
            where = f"{name}.{attribute}"
            if attribute not in present:
                listed.append((name, attribute, "missing", value))
            elif spice_number(present[attribute], f"{schematic_path}:{number}", where) != \
                    spice_number(value, sizes_path, where):
                listed.append((name, attribute, present[attribute], value))
    return listed


def apply(schematic_path=SCHEMATIC, sizes_path=SIZES):
    """Write the sizes into the schematic's instance attributes; returns the changes."""
    schematic_path = Path(schematic_path)
    changes = differences(schematic_path, sizes_path)
    missing = [change for change in changes if change[2] == "missing"]
    if missing:
        name, attribute, _, _ = missing[0]
        raise KickError(schematic_path, f"{name}.{attribute}", "missing in the schematic")
    wanted = expected(sizes_path)
    lines = schematic_path.read_text().splitlines(keepends=True)
    for index, line in enumerate(lines):
        match = INSTANCE.match(line.rstrip("\n"))
        if not match:
            continue
        name = dict(ATTRIBUTE.findall(match.group(2))).get("name")
        if name not in wanted:
            continue
        body = match.group(2)
        for attribute, value in wanted[name].items():
            body = re.sub(rf"(?<![\w]){attribute}=\S+", f"{attribute}={value}", body)
        lines[index] = match.group(1) + body + match.group(3) + ("\n" if line.endswith("\n") else "")
    write_atomic(schematic_path, "".join(lines))
    return changes


def add_arguments(parser):
    parser.add_argument("--schematic", default=str(SCHEMATIC), help="xschem schematic (default %(default)s)")
    parser.add_argument("--sizes", default=str(SIZES), help="sizes file (default %(default)s)")
    parser.add_argument("--check", action="store_true", help="only list differences, and fail if there are any")


def run(args):
    if args.check:
        changes = differences(args.schematic, args.sizes)
        for name, attribute, present, value in changes:
            print(f"kick apply: {args.schematic}: {name}.{attribute} is {present}, the sizes give {value}")
        return 1 if changes else 0
    for name, attribute, present, value in apply(args.schematic, args.sizes):
        print(f"kick apply: {name}.{attribute} {present} -> {value}")
    return 0
