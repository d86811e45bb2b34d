#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# fingers.py  Finger count and width, schematic against layout
# ----------------------------------------------------------------------------
"""Usage: fingers.py SCHEMATIC LAYOUT

Compares the finger count and finger width of every transistor of the
schematic netlist with the fingers of the extracted layout netlist. A node is
mapped to its net by the name before a double underscore (vss__label9xt15 is
vss). Shorted dummies (gate, drain and source on one net) are dropped, and
the layout fingers are grouped by model, L, gate net and the unordered pair
of drain and source nets. Every schematic device must find its group and
every group its schematic device.

A schematic device needs W (its total width), L and nf, so its finger width
is W/nf. A layout line without nf is one finger. m multiplies the finger
count on either side. Values are read as ngspice reads them under the kit's
scale of 1u, so W=2 is 2 um and a suffix only multiplies (W=500m is 0.5 um,
and W=2u is 2e-6 um).
"""

import re
import sys

# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------

# well under the 5 nm grid of the kit
TOLERANCE_UM = 0.0005

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
         "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|mil|[tgkmunpfa])?(m?)$")


class NetlistError(Exception):
    pass


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def net_of(node):
    return node.split("__", 1)[0].lower()


def display_name(name):
    # xschem puts its spiceprefix X before the symbol's own name (XM9)
    if len(name) > 2 and name[0] in "Xx" and name[1] in "Mm":
        return name[1:]
    return name


def parse_number(text, where):
    match = NUMBER.match(text.lower())
    if not match:
        raise NetlistError(f"{where}: '{text}' is not a number")
    value = float(match.group(1))
    if match.group(2):
        value *= SCALE[match.group(2)]
    return value


def tokens_of(text, where):
    # spaces inside quotes and braces belong to the value, and spaces around
    # '=' are dropped, as ngspice reads them
    text = re.sub(r"\s*=\s*", "=", text)
    tokens = []
    current = ""
    closing = None
    for character in text:
        if closing:
            current += character
            if character == closing:
                closing = None
        elif character in "'\"{":
            current += character
            closing = "}" if character == "{" else character
        elif character.isspace():
            if current:
                tokens.append(current)
            current = ""
        else:
            current += character
    if closing:
        raise NetlistError(f"{where}: unclosed {closing}")
    if current:
        tokens.append(current)
    return tokens


def joined_lines(path):
    with open(path) as handle:
        raw = handle.read().splitlines()
    lines = []
    for number, line in enumerate(raw, 1):
        stripped = line.strip()
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"{path} line {number}: continuation with no line before it")
            lines[-1][1] += " " + stripped[1:]
        elif stripped and not stripped.startswith("*"):
            lines.append([number, stripped])
    return lines


def read_transistor(fields, where, schematic):
    name = fields[0]
    positional = [field for field in fields[1:] if "=" not in field]
    params = {}
    for field in fields[1:]:
        if "=" not in field:
            continue
        key, value = field.split("=", 1)
        key = key.lower()
        if key in params:
            raise NetlistError(f"{where}: {display_name(name)} gives {key} twice")
        params[key] = value
    if len(positional) != 5:
        raise NetlistError(f"{where}: {display_name(name)} needs drain, gate, source, bulk and a model")
    drain, gate, source, _, model = positional
    if "fet" not in model.lower():
        raise NetlistError(f"{where}: {display_name(name)} has model {model}, which is no transistor")

    needed = ("w", "l", "nf") if schematic else ("w", "l")
    for key in needed:
        if key not in params:
            raise NetlistError(f"{where}: {display_name(name)} has no {key}")
    width = parse_number(params["w"], f"{where}: {display_name(name)} w")
    length = parse_number(params["l"], f"{where}: {display_name(name)} l")
    count = parse_number(params.get("nf", "1"), f"{where}: {display_name(name)} nf")
    multiplier = parse_number(params.get("m", "1"), f"{where}: {display_name(name)} m")
    for label, value in (("nf", count), ("m", multiplier)):
        if value < 1 or value != int(value):
            raise NetlistError(f"{where}: {display_name(name)} {label}={value:g} is not a whole number of at least 1")
    if width <= 0 or length <= 0:
        raise NetlistError(f"{where}: {display_name(name)} has w or l not above zero")

    return {
        "name": display_name(name),
        "model": model.lower(),
        "gate": net_of(gate),
        "pair": tuple(sorted({net_of(drain), net_of(source)})),
        "shorted": net_of(drain) == net_of(source) == net_of(gate),
        "length": length,
        "fingers": int(count) * int(multiplier),
        "finger_width": width / count,
    }


