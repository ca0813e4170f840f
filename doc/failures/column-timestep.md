# Whole-column frame stopped with "timestep too small"

The first whole-column frames stopped during the row writes with "timestep too small" on the output of the AZ level shifter. The sequencer then drove AZ and WR with two non-blocking assignments in one clock edge, which Icarus reports as a zero-width glitch, and d_cosim passed every glitch to the shifter. tamseq now computes each row line once in combinational logic and registers it.

With the glitches gone, frames still stopped at an anode edge soon after EM, with the trouble often reported in an OLED model's diode. With KLU the stop moved with the corner and the method: gear failed at the fast corner (17.3 us), trapezoidal integration at the slow corner (17.4 us), and 50 Newton iterations a point did not help. The same slow deck ran through with SPARSE. The column and testmode decks now set `method=trap reltol=1e-3 sparse` on their own, while every other bench keeps gear, KLU and reltol 1e-4 from the configuration. A deck's own `.option` line overrides the configuration's, which we checked with ngspice's `option` command. The looser reltol moves a pulse edge by well under 0.1% FS, which we saw as the 0.013% FS difference in INL between gear and trapezoidal runs at tt.
