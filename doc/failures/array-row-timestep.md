# Array bench stopped at the slow corner

The first runs of array_row on the extracted array used the pixel_array configuration's default options (trapezoidal integration, no shunt). The tt and fast frames gave 16 pixels within 2% FS, but the slow frame stopped with "timestep too small" at 52.2 us, as the code-224 anode fell, with the trouble reported in the OLED diode of row 1. This is the same kind of stop as in the whole column (failure note "Whole-column frame stopped with timestep too small"): an OLED that is off leaves its inner nodes on very small conductances. Gear at reltol 1e-4 alone then failed already at the operating point, in the OLED of row 0. With the column configuration's full options (gear, reltol 1e-4, KLU and rshunt of 1e12 ohm) the slow frame ran through with 16 pixels, so signoff/pixel_array.toml now gives them to its benches.

When the pixel's TopMetal1 was split into P over Cc and VSS over the rest, the same options stopped the tt frame at 26.89 us with "trouble with node wr", as row 8's latch cleared, in every repeat. The run folder's deck, copied and run alone, gave the same stop. In a copy that saved every node, only row 8's CLR, CLRB and Y moved in the last 100 ns, on 10 ns steps, before the step fell to 1e-20 s. The copy ran through with the Sparse solver in place of KLU (16 pixels, worst error 0.177% FS), with gmin at 1e-10 (0.163% FS), and with a maximum step of 2 ns (0.212% FS), so the stop is again numerical and not the circuit's. The deck now sets the 2 ns maximum step, which costs about four times the run time (2.6 minutes at tt). With KLU and the 2 ns step the fast frame still stopped, at 26.82 us, and a copy with the Sparse solver ran it through (16 pixels, worst error 0.345% FS), so signoff/pixel_array.toml now gives its benches the column's options without KLU. With them and the 2 ns step the array bench ran all three corners, 16 of 16 pixels with a worst error of 0.199, 0.322 and 0.345% FS at tt, slow and fast. A whole-column frame on the same extraction stopped at tt at 36.95 us as the code-127 latch cleared, with the column deck's gmin of 1e-10, and a copy of its run folder's deck with a 4 ns maximum step ran through.
