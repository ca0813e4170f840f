#!/usr/bin/env python3
"""Logic bench of tamseq: the self-checking testbench and the reset test, in Icarus."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = [ROOT / "rtl" / "tamseq.sv", ROOT / "rtl" / "openroad_clkgate.sv"]
TB = ROOT / "tb"

# testbench top, its sources and the figure it prints
RUNS = [
    ("tamseq_tb", RTL + [TB / "tamseq_model.sv", TB / "tamseq_tb.sv"], "failures"),
    ("tamseq_reset_tb", RTL + [TB / "tamseq_reset_tb.sv"], "unknown_outputs"),
]


class BenchError(Exception):
    pass


def simulate(work, top, sources, figure):
    program = work / f"{top}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(program)]
                              + [str(source) for source in sources], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"{top} does not compile:\n{compiled.stderr}")
    run = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True)
    (work / f"{top}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"{top} stopped:\n{run.stdout[-3000:]}{run.stderr[-3000:]}")
    return count(run.stdout, figure, top), run.stdout


def count(text, figure, name="the testbench"):
    found = re.findall(rf"^{figure} = (\d+)$", text, re.M)
    if len(found) != 1:
        raise BenchError(f"{name} did not print one '{figure} = N' line:\n{text[-3000:]}")
    return int(found[0])


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    work.mkdir(parents=True, exist_ok=True)

    failures, log = simulate(work, *RUNS[0])
    unknown, _ = simulate(work, *RUNS[1])

    # first mismatches, kept apart from the figures
    for line in log.splitlines():
        if line.endswith("of the frame)"):
            print(line, file=sys.stderr)
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
