`timescale 1ns / 1ps

// The model with the controls of the chain bench, printing every count_clk edge
module model_check;

    logic [2:0] en = 3'b000;
    logic [2:0] sel = 3'b000;
    logic       clear = 1'b1;
    logic       count_clk;

    homtrap_model #(.RINGS(3), .TRAPS(2)) model (.*);

    // settings from plusargs
    int  ring;
    real mhz;
    real start_ns;
    real percent_per_mv;
    real trap_mv;
    real end_ns;

    // times at mid-ramp of the chain bench's sources (select 1 ns, clear 3 ns, enable 4 ns)
    initial begin
        if (!$value$plusargs("ring=%d", ring) || !$value$plusargs("mhz=%f", mhz)
            || !$value$plusargs("start_ns=%f", start_ns) || !$value$plusargs("percent_per_mv=%f", percent_per_mv)
            || !$value$plusargs("trap_mv=%f", trap_mv) || !$value$plusargs("end_ns=%f", end_ns)) begin
            $display("error: model_check needs +ring +mhz +start_ns +percent_per_mv +trap_mv +end_ns");
            $finish(1);
        end

        // both traps on the ring's stage 1 pair, each holding half the step
        model.set_ring(ring, mhz, start_ns);
        model.set_trap(0, ring, percent_per_mv, trap_mv / 2.0, 0.0, 0.0, 1'b1, 64'd1);
        model.set_trap(1, ring, percent_per_mv, trap_mv / 2.0, 0.0, 0.0, 1'b1, 64'd2);

        #1.05 sel[ring] = 1'b1;
        #2.0  clear = 1'b0;
        #1.0  en[ring] = 1'b1;
        #(end_ns - $realtime);
        $finish(0);
    end

    always @(count_clk) if (!clear) $display("edge %.6f", $realtime);

endmodule
