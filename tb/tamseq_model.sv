// Reference model of tamseq, from the frame table and test mode of the datasheet
// Edges count from the first rising CLK edge that sees FRAME high (edge 0), one edge each 40 ns.
// pixel_early and pixel_late say which pixels the bench's comparator shows off in each scan.

`timescale 1ns / 1ps

module tamseq_model (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        frame,
    input  logic        test,
    input  logic [7:0]  data,
    input  logic [15:0] pixel_early,
    input  logic [15:0] pixel_late,
    output logic [7:0]  code,
    output logic [15:0] wr,
    output logic [15:0] sel,
    output logic        az,
    output logic        em,
    output logic        kick,
    output logic        arm,
    output logic        cmp_clk,
    output logic [15:0] flags,
    output logic        done,
    output int          edge_index,
    output logic        active
);

    localparam int ROWS = 16;
    localparam logic [7:0] TEST_CODE = 8'd128;

    // frame table, in edges
    localparam int ROW_EDGES = 25;      // a row each microsecond
    localparam int AZ_FALL = 22;        // 880 ns into the row
    localparam int WR_FALL = 23;        // 920 ns into the row
    localparam int KICK_RISE = 400;     // 16.00 us, data path to code 0
    localparam int ARM_RISE = 408;      // 16.32 us
    localparam int BLACK_RISE = 409;    // 16.36 us
    localparam int BLACK_FALL = 412;    // 16.48 us
    localparam int EM_RISE = 425;       // 17 us
    localparam int EM_FALL = 1450;      // 58 us, KICK falls too
    localparam int ARM_FALL = 1451;     // 58.04 us
    localparam int FRAME_EDGES = 1500;  // 60 us

    // Test scans: the edge is due 19.92 us after EM, and each scan of sixteen one-cycle strobes is
    // centred 2.8 us from it. Pixel i is selected from edge FIRST + i and strobed half a cycle later.
    localparam int DUE = EM_RISE + 498;
    localparam int EARLY_FIRST = DUE - 70 - ROWS / 2;
    localparam int LATE_FIRST = DUE + 70 - ROWS / 2;

    logic            frame_seen;
    logic            test_frame;
    logic [ROWS-1:0] black;
    logic            strobing;

    // sequencer state at each edge
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            frame_seen = 1'b0;
            active     = 1'b0;
            edge_index = 0;
            test_frame = 1'b0;
            black      = '0;
            code       = '0;
            flags      = '0;
            done       = 1'b0;
        end else begin
            if (frame && !frame_seen) begin
                active     = 1'b1;
                edge_index = 0;
                test_frame = test;
                flags      = '0;
                done       = 1'b0;
            end else if (active) begin
                edge_index++;
                if (edge_index == FRAME_EDGES) active = 1'b0;
            end
            frame_seen = frame;

            if (active) begin
                if (edge_index < ROWS * ROW_EDGES && edge_index % ROW_EDGES == 0) begin
                    code = test_frame ? TEST_CODE : data;
                    black[edge_index / ROW_EDGES] = !test_frame && data == 8'd0;
                end
                if (!test_frame && edge_index == KICK_RISE) code = 8'd0;

                // each pixel is read at the edge after its strobe
                for (int i = 0; i < ROWS; i++) begin
                    if (test_frame && edge_index == EARLY_FIRST + i + 1 && pixel_early[i]) flags[i] = 1'b1;
                    if (test_frame && edge_index == LATE_FIRST + i + 1 && pixel_late[i]) flags[i] = 1'b1;
                end
                if (test_frame && edge_index == LATE_FIRST + ROWS) done = 1'b1;
            end
        end
    end

    // lines after each edge
    always_comb begin
        wr = '0;
        sel = '0;
        az = 1'b0;
        em = 1'b0;
        kick = 1'b0;
        arm = 1'b0;
        strobing = 1'b0;
        if (active) begin
            for (int k = 0; k < ROWS; k++) begin
                if (edge_index >= k * ROW_EDGES && edge_index < k * ROW_EDGES + WR_FALL) wr[k] = 1'b1;
                if (!test_frame && black[k] && edge_index >= BLACK_RISE && edge_index < BLACK_FALL)
                    wr[k] = 1'b1;
            end
            az = edge_index < ROWS * ROW_EDGES && edge_index % ROW_EDGES < AZ_FALL
                 || edge_index >= KICK_RISE && edge_index < ARM_RISE;
            kick = edge_index >= KICK_RISE && edge_index < EM_FALL;
            arm = edge_index >= ARM_RISE && edge_index < ARM_FALL;
            em = edge_index >= EM_RISE && edge_index < EM_FALL;
            if (test_frame) begin
                for (int i = 0; i < ROWS; i++) begin
                    if (edge_index == EARLY_FIRST + i || edge_index == LATE_FIRST + i) sel[i] = 1'b1;
                end
                strobing = edge_index >= EARLY_FIRST && edge_index < LATE_FIRST + ROWS;
            end
        end
        cmp_clk = strobing && !clk;
    end

endmodule
