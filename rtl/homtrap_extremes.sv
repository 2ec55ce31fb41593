`timescale 1ns / 1ps

// Five highest and five lowest window counts of a run, each list kept in order. On
// count_valid the count is compared with every place of both lists at once, written in at
// its place, and the places below it move down by one, so the sixth drops out. An
// overflowed window stays out of the lists and is counted instead. Only started (an
// accepted start) clears the registers, and a run's results stay readable until the next run.
module homtrap_extremes (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             started,
    input  logic [15:0]      count,
    input  logic             overflow,
    input  logic             count_valid,
    output logic [4:0][15:0] highest,
    output logic [4:0][15:0] lowest,
    output logic [15:0]      overflow_windows,
    output logic [15:0]      windows_done
);

    localparam logic [15:0] HIGHEST_CLEAR = 16'h0000;
    localparam logic [15:0] LOWEST_CLEAR  = 16'hFFFF;
    localparam logic [15:0] COUNT_FULL    = 16'hFFFF;

    // places the count beats
    logic [4:0]       above;
    logic [4:0]       below;
    logic [4:0][15:0] highest_moved;
    logic [4:0][15:0] lowest_moved;
    logic [4:0]       above_moved;
    logic [4:0]       below_moved;

    for (genvar i = 0; i < 5; i++) begin : place
        assign above[i] = count > highest[i];
        assign below[i] = count < lowest[i];
    end

    // Place i takes place i - 1 when the count also beats that one. Place 0 has nothing
    // above it, and its fill value here is never selected.
    assign highest_moved = {highest[3:0], HIGHEST_CLEAR};
    assign lowest_moved  = {lowest[3:0], LOWEST_CLEAR};
    assign above_moved   = {above[3:0], 1'b0};
    assign below_moved   = {below[3:0], 1'b0};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            highest          <= {5{HIGHEST_CLEAR}};
            lowest           <= {5{LOWEST_CLEAR}};
            overflow_windows <= '0;
            windows_done     <= '0;
        end else if (started) begin
            highest          <= {5{HIGHEST_CLEAR}};
            lowest           <= {5{LOWEST_CLEAR}};
            overflow_windows <= '0;
            windows_done     <= '0;
        end else if (count_valid) begin
            if (windows_done != COUNT_FULL) windows_done <= windows_done + 16'd1;

            if (overflow) begin
                if (overflow_windows != COUNT_FULL) overflow_windows <= overflow_windows + 16'd1;
            end else begin
                for (int i = 0; i < 5; i++) begin
                    if (above[i]) highest[i] <= above_moved[i] ? highest_moved[i] : count;
                    if (below[i]) lowest[i] <= below_moved[i] ? lowest_moved[i] : count;
                end
            end
        end
    end

endmodule
