# Whole-column frame stopped with "timestep too small"

The first whole-column frames stopped during the row writes with "timestep too small" on the output of the AZ level shifter. The sequencer then drove AZ and WR with two non-blocking assignments in one clock edge, which Icarus reports as a zero-width glitch, and d_cosim passed every glitch to the shifter. tamseq now computes each row line once in combinational logic and registers it.

With the glitches gone, frames still stopped at an anode edge soon after EM, with the trouble reported in the diode of an OLED model. The stop moved with the corner, the method and the solver: gear with KLU failed at the fast corner (17.3 us), trapezoidal integration with KLU at the slow corner (17.4 us), and with SPARSE at 19.8 us, while 50 Newton iterations a point did not help. The bulk unit of the OLED model was written as K max(V, 0)^m, which has no conductance at all once a Newton step takes V below zero, and the unit's inner nodes then hang on 10 Tohm resistors. We wrote the law on a smooth maximum 1 mV wide, which changes the off current by about 1e-5 relative, and the slow frame then ran through with KLU. The column and testmode decks also set `method=trap reltol=1e-3` on their own, while every other bench keeps gear at reltol 1e-4 from the configuration. A deck's own `.option` line overrides the configuration's, which we checked with ngspice's `option` command. Gear and trapezoidal runs at tt gave INL of 0.218% and 0.205% FS, so the method moves a figure by about 0.01% FS.

In the first clean-clone CI run the tt and slow frames ran through, but the fast frame stopped at 54.6 us, on the falling edge of the code-240 anode, again with the trouble reported in the OLED model of row 0. The cause was in the model: the node between the two units of the stack had no capacitance at all, and with the stack off it hung on about 1e-13 S, so it was algebraic and the solver lost it while another anode fell. A tandem stack has a geometric capacitance per unit, so each unit now carries 2 cp, which keeps cp in series. The fast frame then runs through.

We then tried the column deck on the configuration's own options (gear, reltol 1e-4, KLU) without its `.option` line. At fast it stopped with "timestep too small" at 5.08 us, reported on the logic line of AZ, between the sequencer's bridge and its level shifter. With the black write in the sequence, the fast frame on trapezoidal integration at reltol 1e-3 stopped again, at 27.1 us and, with gmin raised to 1e-11, at 32.1 us, each time in the diode of a black row's OLED model while another anode fell. On the extracted array, gear at reltol 1e-3 stopped at all three corners, and gear with abstol 1e-11 still stopped at slow (32.4 us) and in the black-level frame at fast (16.6 us, as the black write began). A dark stack carries only 30 pA through a diode and a bulk unit whose time constants are milliseconds, so a current tolerance of 1 pA is tight there.

Two changes closed it. The OLED's diode law is written out as a B source, which gave the slow frame that stopped as a SPICE diode a clean run, and the column, black-level and testmode decks set `method=trap reltol=1e-3 abstol=1e-11`. With both, the whole-column frame ran at slow and the black-level frame at fast on the extracted array, and the trapezoidal setting had also run the fast frame through on the schematic. The testmode bench's one-pixel trim deck, once it ran the extracted pixel, stopped the same way at 36 us under the configuration's options (reported on VDD while the near pixel's anode fell), so it takes the same line as its test frame.

The first clean-clone run with the extracted array then stopped three frames at tt and fast: the whole-column frame at tt (37.5 us) and fast (55.0 us) as a code-128 or code-255 anode fell, and the black-level frame at tt at 16.59 us, just after the black write raised fourteen WR lines at once. One of pixel_mc's 30 samples also stopped at the trip, on the configuration's options. The sequencer's bridges gave its lines 0.2 ns edges. With 1 ns edges, which a 1.2 V gate gives into a wire, the black-level frame ran through at tt with either method, but the whole-column frame at tt only with gear (trapezoidal stopped at 17.7 us). The column, black-level, testmode and pixel_mc decks therefore set `method=gear reltol=1e-3 abstol=1e-11`, and the pixel_mc sample ran through with it.

The first clean-clone run with those settings still stopped both fast frames, the whole-column frame at 48.9 us and the black-level frame at 16.59 us, each with "cause unrecorded". In both the step fell from 1.2 ns to 2.5e-20 s by eighths, the cut that follows a failed Newton solve, so Newton failed at every step size, even where every capacitor pins its node. A copy of the black-level deck at fast, run from 16.54 to 16.6 us with every node saved, showed nothing moving at the stop but the output latches of the fourteen black rows, which the black write was clearing (CLR rising through 1.1 V in each). The whole-column frame stopped just before row 15's anode (code 200) fell, that is, as its latch cleared.