def read_netlist(path, schematic):
    devices = []
    subckts = 0
    inside = False
    for number, text in joined_lines(path):
        where = f"{path} line {number}"
        fields = tokens_of(text, where)
        first = fields[0].lower()
        if first == ".subckt":
            subckts += 1
            if subckts > 1:
                raise NetlistError(f"{where}: a second .subckt, only one flat cell can be read")
            inside = True
        elif first == ".ends":
            inside = False
        elif first == ".end":
            pass
        elif first.startswith("."):
            raise NetlistError(f"{where}: {fields[0]} is not read by this check")
        elif not inside:
            raise NetlistError(f"{where}: element outside a .subckt")
        elif first[0] in "mx":
            devices.append(read_transistor(fields, where, schematic))
        elif first[0] in "rc":
            # parasitics of the layout, and no part of a finger
            continue
        else:
            raise NetlistError(f"{where}: element {fields[0]} is not read by this check")
    if subckts == 0:
        raise NetlistError(f"{path}: no .subckt line")
    devices = [device for device in devices if not device["shorted"]]
    if not devices:
        raise NetlistError(f"{path}: no transistor other than shorted dummies")
    return devices


# ----------------------------------------------------------------------------
# Grouping
# ----------------------------------------------------------------------------

def key_of(device):
    return (device["model"], round(device["length"] * 1000), device["gate"], device["pair"])


def grouped(devices):
    groups = {}
    for device in devices:
        groups.setdefault(key_of(device), []).append(device)
    return groups


def describe(key):
    model, length_nm, gate, pair = key
    return f"{model} L={length_nm / 1000:g} gate {gate}, drain/source {'/'.join(pair)}"


def widths_text(devices):
    widths = sorted({round(device["finger_width"], 4) for device in devices})
    return "/".join(f"{width:g}" for width in widths)


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

def compare(schematic, layout):
    schematic_groups = grouped(schematic)
    layout_groups = grouped(layout)
    rows = []
    failures = []

    for key, devices in schematic_groups.items():
        names = "+".join(device["name"] for device in devices)
        wanted_fingers = sum(device["fingers"] for device in devices)
        wanted_width = widths_text(devices)
        fingers = layout_groups.get(key)
        if fingers is None:
            rows.append((names, key, wanted_fingers, wanted_width, "-", "-", "FAIL"))
            failures.append(f"{names}: schematic nf={wanted_fingers} finger w={wanted_width} um, "
                            f"no layout fingers with {describe(key)}")
            continue
        found_fingers = sum(finger["fingers"] for finger in fingers)
        found_width = widths_text(fingers)
        width_ok = all(abs(finger["finger_width"] - device["finger_width"]) <= TOLERANCE_UM
                       for finger in fingers for device in devices)
        result = "ok" if width_ok and found_fingers == wanted_fingers else "FAIL"
        rows.append((names, key, wanted_fingers, wanted_width, found_fingers, found_width, result))
        if result != "ok":
            failures.append(f"{names}: schematic nf={wanted_fingers} finger w={wanted_width} um, "
                            f"layout nf={found_fingers} finger w={found_width} um")

    for key, fingers in layout_groups.items():
        if key in schematic_groups:
            continue
        names = ", ".join(finger["name"] for finger in fingers[:4])
        if len(fingers) > 4:
            names += f" and {len(fingers) - 4} more"
        found_fingers = sum(finger["fingers"] for finger in fingers)
        rows.append(("-", key, "-", "-", found_fingers, widths_text(fingers), "FAIL"))
        failures.append(f"layout {names}: nf={found_fingers} finger w={widths_text(fingers)} um "
                        f"with {describe(key)}, no schematic device")
    return rows, failures


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def print_table(rows):
    header = ("Device", "Model", "L (um)", "Gate", "Drain/source",
              "Schematic nf", "Finger w (um)", "Layout nf", "Finger w (um)", "Result")
    lines = [header]
    for names, (model, length_nm, gate, pair), *figures in rows:
        lines.append((names, model, f"{length_nm / 1000:g}", gate, "/".join(pair),
                      *(str(figure) for figure in figures)))
    widths = [max(len(line[column]) for line in lines) for column in range(len(header))]
    for line in lines:
        print("  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip())


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        schematic = read_netlist(argv[0], schematic=True)
        layout = read_netlist(argv[1], schematic=False)
    except (OSError, NetlistError, UnicodeDecodeError) as problem:
        print(f"error: {problem}")
        print("fingers: FAIL, 1 failure (a netlist could not be read)")
        return 1

    rows, failures = compare(schematic, layout)
    print_table(rows)
    print()
    for failure in failures:
        print(f"error: {failure}")
    if failures:
        print(f"fingers: FAIL, {len(failures)} failure{'s' if len(failures) > 1 else ''}")
        return 1
    print(f"fingers: PASS, {len(rows)} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
