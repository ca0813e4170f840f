# tamcolumn datasheet

tamcolumn drives one column of sixteen tandem-OLED pixels with pulse-width modulation. Each pixel turns the code written during its row into an anode pulse of up to 40 us, timed by a shared ramp, and a test mode reads every pixel's edge back through a clocked comparator before the OLED stack is deposited.

The figures on this page come from the clean-clone CI run of commit 8689b45, which ran every bench with a 1e12 ohm shunt from every node to ground and the column frames with gmin at 1e-10. No bench carries those settings now. The shunt alone lengthened a pixel's pulse by about 0.2% FS at code 128 (failure note "Operating point without the node shunt"). The README's results table gives the run without them, and says which rows it could not measure.

Every figure on this page names the run that made it and whether it comes from the model, the schematic or the extracted layout. The pixel and the sixteen-pixel array are drawn and extracted, and the column benches simulate their extraction. The other analog blocks are simulated from their schematics. The results table in the README holds the sign-off figures of the last CI run.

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
| 16.00 us | KICK steps from VREFL to VREFH and AZ rises once more, with no row selected. In a normal frame the data path goes to code 0 |
| 16.32 us | AZ falls and ARM rises, which arms every pixel's output latch |
| 16.36 to 16.48 us | black write (normal frames only): WR of every row that was written with code 0 |
| 16.50 us | the bench ramp leaves its hold level |
| 17 us | EM rises as the ramp passes its start level |
| 58 us | EM falls and KICK returns to VREFL |
| 58.04 us | ARM falls, which resets the latches |
| 60 us | earliest next FRAME |

A FRAME edge inside a running frame starts a new frame at once. The select line and the read of a scan that was running are dropped, so FLAGS and DONE never report a test that was not taken.

Code k gives a data voltage of 0.8 V + k x 4.6875 mV and an ideal pulse of (k - 0.5) x 156.25 ns, or none for code 0. The ramp must pass 0.8 V + 2.34 mV - 46.94 mV = 0.7554 V when EM rises and climb at 30 mV/us. The 46.94 mV is the pixel's kick pedestal, 1.2 V x Ck/Cc with Ck = 2.15 fF (1.14 x 1.15 um) and Cc = 54.96 fF (6 x 6 um). The bench holds the ramp 15 mV lower (0.7404 V) from the end of one emission until 0.5 us before the next EM, so every lit pixel is at least 17 mV short of its trip while the latches are armed.

The second AZ pulse gives every row the same history. Each row write drives the node between the AZ switches (MID) of the rows already written to their inverter's output, and MID reaches the storage node through the X-side switch. Without the pulse the last row written kept another offset, 34 to 58 ns at code 128 on the array bench. Every pixel is short of its trip during the pulse, so the black write that follows sees the same state as before.

Black does not rest on the analog comparison. The sequencer keeps a flag for every row written with code 0 and writes those rows once more while their latches are armed. With the kick already up, that write lands the storage node a whole pedestal past the inverter's trip, the latch clears, and EM can no longer set that anode. Codes 1 and up are left to the ramp as usual, so a column whose early offset (buffer offsets and the pixel's systematic error) exceeds the ideal pulse of code 1 (78 ns, 2.3 mV of ramp) shows code 1 as black. The error is then at most that pulse, 0.2% FS.

## Black in an array of columns

tamseq writes every black row at once, which serves one column: every black row wants code 0 on the one data line. In an array the row lines are shared by all columns, so a column that holds a lit pixel in a black-written row drives that pixel's plate too. Once the kick is up, a lit pixel clears its latch as soon as P passes its code's level less the pedestal (46.94 mV, ten LSB). Code 0 on P is therefore safe for codes above about 13 (with the 17 mV margin that the ramp hold leaves lit pixels) and clears codes 1 to 13. For example, with column A black in row b, and column B black in row a and at code 5 in row b, writing rows a and b together at code 0 turns column B's code-5 pixel dark.

