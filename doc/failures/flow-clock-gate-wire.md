# Clock gates synthesised as plain wires

The platform's map of OPENROAD_CLKGATE (cells_clkgate.v) puts sg13g2_lgcp_1 in place only when the macro OPENROAD_CLKGATE is defined, and otherwise connects GCK straight to CK. Without the define, every gated register group would run on the free clock with no warning, and the power would return to about 260 uW. flow/config.mk now passes `-D OPENROAD_CLKGATE` in VERILOG_DEFINES, and flow/run_flow.py counts the kit's clock gates in the routed netlist (eight) and stops if it finds none.
