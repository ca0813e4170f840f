# Outlier pixel 11.2% FS off in the test frame

The first trim deck drove the one pixel's switches, kick and ramp straight from bench sources with 1 ns edges. It sized the outlier's coupling capacitor for 10.49% FS, but in the whole-column test frame the same pixel sat 11.2% FS early, past the 11% limit of the row. With a 14 fF coupling capacitor the pixel is four times as sensitive to the charge that its switches inject, and that charge depends on the edges of the real level shifters and line drivers. The trim deck now drives the pixel through row 0's level shifters, the AZ and EM drivers, the kick driver, the column buffer and the ramp buffer (benches/parts/row0.spice, shared with pixel_mc). On the new deck a 3.091 um capacitor gave 11.20% FS, close to what the column had given for 3.109 um, and the trimmed outlier now sits at 10.63 to 10.71% FS in the column over the three corners.
