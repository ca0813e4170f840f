// ngspice d_cosim wrapper of tamseq
// The shim passes a port as one 32-bit VPI word, so the outputs are split in two ports.
// ngspice lists each port's bits MSB first, inputs before outputs.

`timescale 1ns / 1ps

module tamseq_cosim (
    input  logic [12:0] pins_in,
    output logic [31:0] rows_out,
    output logic [29:0] misc_out
);

    // d_cosim cannot take back an input that Icarus has seen when ngspice rejects a time step,
    // so a retried clock edge would count twice. We pass on a clock edge only if the last one
    // of the same direction came at least 15 ns earlier (the period is 40 ns).
    localparam realtime MIN_EDGE_GAP = 15.0;

    logic    clk = 1'b0;
    realtime last_rise = -1.0e9;
    realtime last_fall = -1.0e9;

    always @(posedge pins_in[0]) begin
        if (!clk && $realtime - last_rise >= MIN_EDGE_GAP) begin
            clk = 1'b1;
            last_rise = $realtime;
        end
    end

    always @(negedge pins_in[0]) begin
        if (clk && $realtime - last_rise >= MIN_EDGE_GAP / 2 && $realtime - last_fall >= MIN_EDGE_GAP) begin
            clk = 1'b0;
            last_fall = $realtime;
        end
    end

    tamseq sequencer (
        .clk     (clk),
        .rst_n   (pins_in[1]),
        .frame   (pins_in[2]),
        .test    (pins_in[3]),
        .data    (pins_in[11:4]),
        .cmp     (pins_in[12]),
        .wr      (rows_out[15:0]),
        .sel     (rows_out[31:16]),
        .code    (misc_out[7:0]),
        .az      (misc_out[8]),
        .em      (misc_out[9]),
        .cmp_clk (misc_out[10]),
        .flags   (misc_out[26:11]),
        .done    (misc_out[27]),
        .kick    (misc_out[28]),
        .arm     (misc_out[29])
    );

endmodule
