# Pulse-width linearity from the model

This page is written by scripts/linearity.py (`make linearity`), which runs
`signoff sim signoff/tamcolumn.toml model --corner CORNER` at tt, slow, fast and evaluates the column model
(model/transfer.py) over all 256 codes with the parameters that each run measured.
These runs were made on commit 002c3a5 (make linearity names the column bench log that its width plot carries). Every figure here comes from the model, not from a transistor run. The pixel's
couplings come from the extracted pixel, and the other blocks from their schematics. The last
column is the one point that the same bench ran on transistors.

INL is taken against the line through codes 1 and 255, in % of the 40 us full scale, and the
worst error against the ideal width (k - 0.5) x 156.25 ns. Code 0 is written black and has no pulse.

| Corner | INL (% FS) | DNL (LSB) | Worst error (% FS) | Gain | Code 1 (us) | Code 128 (us) | Code 255 (us) | Model against transistors, code 128 (% FS) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 0.005 | 0.006 | 0.985 | 0.9988 | 0.472 | 20.291 | 40.114 | 0.118 |
| slow | 0.008 | 0.010 | 1.103 | 0.9990 | 0.519 | 20.341 | 40.167 | 0.104 |
| fast | 0.005 | 0.005 | 0.819 | 0.9986 | 0.406 | 20.221 | 40.039 | 0.168 |

The widths include the droop that the pixel's leakage at 70 C gives from its write to its trip,
and the noise does not enter them. The sampled noise is an estimate from .noise of the write's
sampling network, because ngspice's devices are silent in transient.

| Corner | Droop from leakage at 70 C over 40 us (LSB) | Sampled noise of the write, sigma (% FS) |
| --- | --- | --- |
| tt | 0.028 | 0.036 |
| slow | 0.022 | 0.031 |
| fast | 0.056 | 0.043 |

The width plot also carries the widths that the column bench printed in build/linearity/column_tt.log, on
transistors with the extracted pixel array.

![Pulse width against code](linearity_width.png)
![INL against code](linearity_inl.png)
![Error against code](linearity_error.png)