An array sequencer must write its black rows one at a time. For each row with a black pixel in any column, a column drives code 0 where its pixel in that row is black, and holds P at or below the ramp's hold level (0.7404 V) where it is lit, because no data code lies below the trip of codes 1 to 13. The hold level can be taken from the ramp line through a switch on each data line, with the column buffer's output released. Each black row then needs one WR pulse (120 ns) and a data-line move between code 0 and the hold level (60 mV, well under the 600 ns that a full-scale step may take), about 0.25 us a row, so sixteen black rows move EM and the ramp's start back by up to 4 us. This is a rule for an array built from tamcolumn. It was not simulated, because multi-column crosstalk lies outside this column's specification.

## Test mode

With TEST high at the frame start, every row is written with code 128, so every edge is due 19.92 us after EM. Two scans then step SEL across the pixels, one pixel a clock, and strobe the comparator in the second half of each cycle. The early scan is centred 2.8 us before the due edge and flags a pixel whose anode is already low, and the late scan is centred 2.8 us after it and flags a pixel still high. The thresholds of the sixteen pixels lie within 7 +- 0.8% FS of the due edge.

The testmode bench holds three defective pixels in the bench's copy of the extracted array: two with a resized coupling capacitor, trimmed at each corner to 10.5% and 3.5% FS early, and row 12, whose first inverter has no NMOS, so its anode stays on until EM falls. The early scan must flag the first, the late scan the stuck pixel, and the 3.5% pixel must pass.

## Sequencer

tamseq is placed and routed by the kit's stock OpenROAD flow (`make flow`, flow/) on a 199.8 x 199.8 um die, with a 40 ns clock, the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) standard-cell corners and a 5% early and late derate. The comparator strobe cmp_clk is CLK inverted and gated by a registered enable in one NOR gate. It is timed as a generated clock on every falling CLK edge, and two data checks on the gate hold the enable to the high half of CLK, so the strobe cannot glitch. The other registers sit in eight groups behind the kit's clock gate, each clocked only in cycles where one of its registers can change. In a normal frame only the five bits of the in-row counter see every edge.

| Figure | Value |
| --- | --- |
| Worst setup slack, slow and fast (ns) | 12.81 (slow), 13.21 (fast) |
| Worst hold slack, slow and fast (ns) | 0.370 (slow), 0.140 (fast) |
| Detailed-route violations and unrouted nets | 0 |
| Cell area (um2) | 10438 |
| Power at typical, one normal frame of the logic testbench (uW) | 35.3 |

The figures come from the flow bench of that CI run, which reads OpenRCX parasitics and annotates every pin from a VCD of the logic testbench's normal frame. The routed netlist also runs through the whole logic testbench with no failure.

![Routed sequencer](sequencer_layout.png)

## Blocks

| Block | Design | Current at typical |
| --- | --- | --- |
| pixel | auto-zeroed self-biased inverter (0.3/7 um PMOS, 0.3/10 um NMOS), 6 x 6 um MIM coupling capacitor, 1.14 x 1.15 um kick capacitor, clear latch armed by ARMB, output gate set by EM, output inverter; drawn on a 20 x 20 um pitch, with P's top plate only over the coupling capacitor and VSS under the rest of the anode electrode | 1.0 uA trip current |
| dac8 | 256 rppd units of 1 x 3.6 um (about 1 kohm), NMOS tree on the lower half, PMOS tree in an n-well on VREFH on the upper half, transmission gates at the root | 4.7 uA string current |
| colbuf | folded cascode in unity gain, PMOS pair 50/1 um with ng=5 in its own n-well, 77.7 dB loop gain, 7.8 MHz unity gain | 20 uA plus its 5 uA bias |
| rampbuf | two-stage Miller in unity gain, PMOS pair 100/2 um with ng=10, 20.7 kohm rppd and 2 pF MIM compensation, output stage at 36 uA so that the ramp line recovers from the anodes' kick within about 10 ns | 42 uA plus its 5 uA bias |
| biasgen | NMOS diode for IBIAS, PMOS mirror to both buffers | 15 uA in all |
| sensecomp | StrongARM latch against VDD/2 from a 2 Mohm rppd divider, own clock shifter, NAND hold latch, output shifted down to VDDL | 19 uW clocked every cycle |
| lshv | cross-coupled level shifter with complementary outputs, thin-oxide input inverter | no static current |
| tamseq | row timing and test sequencer in SystemVerilog, eight register groups behind the kit's clock gate (sg13g2_lgcp_1), placed and routed by the kit's stock OpenROAD flow | 35.3 uW at typical (VDDL) |

