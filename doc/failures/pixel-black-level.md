# Pixel: code 0 gave a short pulse

In the first cut code 0 gave a 0.13 to 0.17 us pulse, so black carried about 0.4% of white. The kick stepped with EM, and at that moment code 0 sat only half an LSB (2.3 mV) past the inverter's trip. EM set the output latch at once, while inv1, at a trip current near 1 uA, took about 180 ns to pull Y from 2.7 V down to the latch's clear level.

A first fix stepped the kick and armed the latch 1 us before EM, with the ramp held. A code-0 pixel then clears its latch before EM rises, and one-pixel runs gave no pulse at any corner. The review of that change showed that it leaves black resting on a 2.3 mV margin, which the column's buffer offsets (2 mV sigma each) and the pixel's systematic offset can take away, and that the kick's charge on the ramp line could clear the latch of a low code if the latch were armed at the same moment.

The sequencer now gives black its own margin. KICK steps first, ARM follows 8 cycles later once the ramp line has settled, and then every row written with code 0 gets a short write with the data line at code 255, which drives its X far past the trip and clears its armed latch. The data line returns to code 0 before WR falls, so the plates go back to the ramp with little charge on the line. EM then sets the anode only where the latch is still set.
