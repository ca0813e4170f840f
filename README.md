# tamcolumn

tamcolumn is one column of the active-matrix backplane of a tandem-OLED near-to-eye microdisplay, in IHP SG13G2. Sixteen zero-bias analogue PWM pixels share a data line, a ramp line and a sense line. During its 1 us row write each pixel shorts its self-biased inverter input to output, so the coupling capacitor stores the data voltage against the inverter's own trip point. During emission the ramp couples through that capacitor, and the inverter trips when the ramp crosses the stored data. The anode then falls, so the pulse width follows the code while the inverter's threshold mismatch is sampled away.

The thick-oxide devices (sg13_hv) run on the 3.0 to 3.6 V drive supply VDD, and the sequencer's logic on VDDL (1.08 to 1.32 V), over 0 to 70 C.

## Block diagram

```
 VREFH, VREFL --> dac8 --> colbuf ---------------- DATA line ----------+
 DATA[7:0] --> tamseq --> lshv x8 (B, BB) --^                          |
 CLK, RST_N,    |  |                                                   |
 FRAME, TEST    |  +--> lshv x34 --> WR, SEL (rows), AZ, EM (rowdrv) --+--> pixel_array --> ANODE[15:0]
                |       kickdrv (VREFL to VREFH with EM) -- KICK line -+     (16 pixels)        |
 IBIAS --> biasgen --> colbuf, rampbuf                                 |                        |
 RAMP_IN --> rampbuf ------------------------------ RAMP line ---------+                        |
                +<-- sensecomp <------------------- SENSE line ---------------------------------+
 FLAGS[15:0], DONE <-- tamseq
```

| Block | Source | Kind |
| --- | --- | --- |
| pixel, dac8, colbuf, rampbuf, biasgen, sensecomp, lshv | xschem/*.sch (dac8.sch is written by scripts/gen_dac8.py) | leaf cells, netlisted by xschem |
| pixel_array | spice/pixel_array.spice | 16 pixels with estimated line loads |
| rowdrv, kickdrv | spice/rowdrv.spice | AZ and EM line drivers, KICK switch |
| tamcolumn | spice/tamcolumn.spice (written by scripts/gen_tamcolumn.py) | top level |
| tamseq | rtl/tamseq.sv, rtl/tamseq_cosim.sv | sequencer, run by Icarus inside ngspice (d_cosim) |

The datasheet is doc/datasheet.md. doc/design_review.rst keeps the review of the plan, and doc/failures/ holds a short note on every design failure met so far.

## Results

RESULTS_TABLE

## Running it

The project needs `signoff`, the sign-off command of this machine image, together with ngspice 45 (with d_cosim and Icarus support), xschem, Icarus Verilog, Yosys and the IHP SG13G2 PDK under $PDK_ROOT. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

On a fresh machine:

```
python3 -m pip install -r requirements.txt
make test
```

`make test` builds the netlists, the sequencer and the generated files, runs the unit tests, then `signoff run signoff/tamcolumn.toml` whole, and prints signoff/pending. CI runs .ci/run, which installs what is missing and then calls `make test`.

| Target | What it does |
| --- | --- |
| `make` | builds everything, simulates the column at typical and plots its anodes into build/column_anodes.png |
| `make sim-BENCH CORNER=slow` | one bench at one corner through `signoff sim` |
| `make unit` | the pytest tests of the measurement scripts |
| `make test` | the whole check, as CI runs it |

## Benches

Every bench is a plain ngspice deck under benches/, or a Python command bench that writes its own decks. All of them run the schematic netlists, because no block is drawn yet.

| Bench | Holds | Figures |
| --- | --- | --- |
| column | whole column, one normal frame, OLED loads | pixels_ok, pw_inl_pct (measured by benches/pulses.py) |
| testmode | trim of two pixels' Cc on a one-pixel deck, then one test frame of the whole column with 0.3 pF loads | misflagged, outlier_off_pct, near_off_pct, column_uw |
| pixel_mc | dac8 at code 128, colbuf, rampbuf, biasgen, one pixel and its row driver | pw_mid_pct, 30 mismatch samples |
| anode_drive | one pixel sourcing 100 nA | vdrop_v |
| startup | one pixel, two frames from X at 0 V and at VDD | first_pulse_err_pct |
| colbuf_offset | colbuf in unity gain at 1.4 V | offset_mv, 30 mismatch samples |
| colbuf_ac, rampbuf_ac | loop gain with the line load | phase_margin_deg |
| colbuf_follow, rampbuf_follow | following error at 0.8, 1.4 and 2.0 V | span_mv |
| colbuf_settle | dac8 and colbuf, code 0 to 255 and back into the data line | settle_ns |
| pixel_tran, dac8_inl, lshv_tran, sensecomp_tran | development benches, run by `make sim-BENCH` | |

The column bench writes 0, 255 and 0 on its first three rows, so the data line must settle both full-scale steps within a row, and then alternates between the halves of the DAC tree.
