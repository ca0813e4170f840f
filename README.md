# tamcolumn

tamcolumn is one column of the active-matrix backplane of a tandem-OLED near-to-eye microdisplay, in IHP SG13G2. Sixteen zero-bias analogue PWM pixels share a data line, a ramp line and a sense line. During its 1 us row write each pixel shorts its self-biased inverter input to output, so the coupling capacitor stores the data voltage against the inverter's own trip point. During emission the ramp couples through that capacitor, and the inverter trips when the ramp crosses the stored data. The anode then falls, so the pulse width follows the code while the inverter's threshold mismatch is sampled away.

The thick-oxide devices (sg13_hv) run on the 3.0 to 3.6 V drive supply VDD, and the sequencer's logic on VDDL (1.08 to 1.32 V), over 0 to 70 C.

## Block diagram

```
 VREFH, VREFL --> dac8 --> colbuf ---------------- DATA line ----------+
 DATA[7:0] --> tamseq --> lshv x8 (B, BB) --^                          |
 CLK, RST_N,    |  |                                                   |
 FRAME, TEST    |  +--> lshv x35 --> WR, SEL (rows), AZ, EM, ARM (rowdrv) --> pixel_array --> ANODE[15:0]
                |       lshv, kickdrv (VREFL to VREFH with KICK) -- KICK line   (16 pixels)        |
 IBIAS --> biasgen --> colbuf, rampbuf                                 |                        |
 RAMP_IN --> rampbuf ------------------------------ RAMP line ---------+                        |
                +<-- sensecomp <------------------- SENSE line ---------------------------------+
 FLAGS[15:0], DONE <-- tamseq
```

