#!/usr/bin/env python3
"""Write spice/tamcolumn.spice, the top level of the column."""

import sys
from pathlib import Path

ROWS = 16
BITS = 8


def names(stem, count, descending=False):
    order = range(count - 1, -1, -1) if descending else range(count)
    return [f"{stem}{i}" for i in order]


def top_level():
    lines = []
    add = lines.append
    ports = (["VDD", "VDDL", "VSS", "VREFH", "VREFL", "RAMP_IN", "IBIAS", "CLK", "RST_N", "FRAME", "TEST"]
             + names("DATA", BITS) + names("ANODE", ROWS) + names("FLAGS", ROWS) + ["DONE"])

    add("* tamcolumn: one column of the backplane (written by scripts/gen_tamcolumn.py)")
    add("")
    add(".include spice/tamseq_bridges.spice")
    add(".include spice/rowdrv.spice")
    add(".include spice/pixel_array.spice")
    add("")
    add(f".subckt tamcolumn {' '.join(ports)}")
    add("")

    # d_cosim lists each port MSB first: pins_in[12:0], then rows_out[31:0], then misc_out[29:0]
    add("* sequencer inputs")
    pins = ["CMP_OUT"] + names("DATA", BITS, True) + ["TEST", "FRAME", "RST_N", "CLK"]
    digital_in = ["d_" + pin.lower() for pin in pins]
    add(f"a_inputs [{' '.join(pins)}]")
    add(f"+ [{' '.join(digital_in)}] tam_adc")
    add("")
    add("* sequencer, run by Icarus through d_cosim (model tam_sequencer in the deck)")
    rows_out = names("d_sel", ROWS, True) + names("d_wr", ROWS, True)
    misc_out = (["d_arm", "d_kick", "d_done"] + names("d_flags", ROWS, True) + ["d_cmp_clk", "d_em", "d_az"]
                + names("d_code", BITS, True))
    add(f"a_sequencer [{' '.join(digital_in)}]")
    add(f"+ [{' '.join(rows_out)}")
    add(f"+ {' '.join(misc_out)}] tam_sequencer")
    add("")

    add("* sequencer outputs")
    add("* The 2k resistors stand for the output resistance of the logic's last gates.")
    driven = names("code", BITS) + names("wr", ROWS) + names("sel", ROWS) + ["az", "em", "kick", "arm", "cmp_clk"]
    add(f"a_outputs [{' '.join('d_' + net for net in driven)}]")
    add(f"+ [{' '.join('q_' + net for net in driven)}] tam_dac")
    for net in driven:
        add(f"R_{net} q_{net} l_{net} 2k")
    add(f"a_flags [{' '.join(names('d_flags', ROWS))} d_done]")
    add(f"+ [{' '.join(names('FLAGS', ROWS))} DONE] tam_dac")
    add("")

    add("* level shifters")
    for i in range(BITS):
        add(f"X_shift_code{i} l_code{i} B{i} BB{i} VDDL VDD VSS lshv")
    for i in range(ROWS):
        add(f"X_shift_wr{i} l_wr{i} WR{i} WRB{i} VDDL VDD VSS lshv")
    for i in range(ROWS):
        add(f"X_shift_sel{i} l_sel{i} SEL{i} SELB{i} VDDL VDD VSS lshv")
    add("X_shift_az l_az az_shifted azb_shifted VDDL VDD VSS lshv")
    add("X_shift_em l_em em_shifted emb_shifted VDDL VDD VSS lshv")
    add("X_shift_kick l_kick kick_shifted kickb_shifted VDDL VDD VSS lshv")
    add("X_shift_arm l_arm arm_shifted armb_shifted VDDL VDD VSS lshv")
    add("")

    add("* global line drivers")
    add("X_drive_az az_shifted azb_shifted AZ AZB VDD VSS rowdrv")
    add("* EMB has no load, because the pixels' latches are armed by ARMB")
    add("X_drive_em em_shifted emb_shifted EM EMB VDD VSS rowdrv")
    add("X_drive_arm arm_shifted armb_shifted ARM ARMB VDD VSS rowdrv")
    add("X_kick kick_shifted kickb_shifted KICK VREFH VREFL VDD VSS kickdrv")
    add("")

    add("* bias, data path and ramp")
    add("X_bias IBIAS NBIAS_DATA NBIAS_RAMP VDD VSS biasgen")
    add(f"X_dac VREFH VREFL {' '.join(names('B', BITS, True))} {' '.join(names('BB', BITS, True))}")
    add("+ DAC_OUT VDD VSS dac8")
    add("X_colbuf DAC_OUT DATA NBIAS_DATA VDD VSS colbuf")
    add("X_rampbuf RAMP_IN RAMP NBIAS_RAMP VDD VSS rampbuf")
    add("")

    add("* pixels")
    add(f"X_pixels DATA RAMP SENSE KICK {' '.join(names('WR', ROWS))}")
    add(f"+ {' '.join(names('WRB', ROWS))}")
    add(f"+ {' '.join(names('SEL', ROWS))}")
    add(f"+ {' '.join(names('SELB', ROWS))}")
    add(f"+ AZ AZB EM ARMB {' '.join(names('ANODE', ROWS))} VDD VSS pixel_array")
    add("")

    add("* test-mode sense")
    add("X_sense SENSE l_cmp_clk CMP_OUT VDD VDDL VSS sensecomp")
    add("")
    add(".ends tamcolumn")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("spice/tamcolumn.spice")
    target.write_text(top_level())
