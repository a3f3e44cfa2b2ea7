#!/usr/bin/env python3
"""MDAC capacitor arrays, one MIM unit a line

Rewrites the block between the two marker lines of cells/mdac_core.spice
from the unit table cells/mdac_units.tsv, which the layout script reads too.
"""
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
UNIT = "sky130_fd_pr__cap_mim_m3_1 w=2 l=2"
BEGIN = "* begin units (scripts/mdac_caps.py)"
END = "* end units"
LABELS = {"trim0": "trim bit 0", "trim1": "trim bit 1", "trim2": "trim bit 2", "trim3": "trim bit 3",
          "trim4": "trim bit 4", "opposite": "shunt to opposite output", "shunt": "shunt to VCM",
          "level_shift": "level shift"}


def table(path=ROOT / "cells" / "mdac_units.tsv"):
    """(group, units, top, bottom) rows of the unit table, sides still as {s} and {o}"""
    rows = []
    for line in path.read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        group, count, top, bottom = line.split("\t")
        rows.append((group, int(count), top, bottom))
    if not rows:
        raise SystemExit(f"{path}: no unit rows")
    return rows


def block(rows):
    lines = [BEGIN]
    for side, other in (("P", "N"), ("N", "P")):
        index = 0
        for group, count, top, bottom in rows:
            lines.append(f"* {LABELS.get(group, group)}, side {side}")
            top, bottom = (name.format(s=side, o=other) for name in (top, bottom))
            for _ in range(count):
                lines.append(f"XU{side}{index} {top} {bottom} {UNIT}")
                index += 1
        print(f"side {side}: {index} units", file=sys.stderr)
    lines.append(END)
    return "\n".join(lines)


def main():
    path = ROOT / "cells" / "mdac_core.spice"
    text = path.read_text()
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    path.write_text(head + block(table()) + tail)
    print(f"rewrote {path.name}", file=sys.stderr)


if __name__ == "__main__":
    main()
