#!/usr/bin/env python3
"""Print the crossings table of the document "Crossings" from a `make crossings` run."""

import csv
import sys
from pathlib import Path

CROSSINGS = ["slow_cold", "fast_hot", "ff_wcs_hot", "ss_bcs_cold", "ss_hv_cold", "ss_hv_hot"]


def main(arguments):
    if len(arguments) != 1:
        raise SystemExit("usage: crossings_table.py RUN_FOLDER")
    path = Path(arguments[0]) / "spec" / "values.csv"
    if not path.is_file():
        raise SystemExit(f"crossings_table: no {path}; run `make crossings` first")
    values, units, order = {}, {}, []
    with path.open() as table:
        for line in csv.DictReader(table):
            if line["row"] not in units:
                order.append(line["row"])
            values[(line["row"], line["where"])] = float(line["value"])
            units[line["row"]] = line["unit"]
    print("| Row | Unit | " + " | ".join(CROSSINGS) + " |")
    print("| --- | --- | " + " | ".join("---" for _ in CROSSINGS) + " |")
    for row in order:
        cells = []
        for crossing in CROSSINGS:
            if (row, crossing) not in values:
                raise SystemExit(f"crossings_table: {row} has no value at {crossing}")
            cells.append(f"{values[(row, crossing)]:.4g}")
        print(f"| {row} | {units[row]} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    main(sys.argv[1:])
