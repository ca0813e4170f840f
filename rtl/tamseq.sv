// tamseq: row timing and backplane test sequencer of the tamcolumn column.
// A rising FRAME starts a 1500-cycle frame: sixteen 25-cycle row writes (code latched and
// WR raised at the row start, AZ low after 22 cycles, WR low after 23), then emission with
// EM high from cycle 425 to 1449. Before emission KICK steps the pixels' trip points, ARM arms
// their output latches once the ramp line has settled, and every row written with code 0 gets
// its code-0 write once more, which now lands a pedestal past its trip and clears its latch,
// so black pixels never light. With TEST high at the frame start every row gets code 128, and
// two scans step SEL across the pixels during emission, strobing the sense comparator once a
// pixel to flag edges that come too early (low in the early scan) or too late (high in the
// late scan). DONE rises when the late scan has been read.

`timescale 1ns / 1ps

module tamseq #(
    parameter int ROWS = 16,
    parameter int ROW_CYCLES = 25,
    parameter int AZ_CYCLES = 22,
    parameter int WR_CYCLES = 23,
    parameter int EM_START = 425,
    parameter int EM_STOP = 1450,
    parameter int KICK_LEAD = 25,
    parameter int ARM_DELAY = 8,
    parameter int BLACK_RISE = 9,
    parameter int BLACK_FALL = 12,
    parameter int FRAME_CYCLES = 1500,
    parameter int EARLY_SCAN = 844,
    parameter int LATE_SCAN = 984,
    parameter logic [7:0] TEST_CODE = 8'd128
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             frame,
    input  logic             test,
    input  logic [7:0]       data,
    input  logic             cmp,
    output logic [7:0]       code,
    output logic [ROWS-1:0]  wr,
    output logic [ROWS-1:0]  sel,
    output logic             az,
    output logic             em,
    output logic             kick,
    output logic             arm,
    output logic             cmp_clk,
    output logic [ROWS-1:0]  flags,
    output logic             done
);

    localparam int ROW_BITS = $clog2(ROWS);
    localparam int CYCLE_BITS = $clog2(FRAME_CYCLES);
    localparam int SUB_BITS = $clog2(ROW_CYCLES);

    logic                  frame_q;
    logic                  running;
    logic                  test_frame;
    logic [CYCLE_BITS-1:0] cycle;
    logic [SUB_BITS-1:0]   sub;
    logic [ROW_BITS-1:0]   row;
    logic                  writing;
    logic                  early_scan;
    logic                  late_scan;
    logic [ROW_BITS-1:0]   scan_index;
    logic                  strobe_enable;
    logic                  read_valid;
    logic                  read_late;
    logic [ROW_BITS-1:0]   read_index;
    logic [ROWS-1:0]       black;

    // frame start on the rising edge of FRAME
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) frame_q <= 1'b0;
        else        frame_q <= frame;
    end

    wire start = frame && !frame_q;

    // frame, row and in-row counters
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            running    <= 1'b0;
            test_frame <= 1'b0;
            cycle      <= '0;
            sub        <= '0;
            row        <= '0;
        end else if (start) begin
            running    <= 1'b1;
            test_frame <= test;
            cycle      <= '0;
            sub        <= '0;
            row        <= '0;
        end else if (running) begin
            if (cycle == CYCLE_BITS'(FRAME_CYCLES - 1)) running <= 1'b0;
            cycle <= cycle + 1'b1;
            if (sub == SUB_BITS'(ROW_CYCLES - 1)) begin
                sub <= '0;
                if (writing) row <= row + 1'b1;
            end else begin
                sub <= sub + 1'b1;
            end
        end
    end

    assign writing = running && (cycle < CYCLE_BITS'(ROWS * ROW_CYCLES));

    // outputs are registered, so the next row's lines are raised on the last cycle of this one
    wire next_row = writing && (sub == SUB_BITS'(ROW_CYCLES - 1))
                    && (cycle < CYCLE_BITS'((ROWS - 1) * ROW_CYCLES));

    // scan windows, one pixel a cycle
    assign early_scan = running && test_frame && (cycle >= CYCLE_BITS'(EARLY_SCAN))
                        && (cycle < CYCLE_BITS'(EARLY_SCAN + ROWS));
    assign late_scan  = running && test_frame && (cycle >= CYCLE_BITS'(LATE_SCAN))
                        && (cycle < CYCLE_BITS'(LATE_SCAN + ROWS));
    assign scan_index = early_scan ? ROW_BITS'(cycle - CYCLE_BITS'(EARLY_SCAN))
                                   : ROW_BITS'(cycle - CYCLE_BITS'(LATE_SCAN));

    // Black write, counted from the kick: code 0 on the data line, then WR of every code-0 row
    // while the latches are armed and the ramp is still held. The write must end before the
    // ramp starts, because the plates then return to the ramp line with their charge.
    // Outputs are registered, so each condition is one cycle early.
    localparam int KICK_START = EM_START - KICK_LEAD;
    wire normal_frame = running && !start && !test_frame;
    wire black_code   = normal_frame && (cycle == CYCLE_BITS'(KICK_START - 1));
    wire black_write  = normal_frame && (cycle >= CYCLE_BITS'(KICK_START + BLACK_RISE - 1))
                        && (cycle < CYCLE_BITS'(KICK_START + BLACK_FALL - 1));

    // next row, emission and select lines
    logic [ROWS-1:0] wr_next;
    logic [ROWS-1:0] sel_next;
    logic            az_next;

    always_comb begin
        wr_next = '0;
        az_next = 1'b0;
        if (start) begin
            wr_next[0] = 1'b1;
            az_next    = 1'b1;
        end else if (next_row) begin
            wr_next[row + 1'b1] = 1'b1;
            az_next             = 1'b1;
        end else if (writing && sub != SUB_BITS'(ROW_CYCLES - 1)) begin
            wr_next[row] = (sub < SUB_BITS'(WR_CYCLES - 1));
            az_next      = (sub < SUB_BITS'(AZ_CYCLES - 1));
        end

        if (black_write) wr_next = black;

        sel_next = '0;
        if (early_scan || late_scan) sel_next[scan_index] = 1'b1;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code          <= '0;
            wr            <= '0;
            sel           <= '0;
            az            <= 1'b0;
            em            <= 1'b0;
            kick          <= 1'b0;
            arm           <= 1'b0;
            black         <= '0;
            strobe_enable <= 1'b0;
        end else begin
            if (start) code <= test ? TEST_CODE : data;
            else if (next_row) code <= test_frame ? TEST_CODE : data;
            else if (black_code) code <= 8'd0;

            if (start) black <= ROWS'(!test && data == 8'd0);
            else if (next_row) black[row + 1'b1] <= !test_frame && data == 8'd0;

            wr            <= wr_next;
            az            <= az_next;
            sel           <= sel_next;
            em            <= running && !start && (cycle >= CYCLE_BITS'(EM_START - 1))
                             && (cycle < CYCLE_BITS'(EM_STOP - 1));
            kick          <= running && !start && (cycle >= CYCLE_BITS'(KICK_START - 1))
                             && (cycle < CYCLE_BITS'(EM_STOP - 1));
            // ARM falls a cycle after EM, so no latch is reset while EM is still high
            arm           <= running && !start && (cycle >= CYCLE_BITS'(KICK_START + ARM_DELAY - 1))
                             && (cycle < CYCLE_BITS'(EM_STOP));
            strobe_enable <= running && !start && test_frame && (cycle >= CYCLE_BITS'(EARLY_SCAN))
                             && (cycle < CYCLE_BITS'(LATE_SCAN + ROWS));
        end
    end

    // Strobe in the second half of each cycle from the first to the last scanned pixel of a
    // test frame: the enable only changes while clk is high, so the gated clock has no glitch,
    // and the comparator has settled by the next rising edge, where its decision is read.
    assign cmp_clk = strobe_enable && !clk;

    // flag read-back, one cycle behind the select
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            read_valid <= 1'b0;
            read_late  <= 1'b0;
            read_index <= '0;
            flags      <= '0;
            done       <= 1'b0;
        end else begin
            read_valid <= early_scan || late_scan;
            read_late  <= late_scan;
            read_index <= scan_index;
            if (start) begin
                flags <= '0;
                done  <= 1'b0;
            end else if (read_valid) begin
                if (read_late ? cmp : !cmp) flags[read_index] <= 1'b1;
                if (read_late && read_index == ROW_BITS'(ROWS - 1)) done <= 1'b1;
            end
        end
    end

endmodule
