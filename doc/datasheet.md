# tamcolumn datasheet

tamcolumn drives one column of sixteen tandem-OLED pixels with pulse-width modulation. Each pixel turns the code written during its row into an anode pulse of up to 40 us, timed by a shared ramp, and a test mode reads every pixel's edge back through a clocked comparator before the OLED stack is deposited.

Every figure on this page comes from ngspice and names the bench that made it. The pixel and the sixteen-pixel array are drawn and extracted; the column figures below come from their extraction, and the other blocks from their schematics, as each figure says. The results table in the README holds the sign-off figures of the last CI run.

## Pins

| Pin | Direction | Level | Function |
| --- | --- | --- | --- |
| VDD | supply | 3.0 to 3.6 V | drive supply of every analog block, pixels and row lines |
| VDDL | supply | 1.08 to 1.32 V | sequencer logic and the low side of the level shifters |
| VSS | supply | 0 V | ground |
| VREFH, VREFL | input | 2.0 V, 0.8 V | ends of the data DAC's string and the two levels of the KICK line |
| IBIAS | input | 5 uA into the pin | bias of both buffers, mirrored 1:1 to each |
| RAMP_IN | input | 0.740 V to 1.985 V | emission ramp from the bench, 30 mV/us from 0.5 us before EM |
| CLK | input | VDDL | 25 MHz bench clock |
| RST_N | input | VDDL | asynchronous reset of the sequencer, active low |
| FRAME | input | VDDL | a rising edge starts a 60 us frame |
| TEST | input | VDDL | high at the frame start for a backplane test frame |
| DATA[7:0] | input | VDDL | code of the row being written, taken at the row start |
| ANODE[15:0] | output | 0 to VDD | pixel anodes, one per row |
| FLAGS[15:0] | output | VDDL | test result per pixel, valid while DONE is high |
| DONE | output | VDDL | high once the late scan of a test frame has been read |

## Frame timing

A frame starts at the first rising CLK edge that sees FRAME high. Times below count from that edge, and one clock cycle is 40 ns.

| Time | Event |
| --- | --- |
| k us, k = 0 to 15 | DATA is taken and WR[k] and AZ rise |
| k us + 880 ns | AZ falls, so the pixel's storage node is isolated |
| k us + 920 ns | WR[k] falls and the pixel's coupling capacitor moves to the ramp line |
| 16.00 us | KICK steps from VREFL to VREFH, and the data path goes to code 0 |
| 16.32 us | ARM rises, which arms every pixel's output latch |
| 16.36 to 16.48 us | black write: WR of every row that was written with code 0 |
| 16.50 us | the bench ramp leaves its hold level |
| 17 us | EM rises as the ramp passes its start level |
| 58 us | EM falls and KICK returns to VREFL |
| 58.04 us | ARM falls, which resets the latches |
| 60 us | earliest next FRAME |

Code k gives a data voltage of 0.8 V + k x 4.6875 mV and an ideal pulse of (k - 0.5) x 156.25 ns, or none for code 0. The ramp must pass 0.8 V + 2.34 mV - 46.94 mV = 0.7554 V when EM rises and climb at 30 mV/us. The 46.94 mV is the pixel's kick pedestal, 1.2 V x Ck/Cc with Ck = 2.15 fF (1.14 x 1.15 um) and Cc = 54.96 fF (6 x 6 um). The bench holds the ramp 15 mV lower (0.7404 V) from the end of one emission until 0.5 us before the next EM, so every lit pixel is at least 17 mV short of its trip while the latches are armed.

Black does not rest on the analog comparison. The sequencer keeps a flag for every row written with code 0 and writes those rows once more while their latches are armed. With the kick already up, that write lands the storage node a whole pedestal past the inverter's trip, the latch clears, and EM can no longer set that anode. Codes 1 and up are left to the ramp as usual, so a column whose early offset (buffer offsets and the pixel's systematic error) exceeds the ideal pulse of code 1 (78 ns, 2.3 mV of ramp) shows code 1 as black. The error is then at most that pulse, 0.2% FS.

## Test mode

With TEST high at the frame start, every row is written with code 128, so every edge is due 19.92 us after EM. Two scans then step SEL across the pixels, one pixel a clock, and strobe the comparator in the second half of each cycle. The early scan is centred 2.8 us before the due edge and flags a pixel whose anode is already low, and the late scan is centred 2.8 us after it and flags a pixel still high. The thresholds of the sixteen pixels lie within 7 +- 0.8% FS of the due edge.

## Blocks

