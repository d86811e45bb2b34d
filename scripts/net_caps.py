#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# net_caps.py  Wiring capacitance per net of an extracted netlist
# ----------------------------------------------------------------------------
"""Usage: net_caps.py NETLIST NET... [--total-ff FIGURE]

Sums, for each net named, the capacitors that touch any of its pieces (NET and
NET__*), split into capacitance to the supplies (vss, vdd) and coupling to
other signal nets. A capacitor between two pieces of one net is not counted.
With --total-ff the sum of every capacitor in the netlist must equal FIGURE
within 0.05 fF, which compares this reading with the extractor's own total.
"""

import re
import sys

SUPPLIES = ("vss", "vdd")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}
VALUE = re.compile(r"^([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([afpnum]?)$", re.IGNORECASE)


def base(node):
    return node.split("__", 1)[0]


def parse_value(text, number):
    match = VALUE.match(text)
    if not match:
        raise ValueError(f"line {number}: capacitance '{text}' is not a number")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def read_caps(path):
    with open(path) as handle:
        lines = handle.read().splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise ValueError(f"{path}: no .subckt line, not an extracted netlist")
    caps = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or not fields[0][0] in "Cc":
            continue
        if len(fields) != 4:
            raise ValueError(f"line {number}: a capacitor needs two nodes and a value: {line}")
        caps.append((base(fields[1]), base(fields[2]), parse_value(fields[3], number)))
    if not caps:
        raise ValueError(f"{path}: no capacitor found")
    return caps


def per_net(caps, nets):
    table = {}
    for net in nets:
        supply = coupling = 0.0
        seen = False
        for first, second, value in caps:
            if net not in (first, second):
                continue
            seen = True
            other = second if first == net else first
            if other == net:
                continue
            if other in SUPPLIES:
                supply += value
            else:
                coupling += value
        if not seen:
            raise ValueError(f"net {net} has no capacitor in the netlist")
        table[net] = (supply, coupling)
    return table


def main(argv):
    args = list(argv)
    total_ff = None
    if "--total-ff" in args:
        where = args.index("--total-ff")
        try:
            total_ff = float(args[where + 1])
        except (IndexError, ValueError):
            print("error: --total-ff needs a number", file=sys.stderr)
            return 2
        del args[where:where + 2]
    if len(args) < 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        caps = read_caps(args[0])
        table = per_net(caps, args[1:])
    except (OSError, ValueError) as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1

    print("| Net | To supplies (fF) | Coupling (fF) | Total (fF) |")
    print("|---|---|---|---|")
    for net, (supply, coupling) in table.items():
        print(f"| {net} | {supply * 1e15:.2f} | {coupling * 1e15:.2f} | {(supply + coupling) * 1e15:.2f} |")
    everything = sum(value for _, _, value in caps) * 1e15
    print(f"\nAll wiring capacitors: {everything:.2f} fF")
    if total_ff is not None and abs(everything - total_ff) > 0.05:
        print(f"error: the capacitors add to {everything:.2f} fF, not the extractor's {total_ff} fF",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
