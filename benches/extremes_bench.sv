`timescale 1ns / 1ps

// Self-checking testbench of homtrap_logic around the real-number model of the analog core.
// The main run takes 10,000 windows of 50 us on ring_alln with two traps switching, and compares
// Delta F over Fmax from the shifted-out registers with the value from the model's own edges. Short
// runs then check overflow, a run of three windows, refused settings, a start while busy and a reset
// in mid-window. Every miss prints a line and adds to failures.
module extremes_bench;

    localparam int RINGS        = 3;
    localparam int READOUT_BITS = 192;

    // ring parameters, from the model bench on the extracted leaves at tt (CI run on 8159a50)
    localparam real ALLN_MHZ        = 87.35;
    localparam real ALLP_MHZ        = 73.59;
    localparam real SINGLE_MHZ      = 239.8;
    localparam real ALLN_START_NS   = 6.56;
    localparam real ALLP_START_NS   = 14.04;
    localparam real SINGLE_START_NS = 3.67;
    localparam real ALLN_PCT_MV     = 0.0398;

    // telegraph sources of the main run
    localparam longint unsigned SEED_SHALLOW_TRAP = 64'd20180521;
    localparam longint unsigned SEED_DEEP_TRAP    = 64'd20140331;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [1:0]  ring_select = 2'd0;
    logic [15:0] window_cycles = 16'd2500;
    logic        start = 1'b0;
    logic [15:0] windows = 16'd1;
    logic        load = 1'b0;
    logic        shift = 1'b0;
    logic        count_clk;
    logic [2:0]  en;
    logic [2:0]  sel;
    logic        clear;
    logic [15:0] count;
    logic        overflow;
    logic        count_valid;
    logic        busy;
    logic        refused;
    logic        sdo;

    homtrap_logic #(.RINGS(RINGS)) dut (
        .clk          (clk),
        .rst_n        (rst_n),
        .ring_select  (ring_select),
        .window_cycles(window_cycles),
        .start        (start),
        .windows      (windows),
        .count_clk    (count_clk),
        .load         (load),
        .shift        (shift),
        .en           (en),
        .sel          (sel),
        .clear        (clear),
        .count        (count),
        .overflow     (overflow),
        .count_valid  (count_valid),
        .busy         (busy),
        .refused      (refused),
        .sdo          (sdo)
    );

    homtrap_model #(.RINGS(RINGS), .TRAPS(2)) model (
        .en       (en),
        .sel      (sel),
        .clear    (clear),
        .count_clk(count_clk)
    );

    // 50 MHz clock
    always #10 clk = ~clk;

    // edge record: rising count_clk edges since clear fell
    int unsigned edges_in_window;
    always @(posedge count_clk or posedge clear) begin
        if (clear) edges_in_window <= 0;
        else edges_in_window <= edges_in_window + 1;
    end

    // every sample against the model's edges, written to +record=FILE where given
    int          record = 0;
    int          failures = 0;
    int          samples = 0;
    int unsigned true_counts[$];
    int unsigned overflowed = 0;

    always @(posedge clk) begin
        if (count_valid) begin
            samples++;
            if (edges_in_window > 16'hFFFF) begin
                overflowed++;
                if (!overflow) fail($sformatf("window %0d: %0d edges and no overflow", samples, edges_in_window));
            end else begin
                true_counts.push_back(edges_in_window);
                if (record != 0) $fdisplay(record, "%0d,%0d,%0d", samples, edges_in_window, count);
                if (overflow) fail($sformatf("window %0d: overflow at %0d edges", samples, edges_in_window));
                if (count != 16'(edges_in_window))
                    fail($sformatf("window %0d: count %0d, model edges %0d", samples, count, edges_in_window));
            end
        end
    end

    task automatic fail(input string what);
        failures++;
        $display("failure: %s", what);
    endtask

    // firmware side
    task automatic cycles(input int n);
        repeat (n) @(negedge clk);
    endtask

    task automatic run(input logic [1:0] ring, input logic [15:0] length, input logic [15:0] count_of_windows);
        true_counts.delete();
        overflowed    = 0;
        samples       = 0;
        ring_select   = ring;
        window_cycles = length;
        windows       = count_of_windows;
        cycles(1);
        start = 1'b1;
        cycles(2);
        start = 1'b0;
    endtask

    task automatic wait_idle();
        cycles(2);
        wait (!busy);
        cycles(2);
    endtask

    task automatic read_registers(output logic [READOUT_BITS-1:0] bits);
        load = 1'b1;
        cycles(2);
        load = 1'b0;
        cycles(2);
        for (int i = READOUT_BITS - 1; i >= 0; i--) begin
            bits[i] = sdo;
            if (i > 0) begin
                shift = 1'b1;
                cycles(2);
                shift = 1'b0;
                cycles(2);
            end
        end
    endtask

    // expected register image: five highest, five lowest, overflow and window counts
    function automatic logic [READOUT_BITS-1:0] expected_registers(input int unsigned counts[$],
                                                                   input int unsigned overflow_windows,
                                                                   input int unsigned windows_done);
        int unsigned sorted[$];
        logic [READOUT_BITS-1:0] bits;

        sorted = counts;
        sorted.rsort();
        for (int i = 0; i < 5; i++)
            bits[READOUT_BITS-1-16*i -: 16] = (i < sorted.size()) ? 16'(sorted[i]) : 16'h0000;
        sorted.sort();
        for (int i = 0; i < 5; i++)
            bits[READOUT_BITS-81-16*i -: 16] = (i < sorted.size()) ? 16'(sorted[i]) : 16'hFFFF;
        bits[31:16] = 16'(overflow_windows);
        bits[15:0]  = 16'(windows_done);
        return bits;
    endfunction

    task automatic check_registers(input string run_name, input logic [READOUT_BITS-1:0] expected);
        logic [READOUT_BITS-1:0] bits;

        read_registers(bits);
        for (int i = 0; i < 4; i++)
            if (bits[READOUT_BITS-1-16*i -: 16] < bits[READOUT_BITS-17-16*i -: 16])
                fail($sformatf("%s: highest values out of order at place %0d", run_name, i));
        for (int i = 0; i < 4; i++)
            if (bits[READOUT_BITS-81-16*i -: 16] > bits[READOUT_BITS-97-16*i -: 16])
                fail($sformatf("%s: lowest values out of order at place %0d", run_name, i));
        if (bits !== expected) begin
            fail($sformatf("%s: registers read %h", run_name, bits));
            $display("         expected %h", expected);
        end
    endtask

    task automatic check_idle(input string case_name);
        if (en != 3'b000 || sel != 3'b000 || !clear || busy)
            fail($sformatf("%s: not idle (en %b sel %b clear %b busy %b)", case_name, en, sel, clear, busy));
    endtask

    initial begin
        logic [READOUT_BITS-1:0] bits;
        logic [READOUT_BITS-1:0] last_results;
        logic [15:0]             highest;
        logic [15:0]             lowest;
        logic [15:0]             true_highest;
        logic [15:0]             true_lowest;
        real                     true_ratio;
        real                     register_ratio;
        real                     error_counts;

        string record_path;

        if ($value$plusargs("record=%s", record_path)) begin
            record = $fopen(record_path, "w");
            if (record == 0) begin
                $display("error: cannot write %s", record_path);
                $finish(1);
            end
            $fdisplay(record, "window,model_edges,count");
        end

        model.set_ring(0, ALLN_MHZ, ALLN_START_NS);
        model.set_ring(1, ALLP_MHZ, ALLP_START_NS);
        model.set_ring(2, SINGLE_MHZ, SINGLE_START_NS);
        cycles(4);
        rst_n = 1'b1;
        cycles(4);

        // main run: two traps on ring_alln's stage 1 pair, 10 mV and 6 mV
        model.set_trap(0, 0, ALLN_PCT_MV, 10.0, 300.0e3, 200.0e3, 1'b0, SEED_SHALLOW_TRAP);
        model.set_trap(1, 0, ALLN_PCT_MV, 6.0, 800.0e3, 500.0e3, 1'b1, SEED_DEEP_TRAP);
        run(2'd0, 16'd2500, 16'd10000);
        wait_idle();
        if (samples != 10000) fail($sformatf("main run: %0d windows sampled", samples));
        last_results = expected_registers(true_counts, overflowed, samples);
        check_registers("main run", last_results);

        read_registers(bits);
        highest        = bits[READOUT_BITS-1 -: 16];
        lowest         = bits[READOUT_BITS-81 -: 16];
        true_highest   = last_results[READOUT_BITS-1 -: 16];
        true_lowest    = last_results[READOUT_BITS-81 -: 16];
        true_ratio     = real'(true_highest - true_lowest) / real'(true_highest);
        register_ratio = (highest > 0) ? real'(highest - lowest) / real'(highest) : 1.0;
        error_counts   = (register_ratio - true_ratio) * real'(true_highest);
        if (error_counts < 0.0) error_counts = -error_counts;
        if (record != 0) begin
            $fclose(record);
            record = 0;
        end
        $display("* main run: %0d windows, Nmax %0d, Nmin %0d, %0d trap switches", samples,
                 true_highest, true_lowest, model.trap_switches);
        $display("* Delta F over Fmax: %.5f %% from the registers, %.5f %% from the model's edges",
                 100.0 * register_ratio, 100.0 * true_ratio);

        // traps held for the short runs
        model.set_trap(0, 0, ALLN_PCT_MV, 10.0, 0.0, 0.0, 1'b0, SEED_SHALLOW_TRAP);
        model.set_trap(1, 0, ALLN_PCT_MV, 6.0, 0.0, 0.0, 1'b0, SEED_DEEP_TRAP);

        // refused settings keep the last results
        run(2'd0, 16'd0, 16'd5);
        cycles(10);
        if (!refused) fail("window_cycles 0 was not refused");
        check_idle("window_cycles 0");
        run(2'd1, 16'd25, 16'd0);
        cycles(10);
        if (!refused) fail("windows 0 was not refused");
        check_idle("windows 0");
        run(2'd3, 16'd25, 16'd5);
        cycles(10);
        if (!refused) fail("ring_select 3 was not refused");
        check_idle("ring_select 3");
        check_registers("after refused starts", last_results);

        // overflow: ring_single sped up for the second of four 400 us windows
        run(2'd2, 16'd20000, 16'd4);
        if (refused) fail("overflow run was refused");
        wait (count_valid);
        @(posedge clk);
        model.set_ring(2, 2.0 * SINGLE_MHZ, SINGLE_START_NS);
        @(posedge count_valid);
        @(posedge clk);
        model.set_ring(2, SINGLE_MHZ, SINGLE_START_NS);
        wait_idle();
        if (overflowed != 1) fail($sformatf("overflow run: %0d windows overflowed, not 1", overflowed));
        check_registers("overflow run", expected_registers(true_counts, overflowed, samples));

        // run of three windows, then a start while busy
        run(2'd1, 16'd2500, 16'd3);
        cycles(3000);
        if (!busy) fail("run of three windows is not busy");
        ring_select   = 2'd0;
        window_cycles = 16'd25;
        windows       = 16'd1;
        start         = 1'b1;
        cycles(2);
        start = 1'b0;
        wait_idle();
        if (samples != 3) fail($sformatf("run of three windows: %0d windows sampled", samples));
        last_results = expected_registers(true_counts, overflowed, samples);
        check_registers("run of three windows", last_results);

        // reset in mid-window
        run(2'd2, 16'd2500, 16'd5);
        cycles(3000);
        rst_n = 1'b0;
        cycles(3);
        check_idle("in reset");
        rst_n = 1'b1;
        cycles(3);
        check_idle("after reset");
        check_registers("after reset", expected_registers('{}, 0, 0));
        run(2'd2, 16'd2500, 16'd2);
        wait_idle();
        if (samples != 2) fail($sformatf("run after reset: %0d windows sampled", samples));
        check_registers("run after reset", expected_registers(true_counts, overflowed, samples));

        $display("delta_error_counts = %.3f", error_counts);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
