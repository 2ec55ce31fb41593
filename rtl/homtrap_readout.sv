`timescale 1ns / 1ps

// Serial readout of the extremes. A rising edge of load copies the ten counts and the two
// window counts into a 192-bit shift register, and each rising edge of shift moves the next
// bit to sdo, most significant bit first. Both are ignored while busy, so a readout only
// sees the results of a finished run.
module homtrap_readout (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             busy,
    input  logic             load,
    input  logic             shift,
    input  logic [4:0][15:0] highest,
    input  logic [4:0][15:0] lowest,
    input  logic [15:0]      overflow_windows,
    input  logic [15:0]      windows_done,
    output logic             sdo
);

    localparam int BITS = 192;

    logic [BITS-1:0] results;
    logic [BITS-1:0] shifter;
    logic            load_previous;
    logic            shift_previous;

    // readout order, first out at the top
    assign results = {highest[0], highest[1], highest[2], highest[3], highest[4],
                      lowest[0], lowest[1], lowest[2], lowest[3], lowest[4],
                      overflow_windows, windows_done};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            shifter        <= '0;
            load_previous  <= 1'b0;
            shift_previous <= 1'b0;
        end else begin
            load_previous  <= load;
            shift_previous <= shift;

            if (!busy) begin
                if (load && !load_previous) shifter <= results;
                else if (shift && !shift_previous) shifter <= {shifter[BITS-2:0], 1'b0};
            end
        end
    end

    assign sdo = shifter[BITS-1];

endmodule
