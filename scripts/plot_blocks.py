#!/usr/bin/env python3
"""Datasheet curves of the blocks: buffer loop gains, data-line steps, pulse-width sigma samples."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


SAMPLE_FIGURE = re.compile(r"\bpw_mid_pct\s*=\s*([-0-9.eE+]+)")


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"plot_blocks: no {path}")
    lines = [line.split() for line in path.read_text().split("\n") if line.strip()]
    data = np.array([[float(value) for value in line] for line in lines[1:]])
    return {name: data[:, column] for column, name in enumerate(lines[0])}


def loops(colbuf, rampbuf, picture, run_name):
    figure, (gain, phase) = plt.subplots(2, 1, figsize=(8, 6), dpi=80, sharex=True)
    curves = [(colbuf, "lumped", "colbuf, 1 pF lumped line"), (colbuf, "line", "colbuf, extracted array"),
              (rampbuf, "light", "rampbuf, lightest ramp load"), (rampbuf, "heavy", "rampbuf, ramp line")]
    for table, key, label in curves:
        gain.semilogx(table["frequency"], table[f"{key}_db"], label=label)
        phase.semilogx(table["frequency"], table[f"{key}_phase"], label=label)
    gain.axhline(0, color="grey", linewidth=0.8)
    phase.axhline(-180, color="grey", linewidth=0.8)
    gain.set_ylabel("loop gain (dB)")
    phase.set_ylabel("loop phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    gain.legend(fontsize=8)
    gain.set_title(f"Buffer loop gain at tt, schematic ({run_name})")
    for axes in (gain, phase):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(picture)


def steps(table, picture, run_name):
    figure, axes = plt.subplots(figsize=(8, 4), dpi=80)
    axes.plot(table["time"] * 1e9, table["v(data)"], label="1 pF lumped line")
    axes.plot(table["time"] * 1e9, table["v(data_line)"], label="extracted array")
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("data line (V)")
    axes.set_title(f"dac8 and colbuf, code 0 to 255 and back at tt, schematic ({run_name})")
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(picture)


def sigma(logs, picture, run_name):
    samples = []
    for log in logs:
        found = SAMPLE_FIGURE.findall(Path(log).read_text(errors="replace"))
        if not found:
            raise SystemExit(f"plot_blocks: no pw_mid_pct in {log}")
        samples.append(float(found[-1]))
    if len(samples) < 2:
        raise SystemExit("plot_blocks: fewer than two pixel_mc samples")
    values = np.array(samples)
    figure, axes = plt.subplots(figsize=(8, 4), dpi=80)
    axes.hist(values, bins=12)
    axes.set_xlabel("pulse width at code 128 (% FS)")
    axes.set_ylabel("samples")
    axes.set_title(f"pixel_mc, {len(values)} mismatch samples at tt, extracted pixel, "
                   f"sigma {values.std(ddof=1):.3f}% FS ({run_name})")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(picture)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run-name", required=True)
    parser.add_argument("--loops", nargs=2, metavar=("COLBUF_LOOP", "RAMPBUF_LOOP"))
    parser.add_argument("--steps", metavar="STEPS")
    parser.add_argument("--sigma", nargs="+", metavar="PIXEL_MC_LOG")
    parser.add_argument("--folder", type=Path, default=Path("doc"))
    arguments = parser.parse_args()
    if arguments.loops:
        loops(read_table(arguments.loops[0]), read_table(arguments.loops[1]),
              arguments.folder / "buffer_loops.png", arguments.run_name)
    if arguments.steps:
        steps(read_table(arguments.steps), arguments.folder / "data_settling.png", arguments.run_name)
    if arguments.sigma:
        sigma(arguments.sigma, arguments.folder / "pw_sigma_samples.png", arguments.run_name)


if __name__ == "__main__":
    main()
