// Reset test of tamseq: every output known after reset, with every other input unknown

`timescale 1ns / 1ps

module tamseq_reset_tb;

    localparam realtime PERIOD = 40.0;
    localparam int OUTPUT_BITS = 8 + 16 + 16 + 5 + 16 + 1;

    logic        clk = 1'bx;
    logic        rst_n = 1'bx;
    logic        frame = 1'bx;
    logic        test = 1'bx;
    logic [7:0]  data = 8'bx;
    logic        cmp = 1'bx;

    logic [7:0]  code;
    logic [15:0] wr, sel, flags;
    logic        az, em, kick, arm, cmp_clk, done;

    tamseq dut (
        .clk, .rst_n, .frame, .test, .data, .cmp,
        .code, .wr, .sel, .az, .em, .kick, .arm, .cmp_clk, .flags, .done
    );

    wire [OUTPUT_BITS-1:0] outputs = {code, wr, sel, az, em, kick, arm, cmp_clk, flags, done};

    // a bit counts once, however often it is unknown
    logic [OUTPUT_BITS-1:0] unknown = '0;
    int samples = 0;

    task automatic sample();
        samples++;
        for (int i = 0; i < OUTPUT_BITS; i++) begin
            if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown[i] = 1'b1;
        end
    endtask

    // clock from 100 ns on, outputs sampled between its edges
    logic clk_enable = 1'b0;

    always @(posedge clk_enable) begin
        clk = 1'b0;
        forever #(PERIOD / 2) clk = !clk;
    end

    always #(PERIOD / 4) sample();

    initial begin
        // Reset is asserted as an edge from unknown, because a variable's initial value
        // wakes no process. It is then held, first with an unknown clock and then a running one.
        #(1.0) rst_n = 1'b0;
        #(100.0 - 1.0 - PERIOD / 8) clk_enable = 1'b1;
        #(10 * PERIOD);

        // release in the low half, FRAME low from then on, the other inputs still unknown
        @(negedge clk);
        #(PERIOD / 8) rst_n = 1'b1;
        frame = 1'b0;
        #(100 * PERIOD);

        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