## Power

| Part | Supply | tt (uW) | Source |
| --- | --- | --- | --- |
| Analog blocks and pixels, ramp running, comparator strobed every cycle | VDD, references, bias | 367.8 | testmode bench, extracted array (column_power) |
| Sequencer, one normal frame | VDDL | 35.3 | flow bench, routed netlist |
| Column | | 403.1 | sum of the two, against the specification's 500 uW |

The column_power row holds the transistor figure alone, because the sequencer runs in Icarus inside the column benches.

## Column figures

These come from that clean-clone CI run, with the pixel array and the pixel extracted and the other blocks from their schematics.

| Figure | Bench | tt | slow | fast |
| --- | --- | --- | --- | --- |
| Pixels within 2% FS of the ideal width, of 16 | column | 16 | 16 | 16 |
| Pulse-width INL (% FS) | column | 0.266 | 0.134 | 0.441 |
| Worst pulse error (% FS) | column | 0.178 | 0.309 | 0.342 |
| Highest code-0 anode in the frame (V) | column | 0.065 | 0.051 | 0.081 |
| Dark code-0 rows of 14 beside codes 1 and 2 | column_black | 14 | 14 | 14 |
| Pulse-width sigma at code 128, 30 samples (% FS) | pixel_mc | 0.233 | | |
| Test-mode misflagged pixels, stuck pixel flagged late | testmode | 0, 1 | 0, 1 | 0, 1 |
| Outlier and near pixel offsets (% FS) | testmode | 10.67, 3.60 | 10.68, 3.55 | 10.44, 3.50 |
| Spread of the thirteen nominal code-128 pixels (% FS) | testmode | 0.061 | 0.060 | 0.068 |
| Model against transistors at code 128 (% FS) | model (slow and fast from `make linearity` on the same sources) | 0.135 | 0.123 | 0.233 |
| Power while strobing, ramp running (uW) | testmode | 367.8 | | |

![Anodes of one frame at tt](column_anodes_tt.png)

On seeded images the column behaves the same (document "Column frames on seeded images", `make images`).

![Pulse-width sigma samples](pw_sigma_samples.png)

## Column model

The column model turns a code into a pulse width from parameters that block simulations measure at each corner. It follows the charge on the storage node X from the moment the auto-zero isolates it to the trip, where X is back at the trip point it sampled. Between the two, the plate P moves from the data level to the ramp, KICK steps from VREFL to VREFH through the kick capacitor, each row and global line steps through its extracted capacitance to X, and the switches leave their charge. The ramp level at the trip is then

Vtrip = [Cc Vdata(k) + Cramp Vramp,write - Ck (VREFH - VREFL) - sum(Cline dVline) - Qsw + Cc Vresidue] / (Cc + Cramp)

where Cc and Ck are the kit's MIM capacitance at the corner plus the extracted capacitance between the same nets, Cramp is the extracted capacitance from X to the ramp line, Vdata(k) is colbuf's output for code k, and Vresidue is the ramp's overdrive from the moment X is back at its trip point until the anode falls. Leakage into X lowers Vtrip by its charge from the write to the trip. The ramp reaches the pixel as Vstart - lag + slope t from EM, so the width is the time at which it meets Vtrip, less the anode's delay after EM. Code 0 is written black and gives no pulse.

The line steps are those of a normal frame: WR, AZ and ARMB fall by VDD, WRB, AZB, EM and the anode rise by VDD, SEL, SELB and SENSE stay, and the data line goes from the code's level to code 0 at the black write. For example, WR falls 3.3 V through 0.277 fF in the present layout, which leaves -0.91 fC on X, while WRB rises through 0.289 fF and nearly takes it back.

