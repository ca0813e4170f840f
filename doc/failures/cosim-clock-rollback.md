# Sequencer ran ahead of the bench clock

In the first whole-column frames EM rose about 200 ns early against the bench ramp, and AZ fell after 840 ns instead of 880 ns. The same sequencer in Icarus alone, and in a small ngspice deck with no analog load, kept exact time. d_cosim cannot take back an input that Icarus has already seen, so when ngspice rejected a time step just after a clock edge and took it again, Icarus saw the edge twice and its counters gained a cycle. The wrapper tamseq_cosim now passes a clock edge to tamseq only if the previous edge of the same direction came at least 15 ns earlier, which removes the repeats and leaves the 40 ns clock untouched. After the change EM rose at 17.204 us for a frame that starts at 200.5 ns, as the sequencer's timing says.
