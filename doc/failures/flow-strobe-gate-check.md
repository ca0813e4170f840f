# Comparator strobe gate left untimed

Synthesis makes cmp_clk from one NOR gate (sg13g2_nor2b_1) with CLK on one input and strobe_enable on the other. With cmp_clk declared only as a generated clock on its port, OpenSTA timed the comparator's answer on CMP but reported the path from strobe_enable to the gate as unconstrained, and it infers no clock-gating check on that gate even with gated-clock checks turned on. A late enable would cut a strobe short, and an enable that changes before CLK has risen at the gate would let a glitch through. The SDC now finds the gate from the strobe_enable net and puts two data checks on it: hold against the rising CLK edge at the gate, setup against the falling one. Data checks are zero-cycle in OpenSTA, so a multicycle pair (setup 1, hold -1) sets both on the right edges. On the routed design of `make flow` the gate's hold slack is 0.23 ns at fast and its setup slack 19.3 ns at slow. The generated clock is written with `-edges {2 3 4}` (rising at every falling CLK edge). The form `-divide_by 1 -invert` gave the same waveform but a strobe latency of 1.09 ns at slow, against 0.41 ns traced through the gate with `-edges`.
