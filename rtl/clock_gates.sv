// ---------------------------------------------------------------------------
// clock_gates.sv   Clock gates of sar_control
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

// ------------------------------------------------------------ latch clock gate
// Synthesis takes the kit cell, which carries dont_use in the kit's Liberty.
module clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated
);
`ifdef SYNTHESIS
    sg13g2_lgcp_1 gate (.GCLK(gated), .CLK(clk), .GATE(enable));
`else
    logic enable_held;

    always_latch
        if (!clk) enable_held = enable;

    assign gated = clk & enable_held;
`endif
endmodule

// ------------------------------------------------------------ slot clock
// Rises on the falling edge of clk while slot is high. The slot comes from the
// falling-edge domain and settles while clk is low, so a plain NAND cannot
// glitch, and it costs no idle power where a latch gate costs 1.75 uW at tt.
// The kit cell is instantiated so that synthesis cannot merge it with the slot
// decode.
module slot_clock (
    input  logic clk,
    input  logic slot,
    output logic gated
);
`ifdef SYNTHESIS
    sg13g2_nand2_1 gate (.Y(gated), .A(slot), .B(clk));
`else
    assign gated = ~(slot & clk);
`endif
endmodule
