`timescale 1ns / 1ps

// Window sequencer for the ring counter. A rising edge of start in idle latches the
// settings and runs that many windows back to back. Each window clears the counter and
// the slicer's toggle for two cycles, enables the selected ring for window_cycles cycles,
// lets the ring and the ripple settle for four cycles, and then samples the counter.
// A start with a setting that cannot run is refused and leaves the rings off. started is
// high for the cycle after an accepted start, which clears the extremes.
module homtrap_window #(
    parameter int RINGS        = 3,
    parameter int SELECT_WIDTH = (RINGS > 1) ? $clog2(RINGS) : 1
) (
    input  logic                    clk,
    input  logic                    rst_n,
    input  logic [SELECT_WIDTH-1:0] ring_select,
    input  logic [15:0]             window_cycles,
    input  logic                    start,
    input  logic [15:0]             windows,
    input  logic [15:0]             counter_value,
    input  logic                    counter_overflow,
    output logic [RINGS-1:0]        en,
    output logic [RINGS-1:0]        sel,
    output logic                    clear,
    output logic [15:0]             count,
    output logic                    overflow,
    output logic                    count_valid,
    output logic                    busy,
    output logic                    refused,
    output logic                    started
);

    localparam logic [15:0] CLEAR_CYCLES  = 16'd2;
    localparam logic [15:0] SETTLE_CYCLES = 16'd4;
    localparam logic [SELECT_WIDTH:0] RING_LIMIT = (SELECT_WIDTH + 1)'(RINGS);

    typedef enum logic [2:0] {
        IDLE,
        CLEAR,
        RUN,
        SETTLE,
        SAMPLE
    } state_t;

    state_t           state;
    logic [15:0]      cycles_left;
    logic [15:0]      windows_left;
    logic [15:0]      window_length;
    logic [RINGS-1:0] ring;
    logic             start_previous;

    // settings check
    logic             start_rise;
    logic             settings_valid;
    logic [RINGS-1:0] ring_onehot;

    assign start_rise     = start & ~start_previous;
    assign settings_valid = (window_cycles != 16'd0) && (windows != 16'd0)
                            && ({1'b0, ring_select} < RING_LIMIT);
    assign ring_onehot    = RINGS'(1) << ring_select;

    // Every output is a register to keep glitches off en, sel and clear at the analog core.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state          <= IDLE;
            cycles_left    <= '0;
            windows_left   <= '0;
            window_length  <= '0;
            ring           <= '0;
            start_previous <= 1'b0;
            en             <= '0;
            sel            <= '0;
            clear          <= 1'b1;
            count          <= '0;
            overflow       <= 1'b0;
            count_valid    <= 1'b0;
            busy           <= 1'b0;
            refused        <= 1'b0;
            started        <= 1'b0;
        end else begin
            start_previous <= start;
            count_valid    <= 1'b0;
            started        <= 1'b0;

            case (state)
                IDLE: begin
                    if (start_rise) begin
                        if (settings_valid) begin
                            ring          <= ring_onehot;
                            window_length <= window_cycles;
                            windows_left  <= windows;
                            cycles_left   <= CLEAR_CYCLES - 16'd1;
                            sel           <= ring_onehot;
                            busy          <= 1'b1;
                            refused       <= 1'b0;
                            started       <= 1'b1;
                            state         <= CLEAR;
                        end else begin
                            refused <= 1'b1;
                        end
                    end
                end

                CLEAR: begin
                    if (cycles_left == 16'd0) begin
                        cycles_left <= window_length - 16'd1;
                        clear       <= 1'b0;
                        en          <= ring;
                        state       <= RUN;
                    end else begin
                        cycles_left <= cycles_left - 16'd1;
                    end
                end

                RUN: begin
                    if (cycles_left == 16'd0) begin
                        cycles_left <= SETTLE_CYCLES - 16'd1;
                        en          <= '0;
                        state       <= SETTLE;
                    end else begin
                        cycles_left <= cycles_left - 16'd1;
                    end
                end

                // Timing exception: by this edge en has been low for four cycles, the ring has stopped
                // at its own next edge and the ripple has settled. The counter is taken into the clk
                // domain without a synchroniser.
                SETTLE: begin
                    if (cycles_left == 16'd0) begin
                        count       <= counter_value;
                        overflow    <= counter_overflow;
                        count_valid <= 1'b1;
                        state       <= SAMPLE;
                    end else begin
                        cycles_left <= cycles_left - 16'd1;
                    end
                end

                SAMPLE: begin
                    clear <= 1'b1;
                    if (windows_left == 16'd1) begin
                        sel   <= '0;
                        busy  <= 1'b0;
                        state <= IDLE;
                    end else begin
                        windows_left <= windows_left - 16'd1;
                        cycles_left  <= CLEAR_CYCLES - 16'd1;
                        state        <= CLEAR;
                    end
                end

                default: begin
                    en    <= '0;
                    sel   <= '0;
                    clear <= 1'b1;
                    busy  <= 1'b0;
                    state <= IDLE;
                end
            endcase
        end
    end

endmodule
