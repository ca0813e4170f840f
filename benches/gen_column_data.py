#!/usr/bin/env python3
"""Write benches/parts/column_data.spice, the DATA pin sources of the column bench."""

import sys
from pathlib import Path

from pulses import COLUMN_CODES

FRAME_START = 200.5e-9
ROW = 1e-6
EDGE = 1e-9


def sources(codes):
    lines = ["* DATA pins of the column bench, row 0 first (written by benches/gen_column_data.py)",
             "* Each code is held from half a row before its row starts to half a row after."]
    for bit in range(8):
        points = [(0.0, (codes[0] >> bit) & 1)]
        for row in range(1, len(codes)):
            change = FRAME_START + (row - 0.5) * ROW
            before, after = (codes[row - 1] >> bit) & 1, (codes[row] >> bit) & 1
            if before != after:
                points += [(change, before), (change + EDGE, after)]
        pwl = " ".join(f"{time:.6g} {{{level}*vddl}}" for time, level in points)
        lines.append(f"VDATA{bit} data{bit}_source 0 pwl({pwl})")
        lines.append(f"RDATA{bit} data{bit}_source data{bit} 50")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("benches/parts/column_data.spice")
    target.write_text(sources(COLUMN_CODES))
