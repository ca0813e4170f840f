# Pixel layout: the write edges left charge on X

On the extracted array every pulse of the column bench came out 1.2 to 1.3% FS long at all three corners, against 0.03 to 0.10 us (under 0.25% FS) with the schematic array. The largest term was the wiring between X and the row lines. In the first layout X coupled 0.489 fF to WR and 0.293 fF to WRB, besides the devices. WR falls and WRB rises at the end of the write, so the 0.196 fF difference left about 0.65 fC on X, which is 11.8 mV of ramp through Cc, or about 1% FS.

Most of the excess came from one wire. The dummy's gate reached WR on a Metal2 riser that ran between X's two Metal2 risers, one from each end of the dummy, 0.27 um from each. Cut open in a copy of the layout, that riser alone carried 0.27 fF to X. The two ends of the dummy are now joined on Metal1 below the switch, and X leaves the switch on one Metal2 riser only (the shared contact of the X-side switch), which sits between the WR riser and M_zx's WRB riser. The Metal1 run of X to the inverter gates keeps its old start, because that adds back 0.05 fF to WR and brings the pair within 0.011 fF.

| X of one pixel, extracted wiring (fF) | first layout | now |
| --- | --- | --- |
| WR | 0.489 | 0.277 |
| WRB | 0.293 | 0.289 |
| ARMB | 0.152 | 0.145 |
| AZ, AZB | 0.177, 0.179 | 0.160, 0.158 |
| KICK | 0.331 | 0.331 |
| EM | 0.081 | 0.080 |
| MID | 0.189 | 0.184 |

These come from `signoff extract signoff/pixel_array.toml pixel`, and X of pixel 7 in the extracted array has the same figures. With the pair matched, the lone extracted pixel of the test-mode trim deck gives a code-128 pulse 0.027% FS long at tt (pixel_tran, a different deck that was not rerun, had given 1.04% FS on the first layout). The array bench now gives a worst error of 0.20, 0.32 and 0.35% FS at tt, slow and fast, against 0.93 to 1.35% FS before, and a copy of the column deck with a 4 ns maximum step gives 0.165% FS at tt, where the committed deck stopped (failure note "Array bench stopped at the slow corner").
