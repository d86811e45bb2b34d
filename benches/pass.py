#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# pass.py  Per-sample pass of the mc bench
# ----------------------------------------------------------------------------
"""Print pass = 1 when one mc sample meets every row of the pass.

usage: pass.py LIMITS [LOG]

LIMITS is the specification's limits file. LOG is the ngspice output of
the sample, $SIGNOFF_DIR/run.log when it is not given. A missing or garbled
figure, a figure printed twice, an error line in LOG or a row missing from
LIMITS stops the script with status 1, so the sample fails instead of
reading as a pass.
"""

import os
import re
import sys
import tomllib

# rows of the pass
# The offset row is a population figure, so it is not part of the pass.
ROWS = ("gain", "ugf", "pm", "idd", "settling")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")

# ngspice goes on after an error in a control block and prints the figures
# it still has, so a log with an error line is refused.
ERROR = re.compile(r"^\s*error\b", re.IGNORECASE)


class PassError(Exception):
    pass


def read_limits(path):
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PassError(f"cannot read {path}: {error}")

    rows = {row.get("name"): row for row in table.get("spec", [])}
    limits = {}
    for name in ROWS:
        if name not in rows:
            raise PassError(f"{path} has no row {name}")
        row = rows[name]
        figure = row.get("figure", "")
        if "." not in figure:
            raise PassError(f"row {name} names no bench figure: {figure!r}")
        low, high = row.get("min"), row.get("max")
        if low is None and high is None:
            raise PassError(f"row {name} has neither min nor max")
        limits[name] = (figure.split(".", 1)[1], low, high)
    return limits


def read_figures(path, wanted):
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            lines = handle.readlines()
    except OSError as error:
        raise PassError(f"cannot read {path}: {error}")

    figures = {}
    for number, line in enumerate(lines, 1):
        if ERROR.match(line):
            raise PassError(f"{path}:{number}: {line.strip()}")
        match = FIGURE.match(line)
        if not match or match.group(1) not in wanted:
            continue
        name, text = match.groups()
        if not re.fullmatch(NUMBER, text):
            raise PassError(f"{path}:{number}: {name} is not a number: {text!r}")
        if name in figures:
            raise PassError(f"{path}:{number}: {name} printed twice")
        figures[name] = float(text)

    missing = [name for name in wanted if name not in figures]
    if missing:
        raise PassError(f"{path}: no figure {', '.join(missing)}")
    return figures


def meets(value, low, high):
    # A lone maximum met only by a negative value is a sign error.
    if low is None and value < 0:
        return False
    if low is not None and value < low:
        return False
    if high is not None and value > high:
        return False
    return True


def main(argv):
    if len(argv) not in (2, 3):
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    limits_path = argv[1]
    if len(argv) == 3:
        log_path = argv[2]
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("pass.py: SIGNOFF_DIR is not set and no log was given", file=sys.stderr)
            return 2
        log_path = os.path.join(folder, "run.log")

    try:
        limits = read_limits(limits_path)
        figures = read_figures(log_path, [figure for figure, _, _ in limits.values()])
    except PassError as error:
        print(f"pass.py: {error}", file=sys.stderr)
        return 1

    failed = [name for name, (figure, low, high) in limits.items()
              if not meets(figures[figure], low, high)]
    for name in failed:
        print(f"# {name} missed, {limits[name][0]} {figures[limits[name][0]]:g}")
    print(f"pass = {0 if failed else 1}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
