// tamseq: row timing and backplane test sequencer of the tamcolumn column.
// A rising FRAME starts a 1500-cycle frame: sixteen 25-cycle row writes (code latched and
// WR raised at the row start, AZ low after 22 cycles, WR low after 23), then emission with
// EM high from cycle 425 to 1449. Before emission KICK steps the pixels' trip points, AZ closes
// once more, ARM arms their output latches once the ramp line has settled, and every row written with code 0 gets
// its code-0 write once more, which now lands a pedestal past its trip and clears its latch,
// so black pixels never light. With TEST high at the frame start every row gets code 128, and
// two scans step SEL across the pixels during emission, strobing the sense comparator once a
// pixel to flag edges that come too early (low in the early scan) or too late (high in the
// late scan). DONE rises when the late scan has been read. The registers sit in groups behind
// the kit's clock gate, and each group is clocked only in cycles where one of its registers can
// change, so in a frame only the in-slot counter runs on every edge.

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
    localparam int SUB_BITS = $clog2(ROW_CYCLES);
    localparam int SLOTS = (FRAME_CYCLES + ROW_CYCLES - 1) / ROW_CYCLES;
    localparam int SLOT_BITS = $clog2(SLOTS + 1);

    logic                  frame_q;
    logic                  running;
    logic                  test_frame;
    logic [SLOT_BITS-1:0]  slot;
    logic [SUB_BITS-1:0]   sub;
    logic [ROW_BITS-1:0]   row;
    logic                  writing;
    logic                  early_scan;
    logic                  late_scan;
    logic                  scanning;
    logic [ROW_BITS-1:0]   scan_index;
    logic                  strobe_enable;
    logic                  read_valid;
    logic                  read_late;
    logic [ROW_BITS-1:0]   read_index;
    logic [ROWS-1:0]       black;

    // Frame position
    // We count the frame in row slots of ROW_CYCLES and in cycles within the slot, so only the
    // in-slot count is clocked every cycle. Cycle n of the frame is slot n / ROW_CYCLES, sub
    // n % ROW_CYCLES.
    function automatic logic reached(logic [SLOT_BITS-1:0] at_slot, logic [SUB_BITS-1:0] at_sub, int limit);
        return at_slot > SLOT_BITS'(limit / ROW_CYCLES)
               || (at_slot == SLOT_BITS'(limit / ROW_CYCLES) && at_sub >= SUB_BITS'(limit % ROW_CYCLES));
    endfunction

    function automatic logic at(logic [SLOT_BITS-1:0] at_slot, logic [SUB_BITS-1:0] at_sub, int limit);
        return at_slot == SLOT_BITS'(limit / ROW_CYCLES) && at_sub == SUB_BITS'(limit % ROW_CYCLES);
    endfunction

    // frame start on the rising edge of FRAME
    logic frame_clk;

    OPENROAD_CLKGATE frame_gate (.CK(clk), .E(frame != frame_q), .GCK(frame_clk));

    always_ff @(posedge frame_clk or negedge rst_n) begin
        if (!rst_n) frame_q <= 1'b0;
        else        frame_q <= frame;
    end

    wire start = frame && !frame_q;

    // in-slot counter, stopped between frames
    logic count_clk;

    OPENROAD_CLKGATE count_gate (.CK(clk), .E(start || running), .GCK(count_clk));

    always_ff @(posedge count_clk or negedge rst_n) begin
        if (!rst_n)          sub <= '0;
        else if (start)      sub <= '0;
        else if (running)    sub <= (sub == SUB_BITS'(ROW_CYCLES - 1)) ? '0 : sub + 1'b1;
    end

    // slot counter and frame end, clocked once a slot
    logic slot_clk;
    wire  slot_end = running && sub == SUB_BITS'(ROW_CYCLES - 1);
    wire  frame_end = running && at(slot, sub, FRAME_CYCLES - 1);

    OPENROAD_CLKGATE slot_gate (.CK(clk), .E(start || slot_end || frame_end), .GCK(slot_clk));

    always_ff @(posedge slot_clk or negedge rst_n) begin
        if (!rst_n) begin
            running <= 1'b0;
            slot    <= '0;
        end else if (start) begin
            running <= 1'b1;
            slot    <= '0;
        end else begin
            if (frame_end) running <= 1'b0;
            if (slot_end) slot <= slot + 1'b1;
        end
    end

    // during the writes the slot is the row
    assign row = ROW_BITS'(slot);
    assign writing = running && !reached(slot, sub, ROWS * ROW_CYCLES);

    // outputs are registered, so the next row's lines are raised on the last cycle of this one
    wire row_end  = writing && (sub == SUB_BITS'(ROW_CYCLES - 1));
    wire next_row = row_end && !reached(slot, sub, (ROWS - 1) * ROW_CYCLES);

    // scan windows, one pixel a cycle
    wire [ROW_BITS-1:0] cycle_low = ROW_BITS'(slot * ROW_CYCLES + sub);

    assign early_scan = running && test_frame && reached(slot, sub, EARLY_SCAN)
                        && !reached(slot, sub, EARLY_SCAN + ROWS);
    assign late_scan  = running && test_frame && reached(slot, sub, LATE_SCAN)
                        && !reached(slot, sub, LATE_SCAN + ROWS);
    assign scanning   = early_scan || late_scan;
    assign scan_index = early_scan ? cycle_low - ROW_BITS'(EARLY_SCAN)
                                   : cycle_low - ROW_BITS'(LATE_SCAN);

    // Black write, counted from the kick: code 0 on the data line, then WR of every code-0 row
    // while the latches are armed and the ramp is still held. The write must end before the
    // ramp starts, because the plates then return to the ramp line with their charge.
    // Outputs are registered, so each condition is one cycle early.
    localparam int KICK_START = EM_START - KICK_LEAD;
    wire normal_frame = running && !start && !test_frame;
    wire black_code   = normal_frame && at(slot, sub, KICK_START - 1);
    wire black_write  = normal_frame && reached(slot, sub, KICK_START + BLACK_RISE - 1)
                        && !reached(slot, sub, KICK_START + BLACK_FALL - 1);

    // frame mode, code and black flags, clocked at the row starts and the black code
    logic row_clk;

    OPENROAD_CLKGATE row_gate (.CK(clk), .E(start || next_row || black_code), .GCK(row_clk));

    always_ff @(posedge row_clk or negedge rst_n) begin
        if (!rst_n) begin
            test_frame <= 1'b0;
            code       <= '0;
            black      <= '0;
        end else begin
            if (start) test_frame <= test;

            if (start) code <= test ? TEST_CODE : data;
            else if (next_row) code <= test_frame ? TEST_CODE : data;
            else if (black_code) code <= 8'd0;

            if (start) black <= ROWS'(!test && data == 8'd0);
            else if (next_row) black[row + 1'b1] <= !test_frame && data == 8'd0;
        end
    end

    // next row, emission and select lines
    logic [ROWS-1:0] wr_next;
    logic [ROWS-1:0] sel_next;
    logic            az_next;
    logic            em_next;
    logic            kick_next;
    logic            arm_next;
    logic            strobe_next;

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

        // AZ closes once more from KICK to ARM. A later row write drives MID of the rows already
        // written to Y, and MID reaches X through the open X-side switch, so without this pulse
        // the last row written would keep another offset than the others.
        if (kick_next && !arm_next) az_next = 1'b1;

        sel_next = '0;
        if (scanning && !start) sel_next[scan_index] = 1'b1;
    end

    assign em_next   = running && !start && reached(slot, sub, EM_START - 1)
                       && !reached(slot, sub, EM_STOP - 1);
    assign kick_next = running && !start && reached(slot, sub, KICK_START - 1)
                       && !reached(slot, sub, EM_STOP - 1);
    // ARM falls a cycle after EM, so no latch is reset while EM is still high
    assign arm_next  = running && !start && reached(slot, sub, KICK_START + ARM_DELAY - 1)
                       && !reached(slot, sub, EM_STOP);
    assign strobe_next = running && !start && test_frame && reached(slot, sub, EARLY_SCAN)
                         && !reached(slot, sub, LATE_SCAN + ROWS);

    // row lines, clocked only at their own edges
    logic line_clk;

    OPENROAD_CLKGATE line_gate (.CK(clk), .E(wr_next != wr || az_next != az), .GCK(line_clk));

    always_ff @(posedge line_clk or negedge rst_n) begin
        if (!rst_n) begin
            wr <= '0;
            az <= 1'b0;
        end else begin
            wr <= wr_next;
            az <= az_next;
        end
    end

    // Emission lines and comparator strobe enable, likewise. strobe_enable must drive nothing but
    // the strobe gate, where the SDC finds it, so its clock comes from the window's ends.
    logic emission_clk;
    wire  strobe_edge = start || at(slot, sub, EARLY_SCAN) || at(slot, sub, LATE_SCAN + ROWS);

    OPENROAD_CLKGATE emission_gate (
        .CK(clk), .E({em_next, kick_next, arm_next} != {em, kick, arm} || strobe_edge),
        .GCK(emission_clk)
    );

    always_ff @(posedge emission_clk or negedge rst_n) begin
        if (!rst_n) begin
            em            <= 1'b0;
            kick          <= 1'b0;
            arm           <= 1'b0;
            strobe_enable <= 1'b0;
        end else begin
            em            <= em_next;
            kick          <= kick_next;
            arm           <= arm_next;
            strobe_enable <= strobe_next;
        end
    end

    // Strobe in the second half of each cycle from the first to the last scanned pixel of a
    // test frame: the enable only changes while clk is high, so the gated clock has no glitch,
    // and the comparator has settled by the next rising edge, where its decision is read.
    assign cmp_clk = strobe_enable && !clk;

    // Select and read registers, clocked through the scans and one cycle past them. A frame that
    // starts inside a scan drops the scan's last select and read, so no old answer reaches FLAGS.
    // read_valid is high exactly when a select line is, so its clock also clears SEL.
    logic scan_clk;

    OPENROAD_CLKGATE scan_gate (.CK(clk), .E(scanning || read_valid), .GCK(scan_clk));

    always_ff @(posedge scan_clk or negedge rst_n) begin
        if (!rst_n) begin
            sel        <= '0;
            read_valid <= 1'b0;
            read_late  <= 1'b0;
            read_index <= '0;
        end else begin
            sel        <= sel_next;
            read_valid <= scanning && !start;
            read_late  <= late_scan;
            read_index <= scan_index;
        end
    end

    // flag read-back, one cycle behind the select
    logic flag_clk;

    OPENROAD_CLKGATE flag_gate (.CK(clk), .E(start || read_valid), .GCK(flag_clk));

    always_ff @(posedge flag_clk or negedge rst_n) begin
        if (!rst_n) begin
            flags <= '0;
            done  <= 1'b0;
        end else if (start) begin
            flags <= '0;
            done  <= 1'b0;
        end else if (read_valid) begin
            if (read_late ? cmp : !cmp) flags[read_index] <= 1'b1;
            if (read_late && read_index == ROW_BITS'(ROWS - 1)) done <= 1'b1;
        end
    end

endmodule
