// ---------------------------------------------------------------------------
// sar_control.sv   Frame control and window termination of Sicora
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module sar_control #(
    parameter int STARTUP_FRAMES = 5
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       up,
    input  logic       dn,
    output logic       trk,
    output logic       cmp_en,
    output logic [7:1] select,
    output logic [8:0] code,
    output logic       valid,
    output logic [3:0] steps
);

    localparam logic [3:0] LAST_CYCLE   = 4'd11;
    localparam logic [3:0] RESET_PHASE  = 4'd8;
    localparam logic [3:0] OUTPUT_PHASE = 4'd8;

    // ------------------------------------------------------------ reset release
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // ------------------------------------------------------------ falling-edge clock
    // Every falling-edge register shares this one inverter.
    logic clk_n;

    assign clk_n = ~clk;

    // ------------------------------------------------------------ frame phase
    // phase is the cycle whose falling edge was passed last, so rising-edge
    // registers see the number of the cycle that is ending. Reset parks it so
    // that the first falling edge after release is that of cycle 9.
    logic [3:0] phase;
    logic [3:0] cycle;

    assign cycle = (phase == LAST_CYCLE) ? 4'd0 : phase + 4'd1;

    always_ff @(posedge clk_n or negedge reset_n)
        if (!reset_n) phase <= RESET_PHASE;
        else          phase <= cycle;

    // ------------------------------------------------------------ track window
    // trk rises on the rising edge of cycle 9 and falls on the falling edge of cycle 0.
    logic track_rise;
    logic sampled;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) track_rise <= 1'b1;
        else          track_rise <= (phase >= 4'd8);

    always_ff @(posedge clk_n or negedge reset_n)
        if (!reset_n) sampled <= 1'b0;
        else          sampled <= (cycle == 4'd0);

    assign trk = track_rise & ~sampled;

    // ------------------------------------------------------------ decision read
    // Comparison k is read on the falling edge of cycle k into its own pair of
    // registers, clocked only then. A step counts as decided when exactly one
    // of up and dn is high and every earlier step was decided.
    logic [8:1] slot;
    logic [8:1] slot_clk;
    logic [8:1] above;
    logic [8:1] below;
    logic [8:0] decided;
    logic       running;

    assign decided[0] = 1'b1;
    assign decided[8:1] = above | below;

    always_comb begin
        running = 1'b0;
        for (int k = 0; k < 8; k++)
            if (phase == 4'(k)) running = decided[k];
    end

    for (genvar k = 1; k <= 8; k++) begin : read
        logic above_bit;
        logic below_bit;

        assign slot[k] = (phase == 4'(k - 1));

        slot_clock gate (.clk(clk), .slot(slot[k]), .gated(slot_clk[k]));

        always_ff @(posedge slot_clk[k] or negedge reset_n)
            if (!reset_n) begin
                above_bit <= 1'b0;
                below_bit <= 1'b0;
            end else begin
                above_bit <= running & up & ~dn;
                below_bit <= running & dn & ~up;
            end

        assign above[k] = above_bit;
        assign below[k] = below_bit;
    end

    // ------------------------------------------------------------ step enables
    // The top level gates each select with clk and the arming latch, so the
    // select may settle at any time while clk is low.
    assign cmp_en = running;
    assign select = slot[7:1] & {7{running}};

    // ------------------------------------------------------------ code
    // Decided bits are followed by the trial bit of the first undecided step,
    // which gives 256 + sum d 2^(8-k), plus d for an eighth decision.
    logic [8:0] level;
    logic [3:0] used;

    always_comb begin
        for (int j = 1; j <= 8; j++)
            level[j] = above[9 - j] | (decided[8 - j] & ~decided[9 - j]);
        level[0] = decided[8];
    end

    always_comb begin
        used = 4'd8;
        for (int k = 8; k >= 1; k--)
            if (!decided[k]) used = 4'(k);
    end

    // ------------------------------------------------------------ output registers
    // valid stays low for the first frames after reset, while the boost pump charges.
    logic       output_clk;
    logic [2:0] frames_seen;
    logic       warm;

    assign warm = (frames_seen == STARTUP_FRAMES[2:0]);

    clock_gate output_gate (.clk(clk), .enable(phase == OUTPUT_PHASE), .gated(output_clk));

    always_ff @(posedge output_clk or negedge reset_n)
        if (!reset_n) begin
            code        <= 9'd256;
            steps       <= 4'd0;
            frames_seen <= 3'd0;
        end else begin
            code        <= level;
            steps       <= used;
            frames_seen <= warm ? frames_seen : frames_seen + 3'd1;
        end

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) valid <= 1'b0;
        else          valid <= (phase == OUTPUT_PHASE) & warm;

endmodule
