# Identical pixels of one column differed by up to 0.35% FS

In the test frame every pixel holds code 128, yet on the extracted array the fourteen nominal pixels fell in steps: at tt rows 0 to 4 and 6 at 20.35 us, rows 7 to 9 and 11 to 14 at 20.28 us, and row 15 at 20.41 us, a spread of 138 ns (0.35% FS). Two causes add up.

Each anode coupled 4.15 fF to its own P, because P's TopMetal1 spread under most of the electrode to shield X. During emission P sits on the ramp line, so eight anodes falling within a few nanoseconds took about 110 fC from it, and the pixels that were still a few nanoseconds short of their trip waited for the ramp buffer to restore the line. A small difference in the order of the trips thus became a step of tens of nanoseconds. P's TopMetal1 now covers only Cc, the X tab and P's own via, and VSS takes the rest of the TopMetal1 under the electrode, with VSS on Metal5 under the gaps wherever X lies below. The anode couples 1.43 fF to P and nothing to X.

Row 15 kept another offset because AZ is global. Every row write closes the AZ switch of the rows already written and drives their MID to Y, and MID reaches X through the open X-side switch (0.18 fF of wiring). The last row written keeps MID at its sampled level. The array bench with code 128 on every row (a copy of the array_row deck, bench ramp through 50 ohm) put row 15 34 to 58 ns after the others, and with the MID-to-X wiring taken out of the netlist row 15 fell in line. AZ now closes once more from KICK to ARM, so every row's MID ends at Y. On the same copy row 15 then lies within the other rows' spread, and the other rows move by 0.1 ns at most. Y is high in every row during that pulse (a lit pixel is at least 17 mV short of its trip, code 0 12.6 mV), so it does not disturb the black write.

| Test frame, nominal pixels, extracted array | tt | slow | fast |
| --- | --- | --- | --- |
| first layout (review run), spread (% FS) | 0.35 | 0.31 | 0.36 |
| P shielded, spread (% FS) | 0.233 | stopped | not run |
| P shielded and the AZ pulse, spread (% FS) | 0.176 | 0.120 | 0.136 |

The spread is still above the 0.1% FS that the plan gives the pixel's INL. What is left comes in steps between groups of rows, the kick of the anodes that fall first on the pixels still waiting, plus a gradient of about 30 ns over the rows that the array bench shows even with its 50 ohm bench ramp.
