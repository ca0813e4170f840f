#!/usr/bin/env python3
"""Model transfer over 256 codes at each corner, from the model bench's parameters, into doc/linearity.md."""

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import parameters, transfer  # noqa: E402

CONFIG = "signoff/tamcolumn.toml"
CORNERS = ("tt", "slow", "fast")
RUN_FOLDER = ROOT / "build" / "signoff" / "tamcolumn.sim.model" / "spec" / "model"
OUT = ROOT / "build" / "linearity"
BENCH_FIGURES = ("pw_error_pct", "droop_70c_lsb", "noise_sigma_pct")


class LinearityError(Exception):
    pass


def run_bench(corner):
    """One model bench run; its parameters and log are kept, because the next run empties the folder."""
    command = ["signoff", "sim", CONFIG, "model", "--corner", corner]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (OUT / f"model_{corner}.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LinearityError(f"{' '.join(command)} exited with {result.returncode}")
    for name in ("params.json", "command.log"):
        source = RUN_FOLDER / corner / name
        if not source.is_file():
            raise LinearityError(f"the model bench at {corner} left no {name}")
        shutil.copy(source, OUT / f"{Path(name).stem}_{corner}{Path(name).suffix}")


def bench_figures(log):
    text = Path(log).read_text()
    figures = {}
    for name in BENCH_FIGURES:
        match = re.search(rf"^{name}\s*=\s*(\S+)", text, re.M)
        if not match:
            raise LinearityError(f"{log}: no {name}")
        figures[name] = float(match.group(1))
    return figures


def table(records):
    lines = ["| Corner | INL (% FS) | DNL (LSB) | Worst error (% FS) | Gain | Code 1 (us) | Code 128 (us) |"
             " Code 255 (us) | Model against transistors, code 128 (% FS) |",
             "| --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    for corner, (widths, record, figures) in records.items():
        lines.append(f"| {corner} | {record['inl_pct']:.3f} | {record['dnl_max_lsb']:.3f} |"
                     f" {record['worst_error_pct']:.3f} | {record['gain']:.4f} | {widths[1] * 1e6:.3f} |"
                     f" {widths[128] * 1e6:.3f} | {widths[255] * 1e6:.3f} | {figures['pw_error_pct']:.3f} |")
    return "\n".join(lines)


def noise_table(records):
    lines = ["| Corner | Droop from leakage at 70 C over 40 us (LSB) | Sampled noise of the write, sigma (% FS) |",
             "| --- | --- | --- |"]
    for corner, (_, _, figures) in records.items():
        lines.append(f"| {corner} | {figures['droop_70c_lsb']:.3f} | {figures['noise_sigma_pct']:.3f} |")
    return "\n".join(lines)


def column_note(column_log):
    if not column_log:
        return ""
    return f"""
The width plot also carries the widths that the column bench printed in {column_log}, on
transistors with the extracted pixel array.
"""


def source_commit():
    """The commit the runs were made on, and whether sources other than this page had changed."""
    def git(*arguments):
        result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
        if result.returncode != 0:
            raise LinearityError(f"git {' '.join(arguments)} failed")
        return result.stdout.strip()
    commit = git("log", "-1", "--format=%h (%s)")
    changed = [line[3:] for line in git("status", "--porcelain").split("\n") if line.strip()]
    changed = [path for path in changed if not re.match(r"(doc/linearity|NOTES-)", path)]
    return commit + (", with local changes" if changed else "")


def document(records, commit, column_log=None):
    return f"""# Pulse-width linearity from the model

This page is written by scripts/linearity.py (`make linearity`), which runs
`signoff sim {CONFIG} model --corner CORNER` at {', '.join(records)} and evaluates the column model
(model/transfer.py) over all 256 codes with the parameters that each run measured.
{commit}. Every figure here comes from the model, not from a transistor run. The pixel's
couplings come from the extracted pixel, and the other blocks from their schematics. The last
column is the one point that the same bench ran on transistors.

INL is taken against the line through codes 1 and 255, in % of the 40 us full scale, and the
worst error against the ideal width (k - 0.5) x 156.25 ns. Code 0 is written black and has no pulse.

{table(records)}

The widths include the droop that the pixel's leakage at 70 C gives from its write to its trip,
and the noise does not enter them. The sampled noise is an estimate from .noise of the write's
sampling network, because ngspice's devices are silent in transient.

{noise_table(records)}
{column_note(column_log)}
![Pulse width against code](linearity_width.png)
![INL against code](linearity_inl.png)
![Error against code](linearity_error.png)
"""


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=CORNERS)
    parser.add_argument("--reuse", action="store_true", help="take the parameters of the last runs in build/linearity")
    parser.add_argument("--out", default=str(ROOT / "doc" / "linearity.md"))
    parser.add_argument("--column", help="column bench log whose widths the width plot carries")
    options = parser.parse_args(arguments)
    OUT.mkdir(parents=True, exist_ok=True)
    records = {}
    try:
        commit = source_commit()
        commit = (f"This page was drawn again from earlier runs on commit {commit}" if options.reuse
                  else f"These runs were made on commit {commit}")
        for corner in options.corners:
            if not options.reuse:
                run_bench(corner)
            values = parameters.load(OUT / f"params_{corner}.json")
            widths = transfer.transfer(values)
            records[corner] = (widths, transfer.linearity(widths), bench_figures(OUT / f"command_{corner}.log"))
    except (LinearityError, parameters.ParameterError) as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1
    codes = np.arange(parameters.CODES)
    columns = [codes, [transfer.ideal_width(code) * 1e6 for code in codes]]
    columns += [records[corner][0] * 1e6 for corner in records]
    np.savetxt(OUT / "transfer.csv", np.column_stack(columns), delimiter=",", fmt="%.6f",
               header="code,ideal_us," + ",".join(f"{corner}_us" for corner in records), comments="")
    Path(options.out).write_text(document(records, commit, options.column))
    print(table(records))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