One change at a time on that copy: with every OLED load replaced by 20 fF, without the B source that sums the supply power, and with both gone, the stop came at the same 16.5916 us, so neither the OLED model nor any B source is its cause. Trapezoidal integration (16.5922 us) and 100 Newton iterations a point (16.5916 us) stopped too. The OLED diode as a SPICE diode, Sparse 1.3 in place of KLU, and gmin at 1e-10 ran through, and gmin at 1e-10 also ran through the copy with neither the OLED loads nor the power source. Sparse 1.3 in the column and black-level decks then ran five of the six frames (both benches at three corners) but stopped the whole-column frame at tt at 37.52 us, again as a latch cleared (row 13, code 128). With gmin at 1e-10 and KLU all six ran through (`signoff sim signoff/tamcolumn.toml column column_black --corner tt,slow,fast -j 6`): 16 of 16 pixels, INL 0.186, 0.118 and 0.281% FS at tt, slow and fast, 2 of 2 black rows, and 14 of 14 black rows with 2 of 2 lit in the black-level frame.

For a while we did not find what failed to converge. The message named no device, gmin at 1e-10 did not move the figures (the tt frame gave INL 0.186% FS and a worst error of 1.23% FS both with it and without it), and the stop depended on the order of the devices in the netlist: when lshv, rampbuf and sensecomp were redrawn with wires, xschem wrote their devices in a new order, and the next clean-clone run stopped the fast whole-column frame again, at 47.53 us. Their old instance order was put back.

On seeded images (`make images`), the column frame at tt stopped again with gmin at 1e-10 in place: image 2 at 16.5908 us, in the black write, reported on node "vdd". A copy of that run with the latch nodes of four pixels saved showed the code-0 row's latch flipping at the stop (CLR at 1.12 V and rising, CLRB at 3.02 V and falling, Y at 1.29 V), as in every stop before. One change at a time on copies of the same run folder (the same deck, cells and sequencer, about 7 minutes to the stop):

| Change | Result |
| --- | --- |
| none | stopped at 16.5908 us |
| the X dummy's extracted junction set to its drawn 0.126 um2 and 1.44 um | stopped at 50.8226 us, as row 0's latch flipped |
| 10 pF in place of the bench's 10 nF on VDD and VDDL | ran to the end |
| the 671 extracted capacitors below 10 aF left out | ran to the end |
| 0.1 ohm ESR in series with each 10 nF, with and without gmin at 1e-10 | ran to the end |

The ESR looked like a cure, but the project's own image at fast then stopped at 32.51 us, again as a latch flipped, so it only moved the stop. A copy that started from the node voltages at 16.575 us, with the sequencer's lines held at their levels, flipped the same latch without a stop.

The redrawn pixel gave a far shorter case. The array bench (signoff/pixel_array.toml) with KLU stops at tt at 26.8907 us after 36 s of CPU, reported on row 0's WR line, as pixel 8's latch flips (CLR 0.86 to 1.04 V, CLRB 3.22 to 3.08 V in the last step). Its last accepted steps were 10 ns long, the longest that the deck allows, so the integrator stepped into a regeneration that takes a few nanoseconds. Changes on copies of that run:

| Change | Result |
| --- | --- |
| none | stopped at 26.8907 us |
| 100 Newton iterations a time point in place of 10 (itl4) | stopped at the same time |
| gmin 1e-10; reltol 1e-3; no rshunt; the extracted capacitors below 10 aF left out; the dummy's junction at its drawn size | each ran to the end |
| trtol 1 in place of 7, so that the truncation error keeps the steps short | ran to the end |
| a 5 ns maximum step | ran to the end |

So Newton fails on the step into a latch's flip, and once it has failed it does not recover at any smaller step, not even with ten times the iterations. A circuit that is sound at vanishing steps, where every node with capacitance is pinned, cannot do that, so we take the failure to lie in the simulator's state after the rejected step rather than in the circuit. We have not found the element or the code path. Everything else that we changed only moves the trajectory, which is why the stop came and went with gmin, the solver's pivot order, the device order, the image and the extraction.

We then tried the step into the flip as the cause. The column and black-level frames kept their steps under 4 ns, as the test frame (4 ns) and the array bench (2 ns) already do, without gmin. On the seeded images (`make images`) three of five frames still stopped: image 1 at tt (28.19 us) and fast (34.03 us), and image 3 at tt (49.00 us). The shorter step is therefore another change that moves the stop, not a fix, and the cause remains unfound. The frames now keep both the 4 ns step and gmin at 1e-10, the pair that ran the project's own frames at every corner on the redrawn array, and the document "Column frames on seeded images" lists the misses.
