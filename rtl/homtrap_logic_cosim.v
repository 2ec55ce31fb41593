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
// | 31         | clk                 |
// | 30         | rst_n               |
// | 29         | start               |
// | 28         | count_clk           |
// | 27:26      | ring_select[1:0]    |
// | 25:10      | window_cycles[15:0] |
// | 9:2        | windows[7:0]        |
// | 1          | load                |
// | 0          | shift               |
//
// | digital_out | signal      |
// |-------------|-------------|
// | 27:25       | en[2:0]     |
// | 24:22       | sel[2:0]    |
// | 21          | clear       |
// | 20          | busy        |
// | 19          | refused     |
// | 18          | count_valid |
// | 17          | overflow    |
// | 16:1        | count[15:0] |
// | 0           | sdo         |
//
// The ngspice shim sets and reads bits with a 32-bit int shift and corrupts a vector wider
// than 32 bits. windows is cut to 8 bits here and its upper byte is tied low.
module homtrap_logic_cosim (
    input  logic [31:0] digital_in,
    output logic [27:0] digital_out
);

    logic [2:0]  en;
    logic [2:0]  sel;
    logic        clear;
    logic [15:0] count;
    logic        overflow;
    logic        count_valid;
    logic        busy;
    logic        refused;
    logic        sdo;

    homtrap_logic #(
        .RINGS(3)
    ) logic_core (
        .clk          (digital_in[31]),
        .rst_n        (digital_in[30]),
        .start        (digital_in[29]),
        .count_clk    (digital_in[28]),
        .ring_select  (digital_in[27:26]),
        .window_cycles(digital_in[25:10]),
        .windows      ({8'd0, digital_in[9:2]}),
        .load         (digital_in[1]),
        .shift        (digital_in[0]),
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

    assign digital_out = {en, sel, clear, busy, refused, count_valid, overflow, count, sdo};

endmodule