| Block | Source | Kind |
| --- | --- | --- |
| pixel, dac8, colbuf, rampbuf, biasgen, sensecomp, lshv | xschem/*.sch | leaf cells, netlisted by xschem |
| pixel (layout) | layout/pixel.tcl | Magic Tcl with the kit's device generators, 20 x 20 um |
| pixel_array | spice/pixel_array.spice, layout/pixel_array.tcl | 16 pixels in one column, drawn and extracted |
| rowdrv, kickdrv | spice/rowdrv.spice | AZ, EM and ARM line drivers, KICK switch |
| tamcolumn | spice/tamcolumn.spice (written by scripts/gen_tamcolumn.py) | top level |
| tamseq | rtl/tamseq.sv, rtl/openroad_clkgate.sv, rtl/tamseq_cosim.sv | sequencer, run by Icarus inside ngspice (d_cosim), placed and routed by the kit's stock OpenROAD flow (flow/) |
| model | model/*.py | Python column model (numpy, scipy), its parameters from the model bench |

![Pixel layout](doc/pixel_layout.png)

![Pixel array layout](doc/pixel_array_layout.png)

The pictures of the pixel and of the array are drawn from the GDS by scripts/plot_layout.py (`make plots`).

Black needs its own step, because code 0 sits only half an LSB past the inverter's trip when emission starts. Before EM the sequencer steps KICK, arms every pixel's output latch with ARM, and writes every row that was written with code 0 once more. With the kick already up, that write lands the pixel's storage node a whole pedestal (47 mV) past its trip, the latch clears, and EM can no longer light the pixel. The datasheet gives the timing.

The datasheet is doc/datasheet.md. doc/design_review.rst keeps the reviews of the plan and of its changes, doc/crossings.md the runs at the crossings of the specification's ranges, and doc/failures/ holds a short note on every design failure met so far.

## Results

RESULTS_SECTION

## Running it

The project needs `signoff`, the sign-off command of this machine image, together with ngspice 45 (with d_cosim and Icarus support), xschem, Magic, Netgen, KLayout, Icarus Verilog, Yosys, OpenROAD with the OpenROAD flow scripts in $FLOW_HOME, and the IHP SG13G2 PDK under $PDK_ROOT. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

On a fresh machine:

```
python3 -m pip install -r requirements.txt
make test
```

`make test` builds the netlists, the layouts, the sequencer and the generated files, runs the unit tests, then `signoff run` whole on both configurations (signoff/pixel_array.toml, then signoff/tamcolumn.toml), and prints signoff/pending. CI runs .ci/run, which installs what is missing and then calls `make test`.

| Target | What it does |
| --- | --- |
| `make` | builds everything, simulates the column at typical and plots its anodes into build/column_anodes.png |
| `make layout` | the GDS of the pixel and the array in build/layout |
| `make plots` | the layout pictures in doc/ |
| `make sim-BENCH CORNER=slow` | one bench at one corner through `signoff sim` |
| `make crossings` | every block's shortest bench at the crossings of the specification's ranges, outside CI (document "Crossings") |
| `make images` | the column frame on three seeded images, five frames side by side, outside CI (document "Column frames on seeded images") |
| `make linearity` | the model bench at every corner, then the model's 256-code transfer (document "Pulse-width linearity from the model") and its curves |
| `make logic` | the sequencer's logic testbench and reset test in Icarus |
| `make flow` | the OpenROAD flow of the sequencer and its figures, about 2 minutes |
| `make sequencer-plot` | the routed sequencer's picture in doc/ (after `make flow`) |
| `make unit` | the pytest tests of the measurement scripts and the model |
| `make test` | the whole check, as CI runs it |

## Benches

Every bench is a plain ngspice deck under benches/, or a Python command bench that writes its own decks. Benches that hold a pixel run its extraction (the pixel or the whole array, as each run's cells.spice shows), and the other blocks run from their schematics. Every frame time of the benches comes from benches/timing.py, which reads the bench clock and tamseq's own parameters and writes benches/parts/timing.spice.

| Bench | Holds | Figures |
| --- | --- | --- |
| column | whole column, one normal frame, OLED loads | pixels_ok, pw_inl_pct, black_pixels (measured by benches/pulses.py) |
| column_black | whole column, fourteen code-0 rows around codes 1 and 2, cut 1 us after EM | black_pixels, lit_ok |
| array_row (signoff/pixel_array.toml) | the extracted array alone, one code a row, bench row lines through 50 ohm | pixels_ok |
| testmode | trim of two pixels' Cc on a one-pixel deck with the column's row driver, kick driver and buffers, then one test frame of the whole column with 0.3 pF loads and a stuck-on pixel in row 12 | misflagged, outlier_off_pct, near_off_pct, late_flagged, nominal_spread_pct, column_uw |
| pixel_mc | dac8 at code 128, colbuf, rampbuf, biasgen, one pixel and its row driver | pw_mid_pct, 30 mismatch samples |
| anode_drive | one pixel sourcing 100 nA | vdrop_v |
| startup | one pixel, two frames from X at 0 V and at VDD | first_pulse_err_pct |
| colbuf_offset | colbuf in unity gain at 1.4 V | offset_mv, 30 mismatch samples |
| colbuf_ac, rampbuf_ac | loop gain with the lightest and the heaviest line load (colbuf: the extracted array and a 1 pF lump) | phase_margin_deg |
| colbuf_follow, rampbuf_follow | following error at 0.8, 1.4 and 2.0 V | span_mv |
| colbuf_settle | dac8 and colbuf, code 0 to 255 and back, into a 1 pF lump and into the extracted array | settle_ns |
| model | command bench: dac8 and colbuf over 256 codes, rampbuf on the bench ramp, the MIM plates, three extracted-pixel writes, leakage at 70 C, .noise of the write, then one extracted pixel at code 128 with the data path and row 0's drivers | pw_error_pct, inl_pct and the model's parameters (benches/model_bench.py) |
| logic | tamseq in Icarus against a model of the frame table (tb/), and the reset test | failures, unknown_outputs |
| flow | tamseq through the stock OpenROAD flow at 40 ns, slow and fast corners with a 5% derate, then its routed netlist in the logic testbench | setup_slack_ns, hold_slack_ns, route_violations, area_um2, power_uw |
| pixel_tran, dac8_inl, lshv_tran, sensecomp_tran | development benches, run by `make sim-BENCH` | |

The column bench writes 0, 255 and 0 on its first three rows, so the data line must settle both full-scale steps within a row, and then alternates between the halves of the DAC tree.
