#!/usr/bin/env python3

import argparse
import os
import re
import sys
import tempfile
from pathlib import Path

MAGIC_MARK = "extracted by Magic"
GROUPED_MARK = "kit MOS fingers grouped by scripts/group_extracted.py"
KIT_MOS_FILES = ("sg13g2_moslv_mod.lib", "sg13g2_moshv_mod.lib")
MOS_PINS = ("d", "g", "s", "b")

NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", re.IGNORECASE)
SCALE = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
         "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class GroupError(Exception):
    """A netlist or kit file that cannot be grouped, with its place."""


def spice_number(text):
    match = NUMBER.fullmatch(text)
    if not match:
        return None
    suffix = match.group(2).lower() if match.group(2) else None
    return float(match.group(1)) * SCALE[suffix]


# KIT DEVICES
def kit_models_folder():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"


def logical_lines(path):
    """(first line number, text) of each line with its + continuations joined."""
    try:
        raw = path.read_text().splitlines()
    except OSError as error:
        raise GroupError(f"{path}: cannot read ({error.strerror})") from None
    lines = []
    for number, text in enumerate(raw, start=1):
        if text.startswith("+") and lines:
            start, joined = lines[-1]
            lines[-1] = (start, joined + " " + text[1:])
        else:
            lines.append((number, text))
    return lines, raw


def read_kit_mos(folder):
    """Each kit MOS subcircuit with pins d g s b, and the parameters it takes."""
    devices = {}
    for name in KIT_MOS_FILES:
        path = folder / name
        if not path.is_file():
            raise GroupError(f"{path}: kit model file not found (PDK_ROOT)")
        lines, _ = logical_lines(path)
        for number, text in lines:
            tokens = normalise(text).split()
            if len(tokens) < 2 or tokens[0].lower() != ".subckt":
                continue
            pins = tuple(token.lower() for token in tokens[2:] if "=" not in token)
            if pins != MOS_PINS:
                continue
            devices[tokens[1].lower()] = {token.split("=")[0].lower() for token in tokens if "=" in token}
    if not devices:
        raise GroupError(f"{folder}: no kit MOS subcircuit with pins d g s b")
    return devices


def normalise(text):
    return re.sub(r"\s*=\s*", "=", text.strip())


# DEVICE LINES
class Finger:
    def __init__(self, name, nodes, model, params, texts):
        self.name = name
        self.nodes = nodes        # d g s b
        self.model = model
        self.params = params      # name -> value
        self.texts = texts        # name -> text as written

    def oriented(self, swap):
        d, g, s, b = self.nodes
        params = dict(self.params)
        if swap:
            d, s = s, d
            for first, second in (("ad", "as"), ("pd", "ps")):
                params[first], params[second] = self.params.get(second), self.params.get(first)
        shape = tuple(sorted((key, value) for key, value in params.items() if key != "m" and value is not None))
        return (self.model, d, g, s, b, shape)

    def key(self):
        return min(self.oriented(False), self.oriented(True))

    def count(self):
        return self.params.get("m", 1.0)


def parse_finger(path, number, text, kit):
    tokens = normalise(text).split()
    name = tokens[0]
    positional = []
    params, texts = {}, {}
    for token in tokens[1:]:
        if "=" in token:
            key, _, value = token.partition("=")
            key = key.lower()
            if not key or not value:
                raise GroupError(f"{path}:{number}: garbled parameter {token!r} on {name}")
            if key in params:
                raise GroupError(f"{path}:{number}: parameter {key} given twice on {name}")
            params[key] = value
            continue
        if params:
            raise GroupError(f"{path}:{number}: {token!r} after the parameters of {name}")
        positional.append(token)

    model = positional[-1].lower() if positional else ""
    if model not in kit:
        return None
    nodes = positional[:-1]
    if len(nodes) != len(MOS_PINS):
        raise GroupError(f"{path}:{number}: {name} has {len(nodes)} nodes, {model} takes {len(MOS_PINS)}")
    values = {}
    for key, value in params.items():
        if key not in kit[model]:
            raise GroupError(f"{path}:{number}: unknown parameter {key} on {name} ({model})")
        number_value = spice_number(value)
        if number_value is None:
            raise GroupError(f"{path}:{number}: {key}={value} on {name} is not a number")
        values[key] = number_value
    if "m" in values and (values["m"] < 1 or values["m"] != int(values["m"])):
        raise GroupError(f"{path}:{number}: m={params['m']} on {name} is not a whole count")
    return Finger(name, tuple(nodes), model, values, params)


def written_line(finger, count):
    params = [f"{key}={value}" for key, value in finger.texts.items() if key != "m"]
    return " ".join([finger.name, *finger.nodes, finger.model, *params, f"m={count}"])


# GROUPING
def group(path, kit):
    """The grouped netlist as text, and the number of kit MOS lines before and after."""
    path = Path(path)
    lines, raw = logical_lines(path)
    if not lines or MAGIC_MARK not in lines[0][1]:
        raise GroupError(f"{path}:1: not a Magic extraction (no '{MAGIC_MARK}' in the first line)")
    if any(GROUPED_MARK in text for _, text in lines):
        raise GroupError(f"{path}:1: already grouped; group Magic's flat output only")

    # fingers of each subcircuit body, keyed by device and nets
    groups = {}
    members = {}
    order = []
    scope = 0
    for index, (number, text) in enumerate(lines):
        word = text.strip().split()[0].lower() if text.strip() else ""
        if word == ".subckt":
            scope += 1
        if not word.startswith("x"):
            order.append(("keep", index))
            continue
        finger = parse_finger(path, number, text, kit)
        if finger is None:
            order.append(("keep", index))
            continue
        key = (scope, finger.key())
        if key not in groups:
            groups[key] = index
            members[key] = []
            order.append(("group", key))
        members[key].append(finger)

    # each group in its first finger's orientation, m the sum of the counts
    out = []
    before = after = 0
    for kind, item in order:
        if kind == "group":
            fingers = members[item]
            before += len(fingers)
            after += 1
            if len(fingers) > 1:
                count = int(sum(finger.count() for finger in fingers))
                out.append(f"* {count} fingers: " + " ".join(finger.name for finger in fingers))
                out.append(written_line(fingers[0], count))
                continue
            item = groups[item]
        number, _ = lines[item]
        end = lines[item + 1][0] - 1 if item + 1 < len(lines) else len(raw)
        block = raw[number - 1:end]
        if number == 1:
            block = [block[0] + ", " + GROUPED_MARK] + block[1:]
        out.extend(block)
    return "\n".join(out) + "\n", before, after


def write_atomic(text, target):
    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=target.parent, prefix=f".{target.name}.")
    with os.fdopen(handle, "w") as stream:
        stream.write(text)
    os.replace(temporary, target)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Group identical parallel kit MOS fingers of a Magic extraction into m=N lines.")
    parser.add_argument("flat", help="Magic's flat extraction (signoff extract)")
    parser.add_argument("grouped", help="grouped netlist to write")
    args = parser.parse_args(argv)
    try:
        kit = read_kit_mos(kit_models_folder())
        text, before, after = group(args.flat, kit)
    except GroupError as error:
        print(f"group_extracted: {error}", file=sys.stderr)
        return 1
    write_atomic(text, args.grouped)
    print(f"group_extracted: {args.grouped}: {before} kit MOS lines into {after}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
