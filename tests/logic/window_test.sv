`timescale 1ns / 1ps

// Self-checking testbench for homtrap_logic: windows, counts, overflow and refused settings
module window_test;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [1:0]  ring_select = 2'd0;
    logic [15:0] window_cycles = 16'd25;
    logic        start = 1'b0;
    logic [15:0] windows = 16'd1;
    logic        count_clk = 1'b0;
    logic        load = 1'b0;
    logic        shift = 1'b0;
    logic [2:0]  en;
    logic [2:0]  sel;
    logic        clear;
    logic [15:0] count;
    logic        overflow;
    logic        count_valid;
    logic        busy;
    logic        refused;
    logic        sdo;

    homtrap_logic dut (.*);

    // 50 MHz clock, rising edges at 10 ns + k 20 ns
    always #10 clk = ~clk;

    // ring and toggle stand-in: count_clk toggles every ring_half_ns while a ring is enabled
    real ring_half_ns = 5.0;

    initial begin
        forever begin
            wait (en != 3'b000);
            while (en != 3'b000) begin
                #(ring_half_ns);
                if (en != 3'b000) count_clk = ~count_clk;
            end
        end
    end

    always @(posedge clear) count_clk = 1'b0;

    // monitors, sampled on each clk edge before the logic updates
    int          en_cycles;
    int          gap_cycles;
    int          last_gap;
    int          valid_pulses;
    int          errors_onehot;
    logic [2:0]  ring_expected;
    logic [15:0] sampled_count [0:15];
    logic        sampled_overflow [0:15];

    always @(posedge clk) begin
        if (en != 3'b000) begin
            en_cycles++;
            if (gap_cycles > 0) last_gap = gap_cycles;
            gap_cycles = 0;
            if (en != ring_expected || clear || sel != ring_expected || !busy) errors_onehot++;
        end else if (busy && en_cycles > 0) begin
            gap_cycles++;
        end
        if (busy && sel != ring_expected) errors_onehot++;
        if (!busy && (sel != 3'b000 || en != 3'b000)) errors_onehot++;
        if (count_valid) begin
            if (valid_pulses < 16) begin
                sampled_count[valid_pulses]    = count;
                sampled_overflow[valid_pulses] = overflow;
            end
            valid_pulses++;
        end
    end

    `include "report.svh"

    task automatic clear_monitors(input logic [2:0] ring);
        en_cycles     = 0;
        gap_cycles    = 0;
        last_gap      = 0;
        valid_pulses  = 0;
        errors_onehot = 0;
        ring_expected = ring;
    endtask

    task automatic pulse_start;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
    endtask

    // waits for busy to fall, bounded by a cycle count
    task automatic wait_idle(input int limit, output bit finished);
        int cycles = 0;
        @(negedge clk);
        while (busy && cycles < limit) begin
            @(negedge clk);
            cycles++;
        end
        finished = !busy;
    endtask

    // one run of windows with a known ring half period and a known answer
    task automatic check_run(input string name, input logic [1:0] ring, input int length,
                             input int repeats, input real half_ns,
                             input int expected_count, input bit expected_overflow);
        bit    finished;
        bit    ok;
        string detail;

        ring_half_ns  = half_ns;
        ring_select   = ring;
        window_cycles = 16'(length);
        windows       = 16'(repeats);
        clear_monitors(3'b001 << ring);
        pulse_start();
        wait_idle((length + 16) * repeats + 16, finished);

        ok     = finished && errors_onehot == 0 && en_cycles == length * repeats
                 && valid_pulses == repeats && !refused;
        detail = $sformatf("finished %0d, onehot errors %0d, en cycles %0d, count_valid %0d",
                           finished, errors_onehot, en_cycles, valid_pulses);
        for (int i = 0; i < repeats && i < 16; i++) begin
            if (sampled_count[i] != 16'(expected_count) || sampled_overflow[i] != expected_overflow) begin
                ok = 1'b0;
                detail = {detail, $sformatf(", window %0d count %0d overflow %0d", i,
                                            sampled_count[i], sampled_overflow[i])};
            end
        end
        if (repeats > 1 && last_gap != 7) begin
            ok = 1'b0;
            detail = {detail, $sformatf(", gap %0d cycles", last_gap)};
        end
        report(name, ok, detail);
    endtask

    // a start with a bad setting: nothing runs and refused is raised
    task automatic check_refused(input string name, input logic [1:0] ring, input int length,
                                 input int repeats);
        bit ok = 1'b1;

        ring_select   = ring;
        window_cycles = 16'(length);
        windows       = 16'(repeats);
        clear_monitors(3'b000);
        pulse_start();
        repeat (length + 20) begin
            @(negedge clk);
            if (en != 3'b000 || sel != 3'b000 || busy || !clear) ok = 1'b0;
        end
        ok = ok && refused && valid_pulses == 0;
        report(name, ok, $sformatf("refused %0d, count_valid %0d", refused, valid_pulses));
    endtask

    initial begin
        bit finished;
        int start_edge;
        int en_edge;
        int en_fall_edge;
        int valid_edge;
        int edge_number;

        // reset
        repeat (3) @(negedge clk);
        report("reset_state",
               en === 3'b000 && sel === 3'b000 && clear === 1'b1 && count === 16'd0
               && overflow === 1'b0 && count_valid === 1'b0 && busy === 1'b0 && refused === 1'b0,
               $sformatf("en %b sel %b clear %b count %h overflow %b valid %b busy %b refused %b",
                         en, sel, clear, count, overflow, count_valid, busy, refused));
        rst_n = 1'b1;
        repeat (3) @(negedge clk);

        // windows on each ring
        check_run("window_alln_25", 2'd0, 25, 1, 5.0, 50, 1'b0);
        check_run("window_allp_25", 2'd1, 25, 1, 3.3, 76, 1'b0);
        check_run("window_single_2500", 2'd2, 2500, 1, 4.167, 6000, 1'b0);
        check_run("window_shortest", 2'd0, 1, 1, 7.0, 1, 1'b0);
        check_run("back_to_back_3", 2'd2, 25, 3, 5.0, 50, 1'b0);

        // counter range
        check_run("count_full_scale", 2'd2, 65535, 1, 10.0, 65535, 1'b0);
        check_run("overflow_sticky", 2'd2, 3400, 1, 0.5, 2464, 1'b1);
        check_run("overflow_cleared", 2'd2, 25, 1, 5.0, 50, 1'b0);

        // sequence timing in clk edges: two clear cycles, then run, then four settle cycles
        ring_half_ns  = 5.0;
        ring_select   = 2'd1;
        window_cycles = 16'd25;
        windows       = 16'd1;
        clear_monitors(3'b010);
        start_edge   = -1;
        en_edge      = -1;
        en_fall_edge = -1;
        valid_edge   = -1;
        edge_number  = 0;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        start_edge = 0;
        repeat (60) begin
            @(negedge clk);
            edge_number++;
            if (en != 3'b000 && en_edge < 0) en_edge = edge_number;
            if (en == 3'b000 && en_edge >= 0 && en_fall_edge < 0) en_fall_edge = edge_number;
            if (count_valid && valid_edge < 0) valid_edge = edge_number;
        end
        report("sequence_timing",
               en_edge == 2 && en_fall_edge - en_edge == 25 && valid_edge - en_fall_edge == 4,
               $sformatf("en rises %0d, falls %0d, count_valid %0d edges after start",
                         en_edge, en_fall_edge, valid_edge));

        // bad settings
        check_refused("refused_window_cycles_zero", 2'd0, 0, 1);
        check_refused("refused_ring_select_3", 2'd3, 25, 1);
        check_refused("refused_windows_zero", 2'd1, 25, 0);
        check_run("refused_cleared_by_start", 2'd0, 25, 1, 5.0, 50, 1'b0);

        // settings are taken at start, so later changes do not touch the run
        ring_half_ns  = 5.0;
        ring_select   = 2'd0;
        window_cycles = 16'd25;
        windows       = 16'd2;
        clear_monitors(3'b001);
        pulse_start();
        repeat (10) @(negedge clk);
        ring_select   = 2'd2;
        window_cycles = 16'd40;
        windows       = 16'd5;
        wait_idle(200, finished);
        report("settings_latched_at_start",
               finished && en_cycles == 50 && valid_pulses == 2 && errors_onehot == 0,
               $sformatf("en cycles %0d, count_valid %0d, onehot errors %0d",
                         en_cycles, valid_pulses, errors_onehot));

        // a start while busy is ignored, and a held start runs once
        window_cycles = 16'd25;
        windows       = 16'd1;
        ring_select   = 2'd0;
        clear_monitors(3'b001);
        pulse_start();
        repeat (10) @(negedge clk);
        pulse_start();
        @(negedge clk) start = 1'b1;
        wait_idle(200, finished);
        repeat (50) @(negedge clk);
        start = 1'b0;
        report("start_while_busy_and_held",
               finished && valid_pulses == 1 && en_cycles == 25 && !busy,
               $sformatf("count_valid %0d, en cycles %0d", valid_pulses, en_cycles));

        // count_clk activity while idle leaves the count alone
        repeat (20) begin
            #3 count_clk = ~count_clk;
        end
        count_clk = 1'b0;
        @(negedge clk);
        report("idle_count_clk_ignored", count == 16'd50 && dut.counter_value == 16'd0,
               $sformatf("count %0d, counter %0d", count, dut.counter_value));

        // asynchronous reset in the middle of a window
        ring_select   = 2'd2;
        window_cycles = 16'd100;
        windows       = 16'd4;
        clear_monitors(3'b100);
        pulse_start();
        repeat (20) @(negedge clk);
        #3 rst_n = 1'b0;
        #1;
        report("reset_during_run",
               en === 3'b000 && sel === 3'b000 && clear === 1'b1 && busy === 1'b0
               && count === 16'd0 && refused === 1'b0,
               $sformatf("en %b sel %b clear %b busy %b count %0d", en, sel, clear, busy, count));
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (3) @(negedge clk);
        check_run("window_after_reset", 2'd2, 25, 1, 5.0, 50, 1'b0);

        $display("%0d passed, %0d failed", passed, failed);
        $finish(0);
    end

endmodule
