#!/usr/bin/env python3
"""Extracted netlist of a drawn block for simulation, with parallel fingers joined."""

import os
import re
import sys
from collections import OrderedDict

SUFFIX = {"k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
JUNCTION = ("ad", "as", "pd", "ps")


def number(text):
    if text and text[-1].lower() in SUFFIX and not text[-1].isdigit():
        return float(text[:-1]) * SUFFIX[text[-1].lower()]
    return float(text)


def parse_mos(line):
    """(drain, gate, source, body, model, parameters) of one MOSFET line, or None."""
    fields = line.split()
    if len(fields) < 6 or "fet" not in fields[5]:
        return None
    parameters = {}
    for field in fields[6:]:
        name, _, value = field.partition("=")
        if not value:
            raise ValueError(f"unreadable parameter {field!r} in {line.strip()!r}")
        parameters[name.lower()] = number(value)
    for name in ("w", "l", *JUNCTION):
        if name not in parameters:
            raise ValueError(f"no {name} in {line.strip()!r}")
    if parameters.get("m", 1) != 1:
        raise ValueError(f"already multiplied: {line.strip()!r}")
    return (*fields[1:6], parameters)


def join(lines):
    """Join fingers with the same nets, model, width and length into one device times m.

    Each joined device carries one finger's share of the summed source and drain
    areas and perimeters, so m times it gives the fingers' total junctions. The
    kit's mult goes beside m, so mismatch scales with the total gate area as for
    separate fingers.
    """
    groups = OrderedDict()
    others = []
    for line in lines:
        if not line.startswith("X"):
            others.append(line)
            continue
        device = parse_mos(line)
        if device is None:
            others.append(line)
            continue
        drain, gate, source, body, model, parameters = device
        first, second = sorted((drain, source))
        key = (first, second, gate, body, model, parameters["w"], parameters["l"])
        group = groups.setdefault(key, {"count": 0, "a1": 0.0, "a2": 0.0, "p1": 0.0, "p2": 0.0})
        group["count"] += 1
        if drain == first:
            group["a1"] += parameters["ad"]
            group["p1"] += parameters["pd"]
            group["a2"] += parameters["as"]
            group["p2"] += parameters["ps"]
        else:
            group["a1"] += parameters["as"]
            group["p1"] += parameters["ps"]
            group["a2"] += parameters["ad"]
            group["p2"] += parameters["pd"]
    devices = []
    for index, (key, group) in enumerate(groups.items()):
        first, second, gate, body, model, width, length = key
        count = group["count"]
        line = (f"XM{index} {first} {gate} {second} {body} {model} "
                f"ad={group['a1'] / count:.6g} pd={group['p1'] / count:.6g} "
                f"as={group['a2'] / count:.6g} ps={group['p2'] / count:.6g} "
                f"w={width:.6g} l={length:.6g}")
        if count > 1:
            line += f" m={count} mult={count}"
        devices.append(line + "\n")
    fingers = sum(group["count"] for group in groups.values())
    return others, devices, fingers


def main(source, target):
    name = os.path.basename(source).split(".")[0]
    with open(source) as handle:
        lines = [line.replace(f".subckt {name}_flat ", f".subckt {name} ", 1) for line in handle]
    if not any(line.startswith(f".subckt {name} ") for line in lines):
        sys.exit(f"{source}: no .subckt {name}")
    try:
        others, devices, fingers = join(lines)
    except ValueError as error:
        sys.exit(f"{source}: {error}")
    if not devices:
        sys.exit(f"{source}: no transistors")
    ends = [index for index, line in enumerate(others) if line.startswith(".ends")]
    if not ends:
        sys.exit(f"{source}: no .ends")
    body = others[:ends[-1]] + devices + others[ends[-1]:]
    with open(target, "w") as handle:
        handle.write(f"* {name}, extracted by Magic with parallel fingers joined (layout/extract.tcl,"
                     " layout/merge_fingers.py)\n")
        handle.writelines(body)
    print(f"{target}: {fingers} fingers joined into {len(devices)} transistors")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: merge_fingers.py EXTRACTION OUTPUT")
    main(sys.argv[1], sys.argv[2])
