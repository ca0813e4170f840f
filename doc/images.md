# Column frames on seeded images

<!-- written by scripts/images_table.py from a `make images` run -->

The column bench is run on three images of sixteen codes drawn from fixed seeds by benches/images.py, outside CI. Each image holds code 0 beside code 255 (a full-scale step between rows) and code 1 or 2. The first image runs at every corner and the other two at typical. Every pixel is the extracted array, every other block its schematic.

| Image | Codes, row 0 first |
| --- | --- |
| image1 | 121 131 192 241 11 39 209 241 65 0 255 109 71 210 2 105 |
| image2 | 213 68 30 77 1 207 116 26 255 0 207 185 252 50 223 16 |
| image3 | 206 24 48 62 48 204 2 149 12 26 0 255 158 123 69 43 |

The figures below come from a run of `make images` on commit "Column frames keep their steps under 4 ns in place of gmin; design review of the drawn column; datasheet and README for the model, sequencer and black in an array", that is with a 4 ns maximum step and no gmin in the column deck, and before the ramp buffer's output stage changed. INL is taken through the lowest and highest lit codes of the image, the worst error is the largest distance of a lit pulse from (k - 0.5) x 156.25 ns, and the black peak is the highest code-0 anode.

| Image | Corner | Pixels within 2% FS | INL (% FS) | Worst error (% FS) | Black peak (V) | Status |
| --- | --- | --- | --- | --- | --- | --- |
| image1 | tt | | | | | missed: stopped at 28.19 us |
| image2 | tt | 16 | 0.293 | 0.201 | 0.068 | met |
| image3 | tt | | | | | missed: stopped at 49.00 us |
| image1 | slow | 16 | 0.027 | 0.249 | 0.053 | met |
| image1 | fast | | | | | missed: stopped at 34.03 us |

A frame that stopped with "timestep too small" is a listed miss with its stop time. The stops examined so far came as a pixel's output latch flipped, and the failure note "Whole-column frame stopped with timestep too small" records what was tried.
