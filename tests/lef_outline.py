#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# lef_outline.py  Every GDS layer inside the block's LEF outline
# ----------------------------------------------------------------------------
"""Usage: lef_outline.py GDS LEF

Fails when a shape of any layer of the GDS's top cell reaches past the
outline that the LEF's ORIGIN and SIZE give.
"""

import re
import sys

import klayout.db as db

NUMBER = r"(-?[0-9]+(?:\.[0-9]+)?)"


def read_outline(path):
    with open(path) as handle:
        text = handle.read()
    origin = re.search(r"^\s*ORIGIN\s+" + NUMBER + r"\s+" + NUMBER + r"\s*;", text, re.MULTILINE)
    size = re.search(r"^\s*SIZE\s+" + NUMBER + r"\s+BY\s+" + NUMBER + r"\s*;", text, re.MULTILINE)
    if not origin or not size:
        raise ValueError(f"{path}: no ORIGIN and SIZE lines")
    x1 = 0.0 - float(origin.group(1)) + 0.0
    y1 = 0.0 - float(origin.group(2)) + 0.0
    return x1, y1, x1 + float(size.group(1)), y1 + float(size.group(2))


def read_extent(path):
    layout = db.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{path}: {len(tops)} top cells, not one")
    box = tops[0].dbbox()
    if box.empty():
        raise ValueError(f"{path}: the top cell is empty")
    return box.left, box.bottom, box.right, box.top


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        outline = read_outline(argv[1])
        extent = read_extent(argv[0])
    except (OSError, RuntimeError, ValueError) as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1

    # past the outline on the left, bottom, right and top, in um
    past = (outline[0] - extent[0], outline[1] - extent[1], extent[2] - outline[2], extent[3] - outline[3])
    print("outline %.3f %.3f %.3f %.3f, layers %.3f %.3f %.3f %.3f" % (outline + extent))
    sides = [side for side, amount in zip(("left", "bottom", "right", "top"), past) if amount > 1e-6]
    if sides:
        worst = max(past)
        print(f"error: the GDS reaches {worst:.3f} um past the LEF outline ({', '.join(sides)})",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
