`timescale 1ns / 1ps

// Self-checking testbench for homtrap_model: traps held and released while a dwell is pending
module model_test;

    logic [2:0] en = 3'b000;
    logic [2:0] sel = 3'b000;
    logic       clear = 1'b1;
    logic       count_clk;

    homtrap_model #(.RINGS(3), .TRAPS(2)) model (.*);

    localparam real RING_MHZ   = 100.0;
    localparam real PCT_MV     = 0.1;
    localparam real DWELL_NS   = 200.0;
    localparam real TRAP_MV    = 10.0;
    localparam longint unsigned SEED_FIRST_TRAP  = 64'd20180521;
    localparam longint unsigned SEED_SECOND_TRAP = 64'd20140331;

    `include "report.svh"

    // count_clk rising edges over a span
    task automatic edges_over(input real span_ns, output longint unsigned edges);
        longint unsigned first;
        first = model.rising_edges;
        #(span_ns);
        edges = model.rising_edges - first;
    endtask

    longint unsigned switches;
    longint unsigned edges;
    logic            state;

    initial begin
        model.set_ring(0, RING_MHZ, 5.0);

        // ring 0 running, trap 0 switching with a short mean dwell, trap 1 held empty
        model.set_trap(0, 0, PCT_MV, TRAP_MV, DWELL_NS, DWELL_NS, 1'b0, SEED_FIRST_TRAP);
        model.set_trap(1, 0, PCT_MV, TRAP_MV, 0.0, 0.0, 1'b0, SEED_SECOND_TRAP);
        sel[0] = 1'b1;
        #2 clear = 1'b0;
        #1 en[0] = 1'b1;
        #(20 * DWELL_NS);
        report("trap switches while its dwells run", model.trap_switches > 5,
               $sformatf("%0d switches in %0.0f ns", model.trap_switches, 20 * DWELL_NS));

        // held in the middle of a dwell: no switch may follow
        wait (model.captured[0] == 1'b1);
        #(DWELL_NS / 20);
        model.set_trap(0, 0, PCT_MV, TRAP_MV, 0.0, 0.0, 1'b0, SEED_FIRST_TRAP);
        switches = model.trap_switches;
        #(50 * DWELL_NS);
        report("held trap does not switch", model.trap_switches == switches && model.captured[0] == 1'b0,
               $sformatf("%0d switches after the hold, captured %b", model.trap_switches - switches,
                         model.captured[0]));

        // held empty, the ring runs at f0: count_clk at 50 MHz gives 500 rising edges in 10 us
        edges_over(10000.0, edges);
        report("held empty trap leaves f0", edges >= 499 && edges <= 501,
               $sformatf("%0d rising edges in 10 us", edges));

        // held captured: 10 mV at 0.1 %/mV slows the ring by 1 %
        model.set_trap(0, 0, PCT_MV, TRAP_MV, 0.0, 0.0, 1'b1, SEED_FIRST_TRAP);
        edges_over(10000.0, edges);
        report("held captured trap slows the ring", edges >= 494 && edges <= 496,
               $sformatf("%0d rising edges in 10 us", edges));

        // released again, the trap switches on its new dwells
        switches = model.trap_switches;
        model.set_trap(0, 0, PCT_MV, TRAP_MV, DWELL_NS, DWELL_NS, 1'b1, SEED_FIRST_TRAP);
        #(20 * DWELL_NS);
        report("released trap switches again", model.trap_switches > switches + 5,
               $sformatf("%0d switches in %0.0f ns", model.trap_switches - switches, 20 * DWELL_NS));

        // a new dwell setting takes over at once, not after the old dwell
        model.set_trap(0, 0, PCT_MV, TRAP_MV, 1.0e6, 1.0e6, 1'b0, SEED_FIRST_TRAP);
        state = model.captured[0];
        model.set_trap(0, 0, PCT_MV, TRAP_MV, 5.0, 5.0, state, SEED_FIRST_TRAP);
        switches = model.trap_switches;
        #(50.0);
        report("new dwells replace a pending long one", model.trap_switches > switches,
               $sformatf("%0d switches in 50 ns", model.trap_switches - switches));

        $display("%0d passed, %0d failed", passed, failed);
        $finish(0);
    end

endmodule
