#!/usr/bin/env python3
"""Write the DATA pin sources of the column bench, or of the black-level bench."""

import sys
from pathlib import Path

from pulses import BLACK_CODES, COLUMN_CODES
from timing import EDGE, FRAME_START, ROW_TIME


def sources(codes):
    lines = ["* DATA pins of a column frame, row 0 first (written by benches/gen_column_data.py)",
             "* Each code is held from half a row before its row starts to half a row after."]
    for bit in range(8):
        points = [(0.0, (codes[0] >> bit) & 1)]
        for row in range(1, len(codes)):
            change = FRAME_START + (row - 0.5) * ROW_TIME
            before, after = (codes[row - 1] >> bit) & 1, (codes[row] >> bit) & 1
            if before != after:
                points += [(change, before), (change + EDGE, after)]
        pwl = " ".join(f"{time:.6g} {{{level}*vddl}}" for time, level in points)
        lines.append(f"VDATA{bit} data{bit}_source 0 pwl({pwl})")
        lines.append(f"RDATA{bit} data{bit}_source data{bit} 50")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    target = Path(sys.argv[1])
    codes = BLACK_CODES if len(sys.argv) > 2 and sys.argv[2] == "black" else COLUMN_CODES
    target.write_text(sources(codes))
