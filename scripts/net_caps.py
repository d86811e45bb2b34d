#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# net_caps.py  Wiring capacitance per net of an extracted netlist
# ----------------------------------------------------------------------------
"""Usage: net_caps.py NETLIST NET... [--total-ff FIGURE]
                  [--against WIRING | --write WIRING --commit COMMIT [--lengths N=UM,...]]

Sums, for each net named, the capacitors that touch any of its pieces (NET and
NET__*), split into capacitance to the supplies (vss, vdd) and coupling to
other signal nets. A capacitor between two pieces of one net is not counted.
With --total-ff the sum of every capacitor in the netlist must equal FIGURE
within 0.05 fF, which compares this reading with the extractor's own total.

WIRING is the sizing's wiring file (sizing/wiring.tcl). --against fails when
the total of n1, n2 or n5 differs from the file by more than 2 fF either way.
--write rewrites the file from this netlist, naming the layout COMMIT, and
with --lengths records the track length of each net in that layout, which
the sizing scales the wiring by.
"""

import os
import re
import sys

SUPPLIES = ("vss", "vdd")

# wiring file
WIRING_NETS = ("n1", "n2", "n5", "out")
COMPARED_NETS = ("n1", "n2", "n5")
ALLOWED_FF = 2.0
# Sums of capacitors in farads carry rounding noise far under 1e-9 fF, which
# would otherwise fail a difference of exactly 2 fF.
ROUNDING_FF = 1e-9
COMMIT = re.compile(r"[0-9a-f]{7,40}(-dirty)?")
WIRING_VALUE = re.compile(r"[0-9]+(\.[0-9]+)?")
WIRING_LINE = re.compile(r"set\s+(wiring_commit|wiring\(([A-Za-z0-9_]+)\)|wiring_length\(([A-Za-z0-9_]+)\))\s+(\S+)")
LENGTH_ITEM = re.compile(r"([A-Za-z0-9_]+)=([0-9]+(\.[0-9]+)?)")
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


def read_wiring(path):
    commit = None
    wiring = {}
    lengths = {}
    with open(path) as handle:
        lines = handle.read().splitlines()
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        match = WIRING_LINE.fullmatch(text)
        if not match:
            raise ValueError(f"{path}, line {number}: not a wiring entry: {text}")
        key, net, length_net, value = match.groups()
        if length_net is not None:
            if length_net not in WIRING_NETS:
                raise ValueError(f"{path}, line {number}: wiring_length({length_net}) is none of {', '.join(WIRING_NETS)}")
            if length_net in lengths:
                raise ValueError(f"{path}, line {number}: wiring_length({length_net}) set twice")
            if not WIRING_VALUE.fullmatch(value) or float(value) <= 0:
                raise ValueError(f"{path}, line {number}: wiring_length({length_net}) '{value}' is not a length above zero in um")
            lengths[length_net] = float(value)
            continue
        if net is None:
            if commit is not None:
                raise ValueError(f"{path}, line {number}: wiring_commit set twice")
            if not COMMIT.fullmatch(value):
                raise ValueError(f"{path}, line {number}: wiring_commit '{value}' is no short commit")
            commit = value
            continue
        if net not in WIRING_NETS:
            raise ValueError(f"{path}, line {number}: wiring({net}) is none of {', '.join(WIRING_NETS)}")
        if net in wiring:
            raise ValueError(f"{path}, line {number}: wiring({net}) set twice")
        if not WIRING_VALUE.fullmatch(value):
            raise ValueError(f"{path}, line {number}: wiring({net}) '{value}' is not a number of fF")
        wiring[net] = float(value)
    if commit is None:
        raise ValueError(f"{path}: no wiring_commit")
    missing = [net for net in WIRING_NETS if net not in wiring]
    if missing:
        raise ValueError(f"{path}: no wiring({'), wiring('.join(missing)})")
    if lengths and len(lengths) != len(WIRING_NETS):
        missing = [net for net in WIRING_NETS if net not in lengths]
        raise ValueError(f"{path}: no wiring_length({'), wiring_length('.join(missing)})")
    return commit, wiring


def read_lengths(text):
    """Track lengths of the layout as n1=L,n2=L,... in um, every wiring net once."""
    lengths = {}
    for item in text.split(","):
        match = LENGTH_ITEM.fullmatch(item.strip())
        if not match:
            raise ValueError(f"--lengths item '{item}' is not NET=UM")
        net, value = match.group(1), float(match.group(2))
        if net not in WIRING_NETS:
            raise ValueError(f"--lengths net {net} is none of {', '.join(WIRING_NETS)}")
        if net in lengths:
            raise ValueError(f"--lengths names {net} twice")
        if value <= 0:
            raise ValueError(f"--lengths gives {net} no length")
        lengths[net] = value
    missing = [net for net in WIRING_NETS if net not in lengths]
    if missing:
        raise ValueError(f"--lengths names no {', '.join(missing)}")
    return lengths


