// Self-checking testbench of tamseq against its reference model

`timescale 1ns / 1ps

module tamseq_tb;

    localparam realtime PERIOD = 40.0;
    localparam realtime DRIVE_DELAY = 10.0;     // inputs change in the high half of CLK
    localparam realtime CHECK_DELAY = 5.0;      // after each CLK edge
    localparam realtime DECISION_TIME = 3.0;    // comparator output settles after its strobe
    localparam realtime HOLD_TIME = 1.0;        // and holds this long past the next rising CLK edge
    localparam int ROWS = 16;
    localparam int FRAME_EDGES = 1500;
    localparam int MAX_REPORTS = 20;

    logic        clk = 1'b0;
    logic        rst_n = 1'bx;
    logic        frame = 1'b0;
    logic        test = 1'b0;
    logic [7:0]  data = 8'd0;
    logic        cmp = 1'bx;
    logic [15:0] pixel_early = '0;
    logic [15:0] pixel_late = '0;

    logic [7:0]  code, model_code;
    logic [15:0] wr, model_wr, sel, model_sel, flags, model_flags;
    logic        az, model_az, em, model_em, kick, model_kick, arm, model_arm;
    logic        cmp_clk, model_cmp_clk, done, model_done;
    int          edge_index;
    logic        model_active;

    int failures = 0;
    int checks = 0;
    int seed = 20260;

    tamseq dut (
        .clk, .rst_n, .frame, .test, .data, .cmp,
        .code, .wr, .sel, .az, .em, .kick, .arm, .cmp_clk, .flags, .done
    );

    tamseq_model model (
        .clk, .rst_n, .frame, .test, .data, .pixel_early, .pixel_late,
        .code (model_code), .wr (model_wr), .sel (model_sel), .az (model_az), .em (model_em),
        .kick (model_kick), .arm (model_arm), .cmp_clk (model_cmp_clk), .flags (model_flags),
        .done (model_done), .edge_index, .active (model_active)
    );

    always #(PERIOD / 2) clk = !clk;

    // output comparison
    task automatic compare(string name, logic [15:0] actual, logic [15:0] expected);
        checks++;
        if (actual !== expected || $isunknown(expected)) begin
            failures++;
            if (failures <= MAX_REPORTS)
                $display("%0.1f ns: %s = %h, model %h (edge %0d of the frame)", $realtime, name, actual,
                         expected, edge_index);
        end
    endtask

    task automatic check_outputs();
        compare("code", code, model_code);
        compare("wr", wr, model_wr);
        compare("sel", sel, model_sel);
        compare("az", az, model_az);
        compare("em", em, model_em);
        compare("kick", kick, model_kick);
        compare("arm", arm, model_arm);
        compare("cmp_clk", cmp_clk, model_cmp_clk);
        compare("flags", flags, model_flags);
        compare("done", done, model_done);
    endtask

    always @(posedge clk) begin
        #(CHECK_DELAY) check_outputs();
    end

    always @(negedge clk) begin
        #(CHECK_DELAY) check_outputs();
    end

    // Comparator
    // sensecomp's hold latch has no reset, and its output is only good from the decision after a
    // strobe until just past the next rising CLK edge. This comparator drives X before the first
    // strobe and while deciding, and the wrong answer after the window, then random levels, so a
    // read at any other time shows in FLAGS. A pixel's anode falls at PIXEL_DUE (36.92 us into the
    // frame, in cycles), or 6 us earlier or later for the pixels the test frame should flag.
    localparam int PIXEL_DUE = 923;
    localparam int PIXEL_SHIFT = 150;

    logic answer;
    bit   settled = 0;
    bit   strobed = 0;

    function automatic logic pixel_high(int edge_number);
        int selected = -1;
        int count = 0;
        int fall_edge;
        for (int i = 0; i < ROWS; i++) begin
            if (sel[i] === 1'b1) begin
                selected = i;
                count++;
            end
        end
        // with no single pixel selected the answer is arbitrary, but never X
        if (count != 1 || !model_active) return $urandom(seed) % 2;
        fall_edge = pixel_early[selected] ? PIXEL_DUE - PIXEL_SHIFT
                  : pixel_late[selected] ? PIXEL_DUE + PIXEL_SHIFT : PIXEL_DUE;
        return edge_number < fall_edge;
    endfunction

    always @(posedge cmp_clk) begin
        settled = 0;
        strobed = 1;
        answer = pixel_high(edge_index);
        cmp = 1'bx;
        #(DECISION_TIME);
        cmp = answer;
        settled = 1;
    end

    always @(posedge clk) begin
        #(HOLD_TIME);
        if (settled) begin
            cmp = !answer;
            settled = 0;
        end else if (strobed) begin
            cmp = $urandom(seed) % 2;
        end
    end

    // stimulus
    logic [7:0] image [ROWS];

    // DATA is random except at the edges where a row takes its code
    task automatic next_cycle();
        int next_edge;
        @(posedge clk);
        #(DRIVE_DELAY);
        next_edge = (frame && !model.frame_seen) ? 0 : (model_active ? edge_index + 1 : -1);
        if (next_edge >= 0 && next_edge < ROWS * 25 && next_edge % 25 == 0) data = image[next_edge / 25];
        else data = $urandom(seed);
    endtask

    task automatic cycles(int count);
        repeat (count) next_cycle();
    endtask

    task automatic start_frame(logic test_mode);
        frame = 1'b1;
        test = test_mode;
        cycles(3);
        frame = 1'b0;
    endtask

    task automatic run_frame(logic test_mode);
        start_frame(test_mode);
        cycles(FRAME_EDGES);
    endtask

    // two images with code 0 in different rows and both ends of the range
    logic [7:0] image_a [ROWS] = '{8'd0, 8'd1, 8'd127, 8'd128, 8'd254, 8'd0, 8'd255, 8'd2,
                                  8'd64, 8'd200, 8'd17, 8'd99, 8'd180, 8'd33, 8'd240, 8'd0};
    logic [7:0] image_b [ROWS] = '{8'd5, 8'd255, 8'd1, 8'd0, 8'd128, 8'd0, 8'd77, 8'd154,
                                  8'd3, 8'd254, 8'd0, 8'd127, 8'd90, 8'd210, 8'd45, 8'd8};

    task automatic set_image(bit second);
        for (int k = 0; k < ROWS; k++) image[k] = second ? image_b[k] : image_a[k];
    endtask

    string vcd_file;

    initial begin
        // Reset with the clock running. It is asserted as an edge from unknown, because a
        // variable's initial value wakes no process.
        #(1.0) rst_n = 1'b0;
        cycles(3);
        rst_n = 1'b1;
        cycles(5);

        // normal frame, code 0 in rows 0, 5 and 15
        set_image(0);
        if ($value$plusargs("vcd=%s", vcd_file)) begin
            $dumpfile(vcd_file);
            $dumpvars(0, dut);
        end
        run_frame(1'b0);
        if (vcd_file.len() > 0) $dumpoff;

        // black flags of rows 0 and 15 cleared, 3 and 10 set, 5 kept
        set_image(1);
        run_frame(1'b0);

        // test frames: every row flagged early and late, TEST dropping and rising mid-frame
        pixel_early = 16'h5555;
        pixel_late = 16'haaaa;
        start_frame(1'b1);
        cycles(300);
        test = 1'b0;
        cycles(FRAME_EDGES - 300);
        pixel_early = 16'haaaa;
        pixel_late = 16'h5555;
        run_frame(1'b1);
        pixel_early = 16'h0421;
        pixel_late = 16'h8810;
        run_frame(1'b1);

        // normal frame with TEST rising mid-frame
        set_image(0);
        start_frame(1'b0);
        cycles(870);
        test = 1'b1;
        cycles(FRAME_EDGES - 870);
        test = 1'b0;

        // FRAME inside a normal frame's writes, then inside a test frame's emission
        set_image(1);
        start_frame(1'b0);
        cycles(200);
        pixel_early = 16'h1248;
        pixel_late = 16'h8421;
        start_frame(1'b1);
        cycles(600);
        set_image(0);
        run_frame(1'b0);

        // reset inside the early scan with FRAME held high, so a frame starts on release
        start_frame(1'b1);
        cycles(852);
        #(5.0) rst_n = 1'b0;
        frame = 1'b1;
        test = 1'b0;
        cycles(4);
        #(15.0) rst_n = 1'b1;
        cycles(FRAME_EDGES + 10);
        frame = 1'b0;

        // a last test frame to its end
        pixel_early = 16'h00f0;
        pixel_late = 16'h0f00;
        run_frame(1'b1);
        cycles(10);

        // FRAME inside the early scan, then as the late scan reads pixel 15, into normal frames
        pixel_early = 16'hffff;
        pixel_late = 16'hffff;
        start_frame(1'b1);
        cycles(851);
        run_frame(1'b0);
        start_frame(1'b1);
        cycles(997);
        run_frame(1'b0);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
