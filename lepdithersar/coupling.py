"""Capacitance from each LSB-section bottom net straight to the top plate, from an extracted DAC.

python3 -m lepdithersar.coupling reads $SIGNOFF_NETLIST.
"""

import os
import re
import sys

from .runlog import print_cpu_time

LSB_NETS = ["b2", "b1", "b0", "dither_half", "dither_quarter", "dither_eighth"]
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?$", re.IGNORECASE)
SCALE = {None: 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
         "meg": 1e6, "g": 1e9, "t": 1e12}


class NetlistError(Exception):
    pass


def bottom_nets(side):
    return [f"b{side}{name[1]}" if name.startswith("b") else f"{name}_{side}" for name in LSB_NETS]


def value(word):
    match = NUMBER.match(word)
    if not match:
        raise NetlistError(f"unreadable capacitor value {word!r}")
    return float(match.group(1)) * SCALE[match.group(2) and match.group(2).lower()]


def statements(text):
    lines = []
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line with nothing before it")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def couplings(text):
    """Sum of capacitors between each pair of nets, in farads, and every net named."""
    pairs, nets = {}, set()
    for line in statements(text):
        words = line.split()
        if words[0].startswith("."):
            continue
        nets.update(words[1:])
        if words[0][0] in "cC":
            if len(words) < 4:
                raise NetlistError(f"short capacitor line: {line}")
            key = frozenset(words[1:3])
            pairs[key] = pairs.get(key, 0.0) + value(words[3])
    if not pairs:
        raise NetlistError("no capacitor in the netlist")
    return pairs, nets


def lsb_to_top(text):
    """Capacitance of each LSB-section bottom net to its side's top plate, in fF."""
    pairs, nets = couplings(text)
    figures = {}
    for side in "pn":
        top = f"top_{side}"
        for net in [top] + bottom_nets(side):
            if net not in nets:
                raise NetlistError(f"net {net} is not in the netlist")
        for net in bottom_nets(side):
            figures[net] = pairs.get(frozenset((net, top)), 0.0) * 1e15
    return figures


def main():
    path = os.environ.get("SIGNOFF_NETLIST")
    try:
        try:
            if not path:
                raise NetlistError("SIGNOFF_NETLIST is not set")
            with open(path) as netlist:
                figures = lsb_to_top(netlist.read())
        except (OSError, NetlistError) as error:
            print(f"coupling: {error}", file=sys.stderr)
            return 1
        for net, coupling in figures.items():
            print(f"{net}_ff = {coupling:.4g}")
        print(f"lsb_to_top_ff = {max(figures.values()):.4g}")
        return 0
    finally:
        print_cpu_time()


if __name__ == "__main__":
    sys.exit(main())
