"""Wiring capacitance of named nets in an extracted netlist.

Sums the extracted capacitors (the C lines that Magic writes) on each named
net, to every other net, and prints one line a net. Device capacitance (the
transistors' junctions and the MIM capacitors, X lines) is not wiring and is
left out. A net that --without names is left out of the sum, for example a
capacitor's other plate.

    python3 layout/net_caps.py build/pex/sha.spice gp gn tpp tpn
    python3 layout/net_caps.py build/pex/sha.spice tpp --without bp
"""
import argparse
import re
import sys
from collections import defaultdict

UNITS = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class NetlistError(ValueError):
    pass


def value(text):
    """A SPICE number with an optional unit letter, in farads."""
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:e[-+]?\d+)?)([afpnum]?)f?", text.lower())
    if not match:
        raise NetlistError(f"not a capacitance: {text!r}")
    return float(match[1]) * (UNITS[match[2]] if match[2] else 1.0)


def wiring(lines):
    """Capacitance between each pair of nets, summed over the C lines."""
    pairs = defaultdict(float)
    count = 0
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or not fields[0][0] in "cC":
            continue
        if len(fields) < 4:
            raise NetlistError(f"line {number}: a capacitor needs two nets and a value: {line.strip()!r}")
        a, b = fields[1].lower(), fields[2].lower()
        pairs[(a, b)] += value(fields[3])
        count += 1
    if count == 0:
        raise NetlistError("no extracted capacitor in the netlist")
    return pairs


def net_total(pairs, net, without=()):
    """Wiring capacitance on net, to every net but itself and those in without."""
    net = net.lower()
    skip = {net} | {name.lower() for name in without}
    total = 0.0
    found = False
    for (a, b), farads in pairs.items():
        if net in (a, b):
            found = True
            other = b if a == net else a
            if other not in skip:
                total += farads
    if not found:
        raise NetlistError(f"net {net} has no extracted capacitor")
    return total


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist")
    parser.add_argument("nets", nargs="+")
    parser.add_argument("--without", nargs="*", default=[], help="nets left out of every sum")
    args = parser.parse_args(argv)
    try:
        with open(args.netlist) as handle:
            pairs = wiring(handle)
        for net in args.nets:
            print(f"{net}: {net_total(pairs, net, args.without) * 1e15:.1f} fF")
    except (OSError, NetlistError) as error:
        print(f"net_caps: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
