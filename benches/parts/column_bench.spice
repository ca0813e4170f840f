* Logic inputs of the whole column through 50 ohm with 1 ns edges
.include benches/parts/supplies.spice

VCLK clk_source 0 pulse(0 {vddl} 0 1n 1n 19n 40n)
RCLK clk_source clk 50
VRST rst_source 0 pwl(0 0 100n 0 101n {vddl})
RRST rst_source rst_n 50
VFRAME frame_source 0 pwl(0 0 190n 0 191n {vddl} 400n {vddl} 401n 0)
RFRAME frame_source frame 50

