`timescale 1ns / 1ps

// Self-checking testbench for homtrap_logic: extremes of a run and their serial readout
module extremes_test;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [1:0]  ring_select = 2'd2;
    logic [15:0] window_cycles = 16'd50;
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

    // Ring and toggle stand-in: each window gives exactly the next number of count_clk
    // rising edges from window_edges, one every edge_period_ns, starting 1 ns after en rises.
    int  window_edges [0:16];
    int  window_index = 0;
    int  late_windows = 0;
    real edge_period_ns = 4.0;

    initial begin
        forever begin
            wait (en != 3'b000);
            #1;
            repeat (window_edges[window_index]) begin
                count_clk = 1'b1;
                #(edge_period_ns / 2.0);
                count_clk = 1'b0;
                #(edge_period_ns / 2.0);
            end
            if (en == 3'b000) late_windows++;
            window_index++;
            wait (en == 3'b000);
        end
    end

    `include "report.svh"

    function automatic string fields_text(input logic [191:0] bits);
        string text = "";
        for (int i = 0; i < 12; i++) text = {text, $sformatf(" %h", bits[191 - 16 * i -: 16])};
        return text;
    endfunction

    task automatic pulse_start;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
    endtask

    task automatic pulse_load;
        @(negedge clk) load = 1'b1;
        @(negedge clk) load = 1'b0;
    endtask

    task automatic pulse_shift;
        @(negedge clk) shift = 1'b1;
        @(negedge clk) shift = 1'b0;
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

    // one load and 191 shifts, most significant bit first
    task automatic read_out(output logic [191:0] bits);
        pulse_load();
        bits[191] = sdo;
        for (int i = 190; i >= 0; i--) begin
            pulse_shift();
            bits[i] = sdo;
        end
    endtask

    task automatic check_readout(input string name, input logic [191:0] expected);
        logic [191:0] bits;

        read_out(bits);
        report(name, bits === expected,
               $sformatf("read%s, expected%s", fields_text(bits), fields_text(expected)));
    endtask

    // one accepted run of the given windows
    task automatic run(input int length, input int repeats, input real period_ns,
                       output bit finished);
        window_cycles  = 16'(length);
        windows        = 16'(repeats);
        edge_period_ns = period_ns;
        pulse_start();
        wait_idle((length + 16) * repeats + 16, finished);
    endtask

    initial begin
        bit           finished;
        bit           ok;
        logic [191:0] bits;
        logic [191:0] expected;

        // counts of every window, in order
        window_edges = '{40, 75, 12, 75, 98, 3, 60, 120,
                         500, 20, 260,
                         1000, 70000, 30000,
                         69000, 65535, 2};

        // reset
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (3) @(negedge clk);
        // expected readouts, in readout order
        expected = {16'd0, 16'd0, 16'd0, 16'd0, 16'd0,
                    16'hFFFF, 16'hFFFF, 16'hFFFF, 16'hFFFF, 16'hFFFF, 16'd0, 16'd0};
        check_readout("readout_after_reset", expected);

        // eight windows with a tie at 75
        run(50, 8, 4.0, finished);
        report("run_eight_windows", finished && !refused && window_index == 8,
               $sformatf("finished %0d, refused %0d, windows %0d", finished, refused,
                         window_index));
        expected = {16'd120, 16'd98, 16'd75, 16'd75, 16'd60,
                    16'd3, 16'd12, 16'd40, 16'd60, 16'd75, 16'd0, 16'd8};
        check_readout("extremes_eight_windows", expected);

        // a readout held over a run: ten bits out, then load and shift while busy
        pulse_load();
        repeat (10) pulse_shift();

        // three windows, with a start, a load and shifts while busy
        window_cycles  = 16'd120;
        windows        = 16'd3;
        edge_period_ns = 4.0;
        pulse_start();
        repeat (200) @(negedge clk);
        pulse_start();
        pulse_load();
        repeat (5) pulse_shift();
        wait_idle(600, finished);
        report("run_three_windows", finished && window_index == 11,
               $sformatf("finished %0d, windows %0d", finished, window_index));

        ok = sdo === expected[181];
        for (int i = 180; i >= 0; i--) begin
            pulse_shift();
            if (sdo !== expected[i]) ok = 1'b0;
        end
        report("load_and_shift_ignored_while_busy", ok, "the held readout changed during the run");

        expected = {16'd500, 16'd260, 16'd20, 16'd0, 16'd0,
                    16'd20, 16'd260, 16'd500, 16'hFFFF, 16'hFFFF, 16'd0, 16'd3};
        check_readout("extremes_three_windows_start_while_busy", expected);

        // a refused start keeps the results
        window_cycles = 16'd0;
        pulse_start();
        repeat (5) @(negedge clk);
        report("refused_start", refused && !busy,
               $sformatf("refused %0d, busy %0d", refused, busy));
        check_readout("extremes_after_refused_start", expected);

        // an overflowed window is left out and counted
        run(3600, 3, 1.0, finished);
        report("run_with_overflow", finished && !refused && window_index == 14,
               $sformatf("finished %0d, refused %0d, windows %0d", finished, refused,
                         window_index));
        expected = {16'd30000, 16'd1000, 16'd0, 16'd0, 16'd0,
                    16'd1000, 16'd30000, 16'hFFFF, 16'hFFFF, 16'hFFFF, 16'd1, 16'd3};
        check_readout("extremes_with_overflow", expected);

        // Both window counts saturate. We preset them by force early in the first window,
        // because 65,535 windows would take too long here.
        window_cycles  = 16'd3600;
        windows        = 16'd3;
        edge_period_ns = 1.0;
        pulse_start();
        repeat (10) @(negedge clk);
        force dut.extremes.windows_done = 16'hFFFE;
        force dut.extremes.overflow_windows = 16'hFFFF;
        @(negedge clk);
        release dut.extremes.windows_done;
        release dut.extremes.overflow_windows;
        wait_idle(3 * 3616 + 16, finished);
        report("run_saturating", finished && !refused && window_index == 17,
               $sformatf("finished %0d, refused %0d, windows %0d", finished, refused,
                         window_index));
        expected = {16'd65535, 16'd2, 16'd0, 16'd0, 16'd0,
                    16'd2, 16'd65535, 16'hFFFF, 16'hFFFF, 16'hFFFF, 16'hFFFF, 16'hFFFF};
        check_readout("extremes_full_scale_and_saturated", expected);

        report("stand_in_edges_in_window", late_windows == 0,
               $sformatf("%0d windows ended before their edges", late_windows));

        $display("%0d passed, %0d failed", passed, failed);
        $finish(0);
    end

endmodule
