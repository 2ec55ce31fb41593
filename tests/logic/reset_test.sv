`timescale 1ns / 1ps

// Reset test for homtrap_logic: output bits that are X or Z during and after reset, and in a readout
module reset_test;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic        count_clk = 1'b0;
    logic        load = 1'b0;
    logic        shift = 1'b0;
    logic [1:0]  ring_select = 2'bxx;
    logic [15:0] window_cycles = 16'hxxxx;
    logic [15:0] windows = 16'hxxxx;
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

    always #10 clk = ~clk;

    // every output bit, in port order
    localparam int OUTPUT_BITS = 28;
    logic [OUTPUT_BITS-1:0] outputs;
    logic [OUTPUT_BITS-1:0] unknown;

    assign outputs = {en, sel, clear, count, overflow, count_valid, busy, refused, sdo};

    task automatic collect(input string phase);
        for (int i = 0; i < OUTPUT_BITS; i++) begin
            if (outputs[i] === 1'bx || outputs[i] === 1'bz) begin
                unknown[i] = 1'b1;
                $display("unknown %s: output bit %0d", phase, i);
            end
        end
    endtask

    // The settings stay unknown throughout, because nothing may depend on them until a start.
    initial begin
        int total;

        total   = 0;
        unknown = '0;
        repeat (5) @(negedge clk);
        collect("in reset");

        rst_n = 1'b1;
        repeat (10) @(negedge clk);
        collect("after reset");

        // The extremes reach the ports only through sdo, so we read every bit of them out.
        @(negedge clk) load = 1'b1;
        @(negedge clk) load = 1'b0;
        collect("in readout");
        repeat (191) begin
            @(negedge clk) shift = 1'b1;
            @(negedge clk) shift = 1'b0;
            collect("in readout");
        end

        for (int i = 0; i < OUTPUT_BITS; i++) total += unknown[i];
        $display("unknown_outputs = %0d", total);
        $finish(0);
    end

endmodule
