#!/usr/bin/env python3
"""Plot the anodes of a column run (anodes.txt of the column bench) as a PNG."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import pulses  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("waveforms", type=Path)
    parser.add_argument("picture", type=Path)
    parser.add_argument("--title", default="Anodes of one frame, column bench")
    arguments = parser.parse_args()

    time, signals = pulses.read_waveforms(arguments.waveforms)
    figure, axes = plt.subplots(figsize=(8, 6), dpi=80)
    for row, code in enumerate(pulses.COLUMN_CODES):
        voltage = signals[f"v(anode{row})"]
        axes.plot(time * 1e6, voltage / max(voltage.max(), 1e-9) * 0.8 + row, linewidth=0.8)
        axes.text(time[-1] * 1e6 + 0.3, row + 0.2, f"{code}", fontsize=7)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("row (code at the right)")
    axes.set_yticks(range(len(pulses.COLUMN_CODES)))
    axes.set_title(arguments.title)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(arguments.picture)


if __name__ == "__main__":
    main()
