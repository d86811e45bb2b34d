#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# test_cace_datasheet.py  CACE datasheet against the specification
# ----------------------------------------------------------------------------
"""Usage: test_cace_datasheet.py [DATASHEET [LIMITS]]

Holds the limits, corners, levels and default conditions of the CACE
datasheet to signoff/ota.limits.toml, the nominal bias current to the
translator's map, and the columns of each data file to the echo lines of its
template. Runs with the python of the CACE environment, which has PyYAML.
"""

import os
import re
import sys
import tomllib

import yaml

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(root, "scripts"))
import cace_deck  # noqa: E402

# rows of the specification and the CACE parameter and figure that carry them
ROWS = {
    "gain":     ("ac", "gain_db"),
    "ugf":      ("ac", "ugf_mhz"),
    "pm":       ("ac", "pm_deg"),
    "idd":      ("ac", "idd_ua"),
    "psrr":     ("ac", "psrr_db"),
    "noise":    ("ac", "vn_nv"),
    "settling": ("large", "settle_ns"),
    "swing":    ("large", "swing_v"),
    "offset":   ("offset", "vos_sigma_mv"),
}

# rows that CACE does not carry, with the reason
NOT_CARRIED = {
    "yield":    "a 0/1 figure of every row, counted by signoff",
    "area":     "a layout figure",
}

# names of the CACE conditions for the keys of a row's at table
CONDITION = {"temp": "temperature"}

