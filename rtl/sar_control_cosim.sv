// ---------------------------------------------------------------------------
// sar_control_cosim.sv   sar_control with vector ports for d_cosim
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

// d_cosim's Verilator build reorders named ports, so the control is wrapped
// with one input vector and one output vector in a fixed bit order.
module sar_control_cosim (
    input  logic [3:0]  din,
    output logic [22:0] dout
);

    logic       trk;
    logic       cmp_en;
    logic [7:1] select;
    logic [8:0] code;
    logic       valid;
    logic [3:0] steps;

    sar_control control (
        .clk    (din[0]),
        .rst_n  (din[1]),
        .up     (din[2]),
        .dn     (din[3]),
        .trk    (trk),
        .cmp_en (cmp_en),
        .select (select),
        .code   (code),
        .valid  (valid),
        .steps  (steps)
    );

    assign dout = {steps, valid, code, select, cmp_en, trk};

endmodule