The model bench (`signoff sim signoff/tamcolumn.toml model --corner CORNER`) measures the parameters at each corner and writes them to params.json in its run folder, with the pixel from its extraction and the other blocks from their schematics. The per-corner parameters, the droop and the noise are tabled in the document "Pulse-width linearity from the model", which `make linearity` writes.

The noise figure is an estimate from .noise, because ngspice has no periodic noise analysis and its devices are silent in transient. The deck holds the pixel in auto-zero with colbuf driving DATA and integrates the noise of Ctot/Cc V(X) - V(P), the trip level that the held charge sets, from 25 kHz (the frame rate, below which the auto-zero takes the inverter's noise out) to 10 GHz. It runs on the sparse solver, because KLU breaks .noise, and an rppd resistor in the same run must give its 4kTR noise (it gave 1.00 of it at every corner). Most of the noise is colbuf's, held on Cc when X is isolated.

Leakage is the current into X with X held at its trip point less half the full swing, the switches open as in emission, at 70 C and the corner's process.

### Agreement with the transistors

The model bench runs one extracted pixel at code 128 with dac8, colbuf, rampbuf, biasgen and row 0's shifters and drivers, 0.3 pF on the anode (model_agreement, at most 1% FS at typical). The comparison at each corner is the last column of the linearity document.

### Linearity from the model

The whole 256-code transfer comes from the model at each corner (`make linearity`, document "Pulse-width linearity from the model"). The transistor points on the first plot are the column bench's widths at tt.

![Pulse width against code](linearity_width.png)
![INL against code](linearity_inl.png)
![Error against code](linearity_error.png)

## Block figures

Each figure below comes from the same CI run. colbuf_ac and colbuf_settle drive two loads, a 1 pF lump and the extracted array with no row written, and their rows read the worse. Every other bench here runs its block's schematic. The colbuf_stability figure is the closed-loop ratio H/(1-H). With the extracted array alone on the data line it reads well above the loop's return ratio, whose margin is lower and has not been measured by the project. The crossings of process, supply, temperature and passives are tabled in the document "Crossings".

| Figure | Bench | tt | slow | fast |
| --- | --- | --- | --- | --- |
| Column buffer offset sigma, 30 samples (mV) | colbuf_offset | 1.37 | | |
| Column buffer closed-loop estimate H/(1-H), worse load (deg) | colbuf_ac | 68.1 | 66.8 | 69.5 |
| Column buffer following span, 0.8 to 2.0 V (mV) | colbuf_follow | 0.037 | 0.033 | 0.045 |
| Data step settling, 0 to 255 and back, worse load (ns) | colbuf_settle | 263 | 288 | 238 |
| Ramp buffer phase margin (deg) | rampbuf_ac | 112.2 | 118.6 | 104.4 |
| Ramp buffer following span (mV) | rampbuf_follow | 0.010 | 0.009 | 0.010 |

The anode drops 0.0016 V from VDD at 100 nA (anode_drive, slow, extracted pixel), and the first pulse after power-up lies within 0.020, 0.000 and 0.006% FS of a settled pulse at tt, slow and fast (startup). The curves below come from `signoff sim` runs of colbuf_ac, rampbuf_ac and colbuf_settle at tt on the schematics before the ramp buffer's output stage was raised to 36 uA, so the rampbuf curves show the earlier buffer (71.5 deg into the ramp line). They were not redrawn after that change. What the curves and their axes call loop gain is the closed-loop estimate H/(1-H) of each buffer in unity gain, H being v(out)/v(in), so the colbuf curve on the extracted array overstates that loop's margin as above.

![Buffer loop gain, closed-loop estimate H/(1-H)](buffer_loops.png)
![Data-line settling](data_settling.png)

## Layout

The pixel is drawn in Magic Tcl on a 20 x 20 um pitch, and the array stacks sixteen pixels with their row lines running across. Both pass DRC and LVS against their schematics in signoff/pixel_array.toml.

![Pixel layout](pixel_layout.png)
![Pixel array layout](pixel_array_layout.png)
