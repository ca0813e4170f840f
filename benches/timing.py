#!/usr/bin/env python3
"""Frame timing of the benches, from the bench clock and tamseq's own parameters."""

import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# bench clock and FRAME pulse
CYCLE = 40e-9
EDGE = 1e-9
FRAME_RISE = 190e-9

# The bench ramp starts this long before EM, so it crosses the ramp start exactly at EM and no
# lit code is near its trip while the latches are armed.
RAMP_LEAD = 0.5e-6


def sequencer_parameters(source=ROOT / "rtl" / "tamseq.sv"):
    """Integer parameters of the tamseq module, by name."""
    text = Path(source).read_text()
    found = dict(re.findall(r"parameter\s+int\s+(\w+)\s*=\s*(\d+)", text))
    if not found:
        raise ValueError(f"no integer parameters in {source}")
    return {name: int(value) for name, value in found.items()}


SEQUENCER = sequencer_parameters()

# The sequencer starts on the first clock edge that sees FRAME high, and its registered lines
# cross half swing half an edge later.
FRAME_START = math.ceil(FRAME_RISE / CYCLE) * CYCLE + EDGE / 2

ROW_TIME = SEQUENCER["ROW_CYCLES"] * CYCLE
AZ_TIME = SEQUENCER["AZ_CYCLES"] * CYCLE
WR_TIME = SEQUENCER["WR_CYCLES"] * CYCLE
EM_START = SEQUENCER["EM_START"] * CYCLE
EM_STOP = SEQUENCER["EM_STOP"] * CYCLE
KICK_START = (SEQUENCER["EM_START"] - SEQUENCER["KICK_LEAD"]) * CYCLE
ARM_START = KICK_START + SEQUENCER["ARM_DELAY"] * CYCLE
ARM_STOP = EM_STOP + CYCLE
FRAME_PERIOD = SEQUENCER["FRAME_CYCLES"] * CYCLE

# strobe_enable is registered, so the comparator is clocked from the cycle after EARLY_SCAN
# to the last cycle of the late scan
STROBE_START = FRAME_START + (SEQUENCER["EARLY_SCAN"] + 1) * CYCLE
STROBE_STOP = FRAME_START + (SEQUENCER["LATE_SCAN"] + SEQUENCER["ROWS"] + 1) * CYCLE


def spice_parameters():
    values = [("cycle", CYCLE), ("edge", EDGE), ("frame_rise", FRAME_RISE), ("frame_start", FRAME_START),
              ("row_time", ROW_TIME), ("az_time", AZ_TIME), ("wr_time", WR_TIME),
              ("kick_start", KICK_START), ("arm_start", ARM_START), ("arm_stop", ARM_STOP),
              ("em_start", EM_START), ("em_stop", EM_STOP), ("ramp_lead", RAMP_LEAD),
              ("frame_period", FRAME_PERIOD)]
    lines = ["* Frame timing of the benches (written by benches/timing.py from rtl/tamseq.sv)",
             "* Times named _start and _stop count from row 0's write, the others from t = 0."]
    lines += [f".param {name}={value:.6g}" for name, value in values]
    lines.append(".param kick_rise={frame_start + kick_start} arm_rise={frame_start + arm_start}"
                 " arm_fall={frame_start + arm_stop}")
    lines.append(".param em_rise={frame_start + em_start} em_fall={frame_start + em_stop}")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "benches" / "parts" / "timing.spice"
    target.write_text(spice_parameters())
