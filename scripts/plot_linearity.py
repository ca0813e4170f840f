#!/usr/bin/env python3
"""Datasheet curves of the model transfer: width, INL and error against code."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import parameters, transfer  # noqa: E402

COLUMN_ROW = re.compile(r"^row\s+\d+\s+code\s+(\d+):\s+([-\d.eE+]+)\s+us\b", re.M)
SIZE = (5.0, 3.0)


def column_points(path):
    """(code, width in us) of every pixel with one pulse in a column bench log."""
    text = Path(path).read_text()
    points = [(int(code), float(width)) for code, width in COLUMN_ROW.findall(text)]
    if not points:
        raise ValueError(f"{path}: no 'row N code K: W us' lines")
    return points


def corner_name(path):
    match = re.search(r"params_(\w+)\.json$", str(path))
    return match.group(1) if match else Path(path).stem


def plot(curves, column, folder):
    codes = np.arange(parameters.CODES)
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(codes, [transfer.ideal_width(code) * 1e6 for code in codes], color="0.7", lw=3, label="ideal")
    for corner, (widths, _) in curves.items():
        axis.plot(codes, widths * 1e6, lw=1, label=f"model, {corner}")
    if column:
        axis.plot(*zip(*column), "k.", label="column bench, transistors")
    axis.set(xlabel="code", ylabel="pulse width (us)", xlim=(0, 255))
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(folder / "linearity_width.png", dpi=100)
    plt.close(figure)

    for key, label, name in (("inl_lsb", "INL (LSB)", "linearity_inl.png"),
                             ("error_pct", "error from ideal (% FS)", "linearity_error.png")):
        figure, axis = plt.subplots(figsize=SIZE)
        for corner, (_, record) in curves.items():
            axis.plot(codes[1:], record[key][1:], lw=1, label=f"model, {corner}")
        axis.set(xlabel="code", ylabel=label, xlim=(0, 255))
        axis.legend(fontsize=7)
        figure.tight_layout()
        figure.savefig(folder / name, dpi=100)
        plt.close(figure)


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", nargs="+", help="params_CORNER.json files of the model bench")
    parser.add_argument("--column", help="a column bench log with its per-row widths")
    parser.add_argument("--out", default=str(ROOT / "doc"))
    options = parser.parse_args(arguments)
    try:
        curves = {}
        for path in options.params:
            widths = transfer.transfer(parameters.load(path))
            curves[corner_name(path)] = (widths, transfer.linearity(widths))
        column = [point for point in column_points(options.column) if point[0] > 0] if options.column else None
    except (parameters.ParameterError, ValueError, OSError) as error:
        print(f"plot_linearity: {error}", file=sys.stderr)
        return 1
    plot(curves, column, Path(options.out))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
