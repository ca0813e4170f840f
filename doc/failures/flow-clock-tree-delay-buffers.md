# Clock tree padded with delay buffers

After the register groups were put behind clock gates, the tree builder balanced the latency of the shallow branches (the strobe gate of cmp_clk and the frame gate) against the deepest gated tree. It chained ten sg13g2_buf_4 delay buffers onto the root, seven of them in front of the strobe gate alone, which cost about 11 uW of the sequencer's 70 uW at typical. `-delay_buffer_derate 0` changed nothing. The flow now calls the tree builder with `-no_insertion_delay` in CTS_ARGS, and with sg13g2_buf_2 and sg13g2_buf_4 as its only buffers (it had picked sg13g2_buf_8 and sg13g2_buf_16). The delay buffers are gone, timing repair covers the skew between the gated trees, and the worst hold slack went from 0.11 ns to 0.14 ns.
