# Pulse width depended on the maximum time step

The first pixel_mc runs used a 5 ns and then a 50 ns maximum step and gave mid-code widths 1.6% FS apart, but the cells had also changed between the two runs. Repeating the same netlist at 2, 10 and 50 ns gave 49.180%, 49.173% and 49.125% of FS, so the step accounts for 0.05% FS at 50 ns. pixel_mc now runs with a 20 ns maximum step, which keeps that error near 0.02% FS.
