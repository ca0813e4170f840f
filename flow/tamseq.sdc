# tamseq timing constraints
current_design tamseq

set clk_period 40.0
create_clock -name clk -period $clk_period [get_ports clk]

# Comparator strobe
# cmp_clk is CLK inverted and gated by strobe_enable, which synthesis makes one NOR gate. We time it
# as a generated clock on its port that rises at every falling CLK edge, so the comparator's answer
# on CMP is timed from the strobe to the next rising CLK edge.
create_generated_clock -name cmp_clk -source [get_ports clk] -edges {2 3 4} [get_ports cmp_clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# OpenSTA infers no clock-gating check on that gate, so data checks stand in for it. The enable
# may change only after CLK has risen at the gate (hold) and must settle before CLK falls there
# (setup). Data checks are zero-cycle, so the multicycle pair moves setup to the next falling edge
# and keeps hold on the launching edge.
set enable_pin [get_pins -of_objects [get_nets strobe_enable] -filter "direction == input"]
if {[llength $enable_pin] != 1} {
  error "strobe_enable should drive exactly the gate of cmp_clk"
}
set strobe_gate [get_cells -of_objects $enable_pin]
set gate_clock_pin [get_pins -of_objects $strobe_gate \
  -filter "direction == input && name != [get_property $enable_pin name]"]
set_data_check -rise_from $gate_clock_pin -to $enable_pin -hold 0
set_data_check -fall_from $gate_clock_pin -to $enable_pin -setup 0
set_multicycle_path 1 -setup -to $enable_pin
set_multicycle_path -1 -hold -to $enable_pin

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# 5% derate, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port budgets from the mean clock arrival at the registers
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set inputs [get_ports {rst_n frame test data[*]}]
set outputs [get_ports {code[*] wr[*] sel[*] az em kick arm flags[*] done}]
set_input_delay {*}$outside -max 8.0 $inputs
set_input_delay {*}$outside -min 1.0 $inputs
set_output_delay {*}$outside -max 8.0 $outputs
set_output_delay {*}$outside -min 0.0 $outputs

# Comparator decision (1.9 ns at slow) and its shifter to VDDL, from the strobe
set_input_delay -clock cmp_clk -max 6.0 [get_ports cmp]
set_input_delay -clock cmp_clk -min 1.0 [get_ports cmp]
