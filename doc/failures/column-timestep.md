# Whole-column frame stopped with "timestep too small"

The first whole-column frames stopped during the row writes with "timestep too small" on the output of the AZ level shifter. The sequencer then drove AZ and WR with two non-blocking assignments in one clock edge, which Icarus reports as a zero-width glitch, and d_cosim passed every glitch to the shifter. tamseq now computes each row line once in combinational logic and registers it.

With the glitches gone, frames still stopped at an anode edge soon after EM, with the trouble reported in the diode of an OLED model. The stop moved with the corner, the method and the solver: gear with KLU failed at the fast corner (17.3 us), trapezoidal integration with KLU at the slow corner (17.4 us), and with SPARSE at 19.8 us, while 50 Newton iterations a point did not help. The bulk unit of the OLED model was written as K max(V, 0)^m, which has no conductance at all once a Newton step takes V below zero, and the unit's inner nodes then hang on 10 Tohm resistors. We wrote the law on a smooth maximum 1 mV wide, which changes the off current by about 1e-5 relative, and the slow frame then ran through with KLU. The column and testmode decks also set `method=trap reltol=1e-3` on their own, while every other bench keeps gear at reltol 1e-4 from the configuration. A deck's own `.option` line overrides the configuration's, which we checked with ngspice's `option` command. Gear and trapezoidal runs at tt gave INL of 0.218% and 0.205% FS, so the method moves a figure by about 0.01% FS.

This is not closed. In the clean-clone CI run the tt and slow frames ran through, but the fast frame stopped at 54.6 us, on the falling edge of the code-240 anode, again with the trouble reported in the OLED model of row 0. Until it is found, function and pw_inl have no figure at the fast corner and stay on the pending list.
