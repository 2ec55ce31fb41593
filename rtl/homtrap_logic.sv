`timescale 1ns / 1ps

// Counter, window, extremes and readout logic of homtrap
module homtrap_logic #(
    parameter int RINGS        = 3,
    parameter int SELECT_WIDTH = (RINGS > 1) ? $clog2(RINGS) : 1
) (
    input  logic                    clk,
    input  logic                    rst_n,
    input  logic [SELECT_WIDTH-1:0] ring_select,
    input  logic [15:0]             window_cycles,
    input  logic                    start,
    input  logic [15:0]             windows,
    input  logic                    count_clk,
    input  logic                    load,
    input  logic                    shift,
    output logic [RINGS-1:0]        en,
    output logic [RINGS-1:0]        sel,
    output logic                    clear,
    output logic [15:0]             count,
    output logic                    overflow,
    output logic                    count_valid,
    output logic                    busy,
    output logic                    refused,
    output logic                    sdo
);

    logic [15:0]      counter_value;
    logic             counter_overflow;
    logic             started;
    logic [4:0][15:0] highest;
    logic [4:0][15:0] lowest;
    logic [15:0]      overflow_windows;
    logic [15:0]      windows_done;

    // The counter has no reset of its own because clear is held high through reset and idle.
    homtrap_counter #(
        .WIDTH(16)
    ) counter (
        .count_clk(count_clk),
        .clear    (clear),
        .count    (counter_value),
        .overflow (counter_overflow)
    );

    homtrap_window #(
        .RINGS       (RINGS),
        .SELECT_WIDTH(SELECT_WIDTH)
    ) window (
        .clk             (clk),
        .rst_n           (rst_n),
        .ring_select     (ring_select),
        .window_cycles   (window_cycles),
        .start           (start),
        .windows         (windows),
        .counter_value   (counter_value),
        .counter_overflow(counter_overflow),
        .en              (en),
        .sel             (sel),
        .clear           (clear),
        .count           (count),
        .overflow        (overflow),
        .count_valid     (count_valid),
        .busy            (busy),
        .refused         (refused),
        .started         (started)
    );

    homtrap_extremes extremes (
        .clk             (clk),
        .rst_n           (rst_n),
        .started         (started),
        .count           (count),
        .overflow        (overflow),
        .count_valid     (count_valid),
        .highest         (highest),
        .lowest          (lowest),
        .overflow_windows(overflow_windows),
        .windows_done    (windows_done)
    );

    homtrap_readout readout (
        .clk             (clk),
        .rst_n           (rst_n),
        .busy            (busy),
        .load            (load),
        .shift           (shift),
        .highest         (highest),
        .lowest          (lowest),
        .overflow_windows(overflow_windows),
        .windows_done    (windows_done),
        .sdo             (sdo)
    );

endmodule
