import re
from pathlib import Path

from kick.design import FILES, write_atomic
from kick.errors import KickError
from kick.project import project_file, project_root
from kick.spec import read_toml

CELLS = ("vco_core", "cap_bank", "ldo", "vco")

INSTANCE = re.compile(r"^(C \{[^}]*\}[^{]*\{)([^}]*)(\}.*)$")
ATTRIBUTE = re.compile(r"(\w+)=(\S+)")
SUFFIX = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}

# How each group of design/sizes.toml is written on its instances, by the group's model
MOS = {"w": ("w_um", "u"), "l": ("l_um", "u"), "ng": ("fingers", "")}
PASSIVE = {"w": ("w_um", "e-6"), "l": ("l_um", "e-6")}
SPIRAL = {"w": ("width_um", "e-6"), "s": ("spacing_um", "e-6"), "d": ("inner_diameter_um", "e-6"), "nr_r": ("turns", "")}
ATTRIBUTES = {"sg13_lv_nmos": MOS, "sg13_lv_pmos": MOS, "cap_cmim": PASSIVE, "rppd": PASSIVE, "inductor3": SPIRAL}

# Groups of a cell that design/sizes.toml keeps in a table of their own
OWN_TABLES = {"vco": {"tank": dict(instances="L1", model="inductor3")}}


def __getattr__(name):
    # schematic.SCHEMATIC and schematic.SIZES are files of the project of the moment
    if name == "SCHEMATIC":
        return schematic_of("vco_core")
    if name == "SIZES":
        return project_file(FILES["SIZES"])
    raise AttributeError(f"module {__name__!r} has no attribute {name!r}")


def schematic_of(cell):
    return project_root() / "xschem" / f"{cell}.sch"


def spice_number(text, source, field):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)", text.strip())
    if not match:
        raise KickError(source, field, f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIX[match.group(2)]


def written(value, unit):
    if unit == "":
        return str(int(value))
    return f"{value:g}{unit}"


def expected(sizes_path=None, cell="vco_core"):
    """Attributes of each schematic instance of a cell as design/sizes.toml gives them."""
    sizes_path = project_file(FILES["SIZES"], sizes_path)
    sizes = read_toml(sizes_path)
    groups = sizes.get(cell)
    if cell in OWN_TABLES:
        groups = {}
        for table, extra in OWN_TABLES[cell].items():
            if not isinstance(sizes.get(table), dict):
                raise KickError(sizes_path, table, "missing")
            groups[table] = sizes[table] | extra
    if not isinstance(groups, dict):
        raise KickError(sizes_path, cell, "missing")
    wanted = {}
    for group, values in groups.items():
        if not isinstance(values, dict) or "model" not in values:
            continue
        field = group if cell in OWN_TABLES else f"{cell}.{group}"
        attributes = ATTRIBUTES.get(values["model"])
        if attributes is None:
            raise KickError(sizes_path, f"{field}.model", f"no schematic form for {values['model']!r}")
        instances = values.get("instances")
        if not isinstance(instances, str) or not instances.split():
            raise KickError(sizes_path, f"{field}.instances", "missing")
        for name in instances.split():
            wanted[name] = {}
            for attribute, (key, unit) in attributes.items():
                value = values.get(key)
                if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
                    raise KickError(sizes_path, f"{field}.{key}", f"not a positive number: {value!r}")
                wanted[name][attribute] = written(value, unit)
    return wanted


def instances(schematic_path=None):
    schematic_path = Path(schematic_path) if schematic_path is not None else schematic_of("vco_core")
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


def differences(schematic_path=None, sizes_path=None, cell="vco_core"):
    """(instance, attribute, schematic value, sizes value) wherever the two disagree."""
    schematic_path = Path(schematic_path) if schematic_path is not None else schematic_of("vco_core")
    sizes_path = project_file(FILES["SIZES"], sizes_path)
    found = instances(schematic_path)
    listed = []
    for name, attributes in expected(sizes_path, cell).items():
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


def apply(schematic_path=None, sizes_path=None, cell="vco_core"):
    """Write the sizes into the schematic's instance attributes; returns the changes."""
    schematic_path = Path(schematic_path) if schematic_path is not None else schematic_of("vco_core")
    sizes_path = project_file(FILES["SIZES"], sizes_path)
    changes = differences(schematic_path, sizes_path, cell)
    missing = [change for change in changes if change[2] == "missing"]
    if missing:
        name, attribute, _, _ = missing[0]
        raise KickError(schematic_path, f"{name}.{attribute}", "missing in the schematic")
    wanted = expected(sizes_path, cell)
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
    parser.add_argument("--cell", choices=CELLS, action="append",
                        help="this cell only, from xschem/CELL.sch (default every cell)")
    parser.add_argument("--sizes", help=f"sizes file (default {FILES['SIZES']})")
    parser.add_argument("--check", action="store_true", help="only list differences, and fail if there are any")


def run(args):
    sizes = project_file(FILES["SIZES"], args.sizes)
    status = 0
    for cell in args.cell or CELLS:
        path = schematic_of(cell)
        if args.check:
            changes = differences(path, sizes, cell)
            for name, attribute, present, value in changes:
                print(f"kick apply: {path}: {name}.{attribute} is {present}, the sizes give {value}")
            status = status or (1 if changes else 0)
            continue
        for name, attribute, present, value in apply(path, sizes, cell):
            print(f"kick apply: {cell}: {name}.{attribute} {present} -> {value}")
    return status
