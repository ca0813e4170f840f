# Pixel: code 0 gave a short pulse

In the first cut code 0 gave a 0.13 to 0.17 us pulse, so black carried about 0.4% of white. The kick stepped with EM, and at that moment code 0 sat only half an LSB (2.3 mV) past the inverter's trip. EM set the output latch at once, while inv1, at a trip current near 1 uA, took about 180 ns to pull Y from 2.7 V down to the latch's clear level.

A first fix stepped the kick and armed the latch 1 us before EM, with the ramp held. A code-0 pixel then clears its latch before EM rises, and one-pixel runs gave no pulse at any corner. The review of that change showed that it leaves black resting on a 2.3 mV margin, which the column's buffer offsets (2 mV sigma each) and the pixel's systematic offset can take away, and that the kick's charge on the ramp line could clear the latch of a low code if the latch were armed at the same moment.

The sequencer then gave black its own margin in a first black write. KICK stepped first, ARM followed 8 cycles later once the ramp line had settled, and every row written with code 0 got a short write with the data line at code 255, which drove its X far past the trip and cleared its armed latch. The data line returned to code 0 before WR fell. The next review of the plan (design review case 20) showed that this write ended 0.38 us after the ramp had left its hold, and that fifteen plates returning from an unsettled data line put up to 16 fC on the ramp line when code 1 sat 2.3 mV from its trip, enough to lose its pulse.

The black write now keeps the data line at code 0. With the kick already up, code 0 on P lands X a whole pedestal (47 mV) past its trip, which clears the armed latch with the same margin, and the write ends 20 ns before the ramp leaves its hold. The column_black bench holds fourteen black rows around codes 1 and 2 at every corner.
