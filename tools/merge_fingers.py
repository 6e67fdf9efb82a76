#!/usr/bin/env python3
# =============================================================================
# merge_fingers.py          parallel MOS fingers into multi-finger devices
# =============================================================================
"""Rewrites an extracted netlist with its parallel MOS fingers merged.

Magic extracts every finger of a multi-finger PCell as its own device, which
made each whole-circuit run on the 640-finger pass array about three times
as slow as on its schematic. Fingers of one model, length and finger width
whose gate, bulk and pair of diffusion nets agree become one device with ng
fingers, whatever their drain and source orientation, and each junction
keeps the summed area and perimeter of its own net. Every other line is
copied unchanged.
"""

import re
import sys
from pathlib import Path

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
DEVICE = re.compile(r"(?i)^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\s+(.*)$")
PARAMETER = re.compile(r"^([a-z_]+)=([-+0-9.e]+)([fpnum]?)$", re.IGNORECASE)
NEEDED = ("w", "l", "ad", "as", "pd", "ps")


class MergeError(Exception):
    """A netlist that cannot be merged."""


def value(text):
    match = PARAMETER.match(text)
    if not match:
        raise MergeError(f"unreadable parameter {text!r}")
    return match.group(1).lower(), float(match.group(2)) * SCALE[match.group(3).lower()]


def parse(line):
    """(name, drain, gate, source, bulk, model, {parameter: value}) of one MOS line."""
    match = DEVICE.match(line.strip())
    if not match:
        return None
    name, drain, gate, source, bulk, model, rest = match.groups()
    parameters = dict(value(word) for word in rest.split())
    missing = [key for key in NEEDED if key not in parameters]
    if missing:
        raise MergeError(f"{name} has no {', '.join(missing)}")
    return name, drain, gate, source, bulk, model, parameters


def merge(lines):
    """The netlist's lines with each group of parallel fingers as one device."""
    groups, output = {}, []
    for line in lines:
        device = parse(line)
        if device is None:
            output.append(line)
            continue
        name, drain, gate, source, bulk, model, parameters = device
        fingers = parameters.get("ng", 1)
        key = (model, gate, bulk, tuple(sorted((drain, source))), round(parameters["l"], 15),
               round(parameters["w"] / fingers, 15), parameters.get("pre_layout"))
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "w": 0.0, "ng": 0,
                           "area": {}, "perimeter": {}}
            output.append(key)
        group = groups[key]
        group["w"] += parameters["w"]
        group["ng"] += int(fingers)
        for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            group["area"][net] = group["area"].get(net, 0.0) + parameters[area]
            group["perimeter"][net] = group["perimeter"].get(net, 0.0) + parameters[perimeter]
    if not groups:
        raise MergeError("the netlist holds no sg13_lv MOS device")
    return [format_device(key, groups[key]) if isinstance(key, tuple) else key for key in output]


def format_device(key, group):
    model, gate, bulk, _, length, _, pre_layout = key
    drain, source = group["drain"], group["source"]
    shared = drain == source
    area = {net: total / (2 if shared else 1) for net, total in group["area"].items()}
    perimeter = {net: total / (2 if shared else 1) for net, total in group["perimeter"].items()}
    line = (f"{group['name']} {drain} {gate} {source} {bulk} {model}"
            f" w={group['w'] * 1e6:.6g}u l={length * 1e6:.6g}u ng={group['ng']}"
            f" ad={area[drain] * 1e12:.6g}p pd={perimeter[drain] * 1e6:.6g}u"
            f" as={area[source] * 1e12:.6g}p ps={perimeter[source] * 1e6:.6g}u")
    if pre_layout is not None:
        line += f" pre_layout={pre_layout:g}"
    return line + "\n"


def main(arguments):
    if len(arguments) != 2:
        print("usage: merge_fingers.py EXTRACTED MERGED", file=sys.stderr)
        return 2
    source, target = map(Path, arguments)
    try:
        if not source.is_file():
            raise MergeError(f"{source}: no such file")
        lines = source.read_text().splitlines(keepends=True)
        merged = merge(lines)
    except MergeError as error:
        print(f"merge_fingers.py: {error}", file=sys.stderr)
        return 1
    header = f"* parallel fingers merged by tools/merge_fingers.py from {source.name}\n"
    target.write_text(header + "".join(merged))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
