* Logic inputs of the whole column through 50 ohm with 1 ns edges
.include benches/parts/supplies.spice

VCLK clk_source 0 pulse(0 {vddl} 0 {edge} {edge} {cycle/2 - edge} {cycle})
RCLK clk_source clk 50
VRST rst_source 0 pwl(0 0 100n 0 101n {vddl})
RRST rst_source rst_n 50
VFRAME frame_source 0 pwl(0 0 {frame_rise} 0 {frame_rise + edge} {vddl} 400n {vddl} 401n 0)
RFRAME frame_source frame 50

