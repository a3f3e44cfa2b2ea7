#!/usr/bin/env python3
"""MDAC capacitor arrays, one MIM unit a line

Rewrites the block between the two marker lines of cells/mdac_core.spice.
Every gain- and trim-setting capacitor is the same 2 x 2 um unit so that
ratios hold when the MIM edge term moves between cap corners.
"""
import pathlib
import sys

UNIT = "sky130_fd_pr__cap_mim_m3_1 w=2 l=2"
BEGIN = "* begin units (scripts/mdac_caps.py)"
END = "* end units"

# units per side
FEEDBACK = 8
ATTENUATION = 4
TRIM_BITS = 5
OPPOSITE = 17
SHUNT_VCM = 210
LEVEL_SHIFT = 65


def groups(side, other):
    """(label, count, top plate, bottom plate) for one side; top plate is the MIM's first terminal"""
    yield "feedback", FEEDBACK, f"TOP{side}", f"OUT{side}"
    yield "attenuation", ATTENUATION, f"T{side}", f"TOP{side}"
    for bit in range(TRIM_BITS):
        yield f"trim bit {bit}", 2 ** bit, f"T{side}", f"TB{bit}{side}"
    yield "shunt to opposite output", OPPOSITE, f"T{side}", f"OUT{other}"
    yield "shunt to VCM", SHUNT_VCM, f"T{side}", "VCM"
    yield "level shift", LEVEL_SHIFT, f"OUT{side}", f"LS{side}"


def block():
    lines = [BEGIN]
    for side, other in (("P", "N"), ("N", "P")):
        index = 0
        for label, count, top, bottom in groups(side, other):
            lines.append(f"* {label}, side {side}")
            for _ in range(count):
                lines.append(f"XU{side}{index} {top} {bottom} {UNIT}")
                index += 1
        print(f"side {side}: {index} units", file=sys.stderr)
    lines.append(END)
    return "\n".join(lines)


def main():
    path = pathlib.Path(__file__).resolve().parent.parent / "cells" / "mdac_core.spice"
    text = path.read_text()
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    path.write_text(head + block() + tail)
    print(f"rewrote {path.name}", file=sys.stderr)


if __name__ == "__main__":
    main()
