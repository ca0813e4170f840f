# Pulse-width linearity from the model

This page is written by scripts/linearity.py (`make linearity`), which runs
`signoff sim signoff/tamcolumn.toml model --corner CORNER` at tt, slow, fast and evaluates the column model
(model/transfer.py) over all 256 codes with the parameters that each run measured.
These runs were made on commit 8689b45 (Column frames keep gmin 1e-10 with their 4 ns step: seeded images showed the step alone does not hold), with local changes. Every figure here comes from the model, not from a transistor run. The pixel's
couplings come from the extracted pixel, and the other blocks from their schematics. The last
column is the one point that the same bench ran on transistors.

INL is taken against the line through codes 1 and 255, in % of the 40 us full scale, and the
worst error against the ideal width (k - 0.5) x 156.25 ns. Code 0 is written black and has no pulse.

| Corner | INL (% FS) | DNL (LSB) | Worst error (% FS) | Gain | Code 1 (us) | Code 128 (us) | Code 255 (us) | Model against transistors, code 128 (% FS) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 0.005 | 0.006 | 0.186 | 0.9990 | 0.045 | 19.866 | 39.691 | 0.135 |
| slow | 0.008 | 0.010 | 0.228 | 0.9991 | 0.169 | 19.993 | 39.820 | 0.123 |
| fast | 0.005 | 0.005 | 0.608 | 0.9987 | -0.115 | 19.702 | 39.522 | 0.233 |

The widths include the droop that the pixel's leakage at 70 C gives from its write to its trip,
and the noise does not enter them. The sampled noise is an estimate from .noise of the write's
sampling network, because ngspice's devices are silent in transient.

| Corner | Droop from leakage at 70 C over 40 us (LSB) | Sampled noise of the write, sigma (% FS) |
| --- | --- | --- |
| tt | 0.029 | 0.037 |
| slow | 0.023 | 0.032 |
| fast | 0.057 | 0.044 |

![Pulse width against code](linearity_width.png)
![INL against code](linearity_inl.png)
![Error against code](linearity_error.png)
