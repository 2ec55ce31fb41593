`timescale 1ns / 1ps

// homtrap_logic for ngspice d_cosim under Verilator
//
// vlnggen takes the port order from Verilator's header, which need not follow the source.
// The logic is therefore reached through one input and one output vector. d_cosim maps the
// first node of each list to the highest bit, and a netlist lists the nodes from the top of
// each table down.
//
// | digital_in | signal              |
// |------------|---------------------|
// | 29         | clk                 |
// | 28         | rst_n               |
// | 27         | start               |
// | 26         | count_clk           |
// | 25:24      | ring_select[1:0]    |
// | 23:8       | window_cycles[15:0] |
// | 7:0        | windows[7:0]        |
//
// | digital_out | signal      |
// |-------------|-------------|
// | 26:24       | en[2:0]     |
// | 23:21       | sel[2:0]    |
// | 20          | clear       |
// | 19          | busy        |
// | 18          | refused     |
// | 17          | count_valid |
// | 16          | overflow    |
// | 15:0        | count[15:0] |
//
// The ngspice shim sets and reads bits with a 32-bit int shift and corrupts a vector wider
// than 32 bits. windows is cut to 8 bits here and its upper byte is tied low.
module homtrap_logic_cosim (
    input  logic [29:0] digital_in,
    output logic [26:0] digital_out
);

    logic [2:0]  en;
    logic [2:0]  sel;
    logic        clear;
    logic [15:0] count;
    logic        overflow;
    logic        count_valid;
    logic        busy;
    logic        refused;

    homtrap_logic #(
        .RINGS(3)
    ) logic_core (
        .clk          (digital_in[29]),
        .rst_n        (digital_in[28]),
        .start        (digital_in[27]),
        .count_clk    (digital_in[26]),
        .ring_select  (digital_in[25:24]),
        .window_cycles(digital_in[23:8]),
        .windows      ({8'd0, digital_in[7:0]}),
        .en           (en),
        .sel          (sel),
        .clear        (clear),
        .count        (count),
        .overflow     (overflow),
        .count_valid  (count_valid),
        .busy         (busy),
        .refused      (refused)
    );

    assign digital_out = {en, sel, clear, busy, refused, count_valid, overflow, count};

endmodule
