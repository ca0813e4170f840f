// Simulation model of the kit's clock gate (sg13g2_lgcp_1), which the flow puts in its place

`timescale 1ns / 1ps

module OPENROAD_CLKGATE (
    input  logic CK,
    input  logic E,
    output logic GCK
);

    logic enable;

    always_latch begin
        if (!CK) enable <= E;
    end

    assign GCK = CK && enable;

endmodule
