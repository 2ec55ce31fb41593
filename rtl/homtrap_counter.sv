`timescale 1ns / 1ps

// Ripple counter on count_clk with a sticky overflow stage
module homtrap_counter #(
    parameter int WIDTH = 16
) (
    input  logic             count_clk,
    input  logic             clear,
    output logic [WIDTH-1:0] count,
    output logic             overflow
);

    // stage i toggles on a rising carry[i], the falling edge of the stage below
    logic [WIDTH:0] carry;

    assign carry[0] = count_clk;

    for (genvar i = 0; i < WIDTH; i++) begin : stage
        logic value;

        always_ff @(posedge carry[i] or posedge clear) begin
            if (clear) value <= 1'b0;
            else value <= ~value;
        end

        assign count[i] = value;

        // The flow declares each stage's generated clock on this gate, because one on the
        // register's own output stops the clock tree builder. A kit cell keeps it, and its
        // name, through synthesis.
`ifdef SYNTHESIS
        sg13g2_inv_1 carry_gate (
            .A(value),
            .Y(carry[i + 1])
        );
`else
        assign carry[i + 1] = ~value;
`endif
    end

    // sticky overflow stage
    always_ff @(posedge carry[WIDTH] or posedge clear) begin
        if (clear) overflow <= 1'b0;
        else overflow <= 1'b1;
    end

endmodule
