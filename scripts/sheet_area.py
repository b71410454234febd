#!/usr/bin/env python3
"""Sheet area of an xschem schematic"""

import re
import sys

# xschem -x has no font metrics, so its own zoom leaves long texts outside
CHARACTER_WIDTH = 30.0
CHARACTER_HEIGHT = 50.0
MARGIN = 60.0


TEXT = re.compile(r"^T \{([^}]*)\} (-?[\d.]+) (-?[\d.]+) \S+ \S+ ([\d.]+) ([\d.]+)", re.MULTILINE)


def sheet_area(text):
    xs, ys = [], []
    for line in text.splitlines():
        wire = re.match(r"^N (-?[\d.]+) (-?[\d.]+) (-?[\d.]+) (-?[\d.]+)", line)
        if wire:
            xs += [float(wire.group(1)), float(wire.group(3))]
            ys += [float(wire.group(2)), float(wire.group(4))]
        instance = re.match(r"^C \{[^}]*\} (-?[\d.]+) (-?[\d.]+) ", line)
        if instance:
            x, y = float(instance.group(1)), float(instance.group(2))
            xs += [x - 150, x + 150]
            ys += [y - 60, y + 60]

    # a text may run over several lines
    for label in TEXT.finditer(text):
        lines = label.group(1).split("\n")
        x, y, size = float(label.group(2)), float(label.group(3)), float(label.group(4))
        xs += [x, x + max(map(len, lines)) * CHARACTER_WIDTH * size]
        ys += [y, y + len(lines) * CHARACTER_HEIGHT * size]
    if not xs:
        raise SystemExit("sheet_area: no wire, instance or text found")
    return min(xs) - MARGIN, min(ys) - MARGIN, max(xs) + MARGIN, max(ys) + MARGIN


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: sheet_area.py CELL.sch")
    with open(sys.argv[1]) as schematic:
        x1, y1, x2, y2 = sheet_area(schematic.read())
    scale = 2.0
    print(f"{int((x2 - x1) * scale)} {int((y2 - y1) * scale)} {x1:.0f} {y1:.0f} {x2:.0f} {y2:.0f}")
