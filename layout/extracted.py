"""Node capacitance read from the ring's extracted netlist"""

import re
import sys

SCALE = {"": 1e15, "f": 1.0, "p": 1e3, "a": 1e-3, "n": 1e6}


def farads_to_ff(value):
    match = re.fullmatch(r"([0-9.]+(?:[eE][+-]?[0-9]+)?)([a-zA-Z]*)", value)
    if not match:
        raise ValueError(f"unreadable capacitance {value!r}")
    unit = match.group(2).lower()[:1]
    if unit not in SCALE:
        raise ValueError(f"unknown unit in capacitance {value!r}")
    return float(match.group(1)) * SCALE[unit]


def node_ff(netlist, node, skip=()):
    """Sum in fF of every extracted capacitor on node, leaving out those to nets that start with skip."""
    total, seen = 0.0, False
    for line in netlist.splitlines():
        fields = line.split()
        if not fields or fields[0][0] not in "cC":
            continue
        if len(fields) < 4:
            raise ValueError(f"unparsed capacitor line: {line}")
        ends = fields[1:3]
        if node not in ends:
            continue
        seen = True
        other = ends[1] if ends[0] == node else ends[0]
        if other.startswith(tuple(skip)):
            continue
        total += farads_to_ff(fields[3])
    if not seen:
        raise ValueError(f"no capacitor on {node}")
    return total


if __name__ == "__main__":
    text = open(sys.argv[1]).read()
    for name in ("p1", "p2", "p3"):
        print(f"{name}: {node_ff(text, name):.2f} fF, {node_ff(text, name, skip=('plate',)):.2f} fF outside the bank")