| Block | Design | Current at typical |
| --- | --- | --- |
| pixel | auto-zeroed self-biased inverter (0.3/7 um PMOS, 0.3/10 um NMOS), 6 x 6 um MIM coupling capacitor, 1.14 x 1.15 um kick capacitor, clear latch armed by ARMB, output gate set by EM, output inverter; drawn on a 20 x 20 um pitch | 1.0 uA trip current |
| dac8 | 256 rppd units of 1 x 3.6 um (about 1 kohm), NMOS tree on the lower half, PMOS tree in an n-well on VREFH on the upper half, transmission gates at the root | 4.7 uA string current |
| colbuf | folded cascode in unity gain, PMOS pair 50/1 um with ng=5 in its own n-well, 77.7 dB loop gain, 7.8 MHz unity gain | 20 uA plus its 5 uA bias |
| rampbuf | two-stage Miller in unity gain, PMOS pair 100/2 um with ng=10, 20.7 kohm rppd and 2 pF MIM compensation | 14.7 uA plus its 5 uA bias |
| biasgen | NMOS diode for IBIAS, PMOS mirror to both buffers | 15 uA in all |
| sensecomp | StrongARM latch against VDD/2 from a 2 Mohm rppd divider, own clock shifter, NAND hold latch, output shifted down to VDDL | 19 uW clocked every cycle |
| lshv | cross-coupled level shifter with complementary outputs, thin-oxide input inverter | no static current |

## Column figures

These come from the clean-clone CI run that the README's results table quotes (commit "Corners closed, code 0 black, pixel and array drawn and extracted", 28 minutes 9 seconds on 8 cores), with the pixel array and the pixel extracted and the other blocks from their schematics.

| Figure | Bench | tt | slow | fast |
| --- | --- | --- | --- | --- |
| Pixels within 2% FS of the ideal width, of 16 | column | 16 | 16 | 16 |
| Pulse-width INL (% FS) | column | 0.186 | 0.118 | 0.281 |
| Worst pulse error (% FS) | column | 1.23 | 1.22 | 1.28 |
| Highest code-0 anode in the frame (V) | column | 0.075 | 0.058 | 0.093 |
| Dark code-0 rows of 14 beside codes 1 and 2 | column_black | 14 | 14 | 14 |
| Pulse-width sigma at code 128, 30 samples (% FS) | pixel_mc | 0.239 | | |
| Test-mode misflagged pixels | testmode | 0 | 0 | 0 |
| Outlier and near pixel offsets (% FS) | testmode | 10.68, 3.64 | 10.69, 3.58 | 10.25, 3.46 |
| Coupling capacitor side of the outlier and near pixels (um) | testmode | 2.804, 4.149 | 2.826, 4.169 | 2.801, 4.144 |
| Power while strobing, ramp running (uW) | testmode | 286.1 | 218.4 | 415.2 |
| Power of a normal frame with OLED loads (uW) | column | 211.0 | 176.9 | 258.0 |

## Block figures

Each figure below was printed on the commit of the CI run, in its clean clone, either by that CI run (colbuf_offset at tt, colbuf_ac, colbuf_follow, colbuf_settle, rampbuf_ac and rampbuf_follow at all three corners) or by `signoff sim signoff/tamcolumn.toml BENCH --corner CORNER` after it (colbuf_offset at slow and fast, sensecomp_tran, lshv_tran, pixel_tran and dac8_inl, which no row of the configuration reads, so CI does not run them). pixel_tran runs the extracted pixel; every other bench here runs its block's schematic.

The pixel's own rows ran in the same CI run on the extracted pixel: the anode drops 0.0016 V from VDD at 100 nA (anode_drive, slow), and the first pulse after power-up lies within 0.012, 0.001 and 0.022% FS of a settled pulse at tt, slow and fast (startup).

| Figure | Bench | tt | slow | fast |
| --- | --- | --- | --- | --- |
| Column buffer offset sigma, 30 samples (mV) | colbuf_offset | 1.37 | 1.35 | 1.39 |
| Column buffer phase margin (deg) | colbuf_ac | 79.1 | 79.8 | 78.4 |
| Column buffer following span, 0.8 to 2.0 V (mV) | colbuf_follow | 0.037 | 0.033 | 0.045 |
| Data step settling, 0 to 255 and back (ns) | colbuf_settle | 263 | 288 | 238 |
| Ramp buffer phase margin (deg) | rampbuf_ac | 71.5 | 76.2 | 66.1 |
| Ramp buffer following span (mV) | rampbuf_follow | 0.010 | 0.009 | 0.011 |
| Ramp buffer tracking lag at 30 mV/us (mV) | rampbuf_follow | 1.40 | 1.46 | 1.39 |
| Comparator decision time (ns) | sensecomp_tran | 1.33 | 1.91 | 1.09 |
| Level shifter delay, worst edge (ns) | lshv_tran | 1.05 | 1.39 | 0.89 |
| Pixel pulse error at code 128, one pixel (% FS) | pixel_tran | 1.04 | 1.09 | 1.09 |

On the extracted pixel, pixel_tran puts codes 1, 128 and 255 between 1.00 and 1.11% FS above their ideal widths at the three corners, and between 0.90 and 1.13% FS at the crossings of process, supply, temperature and passives (the crossings table, `make crossings`). dac8's INL from dac8_inl is at most 0.020 LSB at the three corners, and 0.12 to 0.23 LSB over six mismatch samples at tt (`signoff sim signoff/tamcolumn.toml dac8_inl --corner tt --samples 6`).