SPICE_SCALE = {"p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
UNIT_SCALE = {"pF": 1e-12, "uA": 1e-6, "V": 1.0, "°C": 1.0}

passed = 0
failed = 0


def report(name, good, detail=""):
    global passed, failed
    if good:
        passed += 1
        print(f"ok {name}")
    else:
        failed += 1
        print(f"FAIL {name}" + (f": {detail}" if detail else ""))


def spice_value(text):
    if isinstance(text, (int, float)):
        return float(text)
    if text[-1] in SPICE_SCALE:
        return float(text[:-1]) * SPICE_SCALE[text[-1]]
    return float(text)


def close(a, b):
    return abs(a - b) <= 1e-9 * max(abs(a), abs(b))


def check(datasheet_path, limits_path):
    with open(datasheet_path) as handle:
        datasheet = yaml.safe_load(handle)
    with open(limits_path, "rb") as handle:
        limits = tomllib.load(handle)
    parameters = datasheet["parameters"]

    # limits of every row
    for row in limits["spec"]:
        name = row["name"]
        if name in NOT_CARRIED:
            report(f"row-{name}-not-carried", name not in ROWS)
            continue
        if name not in ROWS:
            report(f"row-{name}", False, "not in the table of this test")
            continue
        parameter, figure = ROWS[name]
        spec = parameters.get(parameter, {}).get("spec", {}).get(figure)
        if spec is None:
            report(f"row-{name}", False, f"no figure {figure} in parameter {parameter}")
            continue
        for side, key in (("min", "minimum"), ("max", "maximum")):
            want = row.get(side)
            entry = spec.get(key)
            if want is None:
                report(f"row-{name}-{key}", entry is None, f"{key} given, the row has no {side}")
                continue
            good = entry is not None and close(float(entry["value"]), float(want))
            report(f"row-{name}-{key}", good, f"{entry and entry['value']} against {side} {want}")
            if entry is not None:
                stretch = row.get("stretch", False)
                report(f"row-{name}-{key}-fails", entry.get("fail", True) != stretch,
                       f"fail is {entry.get('fail', True)}, stretch is {stretch}")

    # levels of the rows that hold at more than the corner's value
    defaults = datasheet["default_conditions"]
    swept = {name for corner in limits["corner"] for name in corner.get("params", {})}
    for row in limits["spec"]:
        if row["name"] not in ROWS:
            continue
        parameter = ROWS[row["name"]][0]
        conditions = parameters[parameter].get("conditions") or {}
        levels = row.get("at", {})
        for key, wanted in levels.items():
            name = CONDITION.get(key, key)
            if not isinstance(wanted, list):
                wanted = [wanted]
            wanted = sorted(spice_value(value) for value in wanted)
            given = (conditions.get(name) or {}).get("enumerate")
            scale = UNIT_SCALE.get((defaults.get(name) or {}).get("unit", "V"))
            good = isinstance(given, list) and scale is not None and len(given) == len(wanted)
            if good:
                good = all(close(float(a) * scale, b) for a, b in zip(sorted(given), wanted))
            report(f"row-{row['name']}-at-{key}", good,
                   f"{parameter} enumerates {name} {given}, the row holds at {wanted}")
        held = {CONDITION.get(key, key) for key in levels}
        for name in sorted((swept & set(conditions)) - held):
            report(f"row-{row['name']}-at-{name}", False,
                   f"{parameter} sweeps {name}, the row holds at the corner's value")

    # columns that the echo lines of each template write to the data file
    for parameter, entry in parameters.items():
        tool = (entry.get("tool") or {}).get("ngspice") or {}
        if tool.get("suffix") != ".data":
            continue
        template = os.path.join(root, datasheet["paths"]["templates"], tool["template"])
        columns = []
        with open(template) as handle:
            for line in handle:
                if line.startswith("echo") and re.search(r"\.data\s*$", line):
                    columns += re.findall(r"\$&(\w+)", line)
        variables = [name for name in tool.get("variables", []) if name is not None]
        report(f"{parameter}-data-columns", columns == variables,
               f"{tool['template']} writes {columns}, the variables are {variables}")

    # corners of the parameters that run at every corner
    corners = limits["corner"]
    processes = sorted({corner["process"] for corner in corners})
    for parameter in ("ac", "large"):
        conditions = parameters[parameter]["conditions"]
        report(f"{parameter}-corner-processes", sorted(conditions["corner"]["enumerate"]) == processes,
               f"{conditions['corner']['enumerate']} against {processes}")
        for condition, key in (("vdd", "vdd"), ("temperature", "temp")):
            values = [corner[key] for corner in corners]
            given = conditions[condition]
            for end, value in (("minimum", min(values)), ("maximum", max(values))):
                report(f"{parameter}-corner-{condition}-{end}", close(float(given[end]), float(value)),
                       f"{given[end]} against {value}")

    # default conditions at tt
    typical = [corner for corner in corners if corner["name"] == "tt"]
    report("corner-tt", len(typical) == 1, f"{len(typical)} corners named tt")
    if len(typical) == 1:
        defaults = datasheet["default_conditions"]
        wanted = dict(typical[0]["params"], vdd=typical[0]["vdd"], temperature=typical[0]["temp"],
                      corner=typical[0]["process"])
        for name, value in wanted.items():
            condition = defaults.get(name)
            if condition is None:
                report(f"default-{name}", False, "no default condition")
                continue
            if isinstance(value, str):
                report(f"default-{name}", condition["typical"] == value, f"{condition['typical']} against {value}")
                continue
            scale = UNIT_SCALE.get(condition.get("unit", "V"))
            good = scale is not None and close(float(condition["typical"]) * scale, float(value))
            report(f"default-{name}", good, f"{condition['typical']} {condition.get('unit')} against {value}")

    # sweep variables at the translator's nominal values
    for name, nominal in cace_deck.SWEEP.items():
        condition = datasheet["default_conditions"].get(name)
        good = condition is not None and close(float(condition["typical"]) * UNIT_SCALE[condition["unit"]],
                                               spice_value(nominal))
        report(f"sweep-{name}", good, f"{condition} against {nominal}")


def main(arguments):
    datasheet_path = arguments[0] if arguments else os.path.join(root, "benches/cace/aartil_ota.yaml")
    limits_path = arguments[1] if len(arguments) > 1 else os.path.join(root, "signoff/ota.limits.toml")
    try:
        check(datasheet_path, limits_path)
    except (OSError, KeyError, TypeError, ValueError, yaml.YAMLError, tomllib.TOMLDecodeError) as error:
        report("read", False, f"{type(error).__name__}: {error}")
    print(f"{passed} passed, {failed} failed")
    return 0 if failed == 0 and passed > 0 else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
