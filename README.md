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

Every figure below was printed by one clean-clone run of `.ci/run` (`signoff run signoff/tamcolumn.toml`, SIGNOFF OPEN) on commit "Trim deck on the column's row drivers, kick driver and buffers", with this machine's 8 cores. It took 29 minutes of wall time. Every figure comes from the schematic netlists with estimated wire loads, because no block is drawn yet, and none from the extracted layout or the model.

| Row | Limit | tt | slow | fast | Status |
| --- | --- | --- | --- | --- | --- |
| pw_inl, pulse-width INL (% FS) | at most 1.5 | 0.204 | 0.120 | no figure | open: the fast frame stops at 54.6 us |
| pw_sigma, mid-code sigma, 30 samples (% FS) | at most 3 | 0.183 | | | met |
| pw_sigma_stretch (% FS) | at most 1.5 | 0.183 | | | met (stretch) |
| colbuf_offset, sigma of 30 samples (mV) | at most 6 | 1.37 | | | met |
| anode_high, drop at 100 nA (V) | at most 0.2 | | 0.0016 | | met |
| testmode_flags, misflagged pixels | 0 | 0 | 0 | 0 | met |
| testmode_outlier (% FS) | 10 to 11 | 10.65 | 10.71 | 10.63 | met |
| testmode_near (% FS) | 3 to 4 | 3.59 | 3.57 | 3.51 | met |
| column_power (uW) | at most 500 | 272.5 | | | met |
| model_agreement (% FS) | at most 1 | | | | open: the model is not built yet |
| function_typ, pixels within 2% FS | 16 | 16 | | | met |
| function, pixels within 2% FS | 16 | 16 | 16 | no figure | open: the fast frame stops at 54.6 us |
| colbuf_stability, phase margin (deg) | at least 50 | 79.1 | 79.8 | 78.4 | met |
| rampbuf_stability, phase margin (deg) | at least 50 | 71.5 | 76.2 | 66.1 | met |
| pixel_startup, first-pulse error (% FS) | at most 0.5 | 0.028 | 0.0001 | 0.022 | met |
| logic_bench, logic_reset | 0 | | | | open: not built yet |
| flow_setup, flow_hold, flow_route | | | | | open: not built yet |
| colbuf_range, following span (mV), project row | at most 1 | 0.037 | 0.033 | 0.045 | met |
| rampbuf_range, following span (mV), project row | at most 1 | 0.010 | 0.009 | 0.011 | met |
| colbuf_settling, 0 to 255 and back (ns), project row | at most 600 | 263 | 288 | 238 | met |

column_power is the average supply power from the bench over the span in which the test frame strobes the comparator every cycle while the ramp runs (cycles 845 to 1000 of the frame). The whole simulated test frame, row writes included, averages 212 uW at tt. The sequencer runs in Icarus, so its own power is not in either figure. A normal frame with OLED loads draws 208 uW at tt.

The column bench of the same run gave these widths at tt, against the ideal (k - 0.5) x 156.25 ns:

![Anodes of one frame at tt](doc/column_anodes_tt.png)

Every pulse lies above its ideal width, by 0.07 to 0.15 us (0.2 to 0.4% FS) at tt and 0.18 to 0.23 us (0.4 to 0.6% FS) at slow, which is the pixel's systematic error of trip lag and injection. Code 0 gives a 0.17 us pulse, because EM sets the anode before the slow first inverter has pulled Y low, and this is inside the 2% FS window.

The items still open are listed in signoff/pending, which `make test` prints after the run. The largest is numerical: at the fast corner the whole-column frame stops with "timestep too small" at 54.6 us, on an anode edge (doc/failures/column-timestep.md).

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
| testmode | trim of two pixels' Cc on a one-pixel deck with the column's row driver, kick driver and buffers, then one test frame of the whole column with 0.3 pF loads | misflagged, outlier_off_pct, near_off_pct, column_uw |
| pixel_mc | dac8 at code 128, colbuf, rampbuf, biasgen, one pixel and its row driver | pw_mid_pct, 30 mismatch samples |
| anode_drive | one pixel sourcing 100 nA | vdrop_v |
| startup | one pixel, two frames from X at 0 V and at VDD | first_pulse_err_pct |
| colbuf_offset | colbuf in unity gain at 1.4 V | offset_mv, 30 mismatch samples |
| colbuf_ac, rampbuf_ac | loop gain with the line load | phase_margin_deg |
| colbuf_follow, rampbuf_follow | following error at 0.8, 1.4 and 2.0 V | span_mv |
| colbuf_settle | dac8 and colbuf, code 0 to 255 and back into the data line | settle_ns |
| pixel_tran, dac8_inl, lshv_tran, sensecomp_tran | development benches, run by `make sim-BENCH` | |

The column bench writes 0, 255 and 0 on its first three rows, so the data line must settle both full-scale steps within a row, and then alternates between the halves of the DAC tree.