def wiring_text(commit, totals, lengths=None):
    lines = [
        "# " + "-" * 76,
        "# wiring.tcl  Extracted wiring capacitance of the inner nets",
        "# " + "-" * 76,
        "# Generated by make wiring from the last sign-off run's extracted netlist.",
        "# Values are in fF, coupling to other signal nets included.",
        "",
        f"{'set wiring_commit':<20}{commit}",
    ]
    for net in WIRING_NETS:
        lines.append(f"{f'set wiring({net})':<20}{totals[net]:.1f}")
    if lengths:
        lines += ["", "# metal2 track length of each net in the rows of that layout, in um"]
        for net in WIRING_NETS:
            lines.append(f"{f'set wiring_length({net})':<24}{lengths[net]:.2f}")
    return "\n".join(lines) + "\n"


def write_wiring(path, text):
    scratch = f"{path}.tmp"
    with open(scratch, "w") as handle:
        handle.write(text)
    os.replace(scratch, path)


def compare_wiring(path, commit, wiring, totals):
    print(f"\nAgainst {path} (layout {commit}), {ALLOWED_FF:g} fF allowed either way:\n")
    print(f"| Net | Extracted (fF) | {os.path.basename(path)} (fF) | Difference (fF) | Result |")
    print("|---|---|---|---|---|")
    misses = []
    for net in COMPARED_NETS:
        difference = totals[net] - wiring[net]
        within = abs(difference) <= ALLOWED_FF + ROUNDING_FF
        print(f"| {net} | {totals[net]:.2f} | {wiring[net]:.2f} | {difference:+.2f} | "
              f"{'ok' if within else 'past'} |")
        if not within:
            misses.append(f"error: {net} wiring is {totals[net]:.2f} fF extracted and {wiring[net]:.2f} fF "
                          f"in {path}, a difference of {difference:+.2f} fF, "
                          f"past the {ALLOWED_FF:g} fF allowed")
    for miss in misses:
        print(miss, file=sys.stderr)
    return not misses


def take_option(args, name, number=False):
    if name not in args:
        return None
    where = args.index(name)
    if where + 1 >= len(args) or args[where + 1].startswith("--"):
        raise ValueError(f"{name} needs a {'number' if number else 'value'}")
    value = args[where + 1]
    if number:
        try:
            value = float(value)
        except ValueError:
            raise ValueError(f"{name} needs a number") from None
    del args[where:where + 2]
    return value


def main(argv):
    args = list(argv)
    try:
        total_ff = take_option(args, "--total-ff", number=True)
        against = take_option(args, "--against")
        target = take_option(args, "--write")
        commit = take_option(args, "--commit")
        length_text = take_option(args, "--lengths")
        lengths = read_lengths(length_text) if length_text is not None else None
    except ValueError as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 2
    if len(args) < 2 or any(arg.startswith("--") for arg in args):
        print(__doc__.strip(), file=sys.stderr)
        return 2
    if against and target:
        print("error: --against and --write exclude each other", file=sys.stderr)
        return 2
    if (target is None) != (commit is None):
        print("error: --write and --commit go together", file=sys.stderr)
        return 2
    if lengths is not None and target is None:
        print("error: --lengths goes with --write", file=sys.stderr)
        return 2
    if commit is not None and not COMMIT.fullmatch(commit):
        print(f"error: --commit '{commit}' is no short commit", file=sys.stderr)
        return 2

    nets = list(dict.fromkeys(args[1:]))
    if against or target:
        nets += [net for net in WIRING_NETS if net not in nets]
    try:
        caps = read_caps(args[0])
        table = per_net(caps, nets)
        if against:
            held_commit, wiring = read_wiring(against)
    except (OSError, ValueError) as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1
    totals = {net: (supply + coupling) * 1e15 for net, (supply, coupling) in table.items()}

    print("| Net | To supplies (fF) | Coupling (fF) | Total (fF) |")
    print("|---|---|---|---|")
    for net, (supply, coupling) in table.items():
        print(f"| {net} | {supply * 1e15:.2f} | {coupling * 1e15:.2f} | {totals[net]:.2f} |")
    everything = sum(value for _, _, value in caps) * 1e15
    print(f"\nAll wiring capacitors: {everything:.2f} fF")
    if total_ff is not None and abs(everything - total_ff) > 0.05:
        print(f"error: the capacitors add to {everything:.2f} fF, not the extractor's {total_ff} fF",
              file=sys.stderr)
        return 1

    if against and not compare_wiring(against, held_commit, wiring, totals):
        return 1
    if target:
        try:
            write_wiring(target, wiring_text(commit, totals, lengths))
        except OSError as problem:
            print(f"error: {problem}", file=sys.stderr)
            return 1
        print(f"\nwrote {target} for layout {commit}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
