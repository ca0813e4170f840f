# Identical pixels of one column differed by up to 0.35% FS

In the test frame every pixel holds code 128, yet on the extracted array the fourteen nominal pixels fell in steps: at tt rows 0 to 4 and 6 at 20.35 us, rows 7 to 9 and 11 to 14 at 20.28 us, and row 15 at 20.41 us, a spread of 138 ns (0.35% FS). Two causes add up.

Each anode coupled 4.15 fF to its own P, because P's TopMetal1 spread under most of the electrode to shield X. During emission P sits on the ramp line, so eight anodes falling within a few nanoseconds took about 110 fC from it, and the pixels that were still a few nanoseconds short of their trip waited for the ramp buffer to restore the line. A small difference in the order of the trips thus became a step of tens of nanoseconds. P's TopMetal1 now covers only Cc, the X tab and P's own via, and VSS takes the rest of the TopMetal1 under the electrode, with VSS on Metal5 under the gaps wherever X lies below. The anode couples 1.43 fF to P and nothing to X.

Row 15 kept another offset because AZ is global. Every row write closes the AZ switch of the rows already written and drives their MID to Y, and MID reaches X through the open X-side switch (0.18 fF of wiring). The last row written keeps MID at its sampled level. The array bench with code 128 on every row (a copy of the array_row deck, bench ramp through 50 ohm) put row 15 34 to 58 ns after the others, and with the MID-to-X wiring taken out of the netlist row 15 fell in line. AZ now closes once more from KICK to ARM, so every row's MID ends at Y. On the same copy row 15 then lies within the other rows' spread, and the other rows move by 0.1 ns at most. Y is high in every row during that pulse (a lit pixel is at least 17 mV short of its trip, code 0 12.6 mV), so it does not disturb the black write.

| Test frame, nominal pixels, extracted array | tt | slow | fast |
| --- | --- | --- | --- |
| first layout (review run), spread (% FS) | 0.35 | 0.31 | 0.36 |
| P shielded, spread (% FS) | 0.233 | stopped | not run |
| P shielded and the AZ pulse, spread (% FS) | 0.176 | 0.120 | 0.136 |
| and rampbuf's output stage at 36 uA, spread (% FS) | 0.061 | not run | 0.068 |

With the AZ pulse the spread was still above the 0.1% FS that the plan gives the pixel's INL. What is left comes in steps between groups of rows, the kick of the anodes that fall first on the pixels still waiting, plus a gradient of about 30 ns over the rows that the array bench shows even with its 50 ohm bench ramp.

## Ramp buffer output stage

The ramp line is about 2 pF (1.1 pF of wire and sixteen coupling capacitors of about 54 fF), so the 38 fC of eight falling anodes pulls it down by up to 19 mV, which is 600 ns of ramp. At these frequencies the 2 pF Miller capacitor ties the gate of rampbuf's output NMOS to the line, so the line returns through 1/gm of that transistor, 13.4 kohm at 9 uA, with a time constant near 27 ns. A pixel a few millivolts short of its trip waits until the dip has decayed to its own margin, which is a few time constants. A capacitor on the line does not help with this buffer. It divides the dip by C but stretches the recovery by the same factor, and the wait, roughly C/gm times the log of Q gm / (slope C squared), grows with C. What shortens the wait is the output stage's transconductance.

We checked this on a deck with the heavy load of the rampbuf_ac bench, at tt on the schematic, where a 37.8 fC current pulse of 3 ns was drawn from the line while it followed the 30 mV/us ramp, and the crossing times of levels just above the line were compared with a twin buffer that saw no pulse. The longest wait was 36 ns with the original buffer, 53 ns and 45 ns with 5.4 pF and 15 pF of MIM on the line, 11 ns with the output stage at four times its current and 9 ns at eight times. We took four times. M9 is now 32/2 um and M10 160/1 um, so the stage runs at 36 uA with M9 still at the mirror's current density and no systematic offset. The phase margin with the heavy line rose to 112, 119 and 104 deg at tt, slow and fast (rampbuf_ac, schematic), because the output pole moved out with gm. rampbuf_follow gives a span of 0.010, 0.009 and 0.010 mV and a lag of 1.40, 1.46 and 1.39 mV, as before, and the buffer draws 42 uA from VDD instead of 14.7 uA.

The test frame with this buffer (testmode at tt, extracted array and pixel, other blocks schematic) puts the nominal rows between 19.852 and 19.877 us, a spread of 0.061% FS, and meets the row at tt. Rows 0 to 6 lie within 5 ns of each other, rows 7 to 15 within 7 ns, and the two groups are 13 ns apart. misflagged is 0, late_flagged 1, the outlier 10.67% FS, the near pixel 3.60% FS, and column power 367.8 uW against 281.0 uW in the earlier test-frame run at tt. At fast (same bench) the rows lie between 19.710 and 19.737 us, a spread of 0.068% FS, with rows 0 to 7 within 5 ns, rows 8 to 15 within 10 ns and 12 ns between the groups. misflagged is 0, late_flagged 1, the outlier 10.44% FS and the near pixel 3.50% FS. Column power at fast rose from 400.0 to 495.4 uW. The row carries its 500 uW only at tt, but the margin at fast is small. The slow corner was not run with this buffer.

