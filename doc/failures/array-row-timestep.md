# Array bench stopped at the slow corner

The first runs of array_row on the extracted array used the pixel_array configuration's default options (trapezoidal integration, no shunt). The tt and fast frames gave 16 pixels within 2% FS, but the slow frame stopped with "timestep too small" at 52.2 us, as the code-224 anode fell, with the trouble reported in the OLED diode of row 1. This is the same kind of stop as in the whole column (failure note "Whole-column frame stopped with timestep too small"): an OLED that is off leaves its inner nodes on very small conductances. Gear at reltol 1e-4 alone then failed already at the operating point, in the OLED of row 0. With the column configuration's full options (gear, reltol 1e-4, KLU and rshunt of 1e12 ohm) the slow frame ran through with 16 pixels, so signoff/pixel_array.toml now gives them to its benches.
