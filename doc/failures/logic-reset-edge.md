# Reset test saw every output unknown

The first reset test counted all 62 output bits of tamseq as unknown, although the sequencer resets every output register. The testbench declared RST_N with the initial value 0, and a variable's initial value wakes no process in Icarus, so the registers never saw the falling edge of their asynchronous reset. Both testbenches now start RST_N unknown and drive it low 1 ns later. The reset test then found no unknown output, and it finds 16 when the reset of FLAGS is taken out of tamseq.
